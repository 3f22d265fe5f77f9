"""Leakage budget over supply, temperature and process."""
from __future__ import annotations

import csv
import math
from decimal import Decimal
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .corners import PROCESS_CORNERS, WRITTEN_CORNERS, header_file, libraries_of_process
from .devices import Tables
from .grids import TEMP_RANGE
from .header import leakage_unit_watts, read_leakage_unit
from .states import when_string
from .surrogate import CellModel, Lookup, solve

DEFAULT_SUPPLY = "1.08:1.65:0.01"   # V
DEFAULT_TEMP = "-40:125:5"          # degC
MAX_GRID = 20000                    # V x T points a budget may ask for
TABLE_COLUMNS = 8                   # supplies shown in the printed table
TABLE_ROWS = 12                     # temperatures shown in the printed table
POWER_UNITS = {"fW": "1e-15", "pW": "1e-12", "nW": "1e-9", "uW": "1e-6", "\u00b5W": "1e-6", "mW": "1e-3", "W": "1"}


class BudgetError(Exception):
    pass


@dataclass
class Budget:
    cell: str
    process: str
    whens: list[str]          # per state, in state order
    supplies: np.ndarray      # V, shape (nV,)
    temps: np.ndarray         # degC, shape (nT,)
    power: np.ndarray         # W, shape (states, nT, nV)
    seconds: float = 0.0      # CPU time of the solve

    @property
    def extrapolated(self) -> np.ndarray:
        """True per temperature outside the tables' fit temperatures."""
        return (self.temps < TEMP_RANGE[0]) | (self.temps > TEMP_RANGE[1])

    def worst(self) -> tuple[np.ndarray, np.ndarray]:
        """The worst state's index and leakage per (T, V). A tie takes the first state."""
        index = np.argmax(self.power, axis=0)
        return index, np.take_along_axis(self.power, index[None], axis=0)[0]


def parse_range(text: str, what: str, unit: str) -> np.ndarray:
    """`start:stop:step` with stop included, or one value."""
    parts = text.split(":")
    try:
        numbers = [float(p) for p in parts]
    except ValueError:
        raise BudgetError(f"{what} {text!r} is not start:stop:step or one value in {unit}") from None
    if len(numbers) not in (1, 3) or not all(math.isfinite(x) for x in numbers):
        raise BudgetError(f"{what} {text!r} is not start:stop:step or one value in {unit}")
    if len(numbers) == 1:
        return np.array(numbers)
    start, stop, step = numbers
    if step <= 0 or stop < start:
        raise BudgetError(f"{what} {text!r}: the step must be positive and the stop not below the start")
    count = int(math.floor((stop - start) / step + 1e-9)) + 1
    if count > MAX_GRID:
        raise BudgetError(f"{what} {text!r} has {count} values, more than {MAX_GRID}")
    return np.round(start + step * np.arange(count), 9)


def parse_power(text: str) -> float:
    """A power with its unit, such as 5nW or 0.5 uW, in W."""
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([A-Za-z\u00b5]+)\s*", text)
    if not m or m.group(2) not in POWER_UNITS:
        raise BudgetError(f"limit {text!r} is not a number and a unit ({', '.join(POWER_UNITS)})")
    # Scale in decimal, so that 0.1nW and 100pW give one double.
    value = float(Decimal(m.group(1)) * Decimal(POWER_UNITS[m.group(2)]))
    if not value > 0:
        raise BudgetError(f"limit {text!r} is not a positive power")
    return value


def unit_name(unit: str) -> str:
    """A Liberty power unit as a reader writes it: 1pW as pW, 10pW as it is."""
    return unit[1:] if re.fullmatch(r"1[a-z\u00b5]?W", unit) else unit


def library_unit(process: str, root: Path) -> tuple[str, float]:
    """The leakage_power_unit of the libraries written at a process corner, and its size in W."""
    if process not in PROCESS_CORNERS:
        raise BudgetError(f"process corner {process!r} is not one of {', '.join(PROCESS_CORNERS)}")
    units = {read_leakage_unit(header_file(name, root))
             for name in libraries_of_process(process, list(WRITTEN_CORNERS))}
    if len(units) != 1:
        raise BudgetError(f"mos_{process}: the written libraries use {len(units)} leakage units "
                          f"({', '.join(sorted(units))}); one is needed")
    (unit,) = units
    return unit_name(unit), leakage_unit_watts(unit)


