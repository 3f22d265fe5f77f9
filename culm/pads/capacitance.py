"""IO pad pin capacitance."""
from __future__ import annotations

import itertools
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit, logic
from ..corners import PROCESS_CORNERS, CornerError
from ..header import HeaderError, _parse, _units, capacitive_unit_farads
from ..ngspice import NgspiceError, Progress, fill_template, run_deck
from ..reference import STATE_TOL, compose_values
from .liberty import IO_CORNERS, IO_KIT_CORNERS, parse_io_corner, shipped_io_liberty
from .netlist import Pad, PadError, confirm_pads, load_pad, pad_netlist
from .reference import netlist_lines
from .tables import GMIN


DECKS = Path(__file__).resolve().parents[2] / "decks"

# Step every measured pin over its swing in 72 equal steps, at most 0.05 V on the IO swings of
# 3.0 to 3.6 V and at most 0.023 V on the core swings of 1.08 to 1.65 V.
STEPS = 72
FREQUENCY = 1e6    # Hz, AC test frequency
LEVEL_TOL = 1e-5   # of the swing, a step's level as read against its nominal level
MAX_POINTS = 8     # per session, bounding the work by points, never by seconds
PICOFARAD = 1e-12
METHOD = "quasi-static ac"
PREFIXES = ("ci_", "vh_", "vm_", "pt_", "pv_", "pio_")


class PadCapacitanceError(Exception):
    pass


@dataclass(frozen=True)
class Setup:
    measured: str               # the pin whose source steps
    held: dict[str, int]        # input or source-held three-state pin -> 0/1 level
    free: tuple[str, ...]       # pins no source touches: outputs, and three-state pins driven throughout


@dataclass(frozen=True)
class PinCharge:
    levels: tuple[float, ...]         # V, each step's level as ngspice read it, from 0 to the swing
    capacitances: tuple[float, ...]   # F, incremental capacitance at each level
    charge: float                     # C, their trapezoid integral over the levels
    swing: float                      # V
    read: dict                        # held input -> {"low": V, "high": V, "swing": V} over the steps


def measured_pins(pad: Pad) -> tuple[str, ...]:
    """Every input, then every three-state or bidirectional pin, in the description's order."""
    return tuple(pad.inputs) + tuple(p.name for p in pad.pins if p.three_state is not None)


def quasi_static_pins(pad: Pad) -> tuple[str, ...]:
    """The pins measured on the whole pad by small-signal capacitance: every input on the IO
    supply, then every three-state or bidirectional pin. The inputs on the core supply take
    transient edges on their stage (culm.pads.input_capacitance)."""
    return (tuple(n for n in pad.inputs if pad.rails[pad.pin(n).swing] == "io")
            + tuple(p.name for p in pad.pins if p.three_state is not None))


def swing_role(pad: Pad, pin: str) -> str:
    """core or io, the supply the pin swings to."""
    return pad.rails[pad.pin(pin).swing]


def drivers_off(pad: Pad, levels: dict[str, int]) -> set[str]:
    return {p.name for p in pad.three_states if logic.evaluate(p.three_state, levels)}


# Hold a three-state pin with its driver off (every input at the first assignment, counting from
# all low, where its three_state holds). Hold an input's fellow inputs at the first assignment
# that keeps every driver on at both of its levels, so that the input's path to the pad is live,
# or at all low where none does, as for an enable. A three-state pin whose driver is off at
# either level is held by a source at the level its function gives, which the driver agrees with
# whenever it turns on.
def setup(pad: Pad, measured: str) -> Setup:
    where = f"{pad.name} pin {measured}"
    pin = pad.pin(measured)
    others = [p for p in pad.inputs if p != measured]
    assignments = [dict(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))]

    # pick the held levels of the inputs
    if pin.three_state is not None:
        found = [a for a in assignments if logic.evaluate(pin.three_state, a)]
        if not found:
            raise PadCapacitanceError(f"{where}: no input assignment turns its driver off")
        held = dict(found[0])
    else:
        live = [a for a in assignments
                if not drivers_off(pad, a | {measured: 0}) and not drivers_off(pad, a | {measured: 1})]
        held = dict(live[0] if live else assignments[0])

    # hold each other three-state pin whose driver is off at either level of the measured pin
    if pin.three_state is None:
        off = drivers_off(pad, held | {measured: 0}) | drivers_off(pad, held | {measured: 1})
        for name in sorted(off, key=[p.name for p in pad.pins].index):
            function = pad.pin(name).function
            levels = {logic.evaluate(function, held | {measured: v}) for v in (0, 1)}
            if len(levels) != 1:
                raise PadCapacitanceError(f"{where}: {name} = {function} follows the measured pin while "
                                          "its driver is off, so no source level agrees with the driver")
            held[name] = levels.pop()
    else:
        for q in pad.three_states:
            if q.name != measured:
                raise PadCapacitanceError(f"{where}: a second three-state pin {q.name} is not handled")

    # leave every other pin to the pad
    free = tuple(p.name for p in pad.pins if p.name != measured and p.name not in held)
    return Setup(measured, held, free)


