"""Reference runs of a cell's states."""
from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import kit
from .cells import Cell, load_cell
from .corners import PROCESS_CORNERS
from .ngspice import Progress, fill_template, run_deck
from .states import State, enumerate_states, pin_values, when_string, write_sequence

DECKS = Path(__file__).resolve().parent.parent / "decks"

TSTOP = 10e-3      # s, transient per point
TMAX = 1e-3        # s, explicit maximum step
TSTEP = 1e-9       # s, print step; ngspice starts at TSTEP / 100, 10 ps, before the first input change at 1 ns
EDGE = 20e-12      # s, input rise and fall time
GMIN = 1e-15       # S
ABSTOL = 1e-16     # A
SETTLE_REL = 1e-3  # 0.1 %
SETTLE_ABS = 0.01e-12  # 0.01 pW
SETTLE_RETRIES = 2   # reruns of a point that has not settled
SETTLE_FACTOR = 10   # transient of a rerun against the run before
STATE_TOL = 0.10   # of the supply
MAX_POINTS = 4000  # per session, bounding the work by points, never by seconds


class ReferenceError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    state: int
    vdd: float
    temp: float
    p: float         # W at t_end
    p_half: float    # W at t_end / 2
    tstop: float     # s
    outputs: dict    # pin -> V at t_end
    nodes: dict = field(default_factory=dict)   # internal net -> V at t_end, when asked for


def settled(p_end: float, p_half: float) -> bool:
    """|P(t_end) - P(t_end/2)| <= max(0.1 % of P(t_end), 0.01 pW)."""
    if not (math.isfinite(p_end) and math.isfinite(p_half)):
        return False   # inf - 1 <= inf would pass
    return abs(p_end - p_half) <= max(SETTLE_REL * abs(p_end), SETTLE_ABS)


def max_step(tstop: float) -> float:
    """The transient's maximum step. Keep one, since without it ngspice holds its steps small and
    a 10 ms hold runs far longer."""
    return min(TMAX, tstop / 10)


def rerun_length(tstop: float) -> float:
    """The transient of a rerun. Round it, since 1e-6 * 10 is 9.999999999999999e-06 in Python and
    ngspice's meas reads that end as 1e-05, past the run."""
    return float(f"{tstop * SETTLE_FACTOR:.9g}")


def state_problems(cell: Cell, state: State, vdd: float, outputs: dict[str, float]) -> list[str]:
    """Outputs that do not end within 10 % of the supply of the level their function gives for
    the state's IQ. Any such output means the write did not store the bit."""
    want = pin_values(cell, state)
    bad = []
    for pin in cell.outputs:
        v = outputs[pin.name]
        if not abs(v - want[pin.name] * vdd) <= STATE_TOL * vdd:   # NaN is a miss
            bad.append(f"{pin.name} = {v:.4g} V, expected {want[pin.name] * vdd:.4g} V")
    return bad


def compose_values(values) -> str:
    """Values for ngspice's compose. Wrap a negative value in parentheses, since compose reads
    `-34.0 -34.0` as one difference."""
    return " ".join(f"({float(v)!r})" if float(v) < 0 else repr(float(v)) for v in values)


def pwl_vectors(cell: Cell, state: State) -> dict[str, tuple[list[float], list[float]]]:
    """Per input pin, the PWL times (levels zeroed) and 0/1 levels (times zeroed), interleaved
    so that times + V * levels is the PWL at supply V."""
    seq = write_sequence(cell, state)
    out = {}
    for pin in cell.inputs:
        times, levels = [0.0, 0.0], [0.0, float(seq.start[pin])]
        level = seq.start[pin]
        for t, p, v in seq.events:
            if p != pin:
                continue
            times += [t, 0.0, t + EDGE, 0.0]
            levels += [0.0, float(level), 0.0, float(v)]
            level = v
        out[pin] = (times, levels)
    return out


