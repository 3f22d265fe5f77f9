"""Reference runs of a pad's states."""
from __future__ import annotations

import json
import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import kit
from ..corners import PROCESS_CORNERS
from ..ngspice import Progress, fill_template, run_deck
from ..reference import SETTLE_FACTOR, SETTLE_RETRIES, STATE_TOL, compose_values, rerun_length, settled
from .netlist import FlatNetlist, Pad, confirm_pads, load_pad, pad_netlist, pad_states, pad_values, pad_when
from .tables import GMIN

DECKS = Path(__file__).resolve().parents[2] / "decks"

TSTOP = 10e-3      # s, hold from the operating point
TMAX = 0.1e-3      # s, explicit maximum step
TSTEP = 1e-6       # s, print step
MAX_POINTS = 2000  # per pad and process, bounding the work by points
MAX_STEPS = 2000   # time points of one hold; a hold that reaches it is a miss
CROSS_FACTOR = 10  # abstol of the cross-check, below the pad's own


class PadReferenceError(Exception):
    pass


@dataclass(frozen=True)
class PadPoint:
    state: int
    vdd: float
    iovdd: float
    temp: float
    sources: dict    # source -> W delivered at the operating point
    p_op: float      # W, all sources at the operating point
    p: float         # W at the hold's t_end
    p_half: float    # W at the hold's t_end / 2
    tstop: float     # s
    outputs: dict    # pin -> V at the operating point
    shorts: dict     # resistor -> (V across it, A through it)
    t_end: float = math.nan   # s, where the hold ended; short of tstop where it reached MAX_STEPS


def deck_name(net: str) -> str:
    """A net or instance name that ngspice reads: letters, digits and underscores."""
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def parallel_fingers(flat: FlatNetlist) -> list[tuple]:
    """The pad's devices, each transistor with the count of those alike and on the same four nets
    in the same order, in netlist order of the first of each."""
    groups: dict[tuple, list] = {}
    for d in flat.devices:
        key = (d.model, d.nodes, d.w, d.l) if d.kind == "mos" else (d.name,)
        groups.setdefault(key, []).append(d)
    return [(found[0], len(found)) for found in groups.values()]


def netlist_lines(flat: FlatNetlist, sense: bool = True) -> tuple[list[str], list[str]]:
    """The pad's devices as deck lines, and the resistors. Transistors alike and in parallel are
    one instance with their count as m. With sense, each resistor takes a 0 V source at its first
    end, so that its current is read."""
    lines, senses = [], []
    names = {}
    for d, count in parallel_fingers(flat):
        name = "X" + deck_name(d.name)
        if names.setdefault(name.lower(), d.name) != d.name:
            raise PadReferenceError(f"{flat.name}: instances {names[name.lower()]} and {d.name} meet as {name}")
        nodes = [deck_name(n) for n in d.nodes]
        if d.kind == "resistor" and sense:
            lines.append(f"VR{deck_name(d.name)} {nodes[0]} {nodes[0]}_r{len(senses)} 0")
            nodes[0] = f"{nodes[0]}_r{len(senses)}"
        if d.kind == "resistor":
            senses.append(d.name)
        lines.append(f"{name} {' '.join(nodes)} {d.model} w={d.w!r} l={d.l!r}" + (f" m={count}" if count > 1 else ""))
    return lines, senses


def sources(pad: Pad, state=None) -> list[str]:
    """The sources of a state: each supply rail and each pin a source drives. Without a state,
    the inputs."""
    driven = list(pad.inputs) if state is None else list(state.driven)
    return [r for r, role in pad.rails.items() if role != "ground"] + driven


def driven_outputs(pad: Pad, state) -> list:
    """The pins the pad itself drives in a state."""
    return [p for p in pad.outputs if p.name not in state.driven]


def point_names(pad: Pad, flat: FlatNetlist, si: int, pi: int, state=None) -> list[str]:
    tag = f"s{si}_k{pi}"
    _, senses = netlist_lines(flat)
    outputs = pad.outputs if state is None else driven_outputs(pad, state)
    return ([f"p_{tag}", f"ph_{tag}", f"te_{tag}"] + [f"po_{s.lower()}_{tag}" for s in sources(pad, state)]
            + [f"vo_{p.name.lower()}_{tag}" for p in outputs]
            + [f"dv{k}_{tag}" for k in range(len(senses))] + [f"di{k}_{tag}" for k in range(len(senses))])


