"""Kit corners and their process corners."""
from __future__ import annotations

import re
from dataclasses import dataclass, replace
from pathlib import Path

from .header import Header, OperatingConditions, read_header, shipped_liberty

KIT_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C",
               "typ_1p50V_25C", "slow_1p35V_125C", "fast_1p65V_m40C")

# Write the skew corners under the header of the kit's typical file, since the kit ships no
# library at mos_sf or mos_fs.
SKEW_CORNERS = ("sf_1p20V_25C", "fs_1p20V_25C")
SKEW_HEADER = "typ_1p20V_25C"
WRITTEN_CORNERS = KIT_CORNERS + SKEW_CORNERS

PROCESS_OF = {"typ": "tt", "slow": "ss", "fast": "ff", "sf": "sf", "fs": "fs"}   # name prefix -> process
PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")   # cornerMOSlv.lib sections mos_<corner>
_NAME = re.compile(r"^(typ|slow|fast|sf|fs)_(\d+)p(\d+)V_(m?)(\d+)C$")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def shipped(self) -> bool:
        """True where the kit ships a Liberty file of this corner."""
        return self.name in KIT_CORNERS


def parse_corner(name: str) -> Corner:
    """A written corner from its name; a name that is neither a kit corner nor a skew corner raises."""
    m = _NAME.match(name)
    if name not in WRITTEN_CORNERS or not m:
        raise CornerError(f"{name!r} is not a written corner ({', '.join(WRITTEN_CORNERS)})")
    vdd = float(f"{m.group(2)}.{m.group(3)}")
    temp = -float(m.group(5)) if m.group(4) else float(m.group(5))
    return Corner(name, PROCESS_OF[m.group(1)], vdd, temp)


def corner_from_header(name: str, header) -> Corner:
    """The corner's V and T as the shipped header states them, matched with its name."""
    c = parse_corner(name)

    # check the header's one operating_conditions group against the name
    ops = header.operating_conditions
    if len(ops) != 1:
        raise CornerError(f"{header.path}: {len(ops)} operating_conditions groups, expected 1")
    op = ops[0]
    if abs(op.voltage - c.vdd) > 1e-9 or abs(op.temperature - c.temp) > 1e-9:
        raise CornerError(f"{header.path}: operating_conditions {op.name} gives {op.voltage} V, "
                          f"{op.temperature} degC; the name {name} says {c.vdd} V, {c.temp} degC")
    return Corner(name, c.process, op.voltage, op.temperature)


def skew_header(name: str, typical: Header) -> Header:
    """A skew corner's header: the typical file's units, nom_* and rule, with its own
    operating_conditions group and library name."""
    c = parse_corner(name)
    if c.shipped:
        raise CornerError(f"{name} is a kit corner; its header is the shipped file's")

    # check the typical header is the typical file's, at the skew corner's V and T
    corner_from_header(SKEW_HEADER, typical)

    # replace the operating conditions, keeping the typical file's process factor
    (oc,) = typical.operating_conditions
    own = OperatingConditions(name, oc.process, c.temp, c.vdd)
    return replace(typical, library=f"culm_{name}", operating_conditions=(own,),
                   default_operating_conditions=name, derived_from=typical.path.name)


def header_file(name: str, kit_root: Path) -> Path:
    """The shipped file whose header a written corner's library takes: its own, or the typical one."""
    return shipped_liberty(name if parse_corner(name).shipped else SKEW_HEADER, kit_root)


def corner_header(name: str, kit_root: Path) -> tuple[Corner, Header]:
    """The corner and the header its library is written under."""
    c = parse_corner(name)
    header = read_header(header_file(name, kit_root))
    if c.shipped:
        return corner_from_header(name, header), header
    return c, skew_header(name, header)


def libraries_of_process(process: str, written: list[str]) -> list[str]:
    """The written libraries made from one process corner.

    A miss at that process corner stands against each of them. A process that no reference run
    uses (e.g. typ, a kit corner's prefix) raises rather than giving an empty list.
    """
    if process not in PROCESS_CORNERS:
        raise CornerError(f"{process!r} is not a process corner ({', '.join(PROCESS_CORNERS)})")
    return [k for k in written if parse_corner(k).process == process]