def point_names(cell: Cell, si: int, pi: int, nodes: tuple[str, ...] = ()) -> list[str]:
    """Result names as ngspice prints them (it lowers the case of vector names)."""
    tag = f"s{si}_k{pi}"
    return ([f"p_{tag}", f"ph_{tag}"] + [f"vo_{p.name.lower()}_{tag}" for p in cell.outputs]
            + [f"vn_{n.lower()}_{tag}" for n in nodes])


def render_deck(cell: Cell, subckt: kit.Subckt, states: list[State], process: str,
                points: list[tuple[float, float]], tstop: float = TSTOP, gmin: float = GMIN,
                template: Path = DECKS / "cell_states.sp",
                nodes: tuple[str, ...] = ()) -> tuple[str, set[str]]:
    """The deck of one ngspice session over (V, T) points and the result names it must print."""
    # check the process corner, the points and the ports
    if process not in PROCESS_CORNERS:
        raise ReferenceError(f"process corner {process!r} is not one of {', '.join(PROCESS_CORNERS)}")
    if not points:
        raise ReferenceError(f"{cell.name}: no (V, T) point to run")
    ports = [p for p in subckt.ports]
    known = set(cell.inputs) | {p.name for p in cell.outputs} | {"VDD", "VSS"}
    if set(ports) != known:
        raise ReferenceError(f"{cell.name}: .subckt ports {ports} differ from the cell's pins and rails")
    unknown = sorted(set(nodes) - set(subckt.internal_nets))
    if unknown:
        raise ReferenceError(f"{cell.name}: no internal net {unknown[0]}")

    # Write a lone value twice, since ngspice makes a one-value compose a scalar it cannot index.
    supplies = [v for v, _ in points] * (2 if len(points) == 1 else 1)
    temps = [t for _, t in points] * (2 if len(points) == 1 else 1)
    vectors = [f"compose supplies values {compose_values(supplies)}", f"compose temps values {compose_values(temps)}"]
    for k, state in enumerate(states):
        for pin, (times, levels) in pwl_vectors(cell, state).items():
            vectors.append(f"compose t_{pin}_s{k} values {compose_values(times)}")
            vectors.append(f"compose l_{pin}_s{k} values {compose_values(levels)}")

    # set each input's PWL for the state and supply
    alters = []
    for pin in cell.inputs:
        alters.append(f"    let pw = t_{pin}_s{{$si}} + vc * l_{pin}_s{{$si}}")
        alters.append(f"    alter @V{pin}[pwl] = [ $&pw ]")

    # print each output's and each asked-for net's voltage at t_end
    outputs = []
    probes = [("vo", p.name, f"v({p.name})") for p in cell.outputs]
    probes += [("vn", n, f"v(xdut.{n})") for n in nodes]
    for prefix, name, vector in probes:
        outputs.append(f"    meas tran m_o find {vector} at={tstop!r}")
        outputs.append(f"    let {prefix}_{name}_s{{$si}}_k{{$pi}} = m_o")
        outputs.append(f"    print {prefix}_{name}_s{{$si}}_k{{$pi}}")

    # sum the power of every source, the rails and each input
    power = " + ".join(["v(VDD)*i(VVDD)", "v(VSS)*i(VVSS)"] + [f"v({p})*i(V{p})" for p in cell.inputs])
    saves = ["v(VDD)", "i(VVDD)", "v(VSS)", "i(VVSS)"] + [x for p in cell.inputs for x in (f"v({p})", f"i(V{p})")]
    saves += [f"v({p.name})" for p in cell.outputs] + [f"v(xdut.{n})" for n in nodes]

    # fill the template's fields
    fields = {
        "CELL": cell.name, "PROCESS": process, "PORTS": " ".join(ports),
        "SOURCES": "\n".join(f"V{p} {p} 0 pwl(0 0 1 0)" for p in cell.inputs),
        "GMIN": repr(gmin), "ABSTOL": repr(ABSTOL), "VECTORS": "\n".join(vectors),
        "SAVES": " ".join(saves),
        "POINT_INDEXES": " ".join(str(i) for i in range(len(points))),
        "STATE_INDEXES": " ".join(str(i) for i in range(len(states))),
        "ALTERS": "\n".join(alters), "OUTPUTS": "\n".join(outputs), "POWER": power,
        "TSTEP": repr(TSTEP), "TSTOP": repr(tstop), "THALF": repr(tstop / 2), "TMAX": repr(max_step(tstop)),
    }
    text = fill_template(template, fields, ReferenceError)

    # list the result names
    expected = {n for si in range(len(states)) for pi in range(len(points))
                for n in point_names(cell, si, pi, nodes)}
    expected |= {f"{name}_k{pi}" for pi in range(len(points)) for name in ("pt", "pv")}
    return text, expected


