"""Input pin capacitance of a cell."""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .cells import Cell, CellError, load_cell
from .corners import PROCESS_CORNERS, WRITTEN_CORNERS, CornerError, libraries_of_process, parse_corner
from .ngspice import Progress, fill_template, run_deck
from .reference import compose_values
from .states import Sequence, State, enumerate_states, when_string, write_sequence

DECKS = Path(__file__).resolve().parent.parent / "decks"
NETLIST = "sg13g2_stdcell.spice"   # the kit's cell netlist, found on the .spiceinit's sourcepath
RAILS = ("VDD", "VSS")

EDGE = 100e-12     # s, 0 to 100 % ramp of every input edge, the write's as well
HOLD = 10e-9       # s from the write's last event to the first measured edge
WINDOW = 5e-9      # s from each measured edge's start to the next edge or the end of the run
TSTEP = 10e-12     # s, print step
TMAX = 10e-12      # s, explicit maximum step, a tenth of the edge
GMIN = 1e-15       # S
ABSTOL = 1e-16     # A
# Allow 1 % of a window's charge, since a node that an edge leaves floating, such as one a PMOS
# pulls toward 0, keeps leaking toward its level after the window. Its current falls about as
# 1 / t, so a longer window does not lower the ratio, while an edge cut off mid-switch exceeds
# it many times over.
SETTLE_REL = 1e-2
MAX_TRANSIENTS = 8   # per session, bounding the work by transients, never by seconds
PREFIXES = ("qi_", "ie_", "iq_", "pt_", "pv_")


class CapacitanceError(Exception):
    pass


@dataclass(frozen=True)
class PinCharge:
    rise: float    # C the pin's source delivers over the 0 to 1 edge's window
    fall: float    # C the pin's source takes back over the 1 to 0 edge's window
    swing: float   # V, the supply the pin swings to


@dataclass(frozen=True)
class CellCharges:
    run: str                    # run id of the ngspice session
    held: str                   # when string of the held state
    pins: dict[str, PinCharge]  # input pin -> its charges


# Hold the storage closed (clock or enable inactive), clear and preset inactive, every other
# input at 0 and the stored bit at 0. An active-low control held at 1 falls first. A preset's
# first edge sets the bit, so its second edge starts with the bit at 1.
def held_state(cell: Cell) -> State:
    strobe, active = cell.strobe
    levels = {p: 0 for p in cell.inputs}
    levels[strobe] = 1 - active
    for control in filter(None, (cell.clear, cell.preset)):
        levels[control[0]] = 1 - control[1]
    found = [s for s in enumerate_states(cell) if dict(s.inputs) == levels and s.iq_free and s.iq == 0]
    if len(found) != 1:
        raise CapacitanceError(f"{cell.name}: {len(found)} states match the held levels {levels} "
                               "with the stored bit free at 0; one is needed")
    return found[0]


def edge_order(level: int) -> tuple[str, str]:
    """The edges of a pin's first and second windows. A pin held at 1 falls first."""
    return ("fall", "rise") if level else ("rise", "fall")


def label_charges(level: int, first: float, second: float) -> tuple[float, float]:
    """(rise, fall) charges from those of the first and second windows of a pin held at `level`."""
    by_edge = dict(zip(edge_order(level), (first, second)))
    return by_edge["rise"], by_edge["fall"]


def edge_capacitances(rise: float, fall: float, swing: float) -> tuple[float, float, float]:
    """(rise, fall, mean) capacitance in F from the edges' charges in C and the swing in V.

    Each edge's capacitance is its charge over the swing, and the pin's capacitance is the mean
    of the two edges'.
    """
    rise_f, fall_f = rise / swing, fall / swing
    return rise_f, fall_f, (rise_f + fall_f) / 2


def window_charge(edge: str, integral: float, static: float) -> float:
    """The charge of one edge from ngspice's integral of the source current over its window.

    ngspice counts a source's current positive into its + node, so a source delivering charge
    on a rising edge integrates negative. The current at the window's end is taken as the pin's
    static current and subtracted times the window. It is the gate current of the pin's
    transistors, or the leakage of a node the edge left floating.
    """
    sign = -1.0 if edge == "rise" else 1.0
    return sign * (integral - static * WINDOW)