def check_served(tables: Tables, supplies: np.ndarray, temps: np.ndarray, cells: list[str]) -> None:
    """Refuse a supply, temperature or cell the tables do not serve, before any solve."""
    lowest, highest = tables.supply_range()
    low_t, high_t = tables.served["temps"]
    where = f"mos_{tables.process}"
    missing = [c for c in cells if c not in tables.served["cells"]]
    if missing:
        raise BudgetError(f"{where}: the served range of the tables does not cover {', '.join(missing)}")
    bad = [v for v in supplies if not lowest - 1e-9 <= v <= highest + 1e-9]
    if bad:
        raise BudgetError(f"{where}: supply {bad[0]:g} V is not served; the surrogate serves "
                          f"{lowest:.3f} to {highest:.3f} V over {low_t:g} to {high_t:g} degC")
    bad = [t for t in temps if not low_t - 1e-9 <= t <= high_t + 1e-9]
    if bad:
        raise BudgetError(f"{where}: temperature {bad[0]:g} degC is not served; the surrogate serves "
                          f"{low_t:g} to {high_t:g} degC at {lowest:.3f} to {highest:.3f} V")


def run_budget(models: list[CellModel], tables: dict[str, Tables], supplies: np.ndarray,
               temps: np.ndarray) -> list[Budget]:
    """Every state of every cell at every (V, T) of the grid, per process corner."""
    if not models or not tables:
        raise BudgetError("no cell or no process corner to budget")
    if len(supplies) * len(temps) > MAX_GRID:
        raise BudgetError(f"{len(supplies)} supplies by {len(temps)} temperatures exceed {MAX_GRID} points")

    # refuse what any process corner does not serve, before solving anything
    for process, t in tables.items():
        if t.process != process:
            raise BudgetError(f"tables of mos_{t.process} given as mos_{process}")
        check_served(t, supplies, temps, [m.cell.name for m in models])

    # solve each state on the grid, temperatures as rows
    grid_supply, grid_temps = (a.ravel() for a in np.meshgrid(supplies, temps))
    out = []
    for process, t in tables.items():
        lookup = Lookup(t, grid_supply, grid_temps)
        for m in models:
            begun = time.process_time()
            states = [net.state for net in m.networks.values()]
            power = np.stack([solve(net, t, grid_supply, grid_temps, lookup).power
                              for net in m.networks.values()])
            out.append(Budget(m.cell.name, process, [when_string(m.cell, s) for s in states],
                              supplies, temps, power.reshape(len(states), len(temps), len(supplies)),
                              time.process_time() - begun))
    return out


@dataclass(frozen=True)
class Over:
    cell: str
    process: str
    when: str
    supply: float
    temp: float
    power: float     # W
    extrapolated: bool


def over_limit(budgets: list[Budget], limit: float) -> list[Over]:
    """Every state and point whose leakage lies over the limit (W), in budget order."""
    rows = []
    for b in budgets:
        for s, t, v in zip(*np.nonzero(b.power > limit)):
            rows.append(Over(b.cell, b.process, b.whens[s], float(b.supplies[v]), float(b.temps[t]),
                             float(b.power[s, t, v]), bool(b.extrapolated[t])))
    return rows


def shown(count: int, most: int) -> np.ndarray:
    """Indexes of at most `most` values spread over `count`, the first and last included."""
    if count <= most:
        return np.arange(count)
    return np.unique(np.round(np.linspace(0, count - 1, most)).astype(int))