def _session(cell, subckt, states, process, points, run_dir, tstop, gmin, root, nodes, cache, peak):
    # run one deck
    text, expected = render_deck(cell, subckt, states, process, points, tstop, gmin, nodes=nodes)
    progress = Progress(f"{cell.name} at mos_{process}", "p_", len(states) * len(points))
    values = run_deck(text, run_dir, ("p_", "ph_", "vo_", "vn_", "pt_", "pv_"), expected, root, progress, cache,
                      peak=peak)

    # check that ngspice read every point's temperature and supply
    for pi, (v, t) in enumerate(points):
        if abs(values[f"pt_k{pi}"] - t) > 1e-9 or abs(values[f"pv_k{pi}"] - v) > 1e-12:
            raise ReferenceError(f"{run_dir}: point {pi} ran at {values[f'pv_k{pi}']} V, "
                                 f"{values[f'pt_k{pi}']} degC, not {v} V, {t} degC")

    # collect the points
    out = []
    for pi, (v, t) in enumerate(points):
        for si, state in enumerate(states):
            tag = f"s{si}_k{pi}"
            outs = {p.name: values[f"vo_{p.name.lower()}_{tag}"] for p in cell.outputs}
            volts = {n: values[f"vn_{n.lower()}_{tag}"] for n in nodes}
            out.append(Point(state.index, v, t, values[f"p_{tag}"], values[f"ph_{tag}"], tstop, outs, volts))
    return out, values