def settled(end: float, earlier: float, charge: float) -> bool:
    """|i(end) - i(end - window / 4)| * WINDOW <= 1 % of the charge, the rule of every window."""
    if not all(math.isfinite(x) for x in (end, earlier, charge)):
        return False   # inf - 1 <= inf would pass
    return abs(end - earlier) * WINDOW <= SETTLE_REL * abs(charge)


def round_time(t: float) -> float:
    # Round each time to 9 digits, since a sum such as 1.39e-08 + 5e-09 prints with 16 and
    # ngspice's meas may read such an end past the run.
    return float(f"{t:.9g}")


def edge_times(sequence: Sequence) -> tuple[float, float, float]:
    """Start of the first and second measured edges, and the end of the transient, s."""
    first = round_time(sequence.end + HOLD)
    return first, round_time(first + WINDOW), round_time(first + 2 * WINDOW)


def pwl_points(sequence: Sequence, pin: str, measured: bool, level: int) -> list[tuple[float, int]]:
    """(time, 0/1 level) corners of one source: the write, then the two edges if measured."""
    events = [(t, v) for t, p, v in sequence.events if p == pin]
    if measured:
        first, second, _ = edge_times(sequence)
        events += [(first, 1 - level), (second, level)]

    # ramp each change over EDGE, refusing a change that starts before the last one ends
    points = [(0.0, sequence.start[pin])]
    now = sequence.start[pin]
    for t, v in events:
        if t <= points[-1][0]:
            raise CapacitanceError(f"{pin}: an edge at {t!r} s starts before the last one ends")
        points += [(t, now), (round_time(t + EDGE), v)]
        now = v
    return points


def window_measures(source: str, tag: str, first: float, second: float, end: float) -> list[str]:
    """Control lines that integrate a source's current over the windows from the first edge to the
    second and from the second to the end, read it at the end of the hold and of each window and a
    quarter of each earlier, and print the results under `tag`."""
    lines = [f"  let pin_current = i({source})"]
    for w, (start, stop) in enumerate(((first, second), (second, end)), 1):
        lines += [f"  meas tran m_q integ pin_current from={start!r} to={stop!r}", f"  let qi_{w}_{tag} = m_q"]
    for w, (stop, length) in enumerate(((first, HOLD), (second, WINDOW), (end, WINDOW))):
        lines += [f"  meas tran m_i find pin_current at={stop!r}", f"  let ie_{w}_{tag} = m_i",
                  f"  meas tran m_i find pin_current at={round_time(stop - length / 4)!r}", f"  let iq_{w}_{tag} = m_i"]
    lines.append("  print " + " ".join(f"{kind}_{w}_{tag}" for kind, ws in
                                       (("qi", (1, 2)), ("ie", (0, 1, 2)), ("iq", (0, 1, 2))) for w in ws))
    return lines


def result_names(cell: Cell, count: int) -> set[str]:
    """Result names as ngspice prints them (it lowers the case of vector names)."""
    names = set()
    for pi in range(count):
        names |= {f"pt_k{pi}", f"pv_k{pi}"}
        for pin in cell.inputs:
            tag = f"{pin.lower()}_k{pi}"
            names |= {f"qi_{w}_{tag}" for w in (1, 2)}
            names |= {f"{kind}_{w}_{tag}" for kind in ("ie", "iq") for w in (0, 1, 2)}
    return names


