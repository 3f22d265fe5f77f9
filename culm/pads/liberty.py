"""IO pad Liberty."""
from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass, replace
from decimal import Decimal
from numbers import Real
from pathlib import Path

from .. import logic
from ..corners import PROCESS_OF, CornerError
from ..header import (RULES, CellLeakage, HeaderError, OperatingConditions, _cell_texts, _number,
                      _operating_conditions, _parse, _units, last_place, leakage_unit_watts,
                      rules_holding, state_statistic)
from ..liberty import (UNIT_ATTRS, LibertyError, _comment, _library, _number as _printed_number, _printed,
                       _rule, _write, to_leakage_unit)

IO_LIB_DIR = "libs.ref/sg13g2_io/lib"
IO_KIT_CORNERS = ("typ_1p2V_3p3V_25C", "typ_1p5V_3p3V_25C", "slow_1p08V_3p0V_125C",
                  "slow_1p35V_3p0V_125C", "fast_1p32V_3p6V_m40C", "fast_1p65V_3p6V_m40C")

# Write the skew corners under the typical file's header, since the kit ships no IO library
# at mos_sf or mos_fs.
IO_SKEW_CORNERS = ("sf_1p2V_3p3V_25C", "fs_1p2V_3p3V_25C")
IO_SKEW_HEADER = "typ_1p2V_3p3V_25C"
IO_CORNERS = IO_KIT_CORNERS + IO_SKEW_CORNERS

LEAKAGE_FORMS = ("cell_leakage_power", "pg_pin")
SOURCE_GROUP = "culm_pad_source_power"
_IO_NAME = re.compile(r"^(typ|slow|fast|sf|fs)_(\d+)p(\d+)V_(\d+)p(\d+)V_(m?)(\d+)C$")
_LIBERTY_NAME = re.compile(r"[A-Za-z0-9_]+")
_LEVELS = {"input_voltage": ("vih", "vil", "vimax", "vimin"),
           "output_voltage": ("voh", "vol", "vomax", "vomin")}
_SAME = 1e-9   # V or degC


@dataclass(frozen=True)
class IoCorner:
    name: str
    process: str
    vdd: float     # V, core supply
    iovdd: float   # V, IO supply
    temp: float    # degC

    @property
    def shipped(self) -> bool:
        """True where the kit ships an IO Liberty file of this corner."""
        return self.name in IO_KIT_CORNERS


@dataclass(frozen=True)
class IoHeader:
    path: Path
    library: str
    units: dict[str, str]
    nom_process: float
    nom_temperature: float   # degC
    nom_voltage: float       # V
    operating_conditions: tuple[OperatingConditions, ...]
    default_operating_conditions: str | None
    voltage_map: tuple[tuple[str, float], ...]           # (name, V) in file order
    input_voltage: dict[str, dict[str, float]]           # group -> vih, vil, vimax, vimin
    output_voltage: dict[str, dict[str, float]]          # group -> voh, vol, vomax, vomin
    default_cell_leakage_power: float
    leakage_form: str    # one of LEAKAGE_FORMS
    leakage_rule: str    # one of RULES
    derived_from: str | None = None   # the shipped file a skew corner's header is taken from

    def voltage(self, name: str) -> float:
        found = [v for n, v in self.voltage_map if n == name]
        if len(found) != 1:
            raise HeaderError(f"{self.path}: voltage_map holds {name} {len(found)} times, expected once")
        return found[0]


@dataclass(frozen=True)
class PadPin:
    name: str
    direction: str              # input, output or inout
    function: str | None        # an output's function
    is_pad: bool
    voltage: str                # the input_voltage or output_voltage group it uses
    related_power_pin: str
    related_ground_pin: str
    three_state: str | None = None      # where true, the driver is off
    capacitance_pf: float | None = None
    driver_off: bool | None = None      # whether a three-state pin's capacitance was taken with its driver off
    rise_capacitance_pf: float | None = None
    fall_capacitance_pf: float | None = None


@dataclass(frozen=True)
class PadPgPin:
    name: str
    pg_type: str                # primary_power or primary_ground
    voltage_name: str


@dataclass(frozen=True)
class PadState:
    when: str
    rails: dict[str, float]     # power pg pin -> W drawn from it
    source_w: float             # W drawn from the pad's own source, which no pg pin carries


@dataclass(frozen=True)
class PadLeakage:
    name: str
    area_um2: float
    pins: tuple[PadPin, ...]
    pg_pins: tuple[PadPgPin, ...]
    states: tuple[PadState, ...]


# ---------------------------------------------------------------------------------------------
# corners

def parse_io_corner(name: str) -> IoCorner:
    """An IO corner from its name; a name that is neither a kit nor a skew IO corner raises."""
    m = _IO_NAME.match(name)
    if name not in IO_CORNERS or not m:
        raise CornerError(f"{name!r} is not an IO corner ({', '.join(IO_CORNERS)})")
    vdd = float(f"{m.group(2)}.{m.group(3)}")
    iovdd = float(f"{m.group(4)}.{m.group(5)}")
    temp = -float(m.group(7)) if m.group(6) else float(m.group(7))
    return IoCorner(name, PROCESS_OF[m.group(1)], vdd, iovdd, temp)


