"""Error histograms, the misses list and the worst-leaking state."""
from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

from .direct import QAError, bound

MISSES_COLUMNS = ("check", "cell", "state", "internal", "process", "corner", "vdd_V", "temp_C",
                  "model_pW", "direct_pW", "error_pW", "error_percent", "bound_pW")


def _number(value, what: str) -> float:
    # refuse booleans, text and values that are not finite
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise QAError(f"{what}: {value!r} is not a finite number")
    return float(value)


# ---------------------------------------------------------------------------------------------
# Histograms

def error_bins(errors_percent) -> dict[int, int]:
    """Counts per 1 % bin [k, k + 1) of signed errors in %, from the lowest bin to the highest.

    Bins between that hold nothing are given with a count of 0.
    """
    values = [_number(e, "signed error") for e in errors_percent]
    if not values:
        raise QAError("no errors to bin")
    bins = [math.floor(e) for e in values]
    counts = {k: 0 for k in range(min(bins), max(bins) + 1)}
    for k in bins:
        counts[k] += 1
    return counts


def histogram_lines(errors_by_process: dict[str, list[float]]) -> list[str]:
    """A text histogram with one count column per process corner and a bar of the total."""
    if not errors_by_process:
        raise QAError("no process corner to histogram")
    per = {p: error_bins(e) for p, e in errors_by_process.items()}
    low = min(min(c) for c in per.values())
    high = max(max(c) for c in per.values())
    names = list(per)

    # write one row a bin, the longest bar 40 marks
    totals = {k: sum(per[p].get(k, 0) for p in names) for k in range(low, high + 1)}
    scale = 40 / max(totals.values())
    lines = ["bin (%)     " + " ".join(f"{p:>6}" for p in names) + "  total"]
    for k in range(low, high + 1):
        counts = [per[p].get(k, 0) for p in names]
        lines.append(f"[{k:+d}, {k + 1:+d})".ljust(12) + " ".join(f"{c:6d}" for c in counts)
                     + f"  {totals[k]:5d} " + "#" * math.ceil(totals[k] * scale))
    return lines


def histogram_png(path: Path, title: str, errors_by_process: dict[str, list[float]]) -> Path:
    """The same histogram as stacked bars, one colour per process corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    per = {p: error_bins(e) for p, e in errors_by_process.items()}
    low = min(min(c) for c in per.values())
    high = max(max(c) for c in per.values())
    edges = list(range(low, high + 1))

    # stack the bars of each process corner
    figure, axes = plt.subplots(figsize=(6, 3.5))
    base = [0] * len(edges)
    for process, counts in per.items():
        heights = [counts.get(k, 0) for k in edges]
        axes.bar(edges, heights, width=1.0, align="edge", bottom=base, label=f"mos_{process}",
                 edgecolor="black", linewidth=0.5)
        base = [b + h for b, h in zip(base, heights)]
    axes.set_xlabel("signed error of the surrogate against direct ngspice (%)")
    axes.set_ylabel("state points")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


# ---------------------------------------------------------------------------------------------
# Misses

@dataclass(frozen=True)
class Miss:
    check: str       # gate or library
    cell: str
    state: str       # the when string
    internal: str    # the state's IQ label
    process: str
    corner: str      # the written library's corner, empty for a gate point
    vdd: float       # V
    temp: float      # degC
    model: float     # W, surrogate or Liberty value
    direct: float    # W

    def row(self) -> list[str]:
        model = _number(self.model, f"{self.cell} {self.state} model value")
        direct = _number(self.direct, f"{self.cell} {self.state} direct value")
        if direct <= 0:
            raise QAError(f"{self.cell} {self.state}: direct value {direct!r} W is not positive")
        return [self.check, self.cell, self.state, self.internal, self.process, self.corner,
                f"{self.vdd:g}", f"{self.temp:g}", f"{model * 1e12:.4f}", f"{direct * 1e12:.4f}",
                f"{(model - direct) * 1e12:+.4f}", f"{(model / direct - 1) * 100:+.3f}",
                f"{bound(direct) * 1e12:.4f}"]


def write_misses(path: Path, misses: list[Miss]) -> Path:
    """misses.csv: the header, then one row a miss. No miss still writes the header."""
    rows = [m.row() for m in misses]
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as f:
        out = csv.writer(f)
        out.writerow(MISSES_COLUMNS)
        out.writerows(rows)
    return path


# ---------------------------------------------------------------------------------------------
# Worst-leaking state

def worst_leaking(values: list[tuple[int, str, float]]) -> tuple[int, str, float]:
    """(state index, when, W) of the state that leaks most; on a tie the first in state order."""
    if not values:
        raise QAError("no state values to pick the worst-leaking state from")
    seen = set()
    for index, when, watts in values:
        if isinstance(index, bool) or not isinstance(index, int) or index in seen:
            raise QAError(f"state index {index!r} is not an integer, or comes twice")
        seen.add(index)
        if _number(watts, f"state {when}") < 0:
            raise QAError(f"state {when}: {watts!r} W is negative")
    best = None
    for item in sorted(values, key=lambda v: v[0]):
        if best is None or item[2] > best[2]:
            best = item
    return best
