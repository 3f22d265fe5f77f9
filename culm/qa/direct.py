"""Library against direct runs."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from .. import logic
from ..cells import Cell
from ..header import leakage_unit_watts
from ..liberty import read_leakage, read_unit
from ..states import State, pin_values

# bound |P_lib - P_ref| by max(5 % of P_ref, 5 pW)
BOUND_REL = 0.05       # of P_ref
BOUND_ABS = 5e-12      # W


class QAError(Exception):
    pass


@dataclass(frozen=True)
class Item:
    cell: str
    corner: str
    state: int
    when: str          # the Liberty group's when string that matched the state
    label: str         # the state's internal meaning (IQ)
    p_lib: float       # W
    p_ref: float       # W

    @property
    def error(self) -> float:
        return abs(self.p_lib - self.p_ref)

    @property
    def bound(self) -> float:
        return bound(self.p_ref)

    @property
    def ok(self) -> bool:
        return within(self.p_lib, self.p_ref)

    @property
    def name(self) -> str:
        return f"{self.cell}/{self.corner}/{self.when}"

    @property
    def rel(self) -> float:
        """Error in % of |P_ref|, inf when P_ref is 0."""
        return self.error / abs(self.p_ref) * 100 if self.p_ref else math.inf

    def text(self) -> str:
        return (f"{'pass' if self.ok else 'miss'} {self.name}: Liberty {self.p_lib * 1e12:.4f} pW, "
                f"direct {self.p_ref * 1e12:.4f} pW, error {self.error * 1e12:.4f} pW ({self.rel:.2f} %), "
                f"bound {self.bound * 1e12:.4f} pW")


def bound(p_ref: float) -> float:
    return max(BOUND_REL * abs(p_ref), BOUND_ABS)


def within(p_lib: float, p_ref: float) -> bool:
    if not (math.isfinite(p_lib) and math.isfinite(p_ref)):
        raise QAError(f"non-finite value: Liberty {p_lib!r} W, direct {p_ref!r} W")
    return abs(p_lib - p_ref) <= bound(p_ref)


def worst(items: list[Item]) -> Item:
    """The item furthest past (or least inside) its bound; on a tie the first in state order."""
    if not items:
        raise QAError("no items to pick a worst from")
    best = None
    for it in sorted(items, key=lambda i: i.state):
        if best is None or it.error / it.bound > best.error / best.bound:
            best = it
    return best


def match_states(cell: Cell, states: list[State], whens: list[str], where: str) -> dict[int, str]:
    """State index -> the one when string that is true on the state's pin levels.

    Each state must match exactly one leakage_power group and each group exactly one state.
    """
    # Evaluate each when on the state's pin levels, never through the writer's own mapping.
    out, used = {}, {}
    for s in states:
        values = pin_values(cell, s)
        try:
            hits = [w for w in whens if logic.evaluate(w, values)]
        except logic.LogicError as exc:
            raise QAError(f"{where}: {exc}") from None
        if len(hits) != 1:
            raise QAError(f"{where}: state {s.label} matches {len(hits)} leakage_power groups"
                          + (f" ({'; '.join(hits)})" if hits else ""))
        out[s.index] = hits[0]
        used.setdefault(hits[0], []).append(s.label)

    # Refuse a group that matches no state or several. One covering two states would give one
    # value for two direct runs.
    for w in whens:
        if len(used.get(w, [])) != 1:
            raise QAError(f"{where}: leakage_power when {w!r} matches {len(used.get(w, []))} states"
                          + (f" ({'; '.join(used[w])})" if w in used else ""))
    return out


def written_values(cell: Cell, states: list[State], lib: Path) -> dict[int, tuple[str, float]]:
    """State index -> (when, W) of each written value, read back with liberty-parser."""
    values = read_leakage(lib, cell.name)
    scale = leakage_unit_watts(read_unit(lib))
    mapping = match_states(cell, states, list(values), f"{lib} cell {cell.name}")
    return {i: (w, values[w] * scale) for i, w in mapping.items()}


def check_cell(cell: Cell, states: list[State], corner: str, lib: Path,
               p_ref: dict[int, float]) -> list[Item]:
    """Items for one cell at one corner, each written value read back with liberty-parser.

    p_ref maps state index -> W of the direct run at the corner's own V and T.
    """
    # read the values back, matched to states
    written = written_values(cell, states, lib)

    # pair each state's value with its direct run
    items = []
    for s in states:
        if s.index not in p_ref:
            raise QAError(f"{lib} cell {cell.name}: no direct run for state {s.label}")
        when, watts = written[s.index]
        items.append(Item(cell.name, corner, s.index, when, s.label, watts, p_ref[s.index]))
    return items
