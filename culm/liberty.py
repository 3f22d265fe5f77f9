"""Liberty leakage writer, merge and read-back."""
from __future__ import annotations

import math
import os
import re
from decimal import ROUND_HALF_EVEN, Decimal
from numbers import Real
from pathlib import Path

from . import logic
from .capacitance import CellCharges, edge_capacitances
from .cells import Cell
from .header import RULES, Header, capacitive_unit_farads, leakage_unit_watts, parse_text
from .states import enumerate_states, when_string

DECIMALS = 4   # decimals of every printed leakage number, in the file's leakage_power_unit
DIGITS = 6     # significant digits of every printed capacitance, in the file's capacitive_load_unit
UNIT_ATTRS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
              "leakage_power_unit")


class LibertyError(Exception):
    pass


def to_capacitive_unit(farads: float, unit: str) -> float:
    """F to the capacitive_load_unit `unit` (e.g. '1,pf'); a unit of another form raises."""
    return farads / capacitive_unit_farads(unit)


def to_leakage_unit(watts: float, unit: str) -> float:
    """W to the leakage_power_unit `unit` (e.g. '1pW'); a unit of another form raises."""
    return watts / leakage_unit_watts(unit)


# ---------------------------------------------------------------------------------------------
# write Liberty

def _number(x: float, what: str) -> str:
    """A header number, integral values without a point (25, -40), others as repr (1.08)."""
    if isinstance(x, bool) or not isinstance(x, Real) or not math.isfinite(x):
        raise LibertyError(f"{what} {x!r} is not a finite number")
    x = float(x)
    return str(int(x)) if x.is_integer() else repr(x)


def _printed(value: float) -> str:
    return f"{value:.{DECIMALS}f}"


def _rule(printed: list[str], rule: str) -> str:
    """The header's rule (mean, max or min) over the printed values, printed the same way."""
    d = [Decimal(p) for p in printed]
    if rule == "mean":
        stat = sum(d) / len(d)
    elif rule == "max":
        stat = max(d)
    elif rule == "min":
        stat = min(d)
    else:
        raise LibertyError(f"cell_leakage_power rule {rule!r} is not one of {', '.join(RULES)}")
    return str(stat.quantize(Decimal(1).scaleb(-DECIMALS), rounding=ROUND_HALF_EVEN))


def _state_values(cell: Cell, states, values_w: dict[int, float], unit: str) -> list[str]:
    """Printed value of each state, in state order.

    A missing or extra state, a value that is not a finite number >= 0 W, or a positive value
    that prints as zero raises, naming the cell and the state. Nothing defaults.
    """
    # refuse values of unknown states
    known = {s.index for s in states}
    extra = sorted(set(values_w) - known, key=repr)
    if extra:
        raise LibertyError(f"cell {cell.name}: value for state {extra[0]!r}, which is not one of "
                           f"its {len(states)} states")

    # check and print each state's value
    out = []
    for s in states:
        where = f"cell {cell.name}: state {s.index} ({s.label})"
        if s.index not in values_w:
            raise LibertyError(f"{where}: no value")
        w = values_w[s.index]
        if isinstance(w, bool) or not isinstance(w, Real) or not math.isfinite(w):
            raise LibertyError(f"{where}: value {w!r} W is not a finite number")
        if w < 0:
            raise LibertyError(f"{where}: value {w!r} W is negative")

        # convert through to_leakage_unit, the one conversion from W
        text = _printed(to_leakage_unit(float(w), unit))
        if w > 0 and Decimal(text) == 0:
            raise LibertyError(f"{where}: value {w!r} W prints as {text} in {unit}")
        out.append(text)
    return out


def _significant(value: float) -> str:
    # print DIGITS significant digits without an exponent
    return format(Decimal(f"{value:.{DIGITS}g}"), "f")