def step_levels(steps: int = STEPS) -> list[float]:
    """Each step's level as a fraction of the swing, from 0 to 1."""
    return [si / steps for si in range(steps + 1)]


def quasi_static_charge(levels, capacitances) -> float:
    """C of the trapezoid integral of incremental capacitances in F over their levels in V."""
    x, c = [float(v) for v in levels], [float(v) for v in capacitances]
    if len(x) < 2 or len(x) != len(c) or not all(math.isfinite(v) for v in x + c):
        raise PadCapacitanceError(f"no integral of the capacitances {c!r} over the levels {x!r}")
    if any(b <= a for a, b in zip(x, x[1:])):
        raise PadCapacitanceError(f"levels {x!r} do not rise")
    return sum((b - a) * (ca + cb) / 2 for a, b, ca, cb in zip(x, x[1:], c, c[1:]))


def incremental_capacitance(current_imaginary: float, frequency: float) -> float:
    """F from the imaginary part of a source's AC current at 1 V.

    ngspice counts a source's current positive into its + node, so a source charging a
    capacitor reads -j 2 pi f C.
    """
    return -current_imaginary / (2 * math.pi * frequency)


def result_names(pad: Pad, count: int, steps: int = STEPS) -> set[str]:
    """Result names as ngspice prints them, in lower case."""
    names = set()
    for pi in range(count):
        names |= {f"pt_k{pi}", f"pv_k{pi}", f"pio_k{pi}"}
        for measured in quasi_static_pins(pad):
            pin = measured.lower()
            inputs = [held.lower() for held in setup(pad, measured).held if held in pad.inputs]
            for si in range(steps + 1):
                tag = f"s{si}_k{pi}"
                names |= {f"ci_{pin}_{tag}", f"vm_{pin}_{tag}"} | {f"vh_{held}_{pin}_{tag}" for held in inputs}
    return names


def scale(pad: Pad, pin: str) -> str:
    """The control vector of the supply a pin swings to."""
    return "vi" if swing_role(pad, pin) == "io" else "vc"


