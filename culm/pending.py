"""The pending list of unmet figures and unbuilt parts."""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .corners import PROCESS_CORNERS, WRITTEN_CORNERS, CornerError, parse_corner

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
LIMITS = ROOT / "signoff" / "culm.limits.toml"
CONFIG = "culm"

# Project keys name one unbuilt part each; a built part leaves the list with its row.
PARTS = {
    "floating-nodes": "elements valid down to 0 V at a floating node that no chain covers",
    "ageing-derate": "threshold-shift ageing derate",
    "clock-to-q": "clock-to-Q delay from the surrogate",
}
GATES = ("unseen-points", "kit-median", "design-power")

# Figure keys name one model term whose error allotment at unseen points is not met.
TERMS = ("sub", "chain", "overlap", "gidl", "junction", "gate", "weak-node", "reverse", "sub-over", "gidl-over",
         "overlap-over", "stack", "stack-gate")
FIGURE_REASON = "misses:"
PART_REASONS = ("not built yet", "later release")
SIGNOFF_CHECKS = ("lock", "logic", "liberty", "arcs", "reference", "spec", "rebuilt", "goals", "faults")

_CELL_PRESENT = re.compile(rf"^{CONFIG}:liberty:([A-Za-z0-9_]+)/([A-Za-z0-9_]+|\*)/present$")
_CORNER_PRESENT = re.compile(rf"^{CONFIG}:liberty:([A-Za-z0-9_]+)/present$")
IO_CONFIG = "culm_io"
_PAD_PRESENT = re.compile(rf"^{IO_CONFIG}:liberty:(sg13g2_IOPad[A-Za-z0-9_]+)/([A-Za-z0-9_]+)/present$")
_SIGNOFF_KEY = re.compile(rf"^(?:{CONFIG}|{IO_CONFIG}):([a-z]+)(:\S+)?$")
_FIGURE = re.compile(r"^figure:term-([a-z-]+)/mos_([a-z]+)$")
_TIED = re.compile(r"^figure:tied-pins/([A-Za-z0-9_]+)$")
_GATE_SIGNOFF_KEY = re.compile(rf"^(?:{CONFIG}|{IO_CONFIG}):reference(:.*)?$|^(?:{CONFIG}|{IO_CONFIG}):goals:kit_median")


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
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue

        # split key and reason at a tab or two spaces
        parts = re.split(r"\t+| {2,}", line.strip(), maxsplit=1)
        if len(parts) != 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: a row needs a key and a reason: {line!r}")
        key, reason = parts[0], parts[1].strip()
        if " " in key:
            raise PendingError(f"{path}:{number}: key holds a space: {key!r}")
        if key in seen:
            raise PendingError(f"{path}:{number}: {key} is listed twice")
        seen.add(key)
        rows.append(Row(key, reason, number))
    return rows


def release_cells(path: Path = LIMITS) -> tuple[str, ...]:
    """The release cells named by the locked sign-off limits."""
    try:
        cells = tomllib.loads(path.read_text())["library"]["cells"]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as exc:
        raise PendingError(f"{path}: no release cells ({exc!r})") from None
    if not cells or not all(isinstance(c, str) for c in cells):
        raise PendingError(f"{path}: [library] cells is not a list of names")
    return tuple(cells)


def _corner(name: str, where: str) -> None:
    try:
        parse_corner(name)
    except CornerError as exc:
        raise PendingError(f"{where}: not a written library's corner name: {exc}") from None


