"""Surrogate against direct ngspice runs."""
from __future__ import annotations

import cProfile
import json
import math
import multiprocessing
import os
import pstats
import resource
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import kit
from .cells import load_cell
from .devices import Tables, characterise
from .grids import TEMP_RANGE
from .ngspice import resident_peak
from .reference import run_reference
from .states import enumerate_states
from .surrogate import Lookup, cell_model, needs, served_range, solve

CELLS = ("sg13g2_dlhq_1", "sg13g2_dfrbp_1", "sg13g2_sdfbbp_1")
PROCESS = "tt"
DIRECT_COUNTS = (4, 16, 64)                     # points per state, direct and surrogate
DENSE_COUNTS = (64, 1024, 16384)                # points per state, the surrogate's dense grid
SUPPLY_RANGE = (1.08, 1.65)                     # V
REPEATS = 3                                     # surrogate solves per measurement, the least kept
TARGET = 10e-6                                  # s of CPU per state-point on the densest grid
MAX_POINTS = 6000                               # state-points per direct session
PROFILE_LINES = 3                               # functions named where the surrogate's time goes
MIB = 1024 * 1024


class BenchError(Exception):
    pass


@dataclass
class Timing:
    method: str          # direct, surrogate or sweeps
    cell: str            # empty for the sweeps
    count: int           # points per state
    states: int
    cpu: float           # s of CPU: ngspice's for direct runs, the process's for the surrogate, both for sweeps
    wall: float          # s
    peak: int            # bytes, resident set size of the process that did the work
    power: list = field(default_factory=list)    # W per state and point, state-major
    parts: dict = field(default_factory=dict)    # s of CPU of named parts, and the sweeps' counts
    profile: list = field(default_factory=list)  # (function, s of CPU) where the time goes

    @property
    def state_points(self) -> int:
        return self.states * self.count

    @property
    def per_point(self) -> float:
        """s of CPU per state-point."""
        return self.cpu / self.state_points


def grid(count: int) -> list[tuple[float, float]]:
    """`count` (V, T) points, a square grid at the middles of equal cells of the supply and
    temperature ranges, so that no point lies on a fit temperature's 12.5 degC step."""
    side = math.isqrt(count) if count > 0 else 0
    if side < 1 or side * side != count:
        raise BenchError(f"{count} points do not make a square V x T grid")
    supplies = [round(SUPPLY_RANGE[0] + (k + 0.5) * (SUPPLY_RANGE[1] - SUPPLY_RANGE[0]) / side, 6)
                for k in range(side)]
    temps = [round(TEMP_RANGE[0] + (k + 0.5) * (TEMP_RANGE[1] - TEMP_RANGE[0]) / side, 6) for k in range(side)]
    return [(v, t) for t in temps for v in supplies]


# ---------------------------------------------------------------------------------------------
# Measures