def render_deck(pad: Pad, flat, process: str, points: list[tuple[float, float, float]],
                frequency: float = FREQUENCY, steps: int = STEPS,
                template: Path = DECKS / "pad_capacitance.sp") -> tuple[str, set[str]]:
    """The deck of one session over (core, IO, T) points and the result names it must print."""
    # check the process corner, the points and the steps
    if process not in PROCESS_CORNERS:
        raise PadCapacitanceError(f"process corner {process!r} is not one of {', '.join(PROCESS_CORNERS)}")
    if not points:
        raise PadCapacitanceError(f"{pad.name}: no point to run")
    if steps < 2 or not (math.isfinite(frequency) and frequency > 0):
        raise PadCapacitanceError(f"{pad.name}: {steps} steps at {frequency!r} Hz")
    lines, _ = netlist_lines(flat, sense=False)

    # drive the rails, grounds at 0
    sources = [f"V{r} {r} 0 dc 0" for r in pad.rails]
    rails = [f"  alter V{pad.rail_of('core')} dc = $&vc", f"  alter V{pad.rail_of('io')} dc = $&vi"]

    # Write a lone value twice, since ngspice makes a one-value compose a scalar it cannot index.
    twice = 2 if len(points) == 1 else 1
    vectors = [f"compose cores values {compose_values([p[0] for p in points] * twice)}",
               f"compose ios values {compose_values([p[1] for p in points] * twice)}",
               f"compose temps values {compose_values([p[2] for p in points] * twice)}"]

    # lay out each copy: a stepped DC source with a 1 V AC part on the measured pin, a DC level on each held pin
    copies, held_alters, loops = [], [], []
    for k, measured in enumerate(quasi_static_pins(pad)):
        plan = setup(pad, measured)
        node, pin = f"c{k}_{measured}", measured.lower()
        sources.append(f"V{node} {node} 0 dc 0 ac 1")
        for held, level in plan.held.items():
            sources.append(f"Vc{k}_{held} c{k}_{held} 0 dc 0")
            held_alters.append(f"  alter Vc{k}_{held} dc = " + (f"$&{scale(pad, held)}" if level else "0"))
        copies.append(f"Xc{k} {' '.join(p if p in pad.rails else f'c{k}_{p}' for p in flat.ports)} culm_pad")

        # Step one copy at a time, the others' measured pins at 0, so that an operating point that
        # fails belongs to one pin.
        tag = "s{$si}_k{$pi}"
        inputs = [held for held in plan.held if held in pad.inputs]
        loops += [f"  foreach si {' '.join(str(i) for i in range(steps + 1))}",
                  "    let vc = cores[$pi]", "    let vi = ios[$pi]",
                  f"    let lv = $si / {steps} * {scale(pad, measured)}", f"    alter V{node} dc = $&lv", "    op"]
        loops += [f"    let vh_{held.lower()}_{pin}_{tag} = v(c{k}_{held})" for held in inputs]
        loops += [f"    let vm_{pin}_{tag} = v({node})",
                  "    print " + " ".join([f"vh_{held.lower()}_{pin}_{tag}" for held in inputs] + [f"vm_{pin}_{tag}"]),
                  f"    ac lin 1 {float(frequency)!r} {float(frequency)!r}",
                  f"    let ci_{pin}_{tag} = imag(i(V{node}))", f"    print ci_{pin}_{tag}",
                  "    destroy all", "  end", f"  alter V{node} dc = 0"]

    # fill the template's fields
    fields = {
        "CELL": pad.name, "PROCESS": process, "PORTS": " ".join(flat.ports), "NETLIST": "\n".join(lines),
        "SOURCES": "\n".join(sources), "COPIES": "\n".join(copies),
        "GMIN": repr(GMIN), "ABSTOL": repr(pad.abstol), "VECTORS": "\n".join(vectors),
        "POINT_INDEXES": " ".join(str(i) for i in range(len(points))),
        "RAILS": "\n".join(rails), "HELD": "\n".join(held_alters), "STEP_LOOPS": "\n".join(loops),
    }
    text = fill_template(template, fields, PadCapacitanceError)
    return text, result_names(pad, len(points), steps)


def pin_charges(pad: Pad, values: dict[str, float], pi: int, where: str, frequency: float = FREQUENCY,
                steps: int = STEPS) -> dict[str, PinCharge]:
    """Each measured pin's capacitances, charge and held levels at point `pi` from ngspice's
    values. A missing or non-finite value, a measured level off its step, or a charge that is
    not positive raises, naming `where`."""
    supplies = {"core": values[f"pv_k{pi}"], "io": values[f"pio_k{pi}"]}
    out = {}
    for measured in quasi_static_pins(pad):
        at, pin = f"{where}: pin {measured}", measured.lower()
        swing = supplies[swing_role(pad, measured)]
        inputs = [p for p in setup(pad, measured).held if p in pad.inputs]

        # read each step, refusing a gap or a value that is not a number
        measured_levels, capacitances, levels = [], [], {p: [] for p in inputs}
        for si, fraction in enumerate(step_levels(steps)):
            tag = f"s{si}_k{pi}"
            names = [f"ci_{pin}_{tag}", f"vm_{pin}_{tag}"] + [f"vh_{p.lower()}_{pin}_{tag}" for p in inputs]
            for name in names:
                if name not in values:
                    raise PadCapacitanceError(f"{at}: no {name} at step {si}")
                if not math.isfinite(values[name]):
                    raise PadCapacitanceError(f"{at}: {name} = {values[name]!r} at step {si}")
            # Integrate over the levels as read, since ngspice writes an altered level with six digits.
            if abs(values[f"vm_{pin}_{tag}"] - fraction * swing) > LEVEL_TOL * swing:
                raise PadCapacitanceError(f"{at}: step {si} ran at {values[f'vm_{pin}_{tag}']!r} V, "
                                          f"not {fraction * swing!r} V")
            measured_levels.append(values[f"vm_{pin}_{tag}"])
            capacitances.append(incremental_capacitance(values[f"ci_{pin}_{tag}"], frequency))
            for p in inputs:
                levels[p].append(values[f"vh_{p.lower()}_{pin}_{tag}"])

        # integrate over the swing
        charge = quasi_static_charge(measured_levels, capacitances)
        if not charge > 0:
            raise PadCapacitanceError(f"{at}: charge {charge!r} C over the swing of {swing!r} V")

        # keep the held inputs' levels as ngspice read them
        read = {p: {"low": min(levels[p]), "high": max(levels[p]), "swing": supplies[swing_role(pad, p)]}
                for p in inputs}
        out[measured] = PinCharge(tuple(measured_levels), tuple(capacitances), charge, swing, read)
    return out