def render_deck(cell: Cell, ports: tuple[str, ...], process: str, points: list[tuple[float, float]],
                netlist: str = NETLIST, template: Path = DECKS / "pin_capacitance.sp") -> tuple[str, set[str]]:
    """The deck of one ngspice session over (V, T) points and the result names it must print."""
    # check the process corner, the points and the ports
    if process not in PROCESS_CORNERS:
        raise CapacitanceError(f"process corner {process!r} is not one of {', '.join(PROCESS_CORNERS)}")
    if not points:
        raise CapacitanceError(f"{cell.name}: no (V, T) point to run")
    known = set(cell.inputs) | {p.name for p in cell.outputs} | set(RAILS)
    if set(ports) != known or len(ports) != len(known):
        raise CapacitanceError(f"{cell.name}: .subckt ports {list(ports)} differ from the cell's pins and rails")

    # write the held state once, and lay out each copy's sources
    state = held_state(cell)
    sequence = write_sequence(cell, state)
    first, second, end = edge_times(sequence)
    supplies = [v for v, _ in points] * (2 if len(points) == 1 else 1)
    temps = [t for _, t in points] * (2 if len(points) == 1 else 1)
    vectors = [f"compose supplies values {compose_values(supplies)}", f"compose temps values {compose_values(temps)}"]
    sources, copies, alters, saves, measures = [], [], [], [], []
    for k, measured in enumerate(cell.inputs):
        for pin in cell.inputs:
            name = f"c{k}_{pin}"
            corners = pwl_points(sequence, pin, pin == measured, state.level(pin))
            times = [x for t, _ in corners for x in (t, 0.0)]
            levels = [x for _, v in corners for x in (0.0, float(v))]
            vectors += [f"compose t_{name} values {compose_values(times)}", f"compose l_{name} values {compose_values(levels)}"]
            sources.append(f"V{name} {name} 0 pwl(0 0 1 0)")
            alters += [f"  let pw = t_{name} + vc * l_{name}", f"  alter @V{name}[pwl] = [ $&pw ]"]
        nodes = [p if p in RAILS else f"c{k}_{p}" for p in ports]
        copies.append(f"Xc{k} {' '.join(nodes)} {cell.name}")
        saves += [f"v(c{k}_{measured})", f"i(Vc{k}_{measured})"]

        measures += window_measures(f"Vc{k}_{measured}", f"{measured.lower()}_k{{$pi}}", first, second, end)

    # fill the template's fields
    fields = {
        "CELL": cell.name, "PROCESS": process, "NETLIST": netlist,
        "SOURCES": "\n".join(sources), "COPIES": "\n".join(copies),
        "GMIN": repr(GMIN), "ABSTOL": repr(ABSTOL),
        "VECTORS": "\n".join(vectors), "SAVES": " ".join(saves),
        "POINT_INDEXES": " ".join(str(i) for i in range(len(points))),
        "ALTERS": "\n".join(alters), "MEASURES": "\n".join(measures),
        "TSTEP": repr(TSTEP), "TSTOP": repr(end), "TMAX": repr(TMAX),
    }
    text = fill_template(template, fields, CapacitanceError)
    return text, result_names(cell, len(points))


def settled_charges(values: dict[str, float], tag: str, edges: tuple[str, str], where: str,
                    error: type[Exception] = CapacitanceError) -> list[float]:
    """The charges of a pin's two windows, `edges` in window order, from ngspice's values under
    `tag`. A charge that is not positive, or a window or the hold before it that is not settled,
    raises `error`."""
    # take each window's charge, which must be positive and settled at the window's end
    charges = []
    for w, edge in enumerate(edges, 1):
        charge = window_charge(edge, values[f"qi_{w}_{tag}"], values[f"ie_{w}_{tag}"])
        if not (math.isfinite(charge) and charge > 0):
            raise error(f"{where} draws {charge!r} C over its {edge} edge")
        if not settled(values[f"ie_{w}_{tag}"], values[f"iq_{w}_{tag}"], charge):
            raise error(f"{where} not settled at the end of its {edge} window "
                        f"({values[f'ie_{w}_{tag}']!r} A against {values[f'iq_{w}_{tag}']!r} A a quarter "
                        f"window earlier, charge {charge!r} C)")
        charges.append(charge)

    # check the hold before the first edge by the same rule
    if not settled(values[f"ie_0_{tag}"], values[f"iq_0_{tag}"], min(charges)):
        raise error(f"{where} not settled at the end of the hold ({values[f'ie_0_{tag}']!r} A "
                    f"against {values[f'iq_0_{tag}']!r} A a quarter hold earlier)")
    return charges


def pin_charges(cell: Cell, values: dict[str, float], pi: int, where: str) -> dict[str, PinCharge]:
    """Each input pin's charges at point `pi`, with the settle check of every window."""
    state = held_state(cell)
    swing = values[f"pv_k{pi}"]
    out = {}
    for pin in cell.inputs:
        tag = f"{pin.lower()}_k{pi}"
        level = state.level(pin)

        rise, fall = label_charges(level, *settled_charges(values, tag, edge_order(level), f"{where}: pin {pin}"))
        out[pin] = PinCharge(rise, fall, swing)
    return out