def cpu_now() -> float:
    """s of CPU of this process and of its children waited for."""
    own, children = (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def children_cpu() -> float:
    """s of CPU of the children waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def known_peak(peak: int | None, what: str) -> int:
    """A peak memory that was measured; a missing one fails."""
    if peak is None or peak <= 0:
        raise BenchError(f"{what}: no peak memory was measured")
    return peak


def in_fresh_process(function, *args):
    """Run a function in a new Python process, so that its peak memory is its own."""
    context = multiprocessing.get_context("spawn")
    with context.Pool(1, maxtasksperchild=1) as pool:
        return pool.apply(function, args)


def least(values: list[float]) -> float:
    """The least of repeated timings."""
    if not values:
        raise BenchError("no timing to pick the least from")
    return min(values)


def measure_sweeps(process: str, cells: list[str], run_dir: str, tables_path: str) -> Timing:
    """The device sweeps, fits and served range that the cells need, once, without stored runs."""
    root = kit.kit_root()
    models = [cell_model(load_cell(c), root) for c in cells]
    geometries, found = needs(models)

    # sweep and fit
    begun, wall = cpu_now(), time.perf_counter()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    tables = characterise(process, geometries, found, Path(run_dir), root=root, cache=None, peak=True)
    swept = resource.getrusage(resource.RUSAGE_CHILDREN)
    fitted = cpu_now()

    # find the served range
    tables.served = served_range(models, tables)
    done = cpu_now()
    tables.save(Path(tables_path))
    ngspice = swept.ru_utime + swept.ru_stime - start.ru_utime - start.ru_stime
    parts = {"ngspice": ngspice, "fits": fitted - begun - ngspice, "served range": done - fitted,
             "geometries": len(geometries), "chains": len(found)}
    peak = known_peak(tables.runs[-1]["peak_bytes"], "device sweeps")
    return Timing("sweeps", "", 0, 0, done - begun, time.perf_counter() - wall, peak, parts=parts)


def measure_direct(cell: str, process: str, count: int, run_dir: str) -> Timing:
    """Every state at `count` points in one ngspice session, with the reference runs' checks."""
    points = grid(count)

    # Count ngspice's CPU alone. This process also samples ngspice's memory at each line it
    # prints, which would add some 5 % to a direct time.
    begun, own, wall = children_cpu(), time.process_time(), time.perf_counter()
    results = run_reference(cell, process, points, Path(run_dir), max_points=MAX_POINTS, cache=None, peak=True)
    spent, python, elapsed = children_cpu() - begun, time.process_time() - own, time.perf_counter() - wall

    # order the power by state, then point
    states = [s["index"] for s in results["states"]]
    by_key = {(p["state"], p["vdd"], p["temp"]): p["p"] for p in results["points"]}
    try:
        power = [by_key[(s, v, t)] for s in states for v, t in points]
    except KeyError as exc:
        raise BenchError(f"{cell}: the direct session lacks the point {exc}") from None
    peak = known_peak(results["peak_bytes"], f"{cell} direct at {count} points")
    return Timing("direct", cell, count, len(states), spent, elapsed, peak, power, {"python": python})


def measure_surrogate(cell: str, tables_path: str, count: int, repeats: int = REPEATS,
                      profile: bool = False) -> Timing:
    """Every state at `count` points by the surrogate, the least of `repeats` solves."""
    root = kit.kit_root()
    tables = Tables.load(Path(tables_path))
    begun = time.process_time()
    model = cell_model(load_cell(cell), root)
    networks = time.process_time() - begun
    points = grid(count)
    supply = np.array([v for v, _ in points])
    temps = np.array([t for _, t in points])

    def run():
        lookup = Lookup(tables, supply, temps)
        return np.stack([solve(net, tables, supply, temps, lookup).power for net in model.networks.values()])

    # time the repeats
    spent, walls = [], []
    for _ in range(repeats):
        begun, wall = time.process_time(), time.perf_counter()
        power = run()
        spent.append(time.process_time() - begun)
        walls.append(time.perf_counter() - wall)
    peak = known_peak(resident_peak(), f"{cell} surrogate at {count} points")

    # profile one more solve, apart from the timed ones
    lines, parts = [], {"networks": networks}
    if profile:
        profiler = cProfile.Profile(time.process_time)
        profiler.runcall(run)
        stats = pstats.Stats(profiler).stats
        ranked = sorted(stats.items(), key=lambda item: item[1][2], reverse=True)[:PROFILE_LINES]
        lines = [[f"{name} ({Path(where).name}:{line})", float(row[2])] for (where, line, name), row in ranked]
        parts["profiled"] = float(sum(row[2] for row in stats.values()))
    return Timing("surrogate", cell, count, len(model.networks), least(spent), least(walls), peak,
                  power.ravel().tolist(), parts, lines)


# ---------------------------------------------------------------------------------------------
# Figures

def fit_slope(xs, ys) -> float:
    """Slope of log y against log x by least squares."""
    x, y = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise BenchError(f"{len(x)} abscissae against {len(y)} timings")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.all(x > 0) and np.all(y > 0)):
        raise BenchError(f"a slope needs positive, finite values: {x.tolist()} against {y.tolist()}")
    if len(set(x.tolist())) < 2:
        raise BenchError(f"a slope needs two distinct abscissae, got {x.tolist()}")
    return float(np.polyfit(np.log(x), np.log(y), 1)[0])


