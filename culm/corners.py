"""Kit corners and their process corners."""
from __future__ import annotations

import re
from dataclasses import dataclass

KIT_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C",
               "typ_1p50V_25C", "slow_1p35V_125C", "fast_1p65V_m40C")
PROCESS_OF = {"typ": "tt", "slow": "ss", "fast": "ff"}   # kit corner prefix -> process corner
PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")   # cornerMOSlv.lib sections mos_<corner>
_NAME = re.compile(r"^(typ|slow|fast)_(\d+)p(\d+)V_(m?)(\d+)C$")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def parse_corner(name: str) -> Corner:
    """A kit corner from its name; a name that is not a kit corner raises."""
    m = _NAME.match(name)
    if name not in KIT_CORNERS or not m:
        raise CornerError(f"{name!r} is not a kit corner ({', '.join(KIT_CORNERS)})")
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


def libraries_of_process(process: str, written: list[str]) -> list[str]:
    """The written libraries made from one process corner.

    A miss at that process corner stands against each of them. A process that no reference run
    uses (e.g. typ, a kit corner's prefix) raises rather than giving an empty list.
    """
    if process not in PROCESS_CORNERS:
        raise CornerError(f"{process!r} is not a process corner ({', '.join(PROCESS_CORNERS)})")
    return [k for k in written if parse_corner(k).process == process]
