"""Shipped SG13G2 Liberty header."""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from liberty.parser import parse_liberty

RULES = ("mean", "max", "min")
LIB_DIR = "libs.ref/sg13g2_stdcell/lib"

# accept 1, 10 or 100 times an SI-prefixed unit
_UNIT_FORM = {
    "leakage_power_unit": r"(1|10|100)(p|n|u|m|)W",
    "time_unit": r"(1|10|100)(f|p|n|u|m|)s",
    "voltage_unit": r"(1|10|100)(u|m|)V",
    "current_unit": r"(1|10|100)(p|n|u|m|)A",
    "pulling_resistance_unit": r"(1|10|100)(m|k|M|)ohm",
}
_POWER_PREFIX = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_CAPACITANCE_PREFIX = {"ff": 1e-15, "pf": 1e-12}
_NUMBER = re.compile(r"[+-]?(\d*)(?:\.(\d*))?(?:[eE]([+-]?\d+))?")


class HeaderError(Exception):
    pass


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    temperature: float   # degC
    voltage: float       # V


@dataclass(frozen=True)
class Header:
    path: Path
    library: str
    units: dict[str, str]
    nom_process: float
    nom_temperature: float   # degC
    nom_voltage: float       # V
    operating_conditions: tuple[OperatingConditions, ...]
    default_operating_conditions: str | None
    leakage_rule: str
    derived_from: str | None = None   # the shipped file a skew corner's header is taken from


@dataclass(frozen=True)
class CellLeakage:
    name: str
    cell_leakage_power: float
    last_place: float              # one unit in the last printed place of cell_leakage_power
    states: tuple[float, ...]      # printed leakage_power values


def leakage_unit_watts(unit: str) -> float:
    m = re.fullmatch(_UNIT_FORM["leakage_power_unit"], unit)
    if not m:
        raise HeaderError(f"leakage_power_unit {unit!r} is not a Liberty power unit")
    return int(m.group(1)) * _POWER_PREFIX[m.group(2)]


def read_leakage_unit(path: Path) -> str:
    """leakage_power_unit from the text before the first cell, without parsing the whole file."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise HeaderError(f"{path}: cannot be read ({exc})") from None
    head = text[:m.start()] if (m := re.search(r"\bcell\s*\(", text)) else text
    found = re.findall(r'\bleakage_power_unit\s*:\s*"?([^";\s]*)"?\s*;', head)
    if len(found) != 1 or not re.fullmatch(_UNIT_FORM["leakage_power_unit"], found[0]):
        raise HeaderError(f"{path}: leakage_power_unit {', '.join(found) or 'missing'} is malformed")
    return found[0]


def capacitive_unit_farads(unit: str) -> float:
    """F in one capacitive_load_unit as the header holds it, e.g. '1,pf' or '10,ff'."""
    m = re.fullmatch(r"(\d+(?:\.\d*)?),(ff|pf)", unit)
    if not m or float(m.group(1)) <= 0:
        raise HeaderError(f"capacitive_load_unit {unit!r} is not a Liberty capacitance unit")
    return float(m.group(1)) * _CAPACITANCE_PREFIX[m.group(2)]


def shipped_liberty(corner: str, kit_root: Path) -> Path:
    """The kit's Liberty file of one corner, lib/sg13g2_stdcell_<corner>.lib."""
    path = Path(kit_root) / LIB_DIR / f"sg13g2_stdcell_{corner}.lib"
    if not path.is_file():
        raise HeaderError(f"shipped Liberty file absent: {path}")
    return path


def last_place(token: str) -> float:
    """One unit in the last printed place: '522' -> 1, '5239.25' -> 0.01, '1.2e+03' -> 10."""
    m = _NUMBER.fullmatch(token)
    if not m or not (m.group(1) or m.group(2)):
        raise HeaderError(f"{token!r} is not a printed number")
    return 10.0 ** (int(m.group(3) or 0) - len(m.group(2) or ""))


# Compare in decimal on the printed text, so that a cell exactly one unit off holds and one
# 1.01 units off does not. The repr of a float read from text gives that text back.
def _dec(x: float) -> Decimal:
    return Decimal(repr(float(x)))


def state_statistic(states: tuple[float, ...], rule: str) -> Decimal:
    d = [_dec(s) for s in states]
    if rule == "mean":
        return sum(d) / len(d)
    if rule == "max":
        return max(d)
    if rule == "min":
        return min(d)
    raise ValueError(rule)


