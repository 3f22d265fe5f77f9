"""Written leakage against the kit's shipped tables."""
from __future__ import annotations

import statistics
from dataclasses import dataclass
from pathlib import Path

from .. import logic
from ..cells import Cell
from ..corners import parse_corner
from ..header import leakage_unit_watts, shipped_liberty
from ..liberty import read_shipped_leakage
from ..states import State, enumerate_states, pin_values
from .direct import QAError, written_values

# gate the median |relative error| of each cell and kit corner, over at least three pairs
MEDIAN_LIMIT = 0.50
MIN_PAIRS = 3


@dataclass(frozen=True)
class Pair:
    cell: str
    corner: str
    when: str          # the shipped group's when string, as the kit writes it
    state: int
    label: str         # the project state's internal meaning
    p_kit: float       # W
    p_project: float   # W

    @property
    def rel(self) -> float:
        """Signed error of the written value against the shipped one, as a fraction."""
        if not self.p_kit > 0:
            raise QAError(f"{self.cell}/{self.corner}/{self.when}: shipped value {self.p_kit!r} W is not positive")
        return (self.p_project - self.p_kit) / self.p_kit


@dataclass(frozen=True)
class Finding:
    cell: str
    corner: str
    when: str | None
    text: str


def median_error(pairs: list[Pair]) -> float:
    """Median of |relative error| over the pairs; the mean of the middle two for an even count."""
    if not pairs:
        raise QAError("no pairs to take a median of")
    return statistics.median(abs(p.rel) for p in pairs)


def worst_pair(pairs: list[Pair]) -> Pair:
    """The pair of greatest |relative error|; on a tie the first in the kit's order."""
    if not pairs:
        raise QAError("no pairs to pick a worst from")
    worst = pairs[0]
    for p in pairs[1:]:
        if abs(p.rel) > abs(worst.rel):
            worst = p
    return worst


def pair_states(cell: Cell, states: list[State], corner: str, shipped: list[tuple[str | None, float]],
                scale: float, written: dict[int, float]) -> tuple[list[Pair], list[Finding]]:
    """Pair each shipped group with the one project state its when is true on.

    `shipped` holds (when, value in the kit's unit), `scale` the kit's unit in W and `written`
    the project's value in W of each state. Every output takes the value its function gives.
    """
    pairs, findings = [], []
    levels = [(s, pin_values(cell, s)) for s in states]
    for when, value in shipped:
        # report a group without when
        if when is None:
            findings.append(Finding(cell.name, corner, None, "a leakage_power group without when"))
            continue

        # evaluate the when on every state
        try:
            hits = [s for s, v in levels if logic.evaluate(when, v)]
        except logic.LogicError as exc:
            findings.append(Finding(cell.name, corner, when, f"cannot be evaluated on the cell's pins: {exc}"))
            continue

        # pair it with the one state it matches
        if len(hits) != 1:
            findings.append(Finding(cell.name, corner, when, f"matches {len(hits)} project states"
                                    + (f" ({'; '.join(s.label for s in hits)})" if hits else "")))
            continue
        s = hits[0]
        if s.index not in written:
            raise QAError(f"{cell.name}/{corner}: no written value of state {s.label}")
        pairs.append(Pair(cell.name, corner, when, s.index, s.label, value * scale, written[s.index]))
    return pairs, findings


def judge_kit(cell: str, corner: str, pairs: list[Pair], findings: list[Finding]) -> tuple[list[str], list[str], dict]:
    """(failures, lines, summary) of one cell at one kit corner."""
    lines = [f"kit {cell}/{corner}: {p.when}: shipped {p.p_kit * 1e12:.3f} pW, written "
             f"{p.p_project * 1e12:.3f} pW ({p.rel * 100:+.2f} %), state {p.label}" for p in pairs]
    lines += [f"kit {cell}/{corner}: finding: {f.when if f.when is not None else '(no when)'}: {f.text}"
              for f in findings]
    summary = {"pairs": len(pairs), "median": None, "worst": None,
               "findings": [{"when": f.when, "text": f.text} for f in findings]}

    # fail a cell with too few pairs, naming it
    if len(pairs) < MIN_PAIRS:
        fail = (f"kit comparison {cell}/{corner}: {len(pairs)} pair(s), at least {MIN_PAIRS} needed")
        return [fail], lines + ["FAIL " + fail], summary

    # judge the median and name the worst pair
    median = median_error(pairs)
    worst = worst_pair(pairs)
    summary["median"] = median
    summary["worst"] = {"when": worst.when, "rel": worst.rel, "p_kit": worst.p_kit, "p_project": worst.p_project}
    lines.append(f"kit {cell}/{corner}: {len(pairs)} pairs, median |error| {median * 100:.2f} % "
                 f"(limit {MEDIAN_LIMIT * 100:g} %), worst {worst.rel * 100:+.2f} % at {worst.when}")
    fails = []
    if not median <= MEDIAN_LIMIT:
        fails.append(f"kit comparison {cell}/{corner}: median |error| {median * 100:.2f} % over "
                     f"{len(pairs)} pairs, limit {MEDIAN_LIMIT * 100:g} %")
    return fails, lines, summary


def compare_kit(corners: list[str], cells: list[Cell], libraries: dict[tuple[str, str], Path],
                root: Path) -> tuple[list[str], list[str], dict]:
    """Every cell at every kit corner against the shipped file of that corner.

    `libraries` gives the written file of each (cell, corner). The shipped files are read in place.
    A corner the kit ships no file of, or no corner or cell at all, raises.
    """
    if not corners or not cells:
        raise QAError("the kit comparison has no kit corner or no cell to compare")
    fails, lines, summary = [], [], {}
    every: list[Pair] = []
    for corner in corners:
        if not parse_corner(corner).shipped:
            raise QAError(f"{corner}: the kit ships no library at this corner to compare with")

        # read the shipped groups of every cell in one parse
        kit_file = shipped_liberty(corner, root)
        unit, shipped = read_shipped_leakage(kit_file, [c.name for c in cells])
        kit_scale = leakage_unit_watts(unit)
        lines.append(f"kit comparison at {corner}: {kit_file}")
        summary[corner] = {}
        for cell in cells:
            # read the written value of every state
            states = enumerate_states(cell)
            written = {i: watts for i, (_, watts) in
                       written_values(cell, states, libraries[(cell.name, corner)]).items()}

            # pair and judge
            pairs, findings = pair_states(cell, states, corner, shipped[cell.name], kit_scale, written)
            f, l, s = judge_kit(cell.name, corner, pairs, findings)
            fails += f
            lines += l
            summary[corner][cell.name] = s
            every += pairs

    # give the median over every pair of every cell and corner
    if not every:
        fails.append("kit comparison: no pair at any corner")
        return fails, lines, summary
    overall = median_error(every)
    summary["all"] = {"pairs": len(every), "median": overall}
    lines.append(f"kit comparison over {len(every)} pairs: median |error| {overall * 100:.2f} %")
    return fails, lines, summary
