"""Accuracy gate of the surrogate at unseen points."""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..grids import extrapolated
from ..pending import miss_row
from .direct import QAError, bound, within


@dataclass(frozen=True)
class GateItem:
    cell: str
    process: str
    state: int
    when: str
    label: str
    vdd: float       # V
    temp: float      # degC
    p_sur: float     # W
    p_ref: float     # W

    @property
    def error(self) -> float:
        return abs(self.p_sur - self.p_ref)

    @property
    def signed(self) -> float:
        """Signed error in % of P_ref."""
        return (self.p_sur - self.p_ref) / abs(self.p_ref) * 100 if self.p_ref else math.inf

    @property
    def bound(self) -> float:
        return bound(self.p_ref)

    @property
    def gated(self) -> bool:
        return not extrapolated(self.temp)

    @property
    def ok(self) -> bool:
        return within(self.p_sur, self.p_ref)

    @property
    def point(self) -> str:
        return f"{self.vdd:g} V, {self.temp:g} degC" + (" (extrapolated)" if not self.gated else "")

    def text(self) -> str:
        verdict = "pass" if self.ok else "miss"
        if not self.gated:
            verdict = "report"
        return (f"{verdict} {self.cell}/mos_{self.process}/{self.when} at {self.point}: surrogate "
                f"{self.p_sur * 1e12:.4f} pW, direct {self.p_ref * 1e12:.4f} pW, error "
                f"{self.signed:+.2f} %, bound {self.bound * 1e12:.4f} pW")


def _one_cell(items: list[GateItem]) -> None:
    if not items:
        raise QAError("no gate items")
    first = (items[0].cell, items[0].process)
    if any((i.cell, i.process) != first for i in items):
        raise QAError("gate items of more than one cell or process corner")


def worst_gated(items: list[GateItem]) -> GateItem:
    """The gated item furthest past, or least inside, its bound; on a tie the first in order of
    state, then point as given."""
    _one_cell(items)
    gated = [i for i in items if i.gated]
    if not gated:
        raise QAError("no gated item to pick a worst from")
    best = None
    for it in sorted(gated, key=lambda i: i.state):
        if best is None or it.error / it.bound > best.error / best.bound:
            best = it
    return best


def worst_per_state(items: list[GateItem]) -> dict[int, GateItem]:
    _one_cell(items)
    states = sorted({i.state for i in items})
    return {s: worst_gated([i for i in items if i.state == s]) for s in states}


def judge_gate(items: list[GateItem], libraries: list[str], listed: set[tuple[str, str]],
               run: str) -> tuple[list[str], list[str]]:
    """(failures, lines) of one cell at one process corner over the whole unseen grid.

    A miss stands against every library written from the process corner. It must be listed for
    each, and a listed library whose cell passes everywhere is a stale row.
    """
    _one_cell(items)
    cell, process = items[0].cell, items[0].process
    misses = [i for i in items if i.gated and not i.ok]
    on_list = [k for k in libraries if (cell, k) in listed]
    lines = [("listed " if on_list and not i.ok else "") + i.text() for i in items]
    for state, w in worst_per_state(items).items():
        lines.append(f"worst {cell}/mos_{process}/{w.when}: {w.signed:+.2f} % at {w.point}")

    fails = []
    if misses:
        w = worst_gated(misses)
        for k in libraries:
            if k not in on_list:
                row = miss_row(cell, k, f"{w.signed:+.2f} %", w.when, w.vdd, w.temp, run)
                fails.append(f"{cell}/mos_{process}: {len(misses)} gated item(s) miss and no row "
                             f"lists {k}; row to commit:\n  {row}")
    else:
        for k in on_list:
            fails.append(f"{cell}/{k}: listed in signoff/pending but every state passes the whole "
                         f"unseen grid at mos_{process}: stale row, remove it")
    return fails, lines