def render_pad_deck(pad: Pad, flat: FlatNetlist, states, process: str, points: list[tuple[float, float, float]],
                    tstop: float = TSTOP, gmin: float = GMIN, abstol: float | None = None, holds=None,
                    template: Path = DECKS / "pad_states.sp") -> tuple[str, set[str]]:
    """The deck of one session over (core, IO, T) points and the result names it must print.
    Every state of a session drives the same pins. holds gives the points whose states are held
    by a transient; without it, every point."""
    if process not in PROCESS_CORNERS:
        raise PadReferenceError(f"process corner {process!r} is not one of {', '.join(PROCESS_CORNERS)}")
    if not points or not states:
        raise PadReferenceError(f"{pad.name}: no point or no state to run")
    if len({s.driven for s in states}) != 1:
        raise PadReferenceError(f"{pad.name}: the states of one session drive different pins")
    first = states[0]
    abstol = pad.abstol if abstol is None else abstol
    lines, senses = netlist_lines(flat)

    # drive each rail, grounds at 0, and each driven pin
    rails = [f"V{r} {r} 0 dc 0" for r in pad.rails] + [f"V{p} {p} 0 dc 0" for p in first.driven]
    core, io = pad.rail_of("core"), pad.rail_of("io")
    set_rails = [f"  alter V{core} dc = $&vc", f"  alter V{io} dc = $&vi"]

    # Write a lone value twice, since ngspice makes a one-value compose a scalar it cannot index.
    twice = 2 if len(points) == 1 else 1
    vectors = [f"compose cores values {compose_values([p[0] for p in points] * twice)}",
               f"compose ios values {compose_values([p[1] for p in points] * twice)}",
               f"compose temps values {compose_values([p[2] for p in points] * twice)}",
               f"compose holds values {compose_values([float(holds is None or p in holds) for p in points] * twice)}"]
    for k, state in enumerate(states):
        levels = [float(state.levels[p]) for p in first.driven] * (2 if len(first.driven) == 1 else 1)
        vectors.append(f"compose levels_s{k} values {compose_values(levels)}")

    # set each driven pin to its level times the supply it swings to
    alters = []
    for j, p in enumerate(first.driven):
        swing = next(q.swing for q in pad.pins if q.name == p)
        scale = "vi" if pad.rails[swing] == "io" else "vc"
        alters.append(f"    let lv = levels_s{{$si}}[{j}] * {scale}")
        alters.append(f"    alter V{p} dc = $&lv")

    # read each source's power, each output and each resistor at the operating point
    op_lets, op_names = [], []
    for s in sources(pad, first):
        op_lets.append(f"    let po_{s.lower()}_s{{$si}}_k{{$pi}} = -v({s})*i(V{s})")
        op_names.append(f"po_{s.lower()}_s{{$si}}_k{{$pi}}")
    for p in driven_outputs(pad, first):
        op_lets.append(f"    let vo_{p.name.lower()}_s{{$si}}_k{{$pi}} = v({p.name})")
        op_names.append(f"vo_{p.name.lower()}_s{{$si}}_k{{$pi}}")
    for k, name in enumerate(senses):
        d = next(x for x in flat.devices if x.name == name)
        a, b = deck_name(d.nodes[0]), deck_name(d.nodes[1])
        op_lets.append(f"    let dv{k}_s{{$si}}_k{{$pi}} = v({a}) - v({b})")
        op_lets.append(f"    let di{k}_s{{$si}}_k{{$pi}} = i(VR{deck_name(name)})")
        op_names += [f"dv{k}_s{{$si}}_k{{$pi}}", f"di{k}_s{{$si}}_k{{$pi}}"]

    # sum the power of every source in the hold
    power = " + ".join(f"v({s})*i(V{s})" for s in sources(pad, first))
    fields = {
        "CELL": pad.name, "PROCESS": process, "SOURCES": "\n".join(rails), "NETLIST": "\n".join(lines),
        "GMIN": repr(gmin), "ABSTOL": repr(abstol), "VECTORS": "\n".join(vectors), "MAX_STEPS": str(MAX_STEPS),
        "POINT_INDEXES": " ".join(str(i) for i in range(len(points))),
        "STATE_INDEXES": " ".join(str(i) for i in range(len(states))),
        "RAILS": "\n".join(set_rails), "ALTERS": "\n".join(alters),
        "OP_LETS": "\n".join(op_lets), "OP_NAMES": " ".join(op_names), "POWER": power,
        "TSTEP": repr(min(TSTEP, tstop / 100)), "TSTOP": repr(tstop), "THALF": repr(tstop / 2),
        "TMAX": repr(min(TMAX, tstop / 50)),
    }
    text = fill_template(template, fields, PadReferenceError)
    expected = {n for si, state in enumerate(states) for pi in range(len(points))
                for n in point_names(pad, flat, si, pi, state)}
    expected |= {f"{name}_k{pi}" for pi in range(len(points)) for name in ("pt", "pv", "pio")}
    return text, expected