def format_budget(b: Budget, unit: str, scale: float) -> str:
    """The worst state's leakage over V x T, each value tagged with its state."""
    index, worst = b.worst()
    rows, columns = shown(len(b.temps), TABLE_ROWS), shown(len(b.supplies), TABLE_COLUMNS)
    used = sorted({int(index[r, c]) for r in rows for c in columns})
    tags = {s: chr(ord("a") + k) if k < 26 else f"s{k}" for k, s in enumerate(used)}
    lines = [f"{b.cell} at mos_{b.process}: worst state's leakage in {unit} ({b.power.size} state-points "
             f"in {b.seconds:.2f} s of CPU, {b.seconds / b.power.size * 1e6:.2f} us each)"]
    if len(rows) < len(b.temps) or len(columns) < len(b.supplies):
        lines.append(f"  ({len(rows)} of {len(b.temps)} temperatures and {len(columns)} of "
                     f"{len(b.supplies)} supplies shown; --csv writes every point)")
    lines.append("  degC \\ V " + "".join(f"{b.supplies[c]:>14.3f}" for c in columns))
    for r in rows:
        mark = "*" if b.extrapolated[r] else " "
        cells = "".join(f"{worst[r, c] / scale:>12.4g} {tags[int(index[r, c])]:<1}" for c in columns)
        lines.append(f"  {b.temps[r]:>7g}{mark} " + cells)
    for s in used:
        lines.append(f"  {tags[s]}: {b.whens[s]}")
    if b.extrapolated[rows].any():
        lines.append(f"  * extrapolated, outside {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} degC")

    # name the greatest of the whole grid
    t, v = np.unravel_index(np.argmax(worst), worst.shape)
    lines.append(f"  greatest: {worst[t, v] / scale:.4g} {unit} at {b.supplies[v]:g} V, {b.temps[t]:g} degC"
                 f"{' (extrapolated)' if b.extrapolated[t] else ''}, {b.whens[index[t, v]]}")
    return "\n".join(lines)


def write_csv(budgets: list[Budget], path: Path, unit: str, scale: float) -> int:
    """Every state at every point, one row each; returns the row count."""
    path.parent.mkdir(parents=True, exist_ok=True)
    count = 0
    with path.open("w", newline="") as f:
        out = csv.writer(f)
        out.writerow(["cell", "process", "when", "supply_V", "temperature_degC", f"leakage_{unit}",
                      "extrapolated"])
        for b in budgets:
            for s, when in enumerate(b.whens):
                for t, temp in enumerate(b.temps):
                    flag = "yes" if b.extrapolated[t] else "no"
                    for v, supply in enumerate(b.supplies):
                        out.writerow([b.cell, b.process, when, f"{supply:g}", f"{temp:g}",
                                      f"{b.power[s, t, v] / scale:.6g}", flag])
                        count += 1
    return count


def draw_panel(ax, supplies, temps, worst, norm):
    """A heat map of the worst state over supply and temperature, with contours at each decade and
    half decade inside the colour scale's range; returns the map."""
    mesh = ax.pcolormesh(supplies, temps, worst, norm=norm, shading="nearest", cmap="viridis")
    if len(supplies) > 1 and len(temps) > 1:
        low, high = norm.vmin, norm.vmax
        levels = [x for k in range(math.floor(math.log10(low)), math.ceil(math.log10(high)) + 1)
                  for x in (10.0 ** k, 3 * 10.0 ** k) if low < x < high]
        if levels:
            lines = ax.contour(supplies, temps, worst, levels=levels, colors="white", linewidths=0.7)
            ax.clabel(lines, fmt=lambda x: f"{x:g}", fontsize=7)
    return mesh