def run_reference(cell_name: str, process: str, points: list[tuple[float, float]],
                  run_dir: Path, max_points: int = MAX_POINTS, gmin: float = GMIN,
                  state_indexes: list[int] | None = None, root: Path | None = None,
                  nodes: tuple[str, ...] = (), tstop: float = TSTOP, cache: Path | None = None,
                  peak: bool = False) -> dict:
    """Every state at every (V, T) point in one ngspice session, with the settle and state checks.

    Each point holds the static power delivered by all sources at t_end and t_end/2 (W) and the
    outputs' voltages, with t_end = tstop (s) in the first run. A point that fails the settle
    check runs again with a transient ten times longer, at most twice. One that still fails,
    or that misses its state, raises ReferenceError naming cell, state, corner, V, T and the
    run folder. With a cache folder, a session already run on the same deck is reused. With
    peak, the results give ngspice's peak memory over the sessions.
    """
    # read the cell and its states
    root = kit.kit_root() if root is None else root
    kit.confirm_cells([cell_name], root)
    cell = load_cell(cell_name)
    subckt = kit.read_subckt(cell_name, kit.netlist_path(root))
    states = enumerate_states(cell)
    if state_indexes is not None:
        bad = [i for i in state_indexes if not 0 <= i < len(states)]
        if bad:
            raise ReferenceError(f"{cell_name}: no state {bad[0]} (states 0 to {len(states) - 1})")
        states = [states[i] for i in state_indexes]

    # bound the session by its points
    points = [(float(v), float(t)) for v, t in points]
    if len(set(points)) != len(points):
        raise ReferenceError(f"{cell_name}: a (V, T) point is given twice")
    count = len(states) * len(points)
    if count > max_points:
        raise ReferenceError(f"{cell_name} at {process}: {count} points exceed the limit of {max_points}")

    # run the session
    print(f"{cell_name} at mos_{process}: {count} points in one ngspice session", flush=True)
    results, values = _session(cell, subckt, states, process, points, run_dir, tstop, gmin, root, nodes, cache,
                               peak)
    peaks = [values.peak]

    # rerun unsettled points, then check each state
    by_index = {s.index: s for s in states}
    final = []
    for pt in results:
        tries = 0
        while not settled(pt.p, pt.p_half):
            if tries == SETTLE_RETRIES:
                raise ReferenceError(
                    f"{cell_name} state {when_string(cell, by_index[pt.state])} at {process}, {pt.vdd} V, "
                    f"{pt.temp} degC: not settled after {pt.tstop} s ({pt.p!r} W against {pt.p_half!r} W "
                    f"at half time); run folder {run_dir}")
            tries += 1
            sub = run_dir / f"settle{tries}_s{pt.state}_v{pt.vdd}_t{pt.temp}"
            rerun, again = _session(cell, subckt, [by_index[pt.state]], process, [(pt.vdd, pt.temp)], sub,
                                    rerun_length(pt.tstop), gmin, root, nodes, cache, peak)
            pt = rerun[0]
            peaks.append(again.peak)
        bad = state_problems(cell, by_index[pt.state], pt.vdd, pt.outputs)
        if bad:
            raise ReferenceError(
                f"{cell_name} state {when_string(cell, by_index[pt.state])} at {process}, {pt.vdd} V, "
                f"{pt.temp} degC: state not reached ({'; '.join(bad)}); run folder {run_dir}")
        final.append(pt)

    # gather results
    return {
        "cell": cell_name, "process": process, "run_dir": str(run_dir),
        "grid": [list(p) for p in points], "made_in": values.run,
        "session_s": values.seconds, "points_run": count,
        "peak_bytes": None if None in peaks else max(peaks),
        "states": [{"index": s.index, "when": when_string(cell, s), "label": s.label} for s in states],
        "points": [asdict(p) for p in final],
    }


def save_results(results: dict, path: Path, run: str) -> None:
    """Write the results as JSON, e.g. build/ref/<cell>/<process>.json, with the run id."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"run": run, **results}, indent=1) + "\n")


class Results:
    """Reference results read back, giving P (W) of a state at one (V, T) of the run's own grid."""

    def __init__(self, path: Path, cell: str | None = None, process: str | None = None):
        """Read `path`. When `cell` or `process` is given, the file must be that run's."""
        if not path.is_file():
            raise ReferenceError(f"no reference results {path}")
        try:
            raw = json.loads(path.read_text())
            self.run = raw["run"]
            self.cell = raw["cell"]
            self.process = raw["process"]
            self.states = raw["states"]
            self.points = {(p["state"], float(p["vdd"]), float(p["temp"])): float(p["p"]) for p in raw["points"]}
            self.voltages = {(p["state"], float(p["vdd"]), float(p["temp"])): dict(p.get("nodes", {}))
                             for p in raw["points"]}
            self.raw = raw
        except (KeyError, TypeError, ValueError) as exc:
            raise ReferenceError(f"{path}: garbled reference results ({exc!r})") from None
        self.path = path
        for what, want, got in (("cell", cell, self.cell), ("process", process, self.process)):
            if want is not None and want != got:
                raise ReferenceError(f"{path}: results of {what} {got!r}, expected {want!r}")

    def power(self, state: int, vdd: float, temp: float) -> float:
        key = (state, float(vdd), float(temp))
        if key not in self.points:
            raise ReferenceError(f"{self.path}: no point for state {state} at {vdd} V, {temp} degC")
        return self.points[key]

    def nodes(self, state: int, vdd: float, temp: float) -> dict[str, float]:
        """Settled voltage of each internal net the run printed."""
        key = (state, float(vdd), float(temp))
        if key not in self.voltages:
            raise ReferenceError(f"{self.path}: no point for state {state} at {vdd} V, {temp} degC")
        return self.voltages[key]
