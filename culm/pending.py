"""signoff/pending: the one list of unmet figures and unbuilt parts, read by the writer's merge
and by QA. A run never edits it.

Inputs:   signoff/pending, a row a line: KEY, two or more spaces or a tab, REASON; '#' lines and
          blank lines are ignored.
Outputs:  the rows; the (cell, library) pairs that rows `culm:liberty:<cell>/<library>/present`
          leave out of the written libraries; the text of a new miss row; the rows that would put
          an accuracy gate on the list (accuracy_rows, run by `culm pending` in CI).
Invariants: <library> is the written library's corner name (a kit corner such as
          typ_1p20V_25C), never a process corner (second review, case 2): a present row or a
          miss key naming anything else is a PendingError; a line with no reason, a key with a
          space, or a key listed twice is a PendingError.
Accuracy rows: an accuracy gate (kit median, unseen points, whole-design power) never stands
          on the list; CI fails when one does. A row is an accuracy row when its key is
            - a signoff check that gates accuracy: `culm:reference`, `culm:reference:*`, or any
              key holding `:goals:kit_median`; or
            - a project key under `culm:qa:` or `culm-plan:` that names accuracy-gate,
              kit-comparison or design-check, and whose reason does not begin "not built yet"
              or "later release" (a gate that is built must not stand as pending).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .corners import CornerError, parse_corner

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
CONFIG = "culm"
_PRESENT = re.compile(rf"^{CONFIG}:liberty:([A-Za-z0-9_]+)/([A-Za-z0-9_]+)/present$")


class PendingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def read_rows(path: Path = PENDING) -> list[Row]:
    if not path.is_file():
        raise PendingError(f"no pending list {path}")
    rows, seen = [], set()
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = re.split(r"\t+| {2,}", line.strip(), maxsplit=1)
        if len(parts) != 2 or not parts[1].strip():
            raise PendingError(f"{path}:{n}: a row needs a key and a reason: {line!r}")
        key, reason = parts[0], parts[1].strip()
        if " " in key:
            raise PendingError(f"{path}:{n}: key holds a space: {key!r}")
        if key in seen:
            raise PendingError(f"{path}:{n}: {key} is listed twice")
        seen.add(key)
        rows.append(Row(key, reason, n))
    return rows


def left_out(rows: list[Row]) -> set[tuple[str, str]]:
    """(cell, library corner) pairs that committed rows leave out of the written libraries."""
    out = set()
    for r in rows:
        m = _PRESENT.match(r.key)
        if m:
            _library(m.group(2), f"line {r.line}: {r.key}")
            out.add((m.group(1), m.group(2)))
    return out


def _library(name: str, where: str) -> None:
    try:
        parse_corner(name)
    except CornerError as exc:
        raise PendingError(f"{where}: <library> must be a written library's corner name: {exc}") from None


def miss_key(cell: str, library: str) -> str:
    _library(library, f"miss row for {cell}")
    return f"{CONFIG}:liberty:{cell}/{library}/present"


def miss_row(cell: str, library: str, worst: str, state: str, vdd: float, temp: float, run: str) -> str:
    return f"{miss_key(cell, library)}  misses: worst {worst} at {state}, {vdd:g} V, {temp:g} degC (run {run})"


# accuracy_rows: see the module docstring, "Accuracy rows".
_GATE_CHECKS = re.compile(rf"^{CONFIG}:reference(:.*)?$|:goals:kit_median")
_PROJECT = (f"{CONFIG}:qa:", f"{CONFIG}-plan:")
_GATES = ("accuracy-gate", "kit-comparison", "design-check")
_UNBUILT = ("not built yet", "later release")


def accuracy_rows(rows: list[Row]) -> list[Row]:
    """The rows that would put an accuracy gate on the pending list, in file order."""
    return [r for r in rows
            if _GATE_CHECKS.search(r.key)
            or (r.key.startswith(_PROJECT) and any(g in r.key for g in _GATES)
                and not r.reason.startswith(_UNBUILT))]
