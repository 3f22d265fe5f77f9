"""Written pad leakage against the kit's IO tables."""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path

from .. import logic
from ..qa.direct import QAError
from ..qa.kit import MEDIAN_LIMIT, MIN_PAIRS, Finding, Pair, median_error, worst_pair
from .liberty import parse_io_corner, read_io_leakage, read_io_leakage_cells, read_io_pins, shipped_io_liberty


@dataclass(frozen=True)
class PadPair(Pair):
    rail: str          # the related_pg_pin both values are drawn from


def state_levels(when: str, pins: dict[str, tuple[str, str | None]]) -> dict[str, int]:
    """Every pin's level in the state a written when names: the one input assignment it holds on,
    and each output at its function. A when that holds on no or several assignments raises."""
    inputs = [p for p, (direction, _) in pins.items() if direction == "input"]
    outputs = {p: f for p, (direction, f) in pins.items() if direction == "output"}
    if len(outputs) + len(inputs) != len(pins) or any(f is None for f in outputs.values()):
        raise QAError(f"when {when!r}: pins {pins} hold an inout or an output without function")

    # find the one input assignment the when holds on
    hits = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, bits))
        try:
            if logic.evaluate(when, levels):
                hits.append(levels)
        except logic.LogicError as exc:
            raise QAError(f"written when {when!r} cannot be evaluated on the inputs: {exc}") from exc
    if len(hits) != 1:
        raise QAError(f"when {when!r} holds on {len(hits)} assignments of {', '.join(inputs)}, not one")

    # set each output from its function
    levels = hits[0]
    return levels | {p: logic.evaluate(f, levels) for p, f in outputs.items()}


def pair_pad(cell: str, corner: str, shipped: dict[tuple[str | None, str | None], float],
             written: dict[tuple[str | None, str | None], float],
             pins: dict[str, tuple[str, str | None]]) -> tuple[list[PadPair], list[Finding], int]:
    """Pair each shipped conditional group with the written state and rail it stands for.

    Both maps hold (when, related_pg_pin) -> W. A shipped 0 is a finding and is not paired;
    every other shipped conditional group is a possible pair, and the count of them is returned.
    The groups without when hold the rule's statistic and are not paired. The pairs compare the
    vdd and iovdd rails as written, each the power of that pg pin's source alone, not adding the
    pad's source.
    """
    states = list(dict.fromkeys(w for w, _ in written if w is not None))
    levels = [(k, w, state_levels(w, pins)) for k, w in enumerate(states)]
    pairs, findings, possible = [], [], 0
    for (when, rail), p_kit in shipped.items():
        if when is None:
            continue

        # report a shipped 0 and a group without rail
        if p_kit == 0:
            findings.append(Finding(cell, corner, when, f"shipped 0 on {rail}, not paired"))
            continue
        possible += 1
        if rail is None:
            findings.append(Finding(cell, corner, when, "no related_pg_pin"))
            continue

        # evaluate the when on every written state
        try:
            hits = [(k, w) for k, w, v in levels if logic.evaluate(when, v)]
        except logic.LogicError as exc:
            findings.append(Finding(cell, corner, when, f"cannot be evaluated on the pad's pins: {exc}"))
            continue
        if len(hits) != 1:
            findings.append(Finding(cell, corner, when, f"matches {len(hits)} written states"
                                    + (f" ({'; '.join(w for _, w in hits)})" if hits else "")))
            continue

        # pair it with that state's value on the same rail
        (k, w), = hits
        if (w, rail) not in written:
            raise QAError(f"{cell}/{corner}: no written value of state {w!r} on {rail}")
        pairs.append(PadPair(cell, corner, when, k, w, p_kit, written[(w, rail)], rail))
    return pairs, findings, possible


def judge_pad(cell: str, corner: str, pairs: list[PadPair], findings: list[Finding],
              possible: int) -> tuple[list[str], list[str], dict]:
    """(failures, lines, summary) of one pad at one kit corner: at least min(3, possible) pairs
    and a median |relative error| within MEDIAN_LIMIT."""
    lines = [f"iokit {cell}/{corner}: {p.when} on {p.rail}: shipped {p.p_kit * 1e12:.3f} pW, written "
             f"{p.p_project * 1e12:.3f} pW ({p.rel * 100:+.2f} %), state {p.label}" for p in pairs]
    lines += [f"iokit {cell}/{corner}: finding: {f.when}: {f.text}" for f in findings]
    summary = {"pairs": len(pairs), "possible": possible, "median": None, "worst": None,
               "findings": [{"when": f.when, "text": f.text} for f in findings]}

    # fail a pad with too few pairs, or none at all
    need = min(MIN_PAIRS, possible)
    if not pairs or len(pairs) < need:
        fail = (f"iokit comparison {cell}/{corner}: {len(pairs)} pair(s) of {possible} possible, "
                f"at least {max(need, 1)} needed")
        return [fail], lines + ["FAIL " + fail], summary

    # judge the median and name the worst pair
    median = median_error(pairs)
    worst = worst_pair(pairs)
    summary["median"] = median
    summary["worst"] = {"when": worst.when, "rail": worst.rail, "rel": worst.rel,
                        "p_kit": worst.p_kit, "p_project": worst.p_project}
    lines.append(f"iokit {cell}/{corner}: {len(pairs)} of {possible} pairs, median |error| "
                 f"{median * 100:.2f} % (limit {MEDIAN_LIMIT * 100:g} %), worst {worst.rel * 100:+.2f} % "
                 f"at {worst.when} on {worst.rail}")
    fails = []
    if not median <= MEDIAN_LIMIT:
        fails.append(f"iokit comparison {cell}/{corner}: median |error| {median * 100:.2f} % over "
                     f"{len(pairs)} pairs, limit {MEDIAN_LIMIT * 100:g} %")
    return fails, lines, summary


def compare_io_kit(corners: list[str], cells: list[str], libraries: dict[tuple[str, str], Path],
                   root: Path) -> tuple[list[str], list[str], dict]:
    """Every pad at every kit IO corner against the shipped file of that corner.

    `libraries` gives the written file of each (cell, corner). The shipped files are read in
    place. A skew corner, a missing shipped or written file, or no corner or cell, raises.
    """
    if not corners or not cells:
        raise QAError("the IO kit comparison has no kit corner or no cell to compare")
    fails, lines, summary = [], [], {}
    for corner in corners:
        if not parse_io_corner(corner).shipped:
            raise QAError(f"{corner}: the kit ships no IO library at this corner to compare with")

        # read the shipped groups of every pad in one parse
        kit_file = shipped_io_liberty(corner, root)
        shipped = read_io_leakage_cells(kit_file, cells)
        lines.append(f"iokit comparison at {corner}: {kit_file}")
        summary[corner] = {}
        for cell in cells:
            # read the written values and pins, then pair and judge
            if (cell, corner) not in libraries:
                raise QAError(f"{cell}/{corner}: no written library to compare")
            lib = libraries[(cell, corner)]
            pairs, findings, possible = pair_pad(cell, corner, shipped[cell], read_io_leakage(lib, cell),
                                                 read_io_pins(lib, cell))
            f, l, s = judge_pad(cell, corner, pairs, findings, possible)
            fails += f
            lines += l
            summary[corner][cell] = s
    return fails, lines, summary