def check_key(row: Row, cells: tuple[str, ...]) -> str:
    """Classify a row's key as 'cell', 'corner', 'figure', 'tool', 'part' or 'gate'; anything
    else fails."""
    where = f"line {row.line}: {row.key}"

    # read signoff's liberty presence keys
    if m := _CELL_PRESENT.match(row.key):
        if m.group(1) not in cells:
            raise PendingError(f"{where}: {m.group(1)} is not a release cell")
        if m.group(2) != "*":
            _corner(m.group(2), where)
        return "cell"
    if m := _CORNER_PRESENT.match(row.key):
        _corner(m.group(1), where)
        return "corner"

    # read a pad left out of one IO corner's library
    if m := _PAD_PRESENT.match(row.key):
        from .pads.liberty import parse_io_corner
        try:
            parse_io_corner(m.group(2))
        except CornerError as exc:
            raise PendingError(f"{where}: not an IO corner's name: {exc}") from None
        if not row.reason.startswith("left out:"):
            raise PendingError(f"{where}: a left-out pad's reason starts with 'left out:'")
        return "cell"

    # read an unmet term allotment
    if m := _FIGURE.match(row.key):
        if m.group(1) not in TERMS:
            raise PendingError(f"{where}: {m.group(1)} is not a model term ({', '.join(TERMS)})")
        if m.group(2) not in PROCESS_CORNERS:
            raise PendingError(f"{where}: {m.group(2)} is not a process corner")
        if not row.reason.startswith(FIGURE_REASON):
            raise PendingError(f"{where}: a figure row's reason starts with {FIGURE_REASON!r}")
        return "figure"

    # read the design with tied pins, missing at one corner
    if m := _TIED.match(row.key):
        _corner(m.group(1), where)
        if not row.reason.startswith(FIGURE_REASON):
            raise PendingError(f"{where}: a figure row's reason starts with {FIGURE_REASON!r}")
        return "figure"

    # flag the keys of accuracy gates
    if _GATE_SIGNOFF_KEY.search(row.key):
        return "gate"
    project, _, name = row.key.partition(":")
    if project == "gate" and name in GATES:
        return "gate"

    # accept a fault of signoff itself, marked by its reason
    if m := _SIGNOFF_KEY.match(row.key):
        if m.group(1) not in SIGNOFF_CHECKS:
            raise PendingError(f"{where}: {m.group(1)} is not a signoff check")
        if not row.reason.startswith("tool:"):
            raise PendingError(f"{where}: a signoff item stands here only with a reason "
                               "that starts with 'tool:'")
        return "tool"

    # accept one unbuilt part by its name
    if project == "part" and name in PARTS:
        if not row.reason.startswith(PART_REASONS):
            raise PendingError(f"{where}: a part row's reason starts with "
                               f"{' or '.join(repr(r) for r in PART_REASONS)}")
        return "part"
    raise PendingError(f"{where}: unknown key")


def gate_rows(rows: list[Row], cells: tuple[str, ...]) -> list[Row]:
    """Rows that put an accuracy gate on the list; an unknown key fails."""
    return [r for r in rows if check_key(r, cells) == "gate"]


def left_out(rows: list[Row]) -> set[tuple[str, str]]:
    """(cell, library corner) pairs that rows leave out of the written libraries."""
    out = set()
    for r in rows:
        m = _CELL_PRESENT.match(r.key)
        if not m:
            continue
        if m.group(2) == "*":
            out |= {(m.group(1), k) for k in WRITTEN_CORNERS}
        else:
            _corner(m.group(2), f"line {r.line}: {r.key}")
            out.add((m.group(1), m.group(2)))
    return out


def miss_key(cell: str, library: str) -> str:
    _corner(library, f"miss row for {cell}")
    return f"{CONFIG}:liberty:{cell}/{library}/present"


def miss_row(cell: str, library: str, worst: str, state: str, vdd: float, temp: float, run: str) -> str:
    return f"{miss_key(cell, library)}  misses: worst {worst} at {state}, {vdd:g} V, {temp:g} degC (run {run})"


def figure_key(term: str, process: str) -> str:
    if term not in TERMS or process not in PROCESS_CORNERS:
        raise PendingError(f"no figure key for term {term!r} at {process!r}")
    return f"figure:term-{term}/mos_{process}"


def listed_figures(rows: list[Row]) -> set[str]:
    """Keys of the term allotments that rows list as unmet."""
    return {r.key for r in rows if _FIGURE.match(r.key)}