def shipped_io_liberty(corner: str, kit_root: Path) -> Path:
    """The kit's IO Liberty file of one corner, lib/sg13g2_io_<corner>.lib."""
    path = Path(kit_root) / IO_LIB_DIR / f"sg13g2_io_{corner}.lib"
    if not path.is_file():
        raise HeaderError(f"shipped IO Liberty file absent: {path}")
    return path


def io_corner_from_header(name: str, header: IoHeader) -> IoCorner:
    """The corner's supplies and temperature as the header states them, matched with its name."""
    c = parse_io_corner(name)

    # check the one operating_conditions group against the name
    ops = header.operating_conditions
    if len(ops) != 1:
        raise CornerError(f"{header.path}: {len(ops)} operating_conditions groups, expected 1")
    (op,) = ops
    if abs(op.voltage - c.vdd) > _SAME or abs(op.temperature - c.temp) > _SAME:
        raise CornerError(f"{header.path}: operating_conditions {op.name} gives {op.voltage} V, "
                          f"{op.temperature} degC; the name {name} says {c.vdd} V, {c.temp} degC")

    # check both supplies of the voltage_map against the name
    for supply, volts in (("vdd", c.vdd), ("iovdd", c.iovdd)):
        if abs(header.voltage(supply) - volts) > _SAME:
            raise CornerError(f"{header.path}: voltage_map gives {supply} {header.voltage(supply)} V; "
                              f"the name {name} says {volts} V")
    return IoCorner(name, c.process, op.voltage, header.voltage("iovdd"), op.temperature)


def io_corner_header(name: str, kit_root: Path) -> tuple[IoCorner, IoHeader]:
    """The IO corner and the header its library is written under."""
    c = parse_io_corner(name)
    source = name if c.shipped else IO_SKEW_HEADER
    header = read_io_header(shipped_io_liberty(source, kit_root))
    checked = io_corner_from_header(source, header)
    if c.shipped:
        return checked, header

    # replace the operating conditions, keeping the typical file's process factor
    (oc,) = header.operating_conditions
    own = OperatingConditions(name, oc.process, c.temp, c.vdd)
    return c, replace(header, library=f"culm_io_{name}", operating_conditions=(own,),
                      default_operating_conditions=name if header.default_operating_conditions else None,
                      derived_from=header.path.name)


# ---------------------------------------------------------------------------------------------
# read a header

@dataclass(frozen=True)
class _Group:
    when: str | None
    rail: str | None
    token: str          # the value as printed


def _text(v) -> str:
    return str(getattr(v, "value", v)).strip('"')


def _leakage_groups(name: str, group, text: str) -> list[_Group]:
    """Each cell-level leakage_power group's when, related_pg_pin and printed value."""
    parsed = group.get_groups("leakage_power")
    bodies = re.findall(r"\bleakage_power\s*\([^)]*\)\s*\{([^{}]*)\}", text)
    if len(bodies) != len(parsed):
        raise HeaderError(f"cell {name}: leakage_power groups in the text do not match the parse")

    # read each body and check it against the parse
    out = []
    for k, (body, g) in enumerate(zip(bodies, parsed)):
        at = f"cell {name}: leakage_power group {k + 1}"
        whens = re.findall(r'\bwhen\s*:\s*"([^"]*)"\s*;', body)
        rails = re.findall(r'\brelated_pg_pin\s*:\s*"?([^";\s]+)"?\s*;', body)
        values = re.findall(r"\bvalue\s*:\s*([^;\s]+)\s*;", body)
        if len(whens) > 1 or len(rails) > 1 or len(values) != 1:
            raise HeaderError(f"{at}: {len(whens)} when, {len(rails)} related_pg_pin and "
                              f"{len(values)} value attributes")
        token = values[0].strip('"')
        last_place(token)   # the value must be a printed number
        when = whens[0] if whens else None
        rail = rails[0] if rails else None
        if (float(token) != g["value"] or when != (None if g["when"] is None else _text(g["when"]))
                or rail != (None if g["related_pg_pin"] is None else _text(g["related_pg_pin"]))):
            raise HeaderError(f"{at}: the text does not match the parse")
        out.append(_Group(when, rail, token))
    return out