def run_session(cell: Cell, ports: tuple[str, ...], process: str, points: list[tuple[float, float]],
                run_dir: Path, root: Path | None = None, netlist: str = NETLIST, cache: Path | None = None,
                max_transients: int = MAX_TRANSIENTS) -> tuple[list[dict[str, PinCharge]], dict]:
    """Each input pin's charges at every (V, T) point, one transient a point in one ngspice session."""
    # bound the session by its transients
    points = [(float(v), float(t)) for v, t in points]
    if len(set(points)) != len(points):
        raise CapacitanceError(f"{cell.name}: a (V, T) point is given twice")
    if len(points) > max_transients:
        raise CapacitanceError(f"{cell.name} at {process}: {len(points)} transients exceed the limit "
                               f"of {max_transients}")

    # run the deck
    text, expected = render_deck(cell, ports, process, points, netlist)
    progress = Progress(f"{cell.name} pin capacitance at mos_{process}", "pv_", len(points))
    values = run_deck(text, run_dir, PREFIXES, expected, root, progress, cache)

    # check that ngspice read every point's temperature and supply, then take the charges
    out = []
    for pi, (v, t) in enumerate(points):
        if abs(values[f"pt_k{pi}"] - t) > 1e-9 or abs(values[f"pv_k{pi}"] - v) > 1e-12:
            raise CapacitanceError(f"{run_dir}: point {pi} ran at {values[f'pv_k{pi}']} V, "
                                   f"{values[f'pt_k{pi}']} degC, not {v} V, {t} degC")
        out.append(pin_charges(cell, values, pi, f"{cell.name} at {process}, {v} V, {t} degC; run folder {run_dir}"))
    return out, values


def pin_record(level: int, charge: PinCharge) -> dict:
    """One pin's entry in the results: held level, charges, swing and capacitances."""
    rise, fall, mean = edge_capacitances(charge.rise, charge.fall, charge.swing)
    return {"held_level": level, "rise_charge": charge.rise, "fall_charge": charge.fall,
            "swing": charge.swing, "rise_capacitance": rise, "fall_capacitance": fall, "capacitance": mean}


def gather(cell: Cell, process: str, corners: list[str], charges: list[dict[str, PinCharge]]) -> dict:
    """The results of one session, each written corner with its pins, in the form saved."""
    state = held_state(cell)
    out = {}
    for name, pins in zip(corners, charges, strict=True):
        c = parse_corner(name)
        out[name] = {"vdd": c.vdd, "temp": c.temp,
                     "pins": {p: pin_record(state.level(p), pins[p]) for p in cell.inputs}}
    return {"cell": cell.name, "process": process, "held": when_string(cell, state), "held_label": state.label,
            "edge_s": EDGE, "hold_s": HOLD, "window_s": WINDOW, "corners": out}


def run_capacitance(cell_name: str, process: str, run_dir: Path, root: Path | None = None,
                    cache: Path | None = None, max_transients: int = MAX_TRANSIENTS) -> dict:
    """Every input pin's charges at every written corner of the process, in one ngspice session."""
    # read the cell and the corners of the process
    root = kit.kit_root() if root is None else root
    kit.confirm_cells([cell_name], root)
    cell = load_cell(cell_name)
    subckt = kit.read_subckt(cell_name, kit.netlist_path(root))
    corners = libraries_of_process(process, list(WRITTEN_CORNERS))
    points = [(parse_corner(k).vdd, parse_corner(k).temp) for k in corners]

    # run the session
    print(f"{cell_name} at mos_{process}: {len(cell.inputs)} copies, {len(points)} transients in one "
          f"ngspice session, held at {when_string(cell, held_state(cell))}", flush=True)
    charges, values = run_session(cell, subckt.ports, process, points, run_dir, root, cache=cache,
                                  max_transients=max_transients)
    return {**gather(cell, process, corners, charges), "run_dir": str(run_dir), "made_in": values.run,
            "session_s": values.seconds, "transients": len(points)}