def run_session(pad: Pad, flat, process: str, points: list[tuple[float, float, float]], run_dir: Path,
                root: Path | None = None, cache: Path | None = None, max_points: int = MAX_POINTS,
                frequency: float = FREQUENCY, steps: int = STEPS) -> tuple[list[dict[str, PinCharge]], dict]:
    """Each measured pin's charge at every (core, IO, T) point, every step an operating point and
    an AC analysis, in one session."""
    # bound the session by its points
    points = [(float(a), float(b), float(c)) for a, b, c in points]
    if len(set(points)) != len(points):
        raise PadCapacitanceError(f"{pad.name}: a point is given twice")
    if len(points) > max_points:
        raise PadCapacitanceError(f"{pad.name} at {process}: {len(points)} points exceed the limit of {max_points}")

    # run the deck, naming the point and step where an analysis failed
    text, expected = render_deck(pad, flat, process, points, frequency, steps)
    progress = Progress(f"{pad.name} pin capacitance at mos_{process}", "ci_",
                        len(points) * len(quasi_static_pins(pad)) * (steps + 1))
    try:
        values = run_deck(text, run_dir, PREFIXES, expected, root, progress, cache)
    except NgspiceError as exc:
        log = run_dir / "ngspice.log"
        where = failure_text(pad, points, steps, log.read_text()) if log.is_file() else None
        # Name the pad and process alone where every step printed, as after an operating point
        # that gmin stepping or a transient recovered.
        raise PadCapacitanceError(f"{pad.name} at {process}: {where or 'a step that printed its values'}: {exc}") from None

    # check that ngspice read every point, then take the charges
    wheres = point_wheres(pad, process, points, values, run_dir)
    return [pin_charges(pad, values, pi, where, frequency, steps) for pi, where in enumerate(wheres)], values


def point_wheres(pad: Pad, process: str, points: list[tuple[float, float, float]], values: dict,
                 run_dir: Path) -> list[str]:
    """Each point's name for messages, once ngspice's printed supplies and temperature match it."""
    out = []
    for pi, (vc, vi, t) in enumerate(points):
        read = (values[f"pv_k{pi}"], values[f"pio_k{pi}"], values[f"pt_k{pi}"])
        if abs(read[0] - vc) > 1e-12 or abs(read[1] - vi) > 1e-12 or abs(read[2] - t) > 1e-9:
            raise PadCapacitanceError(f"{run_dir}: point {pi} ran at {read}, not {(vc, vi, t)}")
        out.append(f"{pad.name} at {process}, {vc} V, {vi} V, {t} degC; run folder {run_dir}")
    return out


_PRINTED = re.compile(r"^([a-z_0-9]+) = \S+\s*$", re.MULTILINE)


def failure_text(pad: Pad, points: list[tuple[float, float, float]], steps: int, log: str) -> str | None:
    """The pin, point and step of the first step whose level or current ngspice did not print,
    or None where it printed every one."""
    # Search the printed values, since ngspice runs on after a failed operating point and writes
    # its messages to stderr, apart from the values.
    printed = set(_PRINTED.findall(log.split("\n--- stderr ---\n")[0]))
    for pi, (vc, vi, t) in enumerate(points):
        for measured in quasi_static_pins(pad):
            for si in range(steps + 1):
                tag = f"{measured.lower()}_s{si}_k{pi}"
                if f"vm_{tag}" not in printed or f"ci_{tag}" not in printed:
                    return f"pin {measured} at {vc} V, {vi} V, {t} degC, step {si} of {steps}"
    return None