# A range warning of the rppd resistor's model, printed for a trial solution of the operating
# point's Newton or gmin steps. Every other model warning is an error of the run.
RANGE_WARNING = re.compile(r"^OSDI\(debug\) \S+: WARNING: V\(i[12],c\) voltage is greater than specified by vmax$")
MODEL_WARNING = re.compile(r"WARNING", re.IGNORECASE)


def range_warnings(log: str, where: str) -> int:
    """The count of the resistor's range warnings in a run's log. Any other line that holds
    WARNING raises. A point's result stands, since its resistors pass the short check."""
    count = 0
    for n, line in enumerate(log.splitlines(), 1):
        if RANGE_WARNING.match(line.strip()):
            count += 1
        elif MODEL_WARNING.search(line):
            raise PadReferenceError(f"{where}: ngspice.log line {n} is a warning the reader does not accept: "
                                    f"{line.strip()!r}")
    return count


def _session(pad, flat, states, process, points, run_dir, tstop, gmin, root, cache, abstol=None, holds=None):
    text, expected = render_pad_deck(pad, flat, states, process, points, tstop, gmin, abstol, holds)
    progress = Progress(f"{pad.name} at mos_{process}", "p_", len(states) * len(points))
    values = run_deck(text, run_dir, ("p_", "ph_", "te_", "po_", "vo_", "dv", "di", "pt_", "pv_", "pio_"), expected,
                      root, progress, cache, keep=("ngspice.log",))
    values.warnings = range_warnings((run_dir / "ngspice.log").read_text(), str(run_dir))

    # check that ngspice read every point
    for pi, (vc, vi, t) in enumerate(points):
        read = (values[f"pv_k{pi}"], values[f"pio_k{pi}"], values[f"pt_k{pi}"])
        if abs(read[0] - vc) > 1e-12 or abs(read[1] - vi) > 1e-12 or abs(read[2] - t) > 1e-9:
            raise PadReferenceError(f"{run_dir}: point {pi} ran at {read}, not {(vc, vi, t)}")

    # collect the points
    _, senses = netlist_lines(flat)
    out = []
    for pi, (vc, vi, t) in enumerate(points):
        for si, state in enumerate(states):
            tag = f"s{si}_k{pi}"
            power = {s: values[f"po_{s.lower()}_{tag}"] for s in sources(pad, state)}
            outs = {p.name: values[f"vo_{p.name.lower()}_{tag}"] for p in driven_outputs(pad, state)}
            shorts = {name: (values[f"dv{k}_{tag}"], values[f"di{k}_{tag}"]) for k, name in enumerate(senses)}
            out.append(PadPoint(state.index, vc, vi, t, power, sum(power.values()), values[f"p_{tag}"],
                                values[f"ph_{tag}"], tstop, outs, shorts, values[f"te_{tag}"]))
    return out, values


def held(pt: PadPoint) -> bool:
    """Whether the point's state was held by a transient; the deck prints an end time of -1 where not."""
    return pt.t_end != -1