def _cell_form(name: str, text: str, groups: list[_Group]) -> tuple[set[str], str]:
    """Rules the cell_leakage_power form holds for the cell, and why none, if none.

    The state values are the sums over rails of each when's conditional groups, so that
    cell_leakage_power stands for the whole cell.
    """
    # read the one cell_leakage_power
    tokens = re.findall(r"\bcell_leakage_power\s*:\s*([^;\s]+)\s*;", text)
    if not tokens:
        return set(), "no cell_leakage_power"
    if len(tokens) > 1:
        raise HeaderError(f"cell {name}: {len(tokens)} cell_leakage_power attributes")
    token = tokens[0].strip('"')
    last_place(token)

    # sum each when over the rails that carry it
    conditional = [g for g in groups if g.when is not None]
    rails = {g.rail for g in conditional}
    whens = {r: sorted(g.when for g in conditional if g.rail == r) for r in rails}
    if len({tuple(w) for w in whens.values()}) > 1:
        return set(), "rails carry different when sets"
    totals: dict[str, Decimal] = {}
    for g in conditional:
        totals[g.when] = totals.get(g.when, Decimal(0)) + Decimal(g.token)
    cell = CellLeakage(name, float(token), last_place(token), tuple(float(t) for t in totals.values()))
    return rules_holding(cell), f"cell_leakage_power {token} is none of mean, max and min of the states"


def _pg_pin_form(name: str, groups: list[_Group]) -> tuple[set[str], str]:
    """Rules the per-pg-pin form holds for the cell, and why none, if none.

    Each rail with two or more conditional groups needs one group without when holding their
    statistic. The tolerance is one unit in the last place of the coarsest value printed on
    that rail: a statistic of rounded values carries the rounding of its coarsest input.
    """
    holding = set(RULES)
    reasons = []
    for rail in dict.fromkeys(g.rail for g in groups):
        conditional = [g.token for g in groups if g.rail == rail and g.when is not None]
        unconditional = [g.token for g in groups if g.rail == rail and g.when is None]
        if len(conditional) < 2:
            continue
        if len(unconditional) > 1:
            raise HeaderError(f"cell {name}: {len(unconditional)} leakage_power groups without when "
                              f"on related_pg_pin {rail}")
        if not unconditional:
            holding = set()
            reasons.append(f"no group without when on {rail}")
            continue
        tolerance = max(Decimal(repr(last_place(t))) for t in conditional + unconditional)
        value = Decimal(unconditional[0])
        states = tuple(float(t) for t in conditional)
        here = {r for r in RULES if abs(value - state_statistic(states, r)) <= tolerance}
        if not here:
            reasons.append(f"{unconditional[0]} on {rail} is none of mean, max and min of "
                           f"{', '.join(conditional)} within {tolerance}")
        holding &= here
    return holding, "; ".join(reasons)


def _infer_rule(cells: dict[str, tuple[str, list[_Group]]]) -> tuple[str, str]:
    """The one (form, rule) that holds for every cell with two or more conditional groups on
    one rail. None or more than one raises."""
    # keep the cells with two or more conditional groups on one rail
    judged = {}
    for name, (text, groups) in cells.items():
        rails = [g.rail for g in groups if g.when is not None]
        if any(rails.count(r) >= 2 for r in rails):
            judged[name] = {"cell_leakage_power": _cell_form(name, text, groups),
                            "pg_pin": _pg_pin_form(name, groups)}
    if not judged:
        raise HeaderError("no cell with two or more conditional leakage_power groups on "
                          "one related_pg_pin to infer the leakage rule from")

    # keep the (form, rule) every cell holds
    holding = {(f, r) for f in LEAKAGE_FORMS for r in RULES}
    for forms in judged.values():
        holding &= {(f, r) for f in LEAKAGE_FORMS for r in forms[f][0]}
    if len(holding) == 1:
        return holding.pop()
    if holding:
        raise HeaderError("leakage rule ambiguous: "
                          f"{', '.join(f'{f} {r}' for f, r in sorted(holding))} hold for all "
                          f"{len(judged)} cells")

    # name the cells each form fails for
    said = []
    for f in LEAKAGE_FORMS:
        broken = [n for n, forms in judged.items() if not forms[f][0]]
        if broken:
            said.append(f"{f} holds no rule for {', '.join(broken[:3])}"
                        + (f" and {len(broken) - 3} more" if len(broken) > 3 else "")
                        + f" ({judged[broken[0]][f][1] or 'no rule common to its rails'})")
        else:
            said.append(f"{f} holds for each cell but with no rule common to all")
    raise HeaderError(f"no leakage rule holds for every cell: {'; '.join(said)}")


def _voltage_map(lib, where: str) -> tuple[tuple[str, float], ...]:
    out = []
    for entry in lib.get_attributes("voltage_map"):
        if (not isinstance(entry, list) or len(entry) != 2 or isinstance(entry[1], bool)
                or not isinstance(entry[1], Real) or not math.isfinite(entry[1])):
            raise HeaderError(f"{where}: voltage_map {entry!r} is not (name, volts)")
        out.append((_text(entry[0]), float(entry[1])))
    names = [n for n, _ in out]
    for supply in ("vdd", "iovdd"):
        if names.count(supply) != 1:
            raise HeaderError(f"{where}: voltage_map holds {supply} {names.count(supply)} times, expected once")
    if len(set(names)) != len(names):
        raise HeaderError(f"{where}: voltage_map names a supply twice ({', '.join(names)})")
    return tuple(out)