def _pin_capacitances(cell: Cell, charges: CellCharges, unit: str) -> dict[str, tuple[str, str, str]]:
    """Printed capacitance, rise_capacitance and fall_capacitance of each input pin.

    A three-state or bidirectional pin, a missing or extra pin, or a charge or swing that is not
    a finite positive number raises, naming the cell and the pin. Nothing defaults.
    """
    # Refuse three-state and bidirectional pins, since their capacitance would be taken with the
    # driver off, which Culm does not build.
    for p in cell.pins:
        if p.direction == "inout" or p.three_state:
            raise LibertyError(f"cell {cell.name}: pin {p.name} is three-state or bidirectional "
                               f"(direction {p.direction}, three_state {p.three_state!r}); its "
                               "capacitance would be taken with the driver off, which is not built")
        if p.direction not in ("input", "output"):
            raise LibertyError(f"cell {cell.name}: pin {p.name} has direction {p.direction}; "
                               "only input and output pins are written")

    # refuse charges of a pin that is no input
    extra = sorted(set(charges.pins) - set(cell.inputs), key=repr)
    if extra:
        raise LibertyError(f"cell {cell.name}: charges for pin {extra[0]!r}, which is no input")

    # check each input's charges and swing
    out = {}
    for pin in cell.inputs:
        where = f"cell {cell.name}: pin {pin}"
        if pin not in charges.pins:
            raise LibertyError(f"{where}: no charges")
        charge = charges.pins[pin]
        for what, x in (("rise charge", charge.rise), ("fall charge", charge.fall), ("swing", charge.swing)):
            if isinstance(x, bool) or not isinstance(x, Real) or not math.isfinite(x) or x <= 0:
                raise LibertyError(f"{where}: {what} {x!r} is not a finite positive number")

        # turn charge and swing into capacitance, and print it in the file's unit
        rise, fall, mean = edge_capacitances(charge.rise, charge.fall, charge.swing)
        out[pin] = tuple(_significant(to_capacitive_unit(f, unit)) for f in (mean, rise, fall))
    return out


def cell_group(cell: Cell, header: Header, values_w: dict[int, float], area_um2: float,
               charges: CellCharges, comment: str | None = None) -> str:
    """The text of one `cell (NAME) { ... }` group, indented for a library group.

    values_w maps State.index to the state's static power in W. area_um2 is the LEF SIZE.
    charges holds each input pin's charges and swing from one capacitance run. The comment,
    which names the source of the values, opens the group, followed by the capacitance run.
    """
    # print the pin capacitances and the state values
    capacitances = _pin_capacitances(cell, charges, header.units["capacitive_load_unit"])
    unit = header.units["leakage_power_unit"]
    states = enumerate_states(cell)
    printed = _state_values(cell, states, values_w, unit)

    # check the area
    if isinstance(area_um2, bool) or not isinstance(area_um2, Real) \
            or not math.isfinite(area_um2) or area_um2 <= 0:
        raise LibertyError(f"cell {cell.name}: area {area_um2!r} um^2 is not a positive number")
    area = f"{float(area_um2):.6f}".rstrip("0").rstrip(".")

    # write area, rails, cell_leakage_power and the ff or latch group
    storage = cell.storage
    variables = set(storage.variables)
    lines = [f"  cell ({cell.name}) {{"]
    note = (f"Pin capacitances are charge over swing from culm capacitance run {charges.run}, each pin "
            f"edging alone from the held state {charges.held} and back, and capacitance is the mean "
            "of rise_capacitance and fall_capacitance.")
    if cell.preset:
        note += " The preset's first edge sets the stored bit, so its second edge starts with the bit at 1."
    lines += _comment(note if comment is None else f"{comment}\n{note}", "    ", "cell comment")
    lines.append(f"    area : {area};")
    if cell.gating:
        lines.append(f'    clock_gating_integrated_cell : "{cell.gating}";')
    lines += [
        "    pg_pin (VDD) {",
        "      pg_type : primary_power;",
        '      voltage_name : "VDD";',
        "    }",
        "    pg_pin (VSS) {",
        "      pg_type : primary_ground;",
        '      voltage_name : "VSS";',
        "    }",
        f"    cell_leakage_power : {_rule(printed, header.leakage_rule)};",
        f"    {storage.group} ({storage.variables[0]},{storage.variables[1]}) {{",
    ]
    lines += [f'      {name} : "{expr}";' for name, expr in storage.attributes]
    lines.append("    }")

    # Write one leakage_power group per state, in state order. The when string names the stored
    # bit through its output, never through IQ or IQN.
    for s, value in zip(states, printed):
        when = when_string(cell, s)
        if logic.names(when) & variables:
            raise LibertyError(f"cell {cell.name}: state {s.index}: when {when!r} names a "
                               f"{storage.group} variable ({', '.join(storage.variables)})")
        lines += ["    leakage_power () {",
                  f'      when : "{when}";',
                  f"      value : {value};",
                  "      related_pg_pin : VDD;",
                  "    }"]

    # write pins, inputs with their capacitances, and no timing groups yet
    for p in cell.pins:
        lines += [f"    pin ({p.name}) {{", f"      direction : {p.direction};"]
        if p.direction == "input":
            mean, rise, fall = capacitances[p.name]
            lines += [f"      capacitance : {mean};",
                      f"      rise_capacitance : {rise};",
                      f"      fall_capacitance : {fall};"]
        if p.clock:
            lines.append("      clock : true;")
        if p.gate_role:
            lines.append(f"      clock_gate_{p.gate_role}_pin : true;")
        if p.direction == "output":
            if not p.function:
                raise LibertyError(f"cell {cell.name}: output {p.name} has no function")
            lines.append(f'      function : "{p.function}";')
        lines += ["      related_power_pin : VDD;",
                  "      related_ground_pin : VSS;",
                  "    }"]
    lines.append("  }")
    return "\n".join(lines) + "\n"


