"""`culm qa`: the library-against-direct check over the built corners and cells.

Inputs:   build/lib/culm_<corner>.lib, build/lib/<corner>/<cell>.lib, build/ref/<cell>/<process>.json,
          signoff/pending, the kit's shipped header of each corner (its V and T).
Outputs:  one line per item (pass, miss, listed miss); for a new miss, the row text to commit;
          build/qa/<run>/report.md; exit status 0 only when nothing failed.
Invariants: fails on a miss that no row lists, on a listed cell that now passes (stale row), on
          a listed cell present in the merged library or an unlisted one absent from it, and on
          any error (missing or garbled file, a state lacking, reference results of another cell
          or process); a run never edits signoff/pending.
"""
from __future__ import annotations

from pathlib import Path

from .. import kit
from ..cells import load_cell
from ..corners import corner_from_header
from ..header import read_header, shipped_liberty
from ..liberty import read_cells
from ..pending import PENDING, left_out, miss_row, read_rows
from ..reference import Results
from ..states import enumerate_states
from .direct import Item, check_cell, worst


def judge_cell(items: list[Item], listed: bool, run: str, vdd: float, temp: float) -> tuple[list[str], list[str]]:
    """(failures, lines) for one cell at one corner, given whether a committed row lists it."""
    misses = [i for i in items if not i.ok]
    lines = [("listed " if listed and not i.ok else "") + i.text() for i in items]
    w = worst(items)
    lines.append(f"worst {w.name}: error {w.error * 1e12:.4f} pW, bound {w.bound * 1e12:.4f} pW")
    fails = []
    if misses and not listed:
        row = miss_row(w.cell, w.corner, f"{w.rel:.2f} %", w.when, vdd, temp, run)
        fails.append(f"{w.cell}/{w.corner}: {len(misses)} state(s) miss and no row lists the cell; "
                     f"row to commit:\n  {row}")
    if listed and not misses:
        fails.append(f"{w.cell}/{w.corner}: listed in {PENDING.name} but every state passes: "
                     f"stale row, remove it")
    return fails, lines


def run_qa(corners: list[str], cells: list[str], build: Path, run: str,
           pending: Path = PENDING) -> int:
    fails: list[str] = []
    lines: list[str] = []
    try:
        root = kit.kit_root()
        cells = kit.confirm_cells(cells, root)
        listed = left_out(read_rows(pending))
        for corner_name in corners:
            corner = corner_from_header(corner_name, read_header(shipped_liberty(corner_name, root)))
            merged = build / "lib" / f"culm_{corner_name}.lib"
            in_merged = set(read_cells(merged))
            for name in cells:
                is_listed = (name, corner_name) in listed
                if is_listed and name in in_merged:
                    fails.append(f"{name}/{corner_name}: listed in signoff/pending but present in {merged}")
                if not is_listed and name not in in_merged:
                    fails.append(f"{name}/{corner_name}: not listed, yet absent from {merged}")
                lib = merged if name in in_merged else build / "lib" / corner_name / f"{name}.lib"
                cell = load_cell(name)
                states = enumerate_states(cell)
                res = Results(build / "ref" / name / f"{corner.process}.json", name, corner.process)
                p_ref = {s.index: res.power(s.index, corner.vdd, corner.temp) for s in states}
                items = check_cell(cell, states, corner_name, lib, p_ref)
                f, l = judge_cell(items, is_listed, run, corner.vdd, corner.temp)
                fails += f
                lines += [f"reference run {res.run}, mos_{corner.process}, {corner.vdd:g} V, "
                          f"{corner.temp:g} degC; Liberty {lib}"] + l
    except Exception as exc:  # any error fails the check, naming itself
        fails.append(f"error: {type(exc).__name__}: {exc}")
    for line in lines:
        print(line)
    for f in fails:
        print("FAIL " + f)
    verdict = "culm qa: FAIL" if fails else "culm qa: PASS"
    print(verdict)
    out = build / "qa" / run / "report.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"# culm qa, run {run}\n\nLibrary against direct runs, bound max(5 %, 5 pW).\n\n"
                   + "".join(f"    {l}\n" for l in lines + ["FAIL " + f for f in fails] + [verdict]))
    return 1 if fails else 0