def _level_groups(lib, kind: str, where: str) -> dict[str, dict[str, float]]:
    out = {}
    for g in lib.get_groups(kind):
        name = _text(g.args[0]) if g.args else ""
        if not name or name in out:
            raise HeaderError(f"{where}: {kind} group {name or '(unnamed)'} unnamed or given twice")
        out[name] = {a: _number(g, a, f"{where}: {kind} ({name})") for a in _LEVELS[kind]}
    return out


def read_io_header(path: Path) -> IoHeader:
    """Read an IO Liberty file's header, assuming nothing.

    A missing or malformed unit, nom_*, operating_conditions, voltage_map or voltage group, or a
    file that liberty-parser cannot parse, is a HeaderError that names it. The leakage form and
    rule are inferred from the file's own cells.
    """
    path = Path(path)
    where = str(path)
    lib, text = _parse(path)

    # read units, nom_* and operating conditions
    units = _units(lib, text, where)
    nom = {a: _number(lib, a, where) for a in ("nom_process", "nom_temperature", "nom_voltage")}
    conditions = _operating_conditions(lib, where)
    default = lib["default_operating_conditions"]
    default = None if default is None else _text(default)
    if default is not None and default not in {c.name for c in conditions}:
        raise HeaderError(f"{where}: default_operating_conditions {default} names no "
                          "operating_conditions group")

    # read supplies and voltage groups, and check the core supply
    supplies = _voltage_map(lib, where)
    vdd = dict(supplies)["vdd"]
    for c in conditions:
        if abs(c.voltage - vdd) > _SAME:
            raise HeaderError(f"{where}: operating_conditions {c.name} gives {c.voltage} V, "
                              f"voltage_map gives vdd {vdd} V")
    levels = {kind: _level_groups(lib, kind, where) for kind in _LEVELS}
    default_leakage = _number(lib, "default_cell_leakage_power", where)

    # infer the leakage form and rule
    texts = _cell_texts(text)
    cells = {}
    try:
        for g in lib.get_groups("cell"):
            name = _text(g.args[0])
            if name not in texts:
                raise HeaderError(f"cell {name} not found in the text")
            cells[name] = (texts[name], _leakage_groups(name, g, texts[name]))
        form, rule = _infer_rule(cells)
    except HeaderError as e:
        raise HeaderError(f"{where}: {e}") from e
    return IoHeader(path=path, library=_text(lib.args[0]), units=units, **nom,
                    operating_conditions=conditions, default_operating_conditions=default,
                    voltage_map=supplies, input_voltage=levels["input_voltage"],
                    output_voltage=levels["output_voltage"],
                    default_cell_leakage_power=default_leakage, leakage_form=form, leakage_rule=rule)


# ---------------------------------------------------------------------------------------------
# write a library

def _leakage_text(w: float, unit: str, where: str) -> str:
    """W printed in the leakage unit. A value that is not finite, or negative beyond the last
    printed place, raises; one that rounds to zero prints as zero."""
    if isinstance(w, bool) or not isinstance(w, Real) or not math.isfinite(w):
        raise LibertyError(f"{where}: value {w!r} W is not a finite number")
    text = _printed(to_leakage_unit(float(w), unit))
    if Decimal(text) < 0:
        raise LibertyError(f"{where}: value {w!r} W is negative beyond rounding ({text} in {unit})")
    return _printed(0.0) if Decimal(text) == 0 else text


def _names(expr: str, where: str) -> set[str]:
    try:
        return logic.names(expr)
    except logic.LogicError as e:
        raise LibertyError(f"{where}: {e}") from e