def plot_budgets(budgets: list[Budget], path: Path, unit: str, scale: float) -> None:
    """Per cell a row of heat maps of the worst state's leakage, one panel per process corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.colors import LogNorm

    cells = list(dict.fromkeys(b.cell for b in budgets))
    processes = list(dict.fromkeys(b.process for b in budgets))
    by_key = {(b.cell, b.process): b for b in budgets}
    fig, axes = plt.subplots(len(cells), len(processes), squeeze=False, sharex=True, sharey=True,
                             figsize=(3.2 * len(processes) + 1.2, 2.9 * len(cells)), constrained_layout=True)

    # share one log colour scale along each cell's row
    for r, cell in enumerate(cells):
        worst = {p: by_key[(cell, p)].worst()[1] / scale for p in processes}
        low = min(float(w.min()) for w in worst.values())
        high = max(float(w.max()) for w in worst.values())
        norm = LogNorm(vmin=low, vmax=high if high > low else low * 1.01)
        for c, process in enumerate(processes):
            b, ax = by_key[(cell, process)], axes[r, c]
            mesh = draw_panel(ax, b.supplies, b.temps, worst[process], norm)

            # hatch the extrapolated temperatures
            for start, stop in ((b.temps.min(), TEMP_RANGE[0]), (TEMP_RANGE[1], b.temps.max())):
                if stop > start:
                    ax.axhspan(start, stop, facecolor="none", edgecolor="0.85", hatch="//", linewidth=0)
            ax.set_title(f"{cell} at mos_{process}", fontsize=9)
            if r == len(cells) - 1:
                ax.set_xlabel("supply (V)")
            if c == 0:
                ax.set_ylabel("temperature (degC)")
        fig.colorbar(mesh, ax=axes[r, :].tolist(), label=f"worst-state leakage ({unit})")
    fig.suptitle("Culm leakage budget: worst state per point; hatched temperatures are extrapolated")
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110)
    plt.close(fig)


# ---------------------------------------------------------------------------------------------
# Pads

IO_STEP = 0.05          # V, step of the default IO supply axis
# Bound the pads' grid apart from MAX_GRID, since it spans the IO supply as well: the default
# 58 core supplies, 13 IO supplies and 34 temperatures make 25,636 points.
MAX_PAD_GRID = 200000   # core V x IO V x T points a pad budget may ask for
PAD_TEMP_ROWS = 6       # temperatures shown per IO supply in the printed table


def io_corner_supplies() -> tuple[float, float, float]:
    """The lowest, typical and highest IO supply of the written IO corners, V."""
    from .pads.liberty import IO_CORNERS, parse_io_corner
    corners = [parse_io_corner(name) for name in IO_CORNERS]
    typical = {c.iovdd for c in corners if c.process == "tt"}
    if len(typical) != 1:
        raise BudgetError(f"the typical IO corners use {len(typical)} IO supplies; one is needed")
    return min(c.iovdd for c in corners), typical.pop(), max(c.iovdd for c in corners)


def default_io_supply() -> str:
    lowest, _, highest = io_corner_supplies()
    return f"{lowest:g}:{highest:g}:{IO_STEP:g}"


def io_library_unit(process: str, root: Path) -> tuple[str, float]:
    """The leakage_power_unit of the IO libraries written at a process corner, and its size in W."""
    from .pads.liberty import IO_CORNERS, io_corner_header, parse_io_corner
    if process not in PROCESS_CORNERS:
        raise BudgetError(f"process corner {process!r} is not one of {', '.join(PROCESS_CORNERS)}")
    units = {io_corner_header(name, root)[1].units["leakage_power_unit"]
             for name in IO_CORNERS if parse_io_corner(name).process == process}
    if len(units) != 1:
        raise BudgetError(f"mos_{process}: the written IO libraries use {len(units)} leakage units "
                          f"({', '.join(sorted(units))}); one is needed")
    (unit,) = units
    return unit_name(unit), leakage_unit_watts(unit)


@dataclass(frozen=True)
class PadServed:
    """The supplies and temperatures at which every element of every state of a pad stays in its fit."""
    pad: str
    process: str
    core: tuple[float, float]             # V
    io: tuple[float, float]               # V
    temps: tuple[float, float]            # degC
    apart: tuple[float, float] | None     # V, IO supply less core supply, where an element spans both

    @property
    def where(self) -> str:
        return f"{self.pad} at mos_{self.process}"


def pad_served(model, tables) -> PadServed:
    """Intersect the fit spans and temperatures of every element that the pad's states use."""
    from .pads.model import span_of
    from .table import NotCharacterised
    axes = {("vdd", "0"): "core", ("iovdd", "0"): "io", ("iovdd", "vdd"): "apart"}
    bounds = {"core": [-math.inf, math.inf], "io": [-math.inf, math.inf], "apart": [-math.inf, math.inf],
              "temps": [-math.inf, math.inf]}
    used = set()
    where = f"{model.pad.name} at mos_{tables.process}"

    def narrow(axis: str, span) -> None:
        bounds[axis][0] = max(bounds[axis][0], float(span[0]))
        bounds[axis][1] = min(bounds[axis][1], float(span[1]))

    for net in model.networks.values():
        for e in net.elements:
            key = f"{e.key}|{span_of(e)}"
            try:
                fit = tables.get(key)
            except NotCharacterised as exc:
                raise BudgetError(f"{where}: {exc}") from None
            pairs = [(e.across, fit.span)] + ([(e.second, fit.second)] if e.second is not None else [])
            for pair, span in pairs:
                if pair not in axes or span is None:
                    raise BudgetError(f"{where}: {e.component} element of {e.device} spans {pair}, "
                                      "which no supply axis serves")
                narrow(axes[pair], span)
                used.add(axes[pair])
            if fit.table is not None:
                narrow("temps", (fit.table.temps.min(), fit.table.temps.max()))

    # require a fitted range on every axis the pad uses
    for axis in ("core", "io", "temps"):
        low, high = bounds[axis]
        if not math.isfinite(low) or not math.isfinite(high) or low > high:
            raise BudgetError(f"{where}: the pad tables serve no {axis} range")
    return PadServed(model.pad.name, tables.process, tuple(bounds["core"]), tuple(bounds["io"]),
                     tuple(bounds["temps"]), tuple(bounds["apart"]) if "apart" in used else None)