def save_results(results: dict, path: Path, run: str) -> None:
    """Write the results as JSON, e.g. build/cap/<cell>/<process>.json, with the run id."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"run": run, **results}, indent=1) + "\n")


def _positive(x, what: str, where: str) -> float:
    # refuse a value that is not a finite positive number
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x) or x <= 0:
        raise CapacitanceError(f"{where}: {what} {x!r} is not a finite positive number")
    return float(x)


class CapacitanceResults:
    """Capacitance results read back, giving each input pin's charges at one written corner."""

    def __init__(self, path: Path, cell: str | None = None, process: str | None = None):
        """Read `path`. When `cell` or `process` is given, the file must be that run's."""
        path = Path(path)
        if not path.is_file():
            raise CapacitanceError(f"no capacitance results {path}")
        try:
            raw = json.loads(path.read_text())
            self.run = str(raw["run"])
            self.cell = raw["cell"]
            self.process = raw["process"]
            self.held = raw["held"]
            corners = {str(k): dict(v["pins"]) for k, v in raw["corners"].items()}
            points = {str(k): (float(v["vdd"]), float(v["temp"])) for k, v in raw["corners"].items()}
        except (KeyError, TypeError, ValueError, AttributeError) as exc:
            raise CapacitanceError(f"{path}: garbled capacitance results ({exc!r})") from None
        if not isinstance(self.held, str) or not self.held:
            raise CapacitanceError(f"{path}: garbled capacitance results (held state {self.held!r})")
        self.path = path
        for what, want, got in (("cell", cell, self.cell), ("process", process, self.process)):
            if want is not None and want != got:
                raise CapacitanceError(f"{path}: results of {what} {got!r}, expected {want!r}")

        # require every written corner of the process and every input pin
        try:
            described = load_cell(self.cell)
            want_corners = libraries_of_process(self.process, list(WRITTEN_CORNERS))
        except (CellError, CornerError, TypeError) as exc:
            raise CapacitanceError(f"{path}: {exc}") from None
        self.corners: dict[str, dict[str, PinCharge]] = {}
        for k in want_corners:
            if k not in corners:
                raise CapacitanceError(f"{path}: no corner {k}")
            c = parse_corner(k)
            if points[k] != (c.vdd, c.temp):
                raise CapacitanceError(f"{path}: {k} ran at {points[k][0]} V, {points[k][1]} degC, "
                                       f"not {c.vdd} V, {c.temp} degC")
            self.corners[k] = {pin: self._pin(corners[k], k, pin) for pin in described.inputs}
            extra = sorted(set(corners[k]) - set(described.inputs))
            if extra:
                raise CapacitanceError(f"{path}: {k}: pin {extra[0]} is no input of {self.cell}")

    def _pin(self, pins: dict, corner: str, pin: str) -> PinCharge:
        # read one pin's charges and swing, and check the capacitances written beside them
        where = f"{self.path}: {corner} pin {pin}"
        if pin not in pins:
            raise CapacitanceError(f"{self.path}: {corner}: no pin {pin}")
        try:
            record = dict(pins[pin])
            charge = PinCharge(*(_positive(record[a], a, where) for a in ("rise_charge", "fall_charge", "swing")))
            written = [_positive(record[a], a, where) for a in ("rise_capacitance", "fall_capacitance", "capacitance")]
        except (KeyError, TypeError, ValueError) as exc:
            raise CapacitanceError(f"{where}: garbled ({exc!r})") from None
        supply = parse_corner(corner).vdd
        if abs(charge.swing - supply) > 1e-12:
            raise CapacitanceError(f"{where}: swing {charge.swing!r} V is not the corner's supply {supply!r} V")
        for got, want in zip(written, edge_capacitances(charge.rise, charge.fall, charge.swing)):
            if abs(got - want) > 1e-9 * want:
                raise CapacitanceError(f"{where}: capacitance {got!r} F is not its charge over the swing")
        return charge

    def charges(self, corner: str) -> CellCharges:
        """The run, the held state and each input pin's charges at one written corner."""
        if corner not in self.corners:
            raise CapacitanceError(f"{self.path}: no corner {corner}")
        return CellCharges(self.run, self.held, dict(self.corners[corner]))