def _check_pins(cell: PadLeakage, header: IoHeader) -> dict[str, PadPgPin]:
    # check the pg pins against the voltage_map
    supplies = dict(header.voltage_map)
    pg = {}
    for p in cell.pg_pins:
        where = f"cell {cell.name}: pg_pin {p.name}"
        if not _LIBERTY_NAME.fullmatch(p.name) or p.name in pg:
            raise LibertyError(f"{where}: not a Liberty name, or given twice")
        if p.pg_type not in ("primary_power", "primary_ground"):
            raise LibertyError(f"{where}: pg_type {p.pg_type!r} is not primary_power or primary_ground")
        if p.voltage_name not in supplies:
            raise LibertyError(f"{where}: voltage_name {p.voltage_name} is not in the voltage_map")
        pg[p.name] = p

    # check each signal pin's direction, rails, voltage groups, function and capacitance
    inputs = [p.name for p in cell.pins if p.direction == "input"]
    readable = inputs + [p.name for p in cell.pins if p.direction == "inout"]
    for p in cell.pins:
        where = f"cell {cell.name}: pin {p.name}"
        if not _LIBERTY_NAME.fullmatch(p.name) or p.name in pg:
            raise LibertyError(f"{where}: not a Liberty name, or a pg pin's name")
        if p.direction not in ("input", "output", "inout"):
            raise LibertyError(f"{where}: direction {p.direction!r}; only input, output and inout are written")
        for rail, kind in ((p.related_power_pin, "power"), (p.related_ground_pin, "ground")):
            if rail not in pg or pg[rail].pg_type != f"primary_{kind}":
                raise LibertyError(f"{where}: related_{kind}_pin {rail} is no primary_{kind} pg pin")
        for kind in voltage_kinds(p):
            if p.voltage not in getattr(header, kind):
                raise LibertyError(f"{where}: {kind} group {p.voltage} is not in the header")
        if (p.direction != "input") != bool(p.function):
            raise LibertyError(f"{where}: a function is written for an output or inout and only for one")
        if p.function and not _names(p.function, where) <= set(readable) - {p.name}:
            raise LibertyError(f"{where}: function {p.function!r} reads a name that is no input")
        if (p.direction == "inout") and not p.three_state:
            raise LibertyError(f"{where}: an inout pin has no three_state condition")
        if p.three_state and (p.direction == "input" or not _names(p.three_state, where) <= set(inputs)):
            raise LibertyError(f"{where}: three_state {p.three_state!r} on an input, or reading a name that is "
                               "no input")
        if p.direction == "input" or p.three_state or p.capacitance_pf is not None:
            c = p.capacitance_pf
            if isinstance(c, bool) or not isinstance(c, Real) or not math.isfinite(c) or c <= 0:
                raise LibertyError(f"{where}: capacitance {c!r} pF is not a measured positive number")
            edges = (p.rise_capacitance_pf, p.fall_capacitance_pf)
            if edges != (None, None):
                if any(isinstance(e, bool) or not isinstance(e, Real) or not math.isfinite(e) or e <= 0 for e in edges):
                    raise LibertyError(f"{where}: rise and fall capacitance {edges!r} pF are not both measured "
                                       "positive numbers")
                if abs((edges[0] + edges[1]) / 2 - c) > 1e-9 * c:
                    raise LibertyError(f"{where}: capacitance {c!r} pF is not the mean of rise and fall {edges!r} pF")
        if p.three_state and p.driver_off is not True:
            raise LibertyError(f"{where}: a three-state pin whose capacitance was not measured with its driver "
                               "off is not written")
    if len({p.name for p in cell.pins}) != len(cell.pins):
        raise LibertyError(f"cell {cell.name}: a pin given twice")
    return pg


def check_three_state_when(cell: PadLeakage, when: str) -> None:
    """A when names a three-state pin exactly where that pin's driver is off: its three_state
    condition holds on every assignment the when allows, or on none where the when leaves the
    pin out."""
    free = [p.name for p in cell.pins if p.direction == "input" or p.three_state]
    for p in cell.pins:
        if not p.three_state:
            continue
        found = set()
        for bits in itertools.product((0, 1), repeat=len(free)):
            levels = dict(zip(free, bits))
            if logic.evaluate(when, {n: levels.get(n, 0) for n in _names(when, cell.name)}):
                found.add(bool(logic.evaluate(p.three_state, levels)))
        named = p.name in _names(when, f"cell {cell.name}")
        if found != {named}:
            raise LibertyError(f"cell {cell.name}: when {when!r} {'names' if named else 'leaves out'} pin "
                               f"{p.name}, whose three_state {p.three_state!r} is "
                               f"{'false' if named else 'true'} on an assignment it allows")


def voltage_kinds(p: PadPin) -> tuple[str, ...]:
    """The voltage groups a pin names: an inout pin both."""
    return {"input": ("input_voltage",), "output": ("output_voltage",),
            "inout": ("input_voltage", "output_voltage")}[p.direction]


def _voltage_groups(cells: list[PadLeakage], header: IoHeader, corner: IoCorner) -> list[str]:
    """The input_voltage and output_voltage groups the pins use, at the corner's supplies.

    Take each group's levels from the related pg pins of the pins using it, since the kit prints
    the typical levels in every corner's file. A group whose maxima differ from its high levels,
    or whose pins sit on different supplies, raises.
    """
    # find the supplies of each group's pins
    supplies = dict(header.voltage_map)
    used: dict[tuple[str, str], set[tuple[float, float]]] = {}
    for cell in cells:
        pg = _check_pins(cell, header)
        for p in cell.pins:
            rails = (supplies[pg[p.related_power_pin].voltage_name],
                     supplies[pg[p.related_ground_pin].voltage_name])
            for kind in voltage_kinds(p):
                used.setdefault((kind, p.voltage), set()).add(rails)

    # write the levels of each group used
    lines = []
    for kind in _LEVELS:
        groups = getattr(header, kind)
        for name in groups:
            if (kind, name) not in used:
                continue
            high, low, most, least = _LEVELS[kind]
            shipped = groups[name]
            if shipped[most] != shipped[high] or shipped[least] != shipped[low]:
                raise LibertyError(f"header {header.path}: {kind} ({name}) has {most} {shipped[most]} "
                                   f"against {high} {shipped[high]}, or {least} against {low}; "
                                   "its levels cannot be moved to the corner's supplies")
            rails = used[(kind, name)]
            if len(rails) != 1:
                raise LibertyError(f"{kind} ({name}) is used by pins on different supplies {sorted(rails)}")
            (power, ground), = rails
            lines += [f"  {kind} ({name}) {{",
                      f"    {high} : {_printed_number(power, high)};",
                      f"    {low} : {_printed_number(ground, low)};",
                      f"    {most} : {_printed_number(power, most)};",
                      f"    {least} : {_printed_number(ground, least)};",
                      "  }"]
    return lines


