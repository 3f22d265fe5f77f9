"""Written pad leakage against the kit's IO tables."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import logic
from ..qa.direct import QAError
from ..qa.kit import MEDIAN_LIMIT, MIN_PAIRS, Finding, Pair, median_error, worst_pair
from .liberty import parse_io_corner, read_io_leakage, read_io_leakage_cells, shipped_io_liberty
from .netlist import FlatNetlist, Pad, load_pad, pad_netlist, pad_states, pad_values, pad_when


@dataclass(frozen=True)
class PadPair(Pair):
    rail: str          # the related_pg_pin both values are drawn from


def connected_rails(pad: Pad, flat: FlatNetlist) -> set[str]:
    """The pad's pg pins that a device terminal of the netlist touches."""
    return set(pad.rails) & set(flat.nets)


def pair_pad(pad: Pad, flat: FlatNetlist, corner: str, shipped: dict[tuple[str | None, str | None], float],
             written: dict[tuple[str | None, str | None], float]) -> tuple[list[PadPair], list[Finding], int]:
    """Pair each shipped conditional group with the one state of the pad its when holds on.

    Both maps hold (when, related_pg_pin) -> W, the written one under each state's when as the
    writer writes it. A shipped when is evaluated on every pin's level in each state, outputs at
    their functions. A shipped 0, or a value on a pg pin that no device of `flat` touches, is a
    finding and no possible pair. Every other shipped conditional group is a possible pair, and
    the count of them is returned. One whose when holds on no state or on several is a finding.
    The groups without when hold the rule's statistic and are not paired. The pairs compare the
    vdd and iovdd rails as written, each the power of that pg pin's source alone, not adding the
    pad's source.
    """
    cell = pad.name
    states = [(s, pad_when(pad, s), pad_values(pad, s)) for s in pad_states(pad)]

    # check the written states against the pad's
    ours = [w for _, w, _ in states]
    theirs = list(dict.fromkeys(w for w, _ in written if w is not None))
    if set(ours) != set(theirs):
        raise QAError(f"{cell}/{corner}: the written whens {theirs} are not the pad's states {ours}")
    connected = connected_rails(pad, flat)

    pairs, findings, possible = [], [], 0
    for (when, rail), p_kit in shipped.items():
        if when is None:
            continue
        value = f"shipped {p_kit * 1e12:.3f} pW on {rail}"

        # report a shipped 0, a group without rail and a rail no device touches
        if p_kit == 0:
            findings.append(Finding(cell, corner, when, f"shipped 0 on {rail}, not paired"))
            continue
        if rail is not None and rail not in connected:
            findings.append(Finding(cell, corner, when, f"{value}, which no element of the netlist touches, "
                                    "not paired"))
            continue
        possible += 1
        if rail is None:
            findings.append(Finding(cell, corner, when, f"shipped {p_kit * 1e12:.3f} pW without related_pg_pin"))
            continue

        # evaluate the when on every state
        try:
            hits = [(s, w) for s, w, levels in states if logic.evaluate(when, levels)]
        except logic.LogicError as exc:
            findings.append(Finding(cell, corner, when, f"{value} cannot be evaluated on the pad's pins: {exc}"))
            continue
        if not hits:
            findings.append(Finding(cell, corner, when, f"{value} holds on no state"))
            continue
        if len(hits) > 1:
            findings.append(Finding(cell, corner, when, f"{value} holds on {len(hits)} states "
                                    f"({'; '.join(w for _, w in hits)})"))
            continue

        # pair it with that state's value on the same rail
        (s, w), = hits
        if (w, rail) not in written:
            raise QAError(f"{cell}/{corner}: no written value of state {w!r} on {rail}")
        pairs.append(PadPair(cell, corner, when, s.index, w, p_kit, written[(w, rail)], rail))
    return pairs, findings, possible


def judge_pad(cell: str, corner: str, pairs: list[PadPair], findings: list[Finding],
              possible: int) -> tuple[list[str], list[str], dict]:
    """(failures, lines, summary) of one pad at one kit corner.

    A pad with no pair is not compared and does not fail. A pad with pairs passes on at least
    min(3, possible) pairs and a median |relative error| within MEDIAN_LIMIT. The summary's
    status is passed, failed or not compared.
    """
    lines = [f"iokit {cell}/{corner}: {p.when} on {p.rail}: shipped {p.p_kit * 1e12:.3f} pW, written "
             f"{p.p_project * 1e12:.3f} pW ({p.rel * 100:+.2f} %), state {p.label}" for p in pairs]
    lines += [f"iokit {cell}/{corner}: finding: {f.when}: {f.text}" for f in findings]
    summary = {"status": "not compared", "pairs": len(pairs), "possible": possible, "median": None,
               "worst": None, "findings": [{"when": f.when, "text": f.text} for f in findings]}

    # report a pad without pairs as not compared
    if not pairs:
        lines.append(f"iokit {cell}/{corner}: not compared, 0 pair(s) of {possible} possible, "
                     f"{len(findings)} finding(s)")
        return [], lines, summary

    # fail a pad with too few pairs
    need = min(MIN_PAIRS, possible)
    if len(pairs) < need:
        summary["status"] = "failed"
        fail = f"iokit comparison {cell}/{corner}: {len(pairs)} pair(s) of {possible} possible, at least {need} needed"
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
    summary["status"] = "failed" if fails else "passed"
    return fails, lines, summary


def compare_io_kit(corners: list[str], cells: list[str], libraries: dict[tuple[str, str], Path],
                   root: Path) -> tuple[list[str], list[str], dict]:
    """Every pad at every kit IO corner against the shipped file of that corner.

    `libraries` gives the written file of each (cell, corner). The shipped files and the kit's
    IO netlist are read in place. A skew corner, a missing shipped, netlist or written file, or
    no corner or cell, raises.
    """
    if not corners or not cells:
        raise QAError("the IO kit comparison has no kit corner or no cell to compare")

    # read the shipped groups of every pad in one parse a corner
    kit_files, shipped = {}, {}
    for corner in corners:
        if not parse_io_corner(corner).shipped:
            raise QAError(f"{corner}: the kit ships no IO library at this corner to compare with")
        kit_files[corner] = shipped_io_liberty(corner, root)
        shipped[corner] = read_io_leakage_cells(kit_files[corner], cells)

    # load each pad's description and netlist
    pads = {cell: load_pad(cell) for cell in cells}
    flats = {cell: pad_netlist(pads[cell], root) for cell in cells}

    fails, lines, summary = [], [], {}
    for corner in corners:
        lines.append(f"iokit comparison at {corner}: {kit_files[corner]}")
        summary[corner] = {}
        for cell in cells:
            # read the written values, then pair and judge
            if (cell, corner) not in libraries:
                raise QAError(f"{cell}/{corner}: no written library to compare")
            written = read_io_leakage(libraries[(cell, corner)], cell)
            pairs, findings, possible = pair_pad(pads[cell], flats[cell], corner, shipped[corner][cell], written)
            f, l, s = judge_pad(cell, corner, pairs, findings, possible)
            fails += f
            lines += l
            summary[corner][cell] = s
    return fails, lines, summary