def pin_record(pad: Pad, pin: str, charge: PinCharge) -> dict:
    """One pin's entry in the results."""
    plan = setup(pad, pin)
    # Write rise = fall = the charge over the swing, since quasi-static rise and fall are equal.
    capacitance = charge.charge / charge.swing / PICOFARAD
    return {
        "method": METHOD, "direction": pad.pin(pin).direction, "three_state": pad.pin(pin).three_state,
        "swing_pin": pad.pin(pin).swing, "swing": charge.swing,
        "held": dict(plan.held), "free": list(plan.free), "read": charge.read,
        "step_v": charge.swing / (len(charge.levels) - 1),
        "levels_v": list(charge.levels), "incremental_pf": [c / PICOFARAD for c in charge.capacitances],
        "charge": charge.charge,
        "rise_capacitance_pf": capacitance, "fall_capacitance_pf": capacitance, "capacitance_pf": capacitance,
    }


def process_corners(process: str) -> list[str]:
    """The IO corners of a process, in IO_CORNERS order."""
    if process not in PROCESS_CORNERS:
        raise PadCapacitanceError(f"process corner {process!r} is not one of {', '.join(PROCESS_CORNERS)}")
    return [k for k in IO_CORNERS if parse_io_corner(k).process == process]


def run_pad_capacitance(pad_name: str, process: str, run_dir: Path, root: Path | None = None,
                        cache: Path | None = None, max_points: int = MAX_POINTS,
                        frequency: float = FREQUENCY, steps: int = STEPS) -> dict:
    """Every measured pin's capacitance at every IO corner of the process: the whole pad's pins in
    one ngspice session, the core inputs' stages in another."""
    from . import input_capacitance as edges

    # read the pad and the corners of the process
    root = kit.kit_root() if root is None else root
    confirm_pads([pad_name], root)
    pad = load_pad(pad_name)
    flat = pad_netlist(pad, root)
    corners = process_corners(process)
    points = list(dict.fromkeys((c.vdd, c.iovdd, c.temp) for c in map(parse_io_corner, corners)))
    pins = {p: {} for p in points}
    sessions = []

    # run the whole pad's pins
    if quasi_static_pins(pad):
        print(f"{pad_name} at mos_{process}: {len(quasi_static_pins(pad))} copies of the pad, {len(points)} points "
              f"of {steps + 1} steps at {frequency:g} Hz in one ngspice session", flush=True)
        charges, values = run_session(pad, flat, process, points, run_dir, root, cache, max_points, frequency, steps)
        for point, found in zip(points, charges):
            pins[point] |= {p: pin_record(pad, p, charge) for p, charge in found.items()}
        sessions.append({"method": METHOD, "run": values.run, "run_dir": str(run_dir),
                         "session_s": values.seconds, "reused": values.reused})

    # run the core inputs' stages
    if edges.edge_pins(pad):
        copies = edges.stages(pad, flat)
        edge_dir = run_dir / "edges"
        print(f"{pad_name} at mos_{process}: {len(copies)} input stages of "
              f"{', '.join(str(len(c.devices)) for c in copies.values())} devices, {len(points)} transients "
              "in one ngspice session", flush=True)
        charges, values = edges.run_session(pad, copies, process, points, edge_dir, root, cache, max_points)
        for point, found in zip(points, charges):
            pins[point] |= {p: edges.pin_record(pad, p, charge, copies[p]) for p, charge in found.items()}
        sessions.append({"method": edges.METHOD, "run": values.run, "run_dir": str(edge_dir),
                         "session_s": values.seconds, "reused": values.reused})

    # gather each corner's pins in the pad's order
    out = {}
    for name in corners:
        c = parse_io_corner(name)
        found = pins[(c.vdd, c.iovdd, c.temp)]
        out[name] = {"vdd": c.vdd, "iovdd": c.iovdd, "temp": c.temp,
                     "pins": {p: found[p] for p in measured_pins(pad)}}
    return {"pad": pad_name, "process": process, "sessions": sessions, "frequency_hz": frequency, "steps": steps,
            "edge_s": edges.EDGE, "hold_s": edges.HOLD, "window_s": edges.WINDOW, "points": len(points),
            "corners": out}