def hold_complete(pt: PadPoint) -> bool:
    """The hold reached its end within MAX_STEPS time points."""
    return math.isfinite(pt.t_end) and pt.t_end >= pt.tstop * (1 - 1e-9)


def hold_agrees(pt: PadPoint) -> bool:
    """The hold reached its end, settled, and ends where the operating point stands, each by the
    settle rule."""
    return hold_complete(pt) and settled(pt.p, pt.p_half) and settled(pt.p, pt.p_op)


def group_states(states) -> list[list]:
    """The states in groups that drive the same pins, in the order they first come."""
    groups: dict[tuple, list] = {}
    for state in states:
        groups.setdefault(state.driven, []).append(state)
    return list(groups.values())


def short_problems(pt: PadPoint) -> list[str]:
    """Resistors whose power, taken as a short in the network, exceeds the settle rule's
    tolerance on the state's total."""
    bad = []
    for name, (volts, amps) in pt.shorts.items():
        lost = abs(volts * amps)
        if not (math.isfinite(lost) and settled(pt.p_op, pt.p_op - lost)):
            bad.append(f"{name} drops {volts:.3g} V at {amps:.3g} A ({lost:.3g} W)")
    return bad


def output_problems(pad: Pad, state, pt: PadPoint) -> list[str]:
    """Outputs that do not stand within 10 % of their swing's supply of the level the function gives."""
    want = pad_values(pad, state)
    bad = []
    for p in driven_outputs(pad, state):
        level = want[p.name] * (pt.iovdd if pad.rails[p.swing] == "io" else pt.vdd)
        full = pt.iovdd if pad.rails[p.swing] == "io" else pt.vdd
        v = pt.outputs[p.name]
        if not abs(v - level) <= STATE_TOL * full:
            bad.append(f"{p.name} = {v:.4g} V, expected {level:.4g} V")
    return bad