def io_library_header(header: IoHeader, corner: IoCorner, cells: list[PadLeakage], comment: str) -> str:
    """`library (culm_io_<corner>) {` and its attributes. The caller closes the group.

    Units, voltage_map, nom_* and the one operating_conditions group come from the IoHeader. No
    default capacitance, wire load or table of the shipped file is copied.
    """
    # check the header against the corner
    if not header.library.endswith("_" + corner.name):
        raise LibertyError(f"header {header.path} is of library {header.library}, not of corner {corner.name}")
    if len(header.operating_conditions) != 1:
        raise LibertyError(f"header {header.path}: {len(header.operating_conditions)} "
                           "operating_conditions groups; exactly one is needed")
    (oc,) = header.operating_conditions
    if not _LIBERTY_NAME.fullmatch(oc.name):
        raise LibertyError(f"header {header.path}: operating_conditions name {oc.name!r} is not a Liberty name")
    if abs(oc.voltage - corner.vdd) > _SAME or abs(oc.temperature - corner.temp) > _SAME:
        raise LibertyError(f"header {header.path}: operating_conditions {oc.name} is not at {corner.name}")
    for supply, volts in (("vdd", corner.vdd), ("iovdd", corner.iovdd)):
        if abs(header.voltage(supply) - volts) > _SAME:
            raise LibertyError(f"header {header.path}: voltage_map {supply} is not at {corner.name}")
    missing = [a for a in (*UNIT_ATTRS, "capacitive_load_unit") if a not in header.units]
    if missing:
        raise LibertyError(f"header {header.path}: no {', '.join(missing)}")
    leakage_unit_watts(header.units["leakage_power_unit"])

    # write the note, units and supplies
    if not comment.strip():
        raise LibertyError("library comment is empty")
    note = (f"Culm state-dependent leakage models of IO pads at {corner.name}.\n{comment}\n"
            f"Each {SOURCE_GROUP} group holds the power a state draws from the source\n"
            "driving the pad, which no pg pin carries; tools that do not know the group\n"
            "leave it out of leakage.")
    if header.derived_from:
        note += ("\nThe kit ships no IO library at this corner, so the units, nom_* values,\n"
                 f"voltage_map and leakage rule are those of {header.derived_from}.")
    lines = [f"library (culm_io_{corner.name}) {{"]
    lines += _comment(note, "  ", "library comment")
    lines.append("  delay_model : table_lookup;")
    lines += [f'  {a} : "{header.units[a]}";' for a in UNIT_ATTRS]
    lines.append(f"  capacitive_load_unit ({header.units['capacitive_load_unit']});")
    lines += [f"  voltage_map ({n}, {_printed_number(v, 'voltage_map')});" for n, v in header.voltage_map]

    # write nom_* and the operating conditions
    lines += [f"  nom_process : {_printed_number(header.nom_process, 'nom_process')};",
              f"  nom_temperature : {_printed_number(header.nom_temperature, 'nom_temperature')};",
              f"  nom_voltage : {_printed_number(header.nom_voltage, 'nom_voltage')};",
              f"  operating_conditions ({oc.name}) {{",
              f"    process : {_printed_number(oc.process, 'process')};",
              f"    temperature : {_printed_number(oc.temperature, 'temperature')};",
              f"    voltage : {_printed_number(oc.voltage, 'voltage')};",
              "  }"]
    if header.default_operating_conditions:
        lines.append(f"  default_operating_conditions : {oc.name};")
    lines.append("  default_cell_leakage_power : 0;")

    # declare the source power group and write the voltage groups
    lines += [f"  define_group ({SOURCE_GROUP}, cell);",
              f"  define (when, {SOURCE_GROUP}, string);",
              f"  define (value, {SOURCE_GROUP}, float);"]
    lines += _voltage_groups(cells, header, corner)
    return "\n".join(lines) + "\n"


