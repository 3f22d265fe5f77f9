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
from .tables import ABSTOL, GMIN

DECKS = Path(__file__).resolve().parents[2] / "decks"

TSTOP = 10e-3      # s, hold from the operating point
TMAX = 0.1e-3      # s, explicit maximum step
TSTEP = 1e-6       # s, print step
MAX_POINTS = 2000  # per session, bounding the work by points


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


def deck_name(net: str) -> str:
    """A net or instance name that ngspice reads: letters, digits and underscores."""
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def netlist_lines(flat: FlatNetlist, sense: bool = True) -> tuple[list[str], list[str]]:
    """The pad's devices as deck lines, and the resistors. With sense, each resistor takes a 0 V
    source at its first end, so that its current is read."""
    lines, senses = [], []
    names = {}
    for d in flat.devices:
        name = "X" + deck_name(d.name)
        if names.setdefault(name.lower(), d.name) != d.name:
            raise PadReferenceError(f"{flat.name}: instances {names[name.lower()]} and {d.name} meet as {name}")
        nodes = [deck_name(n) for n in d.nodes]
        if d.kind == "resistor" and sense:
            lines.append(f"VR{deck_name(d.name)} {nodes[0]} {nodes[0]}_r{len(senses)} 0")
            nodes[0] = f"{nodes[0]}_r{len(senses)}"
        if d.kind == "resistor":
            senses.append(d.name)
        lines.append(f"{name} {' '.join(nodes)} {d.model} w={d.w!r} l={d.l!r}")
    return lines, senses


def sources(pad: Pad) -> list[str]:
    """The pad's own sources: each supply rail and each input pin."""
    return [r for r, role in pad.rails.items() if role != "ground"] + list(pad.inputs)


def point_names(pad: Pad, flat: FlatNetlist, si: int, pi: int) -> list[str]:
    tag = f"s{si}_k{pi}"
    _, senses = netlist_lines(flat)
    return ([f"p_{tag}", f"ph_{tag}"] + [f"po_{s.lower()}_{tag}" for s in sources(pad)]
            + [f"vo_{p.name.lower()}_{tag}" for p in pad.outputs]
            + [f"dv{k}_{tag}" for k in range(len(senses))] + [f"di{k}_{tag}" for k in range(len(senses))])


def render_pad_deck(pad: Pad, flat: FlatNetlist, states, process: str, points: list[tuple[float, float, float]],
                    tstop: float = TSTOP, gmin: float = GMIN,
                    template: Path = DECKS / "pad_states.sp") -> tuple[str, set[str]]:
    """The deck of one session over (core, IO, T) points and the result names it must print."""
    if process not in PROCESS_CORNERS:
        raise PadReferenceError(f"process corner {process!r} is not one of {', '.join(PROCESS_CORNERS)}")
    if not points:
        raise PadReferenceError(f"{pad.name}: no point to run")
    lines, senses = netlist_lines(flat)

    # drive each rail, grounds at 0, and each input pin
    rails = [f"V{r} {r} 0 dc 0" for r in pad.rails] + [f"V{p} {p} 0 dc 0" for p in pad.inputs]
    core, io = pad.rail_of("core"), pad.rail_of("io")
    set_rails = [f"  alter V{core} dc = $&vc", f"  alter V{io} dc = $&vi"]

    # Write a lone value twice, since ngspice makes a one-value compose a scalar it cannot index.
    twice = 2 if len(points) == 1 else 1
    vectors = [f"compose cores values {compose_values([p[0] for p in points] * twice)}",
               f"compose ios values {compose_values([p[1] for p in points] * twice)}",
               f"compose temps values {compose_values([p[2] for p in points] * twice)}"]
    for k, state in enumerate(states):
        levels = [float(state.levels[p]) for p in pad.inputs] * (2 if len(pad.inputs) == 1 else 1)
        vectors.append(f"compose levels_s{k} values {compose_values(levels)}")

    # set each input to its level times the supply it swings to
    alters = []
    for j, p in enumerate(pad.inputs):
        swing = next(q.swing for q in pad.pins if q.name == p)
        scale = "vi" if pad.rails[swing] == "io" else "vc"
        alters.append(f"    let lv = levels_s{{$si}}[{j}] * {scale}")
        alters.append(f"    alter V{p} dc = $&lv")

    # read each source's power, each output and each resistor at the operating point
    op_lets, op_names = [], []
    for s in sources(pad):
        op_lets.append(f"    let po_{s.lower()}_s{{$si}}_k{{$pi}} = -v({s})*i(V{s})")
        op_names.append(f"po_{s.lower()}_s{{$si}}_k{{$pi}}")
    for p in pad.outputs:
        op_lets.append(f"    let vo_{p.name.lower()}_s{{$si}}_k{{$pi}} = v({p.name})")
        op_names.append(f"vo_{p.name.lower()}_s{{$si}}_k{{$pi}}")
    for k, name in enumerate(senses):
        d = next(x for x in flat.devices if x.name == name)
        a, b = deck_name(d.nodes[0]), deck_name(d.nodes[1])
        op_lets.append(f"    let dv{k}_s{{$si}}_k{{$pi}} = v({a}) - v({b})")
        op_lets.append(f"    let di{k}_s{{$si}}_k{{$pi}} = i(VR{deck_name(name)})")
        op_names += [f"dv{k}_s{{$si}}_k{{$pi}}", f"di{k}_s{{$si}}_k{{$pi}}"]

    # sum the power of every source in the hold
    power = " + ".join(f"v({s})*i(V{s})" for s in sources(pad))
    fields = {
        "CELL": pad.name, "PROCESS": process, "SOURCES": "\n".join(rails), "NETLIST": "\n".join(lines),
        "GMIN": repr(gmin), "ABSTOL": repr(ABSTOL), "VECTORS": "\n".join(vectors),
        "POINT_INDEXES": " ".join(str(i) for i in range(len(points))),
        "STATE_INDEXES": " ".join(str(i) for i in range(len(states))),
        "RAILS": "\n".join(set_rails), "ALTERS": "\n".join(alters),
        "OP_LETS": "\n".join(op_lets), "OP_NAMES": " ".join(op_names), "POWER": power,
        "TSTEP": repr(min(TSTEP, tstop / 100)), "TSTOP": repr(tstop), "THALF": repr(tstop / 2),
        "TMAX": repr(min(TMAX, tstop / 50)),
    }
    text = fill_template(template, fields, PadReferenceError)
    expected = {n for si in range(len(states)) for pi in range(len(points)) for n in point_names(pad, flat, si, pi)}
    expected |= {f"{name}_k{pi}" for pi in range(len(points)) for name in ("pt", "pv", "pio")}
    return text, expected