def check_pad_served(served: PadServed, supplies: np.ndarray, io_supplies: np.ndarray, temps: np.ndarray) -> None:
    """Refuse a core supply, IO supply or temperature the pad tables do not serve, before any solve."""
    for what, values, (low, high), unit in (("core supply", supplies, served.core, "V"),
                                            ("IO supply", io_supplies, served.io, "V"),
                                            ("temperature", temps, served.temps, "degC")):
        bad = [x for x in values if not low - 1e-9 <= x <= high + 1e-9]
        if bad:
            raise BudgetError(f"{served.where}: {what} {bad[0]:g} {unit} is not served; the pad tables serve "
                              f"{low:g} to {high:g} {unit}")

    # check each IO supply against each core supply where an element spans both
    if served.apart is not None:
        low, high = served.apart
        for io in io_supplies:
            for core in supplies:
                if not low - 1e-9 <= io - core <= high + 1e-9:
                    raise BudgetError(f"{served.where}: IO supply {io:g} V over core supply {core:g} V "
                                      f"is not served; the pad tables serve {low:g} to {high:g} V between them")


@dataclass
class PadBudget:
    pad: str
    process: str
    whens: list[str]            # per state, in state order
    rails: tuple[str, ...]      # the core and the IO supply's pg pins
    sources: tuple[str, ...]    # the rails, then each pin a source drives in some state
    supplies: np.ndarray        # core V, shape (nV,)
    io_supplies: np.ndarray     # IO V, shape (nI,)
    temps: np.ndarray           # degC, shape (nT,)
    power: dict                 # source or total -> W, shape (states, nT, nI, nV), NaN where not driven
    seconds: float = 0.0        # CPU time of the solve

    @property
    def points(self) -> int:
        return self.power["total"].size

    @property
    def tabulated(self) -> tuple[str, ...]:
        return (*self.rails, "total")

    def worst(self, rail: str) -> tuple[np.ndarray, np.ndarray]:
        """The worst state's index and power per (T, IO, V) on a rail or the total. A tie takes the first state."""
        index = np.argmax(self.power[rail], axis=0)
        return index, np.take_along_axis(self.power[rail], index[None], axis=0)[0]


def pad_rails(model) -> tuple[str, ...]:
    """The pg pins of the core and the IO supply."""
    return model.pad.rail_of("core"), model.pad.rail_of("io")


def pad_sources(model) -> tuple[str, ...]:
    """The pad's supply rails, then every pin a source drives in some state, in pin order."""
    driven = {name for net in model.networks.values() for name in net.state.driven}
    return pad_rails(model) + tuple(p.name for p in model.pad.pins if p.name in driven)