def _comment(text: str, indent: str, what: str) -> list[str]:
    # refuse empty text or comment delimiters
    if not text.strip():
        raise LibertyError(f"{what} is empty")
    if "*/" in text or "/*" in text:
        raise LibertyError(f"{what} holds a comment delimiter: {text!r}")

    # indent the lines under the opening mark
    body = [line.rstrip() for line in text.strip().splitlines()]
    lines = [f"{indent}/* {body[0]}"] + [f"{indent}   {line}" if line else "" for line in body[1:]]
    lines[-1] += " */"
    return lines


def library_header(header: Header, corner: str) -> str:
    """`library (culm_<corner>) {` and its attributes. The caller closes the group.

    Units, nom_* and the one operating_conditions group come from the Header. No default_*
    attribute, wire load or other number of the shipped file is copied.
    """
    # check the corner and the header
    if not re.fullmatch(r"[A-Za-z0-9_]+", corner):
        raise LibertyError(f"corner {corner!r} is not a Liberty name")
    if not header.library.endswith("_" + corner):
        raise LibertyError(f"header {header.path} is of library {header.library}, "
                           f"not of corner {corner}")
    if len(header.operating_conditions) != 1:
        names = ", ".join(c.name for c in header.operating_conditions) or "none"
        raise LibertyError(f"header {header.path}: {len(header.operating_conditions)} "
                           f"operating_conditions groups ({names}); exactly one is needed")
    (oc,) = header.operating_conditions
    if not re.fullmatch(r"[A-Za-z0-9_]+", oc.name):
        raise LibertyError(f"header {header.path}: operating_conditions name {oc.name!r} "
                           "is not a Liberty name")
    missing = [a for a in (*UNIT_ATTRS, "capacitive_load_unit") if a not in header.units]
    if missing:
        raise LibertyError(f"header {header.path}: no {', '.join(missing)}")
    leakage_unit_watts(header.units["leakage_power_unit"])   # the unit must be a power unit
    capacitive_unit_farads(header.units["capacitive_load_unit"])   # and this one a capacitance unit

    # write the attributes
    lines = [f"library (culm_{corner}) {{"]
    note = (f"Culm state-dependent leakage models at {corner}. Each cell's comment names "
            "the source of its values.")
    if header.derived_from:
        note += (f" The kit ships no library at this corner, so the units, nom_* values and "
                 f"cell_leakage_power rule are those of {header.derived_from}.")
    lines += _comment(note, "  ", "library comment")
    lines.append("  delay_model : table_lookup;")
    lines += [f'  {a} : "{header.units[a]}";' for a in UNIT_ATTRS]
    lines.append(f"  capacitive_load_unit ({header.units['capacitive_load_unit']});")
    lines += [f"  nom_process : {_number(header.nom_process, 'nom_process')};",
              f"  nom_temperature : {_number(header.nom_temperature, 'nom_temperature')};",
              f"  nom_voltage : {_number(header.nom_voltage, 'nom_voltage')};",
              f"  operating_conditions ({oc.name}) {{",
              f"    process : {_number(oc.process, 'process')};",
              f"    temperature : {_number(oc.temperature, 'temperature')};",
              f"    voltage : {_number(oc.voltage, 'voltage')};",
              "  }",
              f"  default_operating_conditions : {oc.name};",
              f"  voltage_map (VDD, {_number(header.nom_voltage, 'nom_voltage')});",
              "  voltage_map (VSS, 0);"]
    return "\n".join(lines) + "\n"


def _write(path: Path, text: str) -> None:
    # replace the file in one step
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


def write_cell_library(path: Path, header: Header, corner: str, comment: str, cell: Cell,
                       values_w: dict[int, float], area_um2: float, charges: CellCharges) -> Path:
    """One library file holding one cell, e.g. build/lib/<corner>/<cell>.lib."""
    text = (library_header(header, corner) + cell_group(cell, header, values_w, area_um2, charges, comment)
            + "}\n")
    path = Path(path)
    _write(path, text)
    return path


