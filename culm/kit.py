"""Kit files and cell data."""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
STDCELL = "libs.ref/sg13g2_stdcell"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float   # m
    l: float   # m
    ng: int
    ad: float  # m^2
    as_: float  # m^2
    pd: float  # m
    ps: float  # m
    m: int


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]

    @property
    def internal_nets(self) -> tuple[str, ...]:
        return tuple(sorted({n for d in self.devices for n in (d.drain, d.gate, d.source)} - set(self.ports)))


def kit_root(kit: str = KIT, env: dict | None = None) -> Path:
    """$PDK_ROOT/<kit>, read in place. Nothing of the kit is copied into the repository."""
    env = os.environ if env is None else env
    pdk_root = env.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds the kit " + kit)
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"kit {kit} not found: {root} is not a folder")
    return root


def _kit_file(root: Path, rel: str) -> Path:
    path = root / rel
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def cell_list_path(root: Path) -> Path:
    return _kit_file(root, f"{STDCELL}/doc/sg13g2_stdcell.celllist")


def netlist_path(root: Path) -> Path:
    return _kit_file(root, f"{STDCELL}/spice/sg13g2_stdcell.spice")


def lef_path(root: Path) -> Path:
    return _kit_file(root, f"{STDCELL}/lef/sg13g2_stdcell.lef")


def spiceinit_path(root: Path) -> Path:
    return _kit_file(root, "libs.tech/ngspice/.spiceinit")


def corner_lib_path(root: Path) -> Path:
    return _kit_file(root, "libs.tech/ngspice/models/cornerMOSlv.lib")


def cell_list(root: Path) -> list[str]:
    # skip blank and comment lines
    names = []
    for line in cell_list_path(root).read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            names.append(line.split()[0])
    return names


def confirm_cells(names: list[str], root: Path) -> list[str]:
    """Each name must stand in the kit's cell list; returns the names in cell-list order."""
    known = cell_list(root)
    missing = [n for n in names if n not in known]
    if missing:
        raise KitError(f"not in the kit's cell list {cell_list_path(root)}: {', '.join(missing)}")
    return [n for n in known if n in names]


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnumk]?)$")


def spice_number(text: str) -> float:
    m = _NUM.match(text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * _SI[m.group(2)]


_DEVICE_PARAMS = ("w", "l", "ng", "ad", "as", "pd", "ps", "m")


def _parse_device(fields: list[str], where: str) -> Device:
    # read nodes and model
    if len(fields) < 6:
        raise KitError(f"{where}: a device needs 4 nodes and a model: {' '.join(fields)}")
    name, d, g, s, b, model = fields[:6]

    # read every parameter
    params = {}
    for item in fields[6:]:
        key, eq, val = item.partition("=")
        if not eq or key.lower() not in _DEVICE_PARAMS:
            raise KitError(f"{where}: unexpected field {item!r}")
        try:
            params[key.lower()] = spice_number(val)
        except ValueError as exc:
            raise KitError(f"{where}: {exc}") from None

    # require all of them
    missing = [p for p in _DEVICE_PARAMS if p not in params]
    if missing:
        raise KitError(f"{where}: device {name} lacks {', '.join(missing)}")
    return Device(name, d, g, s, b, model, params["w"], params["l"], int(params["ng"]),
                  params["ad"], params["as"], params["pd"], params["ps"], int(params["m"]))


def read_subckt(cell: str, netlist: Path) -> Subckt:
    """The cell's .subckt from the kit's SPICE netlist. A line that does not parse raises,
    naming the file and line."""
    lines = netlist.read_text().splitlines()

    # find the .subckt line
    start = None
    for i, line in enumerate(lines):
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == cell:
            start = i
            break
    if start is None:
        raise KitError(f"no .subckt {cell} in {netlist}")

    # read devices up to .ends
    ports = tuple(lines[start].split()[2:])
    devices = []
    for i in range(start + 1, len(lines)):
        text = lines[i].strip()
        where = f"{netlist}:{i + 1}"
        if not text or text.startswith("*"):
            continue
        if text.lower().startswith(".ends"):
            return Subckt(cell, ports, tuple(devices))
        if text[0].upper() != "X":
            raise KitError(f"{where}: line does not parse as a device of {cell}: {text}")
        devices.append(_parse_device(text.split(), where))
    raise KitError(f"{netlist}: .subckt {cell} has no .ends")


def cell_area(cell: str, lef: Path) -> float:
    """Area in um^2 from the LEF macro's SIZE w BY h."""
    # find SIZE inside the macro
    in_macro = False
    for i, line in enumerate(lef.read_text().splitlines()):
        f = line.split()
        if f[:2] == ["MACRO", cell]:
            in_macro = True
        elif in_macro and f[:1] == ["SIZE"]:
            try:
                if f[2] != "BY":
                    raise ValueError
                return float(f[1]) * float(f[3])
            except (IndexError, ValueError):
                raise KitError(f"{lef}:{i + 1}: SIZE does not parse: {line.strip()}") from None
        elif in_macro and f[:2] == ["END", cell]:
            break
    raise KitError(f"no SIZE for MACRO {cell} in {lef}")