def io_cell_group(cell: PadLeakage, header: IoHeader) -> str:
    """The text of one pad's `cell (NAME) { ... }` group, indented for a library group."""
    pg = _check_pins(cell, header)
    unit = header.units["leakage_power_unit"]

    # check the area
    if (isinstance(cell.area_um2, bool) or not isinstance(cell.area_um2, Real)
            or not math.isfinite(cell.area_um2) or cell.area_um2 <= 0):
        raise LibertyError(f"cell {cell.name}: area {cell.area_um2!r} um^2 is not a positive number")
    area = f"{float(cell.area_um2):.6f}".rstrip("0").rstrip(".")

    # check the states and their rails
    if not cell.states:
        raise LibertyError(f"cell {cell.name}: no state")
    rails = list(cell.states[0].rails)
    whens = [s.when for s in cell.states]
    if len(set(whens)) != len(whens):
        raise LibertyError(f"cell {cell.name}: a when given twice")
    for s in cell.states:
        if list(s.rails) != rails:
            raise LibertyError(f"cell {cell.name}: state {s.when!r} has rails {list(s.rails)}, "
                               f"the first state {rails}")
        if not _names(s.when, f"cell {cell.name}") <= {p.name for p in cell.pins}:
            raise LibertyError(f"cell {cell.name}: when {s.when!r} reads a name that is no pin")
    for r in rails:
        if r not in pg or pg[r].pg_type != "primary_power":
            raise LibertyError(f"cell {cell.name}: rail {r} is no primary_power pg pin")
    for s in cell.states:
        check_three_state_when(cell, s.when)

    # print each state's rails and source
    printed = {(s.when, r): _leakage_text(s.rails[r], unit, f"cell {cell.name}: {s.when!r} on {r}")
               for s in cell.states for r in rails}
    source = {s.when: _leakage_text(s.source_w, unit, f"cell {cell.name}: {s.when!r} from the pad's source")
              for s in cell.states}

    # write area and pg pins
    lines = [f"  cell ({cell.name}) {{",
             "    pad_cell : true;",
             f"    area : {area};"]
    for p in cell.pg_pins:
        lines += [f"    pg_pin ({p.name}) {{",
                  f"      pg_type : {p.pg_type};",
                  f'      voltage_name : "{p.voltage_name}";',
                  "    }"]

    # write one leakage_power group per state and rail
    for s in cell.states:
        for r in rails:
            lines += ["    leakage_power () {",
                      f'      when : "{s.when}";',
                      f"      value : {printed[(s.when, r)]};",
                      f"      related_pg_pin : {r};",
                      "    }"]

    # write the rule's statistic in the header's form
    if header.leakage_form == "pg_pin":
        for r in rails:
            lines += ["    leakage_power () {",
                      f"      value : {_rule([printed[(w, r)] for w in whens], header.leakage_rule)};",
                      f"      related_pg_pin : {r};",
                      "    }"]
    elif header.leakage_form == "cell_leakage_power":
        totals = [str(sum(Decimal(printed[(w, r)]) for r in rails)) for w in whens]
        lines.append(f"    cell_leakage_power : {_rule(totals, header.leakage_rule)};")
    else:
        raise LibertyError(f"leakage form {header.leakage_form!r} is not one of {', '.join(LEAKAGE_FORMS)}")

    # write the power drawn from the pad's source
    for s in cell.states:
        lines += [f"    {SOURCE_GROUP} () {{",
                  f'      when : "{s.when}";',
                  f"      value : {source[s.when]};",
                  "    }"]

    # write the signal pins
    cap_unit = capacitance_unit_farads(header.units["capacitive_load_unit"])
    for p in cell.pins:
        lines += [f"    pin ({p.name}) {{", f"      direction : {p.direction};"]
        if p.function:
            lines.append(f'      function : "{p.function}";')
        if p.three_state:
            lines.append(f'      three_state : "{p.three_state}";')
        if p.is_pad:
            lines.append("      is_pad : true;")
        if p.capacitance_pf is not None:
            lines.append(f"      capacitance : {p.capacitance_pf * 1e-12 / cap_unit:.6f};")
        if p.rise_capacitance_pf is not None:
            lines += [f"      rise_capacitance : {p.rise_capacitance_pf * 1e-12 / cap_unit:.6f};",
                      f"      fall_capacitance : {p.fall_capacitance_pf * 1e-12 / cap_unit:.6f};"]
        lines += [f"      {kind} : {p.voltage};" for kind in voltage_kinds(p)]
        lines += [f"      related_power_pin : {p.related_power_pin};",
                  f"      related_ground_pin : {p.related_ground_pin};",
                  "    }"]
    lines.append("  }")
    return "\n".join(lines) + "\n"


def capacitance_unit_farads(text: str) -> float:
    """F of one capacitive_load_unit, from its `1,pf` or `1,ff` form."""
    m = re.fullmatch(r"\s*([0-9.eE+-]+)\s*,\s*(pf|ff)\s*", text, re.IGNORECASE)
    if not m:
        raise LibertyError(f"capacitive_load_unit {text!r} is not a number and pf or ff")
    return float(m.group(1)) * (1e-12 if m.group(2).lower() == "pf" else 1e-15)