def misfit(cell: CellLeakage, rule: str) -> float:
    """|cell_leakage_power - rule(states)| in units of the last printed place."""
    gap = abs(_dec(cell.cell_leakage_power) - state_statistic(cell.states, rule))
    return float(gap / _dec(cell.last_place))


def rules_holding(cell: CellLeakage) -> set[str]:
    return {r for r in RULES
            if abs(_dec(cell.cell_leakage_power) - state_statistic(cell.states, r))
            <= _dec(cell.last_place)}


def infer_leakage_rule(cells: list[CellLeakage]) -> str:
    """The one rule (mean, max or min) that holds for every cell, within one unit in the last
    printed place of its cell_leakage_power. None or more than one raises."""
    if not cells:
        raise HeaderError("no cell with two or more leakage_power groups to infer the rule from")

    # keep the rules every cell holds
    holding = set(RULES)
    for c in cells:
        holding &= rules_holding(c)
    if len(holding) == 1:
        return holding.pop()

    # name the cells each rule fails for
    if not holding:
        broken = {r: [c.name for c in cells if r not in rules_holding(c)] for r in RULES}
        raise HeaderError("no cell_leakage_power rule holds for every cell: "
                          + "; ".join(f"{r} fails for {', '.join(n[:3])}"
                                      + (f" and {len(n) - 3} more" if len(n) > 3 else "")
                                      for r, n in broken.items()))
    raise HeaderError(f"cell_leakage_power rule ambiguous: {', '.join(sorted(holding))} "
                      f"hold for all {len(cells)} cells")


def _strip_comments(text: str) -> str:
    return re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)


def _cell_texts(text: str) -> dict[str, str]:
    """Each cell group's raw text, keyed by cell name, found by brace matching."""
    out = {}
    for m in re.finditer(r"\bcell\s*\(\s*\"?([^\")\s]+)\"?\s*\)\s*\{", text):
        depth, i, quoted = 1, m.end(), False
        while depth and i < len(text):
            ch = text[i]
            if ch == '"' and text[i - 1] != "\\":
                quoted = not quoted
            elif not quoted:
                depth += (ch == "{") - (ch == "}")
            i += 1
        if depth:
            raise HeaderError(f"cell {m.group(1)}: group not closed")
        out[m.group(1)] = text[m.end():i - 1]
    return out


def _printed(pattern: str, text: str) -> list[str]:
    return [t.strip('"') for t in re.findall(pattern, text)]


def cell_leakage(name: str, group, text: str) -> CellLeakage | None:
    """The printed leakage figures of one cell; None if it has fewer than two leakage_power groups."""
    groups = group.get_groups("leakage_power")
    if len(groups) < 2:
        return None

    # require one rail
    rails = {str(g["related_pg_pin"]) for g in groups if g["related_pg_pin"] is not None}
    if len(rails) > 1:
        raise HeaderError(f"cell {name}: leakage_power on more than one related_pg_pin {sorted(rails)}")

    # read the printed numbers
    clp = _printed(r"\bcell_leakage_power\s*:\s*([^;\s]+)\s*;", text)
    bodies = re.findall(r"\bleakage_power\s*\([^)]*\)\s*\{([^{}]*)\}", text)
    values = [_printed(r"\bvalue\s*:\s*([^;\s]+)\s*;", b) for b in bodies]
    if len(clp) != 1:
        raise HeaderError(f"cell {name}: {len(clp)} cell_leakage_power attributes, expected 1")
    if len(bodies) != len(groups) or any(len(v) != 1 for v in values):
        raise HeaderError(f"cell {name}: leakage_power groups in the text do not match the parse")

    # check the text against the parse
    for t in [clp[0]] + [v[0] for v in values]:   # each token must be a printed number
        last_place(t)
    states = tuple(float(v[0]) for v in values)
    if states != tuple(float(g["value"]) for g in groups):
        raise HeaderError(f"cell {name}: printed leakage_power values do not match the parse")
    return CellLeakage(name, float(clp[0]), last_place(clp[0]), states)


def _number(group, attr: str, where: str) -> float:
    v = group[attr]
    if v is None:
        raise HeaderError(f"{where}: {attr} missing")
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise HeaderError(f"{where}: {attr} {v!r} is not a number")
    return float(v)