def speedup(direct: float, surrogate: float) -> float:
    """How many times the surrogate's time per state-point goes into the direct run's."""
    for what, value in (("direct", direct), ("surrogate", surrogate)):
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"{what} time per state-point {value!r} s is not a positive time")
    return direct / surrogate


def break_even(one_off: float, direct: float, surrogate: float) -> float:
    """State-points after which the one-off cost and the surrogate cost less than direct runs;
    inf when a direct state-point is not dearer than a surrogate one."""
    for what, value in (("one-off", one_off), ("direct", direct), ("surrogate", surrogate)):
        if not (math.isfinite(value) and value >= 0):
            raise BenchError(f"{what} time {value!r} s is not a time")
    if direct <= surrogate:
        return math.inf
    return float(math.ceil(one_off / (direct - surrogate)))


def errors(surrogate: list[float], direct: list[float]) -> np.ndarray:
    """Surrogate against direct per state-point, relative."""
    s, d = np.asarray(surrogate, dtype=float), np.asarray(direct, dtype=float)
    if s.shape != d.shape or not len(d):
        raise BenchError(f"{len(s)} surrogate values against {len(d)} direct ones")
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(d)) and np.all(d > 0)):
        raise BenchError("a power is not finite, or a direct power not positive")
    return (s - d) / d


@dataclass
class Row:
    cell: str
    states: int
    count: int
    direct: Timing | None
    surrogate: Timing

    @property
    def ratio(self) -> float:
        return speedup(self.direct.per_point, self.surrogate.per_point)

    @property
    def error(self) -> np.ndarray:
        return errors(self.surrogate.power, self.direct.power)


@dataclass
class CellFigures:
    cell: str
    states: int
    slope_direct: float       # over the direct counts
    slope_surrogate: float    # over the direct counts
    slope_dense: float        # over the dense counts
    one_off: float            # s of CPU, the sweeps and the cell's networks
    break_even: float         # state-points
    dense: Timing             # the surrogate on the densest grid
    worst: float              # relative, signed, over every direct point
    median: float             # of |relative|


@dataclass
class Summary:
    run: str
    process: str
    sweeps: Timing
    rows: list[Row]
    cells: list[CellFigures]
    state_slopes: dict        # (method, count) -> slope of time against states
    direct_counts: tuple
    dense_counts: tuple


def pick(timings: list[Timing], method: str, cell: str, count: int) -> Timing:
    """The one timing of a method, cell and count; none or two fail."""
    found = [t for t in timings if (t.method, t.cell, t.count) == (method, cell, count)]
    if len(found) != 1:
        raise BenchError(f"{len(found)} {method} timings of {cell} at {count} points, expected one")
    timing = found[0]
    if not (math.isfinite(timing.cpu) and timing.cpu > 0 and timing.peak > 0 and timing.states > 0):
        raise BenchError(f"{method} timing of {cell} at {count} points lacks a time or a peak")
    if len(timing.power) != timing.state_points:
        raise BenchError(f"{method} timing of {cell} at {count} points holds {len(timing.power)} powers, "
                         f"expected {timing.state_points}")
    return timing