def write_io_library(path: Path, header: IoHeader, corner: IoCorner, cells: list[PadLeakage],
                     comment: str, generator: str | None = None) -> Path:
    """One IO library file, e.g. culm_io_<corner>.lib. The comment names the source of the values,
    and a generator, the command that writes the file, heads it."""
    if not cells:
        raise LibertyError(f"{path}: no cell to write")
    names = [c.name for c in cells]
    if len(set(names)) != len(names):
        raise LibertyError(f"{path}: a cell given twice ({', '.join(names)})")
    body = "".join(io_cell_group(c, header) for c in cells)

    # head the file with its generator
    note = ""
    if generator is not None:
        note = "\n".join(_comment(f"Generated file, not to be edited: written by `{generator}` (culm.pads.run.write)",
                                  "", "generator")) + "\n"
    path = Path(path)
    _write(path, note + io_library_header(header, corner, cells, comment) + body + "}\n")
    return path


# ---------------------------------------------------------------------------------------------
# read a library back

def _scale(lib, path: Path) -> float:
    units = lib.get_attributes("leakage_power_unit")
    if len(units) != 1:
        raise LibertyError(f"{path}: leakage_power_unit {len(units)} times, expected once")
    try:
        return leakage_unit_watts(_text(units[0]))
    except HeaderError as e:
        raise LibertyError(f"{path}: {e}") from e


def _cells(lib, path: Path, names: list[str]) -> dict[str, object]:
    found = {}
    for g in lib.get_groups("cell"):
        name = _text(g.args[0]) if g.args else ""
        if name in names:
            if name in found:
                raise LibertyError(f"{path}: cell {name} twice")
            found[name] = g
    missing = [n for n in names if n not in found]
    if missing:
        raise LibertyError(f"{path}: no cell {', '.join(missing)}")
    return found


def _one_value(group, where: str) -> float:
    values = group.get_attributes("value")
    if len(values) != 1:
        raise LibertyError(f"{where}: {len(values)} value attributes, expected 1")
    v = values[0]
    if isinstance(v, bool) or not isinstance(v, Real) or not math.isfinite(v):
        raise LibertyError(f"{where}: value {v!r} is not a finite number")
    return float(v)


def _optional(group, attr: str, where: str) -> str | None:
    found = group.get_attributes(attr)
    if len(found) > 1:
        raise LibertyError(f"{where}: {attr} {len(found)} times")
    return _text(found[0]) if found else None


def read_io_leakage_cells(path: Path, cells: list[str]) -> dict[str, dict[tuple[str | None, str | None], float]]:
    """Each named cell's leakage_power groups in file order, (when or None, related_pg_pin or None)
    -> W, from one parse of the file. A missing cell or value, or a key given twice, raises."""
    # parse once and find the unit and the cells
    lib = _library(path)
    scale = _scale(lib, path)
    found = _cells(lib, path, cells)

    # read each group's when, rail and value
    out = {}
    for name, group in found.items():
        rows: dict[tuple[str | None, str | None], float] = {}
        for k, g in enumerate(group.get_groups("leakage_power")):
            where = f"{path}: cell {name}: leakage_power group {k + 1}"
            key = (_optional(g, "when", where), _optional(g, "related_pg_pin", where))
            if key in rows:
                raise LibertyError(f"{where}: when {key[0]!r} on {key[1]} given twice")
            rows[key] = _one_value(g, where) * scale
        out[name] = rows
    return out


def read_io_leakage(path: Path, cell: str) -> dict[tuple[str | None, str | None], float]:
    """(when or None, related_pg_pin or None) -> W of each leakage_power group of one cell."""
    return read_io_leakage_cells(path, [cell])[cell]


def read_io_source_power(path: Path, cell: str) -> dict[str, float]:
    """when -> W drawn from the pad's own source, from the cell's source power groups."""
    lib = _library(path)
    scale = _scale(lib, path)
    out = {}
    for k, g in enumerate(_cells(lib, path, [cell])[cell].get_groups(SOURCE_GROUP)):
        where = f"{path}: cell {cell}: {SOURCE_GROUP} group {k + 1}"
        when = _optional(g, "when", where)
        if when is None or when in out:
            raise LibertyError(f"{where}: when missing or given twice")
        out[when] = _one_value(g, where) * scale
    return out


def read_io_pin_attributes(path: Path, cell: str) -> dict[str, dict[str, str]]:
    """pin -> its simple attributes as written, of one cell's signal pins."""
    out = {}
    for g in _cells(_library(path), path, [cell])[cell].get_groups("pin"):
        name = _text(g.args[0]) if g.args else ""
        if not name or name in out:
            raise LibertyError(f"{path}: cell {cell}: a pin unnamed or given twice")
        out[name] = {a.name: _text(a.value) for a in g.attributes}
    return out


def read_io_pins(path: Path, cell: str) -> dict[str, tuple[str, str | None]]:
    """pin -> (direction, function or None) of one cell's signal pins, in file order."""
    out = {}
    for g in _cells(_library(path), path, [cell])[cell].get_groups("pin"):
        name = _text(g.args[0]) if g.args else ""
        where = f"{path}: cell {cell}: pin {name}"
        direction = _optional(g, "direction", where)
        if not name or name in out or direction not in ("input", "output", "inout"):
            raise LibertyError(f"{where}: unnamed, given twice, or direction {direction!r}")
        out[name] = (direction, _optional(g, "function", where))
    return out