def _units(lib, text: str, where: str) -> dict[str, str]:
    # check each unit's form
    units = {}
    for attr, form in _UNIT_FORM.items():
        v = lib[attr]
        if v is None:
            raise HeaderError(f"{where}: {attr} missing")
        s = getattr(v, "value", v)
        if not isinstance(s, str) or not re.fullmatch(form, s):
            raise HeaderError(f"{where}: {attr} {s!r} is malformed")
        units[attr] = s

    # read capacitive_load_unit from the text, before the first cell
    if lib["capacitive_load_unit"] is None:
        raise HeaderError(f"{where}: capacitive_load_unit missing")
    head = text[:m.start()] if (m := re.search(r"\bcell\s*\(", text)) else text
    cap = re.findall(r"\bcapacitive_load_unit\s*\(\s*([^,\s)]+)\s*,\s*([^)\s]+)\s*\)", head)
    if len(cap) != 1 or cap[0][1] not in ("ff", "pf") or not re.fullmatch(r"\d+(\.\d*)?", cap[0][0]):
        raise HeaderError(f"{where}: capacitive_load_unit {lib['capacitive_load_unit']!r} is malformed")
    units["capacitive_load_unit"] = ",".join(cap[0])
    return units


def _operating_conditions(lib, where: str) -> tuple[OperatingConditions, ...]:
    out = []
    for g in lib.get_groups("operating_conditions"):
        name = str(g.args[0]).strip('"') if g.args else ""
        w = f"{where}: operating_conditions ({name})"
        out.append(OperatingConditions(name, _number(g, "process", w),
                                       _number(g, "temperature", w), _number(g, "voltage", w)))
    if not out:
        raise HeaderError(f"{where}: no operating_conditions group")
    return tuple(out)


@functools.lru_cache(maxsize=32)
def parse_text(text: str):
    """liberty-parser's tree of a Liberty text. Keep it for the process, since QA reads the same
    libraries many times and parsing costs more than the checks. Callers only read the tree."""
    return parse_liberty(text)


def _parse(path: Path):
    # read the text without comments
    try:
        text = _strip_comments(path.read_text())
    except OSError as e:
        raise HeaderError(f"{path}: cannot be read ({e})") from e

    # parse it
    try:
        lib = parse_text(text)
    except Exception as e:   # liberty-parser raises several types on bad input
        raise HeaderError(f"{path}: liberty-parser cannot parse it: {e}") from e
    if lib.group_name != "library" or not lib.args:
        raise HeaderError(f"{path}: no library group")
    return lib, text


def _leakage_cells(lib, text: str, where: str) -> list[CellLeakage]:
    texts = _cell_texts(text)
    cells = []
    for g in lib.get_groups("cell"):
        name = str(g.args[0]).strip('"')
        if name not in texts:
            raise HeaderError(f"{where}: cell {name} not found in the text")
        if (c := cell_leakage(name, g, texts[name])) is not None:
            cells.append(c)
    return cells


def leakage_cells(path: Path) -> list[CellLeakage]:
    """The cells read_header infers the rule from (for reports of count and misfit)."""
    path = Path(path)
    return _leakage_cells(*_parse(path), str(path))


def read_header(path: Path) -> Header:
    """Read a shipped Liberty file's header, assuming nothing.

    A missing or malformed unit, nom_* or operating_conditions attribute, or a file that
    liberty-parser cannot parse, is a HeaderError that names it. The cell_leakage_power rule is
    inferred from the file's own cells with two or more leakage_power groups.
    """
    path = Path(path)
    where = str(path)
    lib, text = _parse(path)

    # read units, nom_* and operating conditions
    units = _units(lib, text, where)
    nom = {a: _number(lib, a, where) for a in ("nom_process", "nom_temperature", "nom_voltage")}
    conditions = _operating_conditions(lib, where)
    default = lib["default_operating_conditions"]
    default = None if default is None else str(getattr(default, "value", default))
    if default is not None and default not in {c.name for c in conditions}:
        raise HeaderError(f"{where}: default_operating_conditions {default} names no "
                          "operating_conditions group")

    # infer the cell_leakage_power rule
    try:
        rule = infer_leakage_rule(_leakage_cells(lib, text, where))
    except HeaderError as e:
        raise HeaderError(f"{where}: {e}") from e
    return Header(path=path, library=str(lib.args[0]).strip('"'), units=units, **nom,
                  operating_conditions=conditions, default_operating_conditions=default,
                  leakage_rule=rule)