def summarise(run: str, process: str, timings: list[Timing], cells: list[str],
              direct_counts: tuple, dense_counts: tuple) -> Summary:
    """Every figure of the benchmark; a missing timing fails."""
    if len(direct_counts) < 2 or len(dense_counts) < 2 or len(cells) < 2:
        raise BenchError("slopes need two direct counts, two dense counts and two cells")
    sweeps = [t for t in timings if t.method == "sweeps"]
    if len(sweeps) != 1 or not sweeps[0].cpu > 0:
        raise BenchError(f"{len(sweeps)} timings of the device sweeps, expected one with a time")
    sweeps = sweeps[0]

    # pair the two methods at each count
    rows, figures = [], []
    for cell in cells:
        surrogate = {n: pick(timings, "surrogate", cell, n) for n in sorted({*direct_counts, *dense_counts})}
        direct = {n: pick(timings, "direct", cell, n) for n in direct_counts}
        states = {t.states for t in [*surrogate.values(), *direct.values()]}
        if len(states) != 1:
            raise BenchError(f"{cell}: the timings count {sorted(states)} states")
        (count_states,) = states
        rows += [Row(cell, count_states, n, direct.get(n), surrogate[n]) for n in sorted(surrogate)]

        # fit the slopes, the break-even and the error
        largest = max(direct_counts)
        one_off = sweeps.cpu + surrogate[largest].parts["networks"]
        error = np.concatenate([errors(surrogate[n].power, direct[n].power) for n in direct_counts])
        figures.append(CellFigures(
            cell, count_states,
            fit_slope(direct_counts, [direct[n].cpu for n in direct_counts]),
            fit_slope(direct_counts, [surrogate[n].cpu for n in direct_counts]),
            fit_slope(dense_counts, [surrogate[n].cpu for n in dense_counts]),
            one_off, break_even(one_off, direct[largest].per_point, surrogate[largest].per_point),
            surrogate[max(dense_counts)], float(error[np.argmax(np.abs(error))]),
            float(np.median(np.abs(error)))))

    # fit time against states at each count
    slopes = {}
    for method, counts in (("direct", direct_counts), ("surrogate", sorted({*direct_counts, *dense_counts}))):
        for n in counts:
            chosen = [pick(timings, method, c, n) for c in cells]
            slopes[(method, n)] = fit_slope([t.states for t in chosen], [t.cpu for t in chosen])
    return Summary(run, process, sweeps, rows, figures, slopes, tuple(direct_counts), tuple(dense_counts))


# ---------------------------------------------------------------------------------------------
# Report

def _ms(seconds: float) -> str:
    return f"{seconds * 1e3:.1f}"


def _us(seconds: float) -> str:
    return f"{seconds * 1e6:.2f}"


def _mib(size: int) -> str:
    return f"{size / MIB:.0f}"


def _count(value: float) -> str:
    return "never" if math.isinf(value) else f"{value:,.0f}".replace(",", " ")