# ---------------------------------------------------------------------------------------------
# merge per-cell files

_CELL_HEAD = re.compile(r'\s*cell\s*\(\s*"?([^"()\s]+)"?\s*\)\s*')


def _split(text: str, where: str) -> tuple[str, str, str, str]:
    """(head, cell name, cell group text, tail) of a file holding one library with one cell.

    Braces are matched, skipping comments and quoted strings. The cell group text runs from
    the start of its line to the end of the line of its closing brace.
    """
    depth, i, n = 0, 0, len(text)
    stmt = 0            # start of the statement being read (after the last ; { or })
    tops = 0            # top-level groups opened
    cells = []          # (name, start, end)
    open_cell = None    # (name, start) while inside a cell group
    while i < n:
        ch = text[i]

        # skip comments and quoted strings
        if text.startswith("/*", i):
            j = text.find("*/", i + 2)
            if j < 0:
                raise LibertyError(f"{where}: comment not closed")
            i = j + 2
            continue
        if ch == '"':
            j = i + 1
            while j < n and text[j] != '"':
                j += 2 if text[j] == "\\" else 1
            if j >= n:
                raise LibertyError(f"{where}: quoted string not closed")
            i = j + 1
            continue

        # open a group, noting a cell group's start
        if ch == "{":
            if depth == 0:
                tops += 1
                if tops > 1:
                    raise LibertyError(f"{where}: more than one top-level group")
            elif depth == 1:
                head = re.sub(r"/\*.*?\*/", " ", text[stmt:i], flags=re.S)
                m = _CELL_HEAD.fullmatch(head)
                if m:
                    seg = text[stmt:i]
                    first = stmt + len(seg) - len(seg.lstrip())
                    start = text.rfind("\n", 0, first) + 1
                    if text[start:first].strip():
                        start = first
                    open_cell = (m.group(1), start)
            depth += 1
            stmt = i + 1
        # close a group, noting a cell group's end
        elif ch == "}":
            depth -= 1
            if depth < 0:
                raise LibertyError(f"{where}: unbalanced braces: '}}' with no group open")
            if depth == 1 and open_cell:
                end = text.find("\n", i)
                end = n if end < 0 else end + 1
                if text[i + 1:end].strip():
                    raise LibertyError(f"{where}: text after the close of cell {open_cell[0]} "
                                       "on its line")
                cells.append((*open_cell, end))
                open_cell = None
            stmt = i + 1
        elif ch == ";":
            stmt = i + 1
        i += 1

    # require one library holding one cell
    if depth:
        raise LibertyError(f"{where}: unbalanced braces: {depth} group(s) not closed")
    if tops == 0:
        raise LibertyError(f"{where}: no library group")
    if not cells:
        raise LibertyError(f"{where}: no cell group")
    if len(cells) > 1:
        raise LibertyError(f"{where}: {len(cells)} cell groups "
                           f"({', '.join(c[0] for c in cells)}); one is expected")
    (name, start, end), = cells
    return text[:start], name, text[start:end], text[end:]


def merge(paths: list[Path], out: Path, order: list[str], leave_out: set[str] = frozenset(),
          *, generator: str) -> list[str]:
    """Merge the per-cell files of one corner into `out`; returns the cell names written.

    Cells are written in `order`, the kit's cell-list order, and a cell in leave_out is skipped.
    All headers must be identical text and each file must hold one cell group.
    """
    if not paths:
        raise LibertyError(f"{out}: no per-cell file to merge")
    head = tail = first = None
    groups: dict[str, tuple[str, Path]] = {}

    # split each file, checking headers and names
    for p in map(Path, paths):
        try:
            text = p.read_text()
        except OSError as e:
            raise LibertyError(f"{p}: cannot be read ({e})") from e
        h, name, group, t = _split(text, str(p))
        if head is None:
            head, tail, first = h, t, p
        elif (h, t) != (head, tail):
            raise LibertyError(f"headers differ: {first} and {p}")
        if name in groups:
            raise LibertyError(f"cell {name} in both {groups[name][1]} and {p}")
        groups[name] = (group, p)

    # order the cells
    unplaced = [c for c in groups if c not in order]
    if unplaced:
        raise LibertyError(f"cell {unplaced[0]} ({groups[unplaced[0]][1]}) is not in the cell order")
    names = [c for c in order if c in groups and c not in leave_out]
    left = [c for c in order if c in groups and c in leave_out]

    # write with a generator note
    note = (f"Generated file, not to be edited: written by `{generator}` (culm.liberty.merge)\n"
            f"from {len(groups)} per-cell file(s); {len(names)} cell(s) written"
            + (f", left out: {', '.join(left)}." if left else "."))
    text = "\n".join(_comment(note, "", "generator")) + "\n" + head \
        + "".join(groups[c][0] for c in names) + tail
    _write(Path(out), text)
    return names


