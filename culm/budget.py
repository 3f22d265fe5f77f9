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
            mesh = ax.pcolormesh(b.supplies, b.temps, worst[process], norm=norm, shading="nearest",
                                 cmap="viridis")

            # draw contours at each decade and half decade inside the row's range
            if len(b.supplies) > 1 and len(b.temps) > 1:
                levels = [x for k in range(math.floor(math.log10(low)), math.ceil(math.log10(high)) + 1)
                          for x in (10.0 ** k, 3 * 10.0 ** k) if low < x < high]
                if levels:
                    lines = ax.contour(b.supplies, b.temps, worst[process], levels=levels, colors="white",
                                       linewidths=0.7)
                    ax.clabel(lines, fmt=lambda x: f"{x:g}", fontsize=7)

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