def _session(pad, flat, states, process, points, run_dir, tstop, gmin, root, cache):
    text, expected = render_pad_deck(pad, flat, states, process, points, tstop, gmin)
    progress = Progress(f"{pad.name} at mos_{process}", "p_", len(states) * len(points))
    values = run_deck(text, run_dir, ("p_", "ph_", "po_", "vo_", "dv", "di", "pt_", "pv_", "pio_"), expected,
                      root, progress, cache)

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
            power = {s: values[f"po_{s.lower()}_{tag}"] for s in sources(pad)}
            outs = {p.name: values[f"vo_{p.name.lower()}_{tag}"] for p in pad.outputs}
            shorts = {name: (values[f"dv{k}_{tag}"], values[f"di{k}_{tag}"]) for k, name in enumerate(senses)}
            out.append(PadPoint(state.index, vc, vi, t, power, sum(power.values()), values[f"p_{tag}"],
                                values[f"ph_{tag}"], tstop, outs, shorts))
    return out, values


def hold_agrees(pt: PadPoint) -> bool:
    """The hold settled and ends where the operating point stands, each by the settle rule."""
    return settled(pt.p, pt.p_half) and settled(pt.p, pt.p_op)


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
    for p in pad.outputs:
        level = want[p.name] * (pt.iovdd if pad.rails[p.swing] == "io" else pt.vdd)
        full = pt.iovdd if pad.rails[p.swing] == "io" else pt.vdd
        v = pt.outputs[p.name]
        if not abs(v - level) <= STATE_TOL * full:
            bad.append(f"{p.name} = {v:.4g} V, expected {level:.4g} V")
    return bad


def run_pad_reference(pad_name: str, process: str, points: list[tuple[float, float, float]], run_dir: Path,
                      max_points: int = MAX_POINTS, gmin: float = GMIN, root: Path | None = None,
                      tstop: float = TSTOP, cache: Path | None = None) -> dict:
    """Every state of a pad at every (core, IO, T) point in one session, each an operating point
    checked by a hold from it.

    A point whose hold does not settle, or ends away from the operating point, runs again with a
    hold ten times longer, at most twice. One that still fails is a miss by name in the results,
    with no value. A state not reached or a resistor whose drop is too large to take as a short
    raises.
    """
    if process not in PROCESS_CORNERS:
        raise PadReferenceError(f"process corner {process!r} is not one of {', '.join(PROCESS_CORNERS)}")
    root = kit.kit_root() if root is None else root
    confirm_pads([pad_name], root)
    pad = load_pad(pad_name)
    flat = pad_netlist(pad, root)
    states = pad_states(pad)

    # bound the session by its points
    points = [(float(a), float(b), float(c)) for a, b, c in points]
    if len(set(points)) != len(points):
        raise PadReferenceError(f"{pad_name}: a point is given twice")
    count = len(states) * len(points)
    if count > max_points:
        raise PadReferenceError(f"{pad_name} at {process}: {count} points exceed the limit of {max_points}")
    print(f"{pad_name} at mos_{process}: {count} points in one ngspice session", flush=True)
    results, values = _session(pad, flat, states, process, points, run_dir, tstop, gmin, root, cache)

    # rerun holds that disagree, then check outputs and shorts
    by_index = {s.index: s for s in states}
    final, misses = [], []
    for pt in results:
        state = by_index[pt.state]
        where = f"{pad_name} state {pad_when(pad, state)} at {process}, {pt.vdd} V, {pt.iovdd} V, {pt.temp} degC"
        tries = 0
        while not hold_agrees(pt) and tries < SETTLE_RETRIES:
            tries += 1
            sub = run_dir / f"hold{tries}_s{pt.state}_v{pt.vdd}_io{pt.iovdd}_t{pt.temp}"
            rerun, _ = _session(pad, flat, [state], process, [(pt.vdd, pt.iovdd, pt.temp)], sub,
                                rerun_length(pt.tstop), gmin, root, cache)
            pt = rerun[0]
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
    return {
        "cell": pad_name, "process": process, "run_dir": str(run_dir), "made_in": values.run,
        "session_s": values.seconds, "points_run": count, "grid": [list(p) for p in points],
        "states": [{"index": s.index, "when": pad_when(pad, s)} for s in states],
        "points": [asdict(p) for p in final], "misses": misses,
        "hold": {"tstop": tstop, "factor": SETTLE_FACTOR, "retries": SETTLE_RETRIES},
    }


def save_pad_results(results: dict, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(results, indent=1))