# ---------------------------------------------------------------------------------------------
# read written files back

def _library(path: Path):
    # read the file
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise LibertyError(f"{path}: cannot be read ({e})") from e

    # parse it
    try:
        lib = parse_text(text)
    except Exception as e:   # liberty-parser raises several types on bad input
        raise LibertyError(f"{path}: liberty-parser cannot parse it: {e}") from e
    if lib.group_name != "library":
        raise LibertyError(f"{path}: top-level group is {lib.group_name}, not library")
    return lib


def _name(arg) -> str:
    return str(getattr(arg, "value", arg)).strip('"')


def _cell(path: Path, cell_name: str):
    found = [g for g in _library(path).get_groups("cell") if g.args and _name(g.args[0]) == cell_name]
    if not found:
        raise LibertyError(f"{path}: no cell {cell_name}")
    if len(found) > 1:
        raise LibertyError(f"{path}: cell {cell_name} {len(found)} times")
    return found[0]


def _one(group, attr: str, where: str):
    values = group.get_attributes(attr)
    if not values:
        raise LibertyError(f"{where}: no {attr}")
    if len(values) > 1:
        raise LibertyError(f"{where}: {attr} {len(values)} times")
    return values[0]


def _float(v, where: str) -> float:
    if isinstance(v, bool) or not isinstance(v, Real) or not math.isfinite(v):
        raise LibertyError(f"{where}: {v!r} is not a finite number")
    return float(v)


def _leakage_groups(group, where: str) -> list[tuple[str | None, float]]:
    """(when or None, value) of each leakage_power group of a cell group, in file order."""
    rows = []
    for k, g in enumerate(group.get_groups("leakage_power")):
        at = f"{where}: leakage_power group {k + 1}"
        whens = g.get_attributes("when")
        if len(whens) > 1:
            raise LibertyError(f"{at}: when {len(whens)} times")
        rows.append((_name(whens[0]) if whens else None, _float(_one(g, "value", at), f"{at}: value")))
    return rows


def read_leakage(path: Path, cell_name: str) -> dict[str, float]:
    """when -> value (in the file's leakage_power_unit) of each leakage_power group of the cell.

    A group without when or value, or a when given twice, raises.
    """
    out: dict[str, float] = {}
    where = f"{path}: cell {cell_name}"
    for k, (when, value) in enumerate(_leakage_groups(_cell(path, cell_name), where)):
        if when is None:
            raise LibertyError(f"{where}: leakage_power group {k + 1}: no when")
        if when in out:
            raise LibertyError(f"{where}: leakage_power group {k + 1}: when {when!r} given twice")
        out[when] = value
    return out


def read_shipped_leakage(path: Path, cells: list[str]) -> tuple[str, dict[str, list[tuple[str | None, float]]]]:
    """The file's leakage_power_unit, and each named cell's leakage_power groups in file order as
    (when or None, value in that unit), from one parse of the file. A cell that is absent or
    given twice, or a group without a value, raises. A group without when gives None."""
    lib = _library(path)
    unit = _name(_one(lib, "leakage_power_unit", str(path)))
    leakage_unit_watts(unit)
    found = {}
    for g in lib.get_groups("cell"):
        if g.args and _name(g.args[0]) in cells:
            name = _name(g.args[0])
            if name in found:
                raise LibertyError(f"{path}: cell {name} twice")
            found[name] = g
    missing = [c for c in cells if c not in found]
    if missing:
        raise LibertyError(f"{path}: no cell {', '.join(missing)}")

    # read each group's when and value
    return unit, {name: _leakage_groups(group, f"{path}: cell {name}") for name, group in found.items()}


def read_cell_leakage_power(path: Path, cell_name: str) -> float:
    where = f"{path}: cell {cell_name}"
    return _float(_one(_cell(path, cell_name), "cell_leakage_power", where),
                  f"{where}: cell_leakage_power")


def read_unit(path: Path) -> str:
    """The file's leakage_power_unit as printed, e.g. '1pW'."""
    unit = _name(_one(_library(path), "leakage_power_unit", str(path)))
    leakage_unit_watts(unit)
    return unit


def read_cells(path: Path) -> list[str]:
    """Names of the cell groups of a written Liberty file, in file order."""
    return [_name(g.args[0]) for g in _library(path).get_groups("cell") if g.args]