def run_pad_budget(models: list, tables: dict, supplies: np.ndarray, io_supplies: np.ndarray,
                   temps: np.ndarray) -> list[PadBudget]:
    """Every state of every pad at every (core V, IO V, T) of the grid, per process corner."""
    from .pads.model import PadModelError, evaluate_pad, state_label
    if not models or not tables:
        raise BudgetError("no pad or no process corner to budget")
    count = len(supplies) * len(io_supplies) * len(temps)
    if count > MAX_PAD_GRID:
        raise BudgetError(f"{len(supplies)} core supplies by {len(io_supplies)} IO supplies by {len(temps)} "
                          f"temperatures exceed {MAX_PAD_GRID} points")

    # refuse what any process corner does not serve, before solving anything
    for process, t in tables.items():
        if t.process != process:
            raise BudgetError(f"pad tables of mos_{t.process} given as mos_{process}")
        for m in models:
            check_pad_served(pad_served(m, t), supplies, io_supplies, temps)

    # solve each state on the grid, ordered as temperature, IO supply, core supply
    grid_temps, grid_io, grid_supply = (a.ravel() for a in np.meshgrid(temps, io_supplies, supplies, indexing="ij"))
    shape = (len(temps), len(io_supplies), len(supplies))
    out = []
    for process, t in tables.items():
        for m in models:
            begun = time.process_time()
            try:
                solved = evaluate_pad(m, t, grid_supply, grid_io, grid_temps)
            except PadModelError as exc:
                raise BudgetError(str(exc)) from None
            sources = pad_sources(m)
            power = {s: np.full((len(solved), *shape), np.nan) for s in sources}
            power["total"] = np.zeros((len(solved), *shape))

            # Leave a pin blank in a state that does not drive it, and count a rail or a driven
            # pin that no element touches as zero.
            for k, (index, sol) in enumerate(solved.items()):
                held = set(m.networks[index].state.driven) | set(m.pad.rails)
                stray = sorted(set(sol.sources) - held)
                if stray:
                    raise BudgetError(f"{m.pad.name} {state_label(m, index)}: {stray[0]} delivers power in a "
                                      "state that does not drive it")
                for s in sources:
                    if s in held:
                        power[s][k] = np.broadcast_to(sol.sources.get(s, 0.0), grid_supply.shape).reshape(shape)
                power["total"][k] = np.broadcast_to(sol.total, grid_supply.shape).reshape(shape)
            out.append(PadBudget(m.pad.name, process, [state_label(m, i) for i in solved], pad_rails(m), sources,
                                 supplies, io_supplies, temps, power, time.process_time() - begun))
    return out


def io_shown(io_supplies: np.ndarray, nominal: float) -> np.ndarray:
    """Indexes of the lowest, the nominal and the highest IO supply. The nominal one is the given
    supply where it lies on the axis, else the middle value."""
    at = np.flatnonzero(np.isclose(io_supplies, nominal, rtol=0, atol=1e-9))
    middle = int(at[0]) if len(at) else len(io_supplies) // 2
    return np.unique([0, middle, len(io_supplies) - 1])


@dataclass(frozen=True)
class PadOver:
    pad: str
    process: str
    when: str
    supply: float
    io_supply: float
    temp: float
    power: float     # W, all sources of the state


def pad_over_limit(budgets: list[PadBudget], limit: float) -> list[PadOver]:
    """Every state and point whose total power lies over the limit (W), in budget order."""
    rows = []
    for b in budgets:
        for s, t, i, v in zip(*np.nonzero(b.power["total"] > limit)):
            rows.append(PadOver(b.pad, b.process, b.whens[s], float(b.supplies[v]), float(b.io_supplies[i]),
                                float(b.temps[t]), float(b.power["total"][s, t, i, v])))
    return rows


def format_pad_budget(b: PadBudget, unit: str, scale: float, nominal: float) -> str:
    """The worst state's power on each rail and in total over core V x IO V x T, each value tagged with its state."""
    rows, ios = shown(len(b.temps), PAD_TEMP_ROWS), io_shown(b.io_supplies, nominal)
    columns = shown(len(b.supplies), TABLE_COLUMNS)
    worst = {rail: b.worst(rail) for rail in b.tabulated}
    used = sorted({int(worst[rail][0][t, i, v])
                   for rail in b.tabulated for t in rows for i in ios for v in columns})
    tags = {s: chr(ord("a") + k) if k < 26 else f"s{k}" for k, s in enumerate(used)}
    lines = [f"{b.pad} at mos_{b.process}: worst state's leakage in {unit} per rail ({b.points} state-points "
             f"in {b.seconds:.2f} s of CPU, {b.seconds / b.points * 1e6:.2f} us each)"]
    if len(rows) < len(b.temps) or len(ios) < len(b.io_supplies) or len(columns) < len(b.supplies):
        lines.append(f"  ({len(rows)} of {len(b.temps)} temperatures, {len(ios)} of {len(b.io_supplies)} IO "
                     f"supplies and {len(columns)} of {len(b.supplies)} core supplies shown; --csv writes every point)")

    # tabulate each rail, IO supply by temperature down and core supply across
    for rail in b.tabulated:
        index, value = worst[rail]
        lines.append(f"  {rail}")
        lines.append("    IO V  degC \\ V" + "".join(f"{b.supplies[v]:>14.3f}" for v in columns))
        for i in ios:
            for t in rows:
                cells = "".join(f"{value[t, i, v] / scale:>12.4g} {tags[int(index[t, i, v])]:<1}" for v in columns)
                lines.append(f"  {b.io_supplies[i]:>6.3f} {b.temps[t]:>7g}  " + cells)
    for s in used:
        lines.append(f"  {tags[s]}: {b.whens[s]}")

    # name the greatest of the whole grid on each rail
    for rail in b.tabulated:
        index, value = worst[rail]
        t, i, v = np.unravel_index(np.argmax(value), value.shape)
        lines.append(f"  greatest {rail}: {value[t, i, v] / scale:.4g} {unit} at {b.supplies[v]:g} V core, "
                     f"{b.io_supplies[i]:g} V IO, {b.temps[t]:g} degC, {b.whens[index[t, i, v]]}")
    return "\n".join(lines)