def results_path(build: Path, pad: str, process: str) -> Path:
    return build / "io" / "cap" / pad / f"{process}.json"


def save_results(results: dict, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(results, indent=1) + "\n")


# ---------------------------------------------------------------------------------------------
# Reading back

def read_level(level: dict) -> int | None:
    """0 or 1 where a held input stayed within 10 % of its swing of one rail over every step."""
    low, high, swing = (float(level[k]) for k in ("low", "high", "swing"))
    if not all(math.isfinite(x) for x in (low, high, swing)) or swing <= 0:
        return None
    if high <= STATE_TOL * swing and low >= -STATE_TOL * swing:
        return 0
    if low >= (1 - STATE_TOL) * swing and high <= (1 + STATE_TOL) * swing:
        return 1
    return None


def driver_off(record: dict) -> bool:
    """True where a three-state pin's record shows its driver off over every step, by the held
    inputs' levels as ngspice read them. A record of a pin without three_state raises."""
    condition = record.get("three_state")
    if not condition:
        raise PadCapacitanceError("driver_off asked of a pin without a three_state condition")
    levels = {}
    for name in logic.names(condition):
        if name not in record.get("read", {}):
            return False
        level = read_level(record["read"][name])
        if level is None:
            return False
        levels[name] = level
    return bool(logic.evaluate(condition, levels))


def _positive(x, what: str, where: str) -> float:
    # refuse a value that is not a finite positive number
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x) or x <= 0:
        raise PadCapacitanceError(f"{where}: {what} {x!r} is not a finite positive number")
    return float(x)


def read_results(path: Path, pad_name: str | None = None, process: str | None = None) -> dict:
    """A results file checked whole: every IO corner of its process, every measured pin of its pad,
    charges that are the integrals of their tables, capacitances that are the charges over the
    swing, and every three-state pin with its driver off."""
    from . import input_capacitance as edges
    path = Path(path)
    if not path.is_file():
        raise PadCapacitanceError(f"no pad capacitance results {path}")
    try:
        raw = json.loads(path.read_text())
        pad = load_pad(raw["pad"])
        corners = process_corners(raw["process"])
        found = raw["corners"]
        steps = raw["steps"]
        if isinstance(steps, bool) or not isinstance(steps, int) or steps < 2:
            raise PadCapacitanceError(f"{path}: {steps!r} steps")
        if not raw["sessions"] or any(not session["run"] for session in raw["sessions"]):
            raise PadCapacitanceError(f"{path}: no ngspice session named")
        _positive(raw["frequency_hz"], "frequency", str(path))
        for name in corners:
            c = parse_io_corner(name)
            entry = found[name]
            if (entry["vdd"], entry["iovdd"], entry["temp"]) != (c.vdd, c.iovdd, c.temp):
                raise PadCapacitanceError(f"{path}: {name} ran at {entry['vdd']} V, {entry['iovdd']} V, "
                                          f"{entry['temp']} degC")
            if set(entry["pins"]) != set(measured_pins(pad)):
                raise PadCapacitanceError(f"{path}: {name} holds pins {sorted(entry['pins'])}, expected "
                                          f"{sorted(measured_pins(pad))}")
            for pin, record in entry["pins"].items():
                where = f"{path}: {name} pin {pin}"
                want = edges.METHOD if pin in edges.edge_pins(pad) else METHOD
                if record["method"] != want:
                    raise PadCapacitanceError(f"{where}: method {record['method']!r}, expected {want!r}")
                if pin in edges.edge_pins(pad):
                    edges.check_record(record, entry["vdd"], where)
                else:
                    _check_record(pad, pin, record, entry, steps, where)
    except (KeyError, TypeError, ValueError, AttributeError, PadError, CornerError) as exc:
        raise PadCapacitanceError(f"{path}: garbled pad capacitance results ({exc!r})") from None
    for what, want, got in (("pad", pad_name, raw["pad"]), ("process", process, raw["process"])):
        if want is not None and want != got:
            raise PadCapacitanceError(f"{path}: results of {what} {got!r}, expected {want!r}")
    extra = sorted(set(found) - set(corners))
    if extra:
        raise PadCapacitanceError(f"{path}: {extra[0]} is no IO corner of {raw['process']}")
    return raw