def format_report(summary: Summary, plot_name: str | None = None) -> str:
    """The benchmark's figures as a short Markdown report."""
    s, run = summary, summary.run
    sweeps = s.sweeps
    lines = [f"# Benchmark {run}", "",
             f"Bench run {run} times, on one core, direct ngspice sessions of every state against the "
             f"surrogate at the same points, at mos_{s.process}. Times are s of CPU. A direct time is "
             "that of the ngspice processes, settle reruns included, without the Python process that "
             "writes the deck, reads the output and samples ngspice's memory. A point grid of N points "
             f"is a square V x T grid over {SUPPLY_RANGE[0]:g} "
             f"to {SUPPLY_RANGE[1]:g} V and {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} degC. Each surrogate "
             f"time is the least of {REPEATS} solves and includes the look-up of the tables at the "
             "points. Peak memory is the resident set size of the ngspice process for direct runs and "
             "of the Python process for the surrogate.", "",
             "## Device sweeps", "",
             f"The sweeps that the surrogate needs, run once for {len(s.cells)} cells: "
             f"{sweeps.parts['geometries']} geometries and {sweeps.parts['chains']} chains. They took "
             f"{sweeps.cpu:.1f} s of CPU ({sweeps.parts['ngspice']:.1f} s in ngspice, "
             f"{sweeps.parts['fits']:.1f} s fitting, {sweeps.parts['served range']:.1f} s finding the "
             f"served range), with ngspice's peak at {_mib(sweeps.peak)} MiB.", "",
             "## Time per state-point", "",
             "| cell | states | N | direct (s) | direct per state-point (ms) | surrogate (s) "
             "| surrogate per state-point (us) | ratio | worst error (%) | direct peak (MiB) "
             "| surrogate peak (MiB) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in s.rows:
        if r.direct is None:
            direct = ["not run"] * 2
            ratio, worst, peak = "", "", ""
        else:
            direct = [f"{r.direct.cpu:.2f}", _ms(r.direct.per_point)]
            ratio = f"{r.ratio:,.0f}".replace(",", " ")
            error = r.error
            worst = f"{error[np.argmax(np.abs(error))] * 100:+.3f}"
            peak = _mib(r.direct.peak)
        lines.append(f"| {r.cell} | {r.states} | {r.count} | {' | '.join(direct)} | {r.surrogate.cpu:.4f} "
                     f"| {_us(r.surrogate.per_point)} | {ratio} | {worst} | {peak} | {_mib(r.surrogate.peak)} |")
    low, high = min(s.direct_counts), max(s.direct_counts)
    dense_low, dense_high = min(s.dense_counts), max(s.dense_counts)
    lines += ["", "## Growth, break-even and accuracy", "",
              f"Slopes are of log time against log N. The one-off cost is the sweeps and the cell's "
              f"networks. The break-even count is the state-points at which that cost and the surrogate "
              f"equal direct runs, at N = {high}. The error is the surrogate against every direct point "
              "timed.", "",
              f"| cell | states | slope, direct, N {low} to {high} | slope, surrogate, N {low} to {high} "
              f"| slope, surrogate, N {dense_low} to {dense_high} | one-off (s) | break-even (state-points) "
              f"| worst error (%) | median error (%) | surrogate at N {dense_high} (us a state-point) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for c in s.cells:
        lines.append(f"| {c.cell} | {c.states} | {c.slope_direct:.2f} | {c.slope_surrogate:.2f} "
                     f"| {c.slope_dense:.2f} | {c.one_off:.1f} | {_count(c.break_even)} | {c.worst * 100:+.3f} "
                     f"| {c.median * 100:.3f} | {_us(c.dense.per_point)} |")
    lines += ["", "Slope of log time against log states, over the cells:", "",
              "| method | N | slope against states |", "|---|---|---|"]
    for (method, n), slope in s.state_slopes.items():
        lines.append(f"| {method} | {n} | {slope:.2f} |")

    # say whether the dense grid meets the target, and where the time goes
    lines += ["", "## The surrogate on the dense grid", "",
              f"The target is {TARGET * 1e6:g} us of CPU a state-point at N = {dense_high}.", "",
              f"The last column names the {PROFILE_LINES} functions that took most of one more solve, run "
              "under Python's profiler, with their own time and their share of that solve's.", "",
              "| cell | us a state-point | target | where the time goes |",
              "|---|---|---|---|"]
    for c in s.cells:
        held = "holds" if c.dense.per_point <= TARGET else "misses"
        total = c.dense.parts.get("profiled")
        where = "; ".join(f"{name} {seconds:.2f} s ({seconds / total * 100:.0f} %)"
                          for name, seconds in c.dense.profile) if total else "not profiled"
        lines.append(f"| {c.cell} | {_us(c.dense.per_point)} | {held} | {where} |")
    if plot_name:
        lines += ["", f"![time against state-points, bench run {run}]({plot_name})"]
    return "\n".join(lines) + "\n"


def plot(summary: Summary, path: Path) -> None:
    """Per cell, time against state-points for both methods, on log scales."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, len(summary.cells), figsize=(4.2 * len(summary.cells), 3.8),
                             constrained_layout=True, squeeze=False)
    for ax, c in zip(axes[0], summary.cells):
        rows = [r for r in summary.rows if r.cell == c.cell]
        direct = [r.direct for r in rows if r.direct is not None]
        surrogate = [r.surrogate for r in rows]
        ax.loglog([t.state_points for t in direct], [t.cpu for t in direct], "o-", label="direct ngspice")
        ax.loglog([t.state_points for t in surrogate], [t.cpu for t in surrogate], "s-", label="surrogate")

        # draw the surrogate with its one-off cost, up to past the break-even count
        span = [t.state_points for t in surrogate]
        if math.isfinite(c.break_even):
            span.append(c.break_even * 4)
        points = np.geomspace(min(span), max(span), 50)
        per_point = surrogate[-1].per_point
        ax.loglog(points, c.one_off + per_point * points, "--", color="0.4", label="surrogate with sweeps")
        if math.isfinite(c.break_even):
            ax.axvline(c.break_even, color="0.6", linestyle=":", label=f"break-even {_count(c.break_even)}")
        ax.set_title(f"{c.cell}, {c.states} states", fontsize=9)
        ax.set_xlabel("state-points")
        ax.set_ylabel("s of CPU")
        ax.legend(fontsize=7)
    fig.suptitle(f"Culm benchmark at mos_{summary.process}, bench run {summary.run}", fontsize=10)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100)
    plt.close(fig)


# ---------------------------------------------------------------------------------------------
# Run

def run_bench(run: str, run_dir: Path, cells: list[str], process: str, direct_counts: tuple,
              dense_counts: tuple) -> list[Timing]:
    """Every timing of the benchmark, one measurement at a time, each in a fresh process."""
    # refuse what gives no slope, no grid or too long a session, before any run
    if len(direct_counts) < 2 or len(dense_counts) < 2 or len(cells) < 2:
        raise BenchError("slopes need two direct counts, two dense counts and two cells")
    for n in {*direct_counts, *dense_counts}:
        grid(n)
    for cell in cells:
        count = len(enumerate_states(load_cell(cell))) * max(direct_counts)
        if count > MAX_POINTS:
            raise BenchError(f"{cell}: {count} state-points in one direct session exceed the limit of {MAX_POINTS}")
    tables_path = run_dir / "tables.npz"
    timings = []

    # sweep the devices once
    print(f"bench run {run}: device sweeps at mos_{process} for {', '.join(cells)}", flush=True)
    sweeps = in_fresh_process(measure_sweeps, process, list(cells), str(run_dir / "sweeps"), str(tables_path))
    print(f"bench run {run}: sweeps {sweeps.cpu:.1f} s of CPU", flush=True)
    timings.append(sweeps)

    # time each cell both ways
    surrogate_counts = sorted({*direct_counts, *dense_counts})
    for cell in cells:
        for n in direct_counts:
            folder = run_dir / "direct" / cell / f"n{n}"
            t = in_fresh_process(measure_direct, cell, process, n, str(folder))
            print(f"bench run {run}: {cell} direct, {t.states} states at {n} points: {t.cpu:.2f} s of CPU, "
                  f"{t.per_point * 1e3:.1f} ms a state-point", flush=True)
            timings.append(t)
        for n in surrogate_counts:
            t = in_fresh_process(measure_surrogate, cell, str(tables_path), n, REPEATS, n == max(dense_counts))
            print(f"bench run {run}: {cell} surrogate, {t.states} states at {n} points: {t.cpu:.4f} s of CPU, "
                  f"{t.per_point * 1e6:.2f} us a state-point", flush=True)
            timings.append(t)
    return timings


def save_timings(timings: list[Timing], path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps([asdict(t) for t in timings]) + "\n")


def load_timings(path: Path) -> list[Timing]:
    """Timings written by save_timings; a garbled file fails."""
    try:
        return [Timing(**raw) for raw in json.loads(path.read_text())]
    except (OSError, TypeError, ValueError) as exc:
        raise BenchError(f"{path}: garbled timings ({exc!r})") from None


def pin_one_core() -> int:
    """Keep this process and its children on the lowest core it may use."""
    core = min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {core})
    return core
