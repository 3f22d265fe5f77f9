"""The culm qa command."""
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
    # list every item and the worst
    misses = [i for i in items if not i.ok]
    lines = [("listed " if listed and not i.ok else "") + i.text() for i in items]
    w = worst(items)
    lines.append(f"worst {w.name}: error {w.error * 1e12:.4f} pW, bound {w.bound * 1e12:.4f} pW")

    # fail a miss no row lists, giving the row, and a listed cell that passes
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
    """Check each built corner and cell, returning 0 only when nothing failed.

    Committed rows of signoff/pending decide which cells are left out, never the run, and a
    run never edits them. A listed cell must be absent from the merged library and an unlisted
    one present. Any error fails.
    """
    fails: list[str] = []
    lines: list[str] = []
    try:
        # read the kit's cells and the committed rows
        root = kit.kit_root()
        cells = kit.confirm_cells(cells, root)
        listed = left_out(read_rows(pending))
        for corner_name in corners:
            # read the corner's V and T from the shipped header
            corner = corner_from_header(corner_name, read_header(shipped_liberty(corner_name, root)))
            merged = build / "lib" / f"culm_{corner_name}.lib"
            in_merged = set(read_cells(merged))
            for name in cells:
                # check the cell is in the merged library exactly when no row lists it
                is_listed = (name, corner_name) in listed
                if is_listed and name in in_merged:
                    fails.append(f"{name}/{corner_name}: listed in signoff/pending but present in {merged}")
                if not is_listed and name not in in_merged:
                    fails.append(f"{name}/{corner_name}: not listed, yet absent from {merged}")

                # read a left-out cell from its per-cell file
                lib = merged if name in in_merged else build / "lib" / corner_name / f"{name}.lib"

                # compare each state with the direct run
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

    # print the lines and the verdict
    for line in lines:
        print(line)
    for f in fails:
        print("FAIL " + f)
    verdict = "culm qa: FAIL" if fails else "culm qa: PASS"
    print(verdict)

    # write build/qa/<run>/report.md
    out = build / "qa" / run / "report.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"# culm qa, run {run}\n\nLibrary against direct runs, bound max(5 %, 5 pW).\n\n"
                   + "".join(f"    {l}\n" for l in lines + ["FAIL " + f for f in fails] + [verdict]))
    return 1 if fails else 0