def write_pad_csv(budgets: list[PadBudget], path: Path, unit: str, scale: float) -> int:
    """Every state at every point, one row each with a column per source; returns the row count.
    A source the state does not drive is left empty."""
    sources = list(dict.fromkeys(s for b in budgets for s in b.sources))
    path.parent.mkdir(parents=True, exist_ok=True)
    count = 0
    with path.open("w", newline="") as f:
        out = csv.writer(f)
        out.writerow(["pad", "process", "when", "vdd_V", "iovdd_V", "temperature_degC",
                      *(f"{s}_{unit}" for s in sources), f"total_{unit}"])
        for b in budgets:
            blank = np.full(b.power["total"].shape, np.nan)
            columns = [b.power.get(s, blank) / scale for s in sources] + [b.power["total"] / scale]
            for s, when in enumerate(b.whens):
                for t, temp in enumerate(b.temps):
                    for i, io in enumerate(b.io_supplies):
                        for v, supply in enumerate(b.supplies):
                            values = ["" if math.isnan(c[s, t, i, v]) else f"{c[s, t, i, v]:.6g}" for c in columns]
                            out.writerow([b.pad, b.process, when, f"{supply:g}", f"{io:g}", f"{temp:g}", *values])
                            count += 1
    return count


def plot_pad_budgets(budgets: list[PadBudget], path: Path, unit: str, scale: float, nominal: float) -> None:
    """Per pad and process corner a row of heat maps of the worst state's total power over core
    supply and temperature, at the lowest, the nominal and the highest IO supply."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.colors import LogNorm

    # Lay the panels out by fixed margins and share no axis, since with fifty rows matplotlib's
    # shared axes and constrained layout take most of a minute of CPU.
    panels = io_shown(budgets[0].io_supplies, nominal)
    width, height = 3.2 * len(panels) + 1.6, 2.9 * len(budgets) + 0.8
    fig, axes = plt.subplots(len(budgets), len(panels), squeeze=False, figsize=(width, height))
    fig.subplots_adjust(left=0.8 / width, right=1 - 0.6 / width, bottom=0.5 / height, top=1 - 0.7 / height,
                        hspace=0.4, wspace=0.08)

    # share one log colour scale along each row
    for r, b in enumerate(budgets):
        worst = b.worst("total")[1] / scale
        low, high = float(worst.min()), float(worst.max())
        norm = LogNorm(vmin=low, vmax=high if high > low else low * 1.01)
        for c, i in enumerate(panels):
            ax = axes[r, c]
            mesh = draw_panel(ax, b.supplies, b.temps, worst[:, i, :], norm)
            ax.set_title(f"{b.pad} at mos_{b.process}, {b.io_supplies[i]:g} V IO", fontsize=9)
            if r == len(budgets) - 1:
                ax.set_xlabel("core supply (V)")
            if c == 0:
                ax.set_ylabel("temperature (degC)")
            else:
                ax.tick_params(labelleft=False)
        fig.colorbar(mesh, ax=axes[r, :].tolist(), label=f"worst-state total ({unit})", fraction=0.04, pad=0.02)
    fig.suptitle("Culm pad leakage budget: worst state's total per point at the lowest, nominal and highest IO supply",
                 y=1 - 0.25 / height)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110)
    plt.close(fig)