def run_pad_reference(pad_name: str, process: str, points: list[tuple[float, float, float]], run_dir: Path,
                      max_points: int = MAX_POINTS, gmin: float = GMIN, root: Path | None = None,
                      tstop: float = TSTOP, cache: Path | None = None, holds=None) -> dict:
    """Every state of a pad at every (core, IO, T) point, each an operating point, in one session
    per set of driven pins. At the points of holds, every point without it, a hold from the
    operating point checks each state.

    A hold that reaches MAX_STEPS time points is a miss by name. One that does not settle, or
    ends away from the operating point, runs again ten times longer, at most twice, and one that
    still fails is a miss by name, with no value. The last point runs again at an abstol ten
    times lower, and a state whose total moves by more than the settle rule is a miss. A state
    not reached or a resistor whose drop is too large to take as a short raises.
    """
    if process not in PROCESS_CORNERS:
        raise PadReferenceError(f"process corner {process!r} is not one of {', '.join(PROCESS_CORNERS)}")
    root = kit.kit_root() if root is None else root
    confirm_pads([pad_name], root)
    pad = load_pad(pad_name)
    flat = pad_netlist(pad, root)
    states = pad_states(pad)

    # bound the run by its points
    points = [(float(a), float(b), float(c)) for a, b, c in points]
    if len(set(points)) != len(points):
        raise PadReferenceError(f"{pad_name}: a point is given twice")
    if not points:
        raise PadReferenceError(f"{pad_name}: no point to run")
    count = len(states) * len(points)
    if count > max_points:
        raise PadReferenceError(f"{pad_name} at {process}: {count} points exceed the limit of {max_points}")
    groups = group_states(states)
    print(f"{pad_name} at mos_{process}: {count} points in {len(groups)} ngspice session(s), abstol "
          f"{pad.abstol:g} A", flush=True)
    results, runs, seconds, warnings = [], [], 0.0, 0
    for g, group in enumerate(groups):
        folder = run_dir if len(groups) == 1 else run_dir / f"group{g}"
        found, values = _session(pad, flat, group, process, points, folder, tstop, gmin, root, cache, holds=holds)
        results += found
        runs.append(values.run)
        seconds += values.seconds
        warnings += values.warnings
    if warnings:
        print(f"{pad_name} at mos_{process}: {warnings} range warnings of the rppd resistor's model in trial "
              "solutions; every resistor passes the short check", flush=True)

    # rerun holds that completed but disagree, then check outputs and shorts
    by_index = {s.index: s for s in states}
    final, misses = [], []
    for pt in sorted(results, key=lambda x: (points.index((x.vdd, x.iovdd, x.temp)), x.state)):
        state = by_index[pt.state]
        where = f"{pad_name} state {pad_when(pad, state)} at {process}, {pt.vdd} V, {pt.iovdd} V, {pt.temp} degC"
        if not held(pt):
            final.append(pt)
            continue
        tries = 0
        while hold_complete(pt) and not hold_agrees(pt) and tries < SETTLE_RETRIES:
            tries += 1
            sub = run_dir / f"hold{tries}_s{pt.state}_v{pt.vdd}_io{pt.iovdd}_t{pt.temp}"
            rerun, _ = _session(pad, flat, [state], process, [(pt.vdd, pt.iovdd, pt.temp)], sub,
                                rerun_length(pt.tstop), gmin, root, cache)
            pt = rerun[0]
        if not hold_complete(pt):
            misses.append({"state": pt.state, "vdd": pt.vdd, "iovdd": pt.iovdd, "temp": pt.temp,
                           "text": f"{where}: hold of {pt.tstop} s stopped at its bound of {MAX_STEPS} time "
                                   f"points at {pt.t_end!r} s"})
            continue
        if not hold_agrees(pt):
            misses.append({"state": pt.state, "vdd": pt.vdd, "iovdd": pt.iovdd, "temp": pt.temp,
                           "text": f"{where}: hold of {pt.tstop} s reads {pt.p!r} W at its end, {pt.p_half!r} W "
                                   f"at half time, against {pt.p_op!r} W at the operating point"})
            continue
        bad = output_problems(pad, state, pt)
        if bad:
            raise PadReferenceError(f"{where}: state not reached ({'; '.join(bad)}); run folder {run_dir}")
        bad = short_problems(pt)
        if bad:
            raise PadReferenceError(f"{where}: a resistor is no short ({'; '.join(bad)}); run folder {run_dir}")
        final.append(pt)

    # cross-check the abstol one decade lower at the last point
    lower = pad.abstol / CROSS_FACTOR
    cross = []
    for g, group in enumerate(groups):
        found, values = _session(pad, flat, group, process, [points[-1]], run_dir / f"abstol{g}", tstop, gmin,
                                 root, cache, abstol=lower)
        seconds += values.seconds
        for low in found:
            own = next(x for x in results if x.state == low.state and (x.vdd, x.iovdd, x.temp) == points[-1])
            agrees = settled(own.p_op, low.p_op)
            cross.append({"state": low.state, "abstol": pad.abstol, "lower": lower, "p_op": own.p_op,
                          "p_op_lower": low.p_op, "agrees": agrees})
            if not agrees:
                when = pad_when(pad, by_index[low.state])
                misses.append({"state": low.state, "vdd": low.vdd, "iovdd": low.iovdd, "temp": low.temp,
                               "text": f"{pad_name} state {when} at {process}, {low.vdd} V, {low.iovdd} V, "
                                       f"{low.temp} degC: {own.p_op!r} W at abstol {pad.abstol:g} A against "
                                       f"{low.p_op!r} W at {lower:g} A"})
    return {
        "cell": pad_name, "process": process, "run_dir": str(run_dir), "made_in": ", ".join(runs),
        "session_s": seconds, "points_run": count, "grid": [list(p) for p in points],
        "states": [{"index": s.index, "when": pad_when(pad, s)} for s in states],
        "points": [asdict(p) for p in final], "misses": misses, "abstol_check": cross, "range_warnings": warnings,
        "hold": {"tstop": tstop, "factor": SETTLE_FACTOR, "retries": SETTLE_RETRIES, "max_steps": MAX_STEPS,
                 "points": len(points) if holds is None else sum(p in holds for p in points)},
    }


def save_pad_results(results: dict, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(results, indent=1))