def _check_record(pad: Pad, pin: str, record: dict, entry: dict, steps: int, where: str) -> None:
    # check the swing, the charge against the table, the capacitances against the charge, and a three-state pin's driver
    supply = entry["iovdd"] if swing_role(pad, pin) == "io" else entry["vdd"]
    swing = _positive(record["swing"], "swing", where)
    if abs(swing - supply) > 1e-12:
        raise PadCapacitanceError(f"{where}: swing {swing!r} V is not the supply {supply!r} V")
    levels, table = record["levels_v"], record["incremental_pf"]
    if len(levels) != steps + 1 or len(table) != steps + 1:
        raise PadCapacitanceError(f"{where}: {len(levels)} levels and {len(table)} incremental capacitances, "
                                  f"expected {steps + 1}")
    if abs(record["step_v"] - swing / steps) > 1e-12:
        raise PadCapacitanceError(f"{where}: step {record['step_v']!r} V is not the swing over {steps}")
    if any(abs(float(v) - si * swing / steps) > LEVEL_TOL * swing for si, v in enumerate(levels)):
        raise PadCapacitanceError(f"{where}: levels {levels!r} are not the steps of {swing!r} V")
    charge = _positive(record["charge"], "charge", where)
    integral = quasi_static_charge(levels, [float(c) * PICOFARAD for c in table])
    if abs(charge - integral) > 1e-9 * charge:
        raise PadCapacitanceError(f"{where}: charge {charge!r} C is not the integral of its table, {integral!r} C")
    for key in ("rise_capacitance_pf", "fall_capacitance_pf", "capacitance_pf"):
        got = _positive(record[key], key, where)
        if abs(got - charge / swing / PICOFARAD) > 1e-9 * got:
            raise PadCapacitanceError(f"{where}: {key} {got!r} pF is not its charge over the swing")
    if pad.pin(pin).three_state is not None and not driver_off(record):
        raise PadCapacitanceError(f"{where}: taken with the driver on or at no level; read {record.get('read')}")


# ---------------------------------------------------------------------------------------------
# Kit comparison

@dataclass(frozen=True)
class KitRow:
    pad: str
    corner: str
    pin: str
    measured_pf: float
    kit_pf: float
    measured_rise_pf: float
    kit_rise_pf: float
    measured_fall_pf: float
    kit_fall_pf: float

    @property
    def ratio(self) -> float:
        return self.measured_pf / self.kit_pf


def kit_capacitances(path: Path, pad: str) -> dict[str, tuple[float, float, float]]:
    """pin -> (capacitance, rise_capacitance, fall_capacitance) in pF of one cell of a kit IO file,
    for every pin that gives all three."""
    try:
        lib, text = _parse(Path(path))
        farads = capacitive_unit_farads(_units(lib, text, str(path))["capacitive_load_unit"])
    except HeaderError as exc:
        raise PadCapacitanceError(str(exc)) from None
    cells = [g for g in lib.get_groups("cell") if g.args and str(getattr(g.args[0], "value", g.args[0])).strip('"') == pad]
    if len(cells) != 1:
        raise PadCapacitanceError(f"{path}: cell {pad} {len(cells)} times, expected once")
    out = {}
    for g in cells[0].get_groups("pin"):
        name = str(getattr(g.args[0], "value", g.args[0])).strip('"')
        found = [g.get_attributes(a) for a in ("capacitance", "rise_capacitance", "fall_capacitance")]
        if all(len(f) == 1 for f in found):
            out[name] = tuple(float(f[0]) * farads / PICOFARAD for f in found)
    return out


def kit_comparison(results: dict, root: Path | None = None) -> list[KitRow]:
    """Each measured pin against the kit's typical, slow or fast file of its corner. Corners the
    kit ships no file of, and pins the kit gives no capacitance, are left out."""
    root = kit.kit_root() if root is None else root
    rows = []
    for corner, entry in results["corners"].items():
        if corner not in IO_KIT_CORNERS:
            continue
        shipped = kit_capacitances(shipped_io_liberty(corner, root), results["pad"])
        for pin, record in entry["pins"].items():
            if pin in shipped:
                mean, rise, fall = shipped[pin]
                rows.append(KitRow(results["pad"], corner, pin, record["capacitance_pf"], mean,
                                   record["rise_capacitance_pf"], rise, record["fall_capacitance_pf"], fall))
    return rows
