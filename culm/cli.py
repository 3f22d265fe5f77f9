"""The culm command."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import grids, kit
from .runid import ROOT, run_id

BUILD = ROOT / "build"


def ref_path(cell: str, process: str) -> Path:
    return BUILD / "ref" / cell / f"{process}.json"


def cell_lib_path(corner: str, cell: str) -> Path:
    return BUILD / "lib" / corner / f"{cell}.lib"


def merged_path(corner: str) -> Path:
    return BUILD / "lib" / f"culm_{corner}.lib"


def cmd_cells(args) -> int:
    for name in kit.confirm_cells(args.cells, kit.kit_root()):
        print(name)
    return 0


def reference_points(process: str, corners: list[str]) -> tuple[list[float], list[float]]:
    """The reference grid plus the V and T of every written corner of this process."""
    from .corners import parse_corner
    supplies, temps = list(grids.REFERENCE_SUPPLIES), list(grids.REFERENCE_TEMPS)
    for k in corners:
        c = parse_corner(k)
        if c.process == process:
            supplies += [c.vdd] if c.vdd not in supplies else []
            temps += [c.temp] if c.temp not in temps else []
    return sorted(supplies), sorted(temps)


def cmd_reference(args) -> int:
    from .reference import run_reference, save_results
    supplies, temps = reference_points(args.process, args.corners)
    run = run_id()
    results = run_reference(args.cell, args.process, supplies, temps,
                            BUILD / "runs" / f"{args.cell}-{args.process}", args.max_points)
    save_results(results, ref_path(args.cell, args.process), run)
    print(f"{args.cell} at mos_{args.process}: {results['points_run']} points in "
          f"{results['session_s']:.2f} s, run {run}: {ref_path(args.cell, args.process)}")
    return 0


def cmd_write(args) -> int:
    from .cells import load_cell
    from .corners import corner_from_header
    from .header import read_header, shipped_liberty
    from .liberty import write_cell_library
    from .reference import Results
    from .states import enumerate_states
    root = kit.kit_root()
    kit.confirm_cells([args.cell], root)
    header = read_header(shipped_liberty(args.corner, root))
    corner = corner_from_header(args.corner, header)
    res = Results(ref_path(args.cell, corner.process), args.cell, corner.process)
    cell = load_cell(args.cell)
    values = {s.index: res.power(s.index, corner.vdd, corner.temp) for s in enumerate_states(cell)}
    comment = (f"leakage_power values: direct ngspice results (culm reference, mos_{corner.process}, "
               f"{corner.vdd:g} V, {corner.temp:g} degC), run {res.run}; not the surrogate.")
    out = cell_lib_path(args.corner, args.cell)
    write_cell_library(out, header, args.corner, comment, cell, values,
                       kit.cell_area(args.cell, kit.lef_path(root)))
    print(f"wrote {out}")
    return 0


def cmd_merge(args) -> int:
    from .liberty import merge
    from .pending import left_out, read_rows
    root = kit.kit_root()
    order = kit.cell_list(root)
    cells = kit.confirm_cells(args.cells, root)
    leave = {c for c, k in left_out(read_rows()) if k == args.corner}
    paths = [cell_lib_path(args.corner, c) for c in cells]
    out = merged_path(args.corner)
    names = merge(paths, out, order, leave,
                  generator=f"culm merge --corner {args.corner} --cells {' '.join(args.cells)}")
    print(f"wrote {out}: {len(names)} cell(s)" + (f", left out by signoff/pending: {', '.join(sorted(leave & set(cells)))}"
                                                   if leave & set(cells) else ""))
    return 0


def cmd_qa(args) -> int:
    from .qa.run import run_qa
    return run_qa(args.corners, args.cells, BUILD, run_id())


def cmd_pending(args) -> int:
    from .pending import PENDING, PendingError, check_key, read_rows, release_cells
    rows = read_rows(PENDING)
    cells = release_cells()
    failed = 0

    # classify every row; an unknown key or a gate fails
    for row in rows:
        try:
            kind = check_key(row, cells)
        except PendingError as exc:
            print(f"FAIL {PENDING.name} {exc}")
            failed += 1
            continue
        if kind == "gate":
            print(f"FAIL {PENDING.name}:{row.line}: {row.key}: an accuracy gate never stands on the pending list")
            failed += 1
        else:
            print(f"{kind:6} {row.key}")
    print(f"{PENDING.name}: {len(rows)} row(s), {failed} failed: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


def cmd_report(args) -> int:
    from .report import write_report
    out = write_report(args.cells, args.corners, args.out_dir, BUILD)
    print(f"wrote {out}")
    return 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="culm", description="Leakage models for SG13G2 sequential cells")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("cells", help="confirm cell names against the kit's cell list")
    p.add_argument("cells", nargs="+")
    p.set_defaults(fn=cmd_cells)
    p = sub.add_parser("reference", help="direct ngspice runs of every state, one session")
    p.add_argument("--cell", required=True)
    p.add_argument("--process", required=True)
    p.add_argument("--corners", nargs="*", default=list(grids.CORNERS))
    p.add_argument("--max-points", type=int, default=2000)
    p.set_defaults(fn=cmd_reference)
    p = sub.add_parser("write", help="write one cell's Liberty at one kit corner")
    p.add_argument("--cell", required=True)
    p.add_argument("--corner", required=True)
    p.set_defaults(fn=cmd_write)
    p = sub.add_parser("merge", help="merge a corner's per-cell files, leaving out listed cells")
    p.add_argument("--corner", required=True)
    p.add_argument("--cells", nargs="+", default=list(grids.CELLS))
    p.set_defaults(fn=cmd_merge)
    p = sub.add_parser("qa", help="library against direct runs at each corner's own V and T")
    p.add_argument("--corners", nargs="+", default=list(grids.CORNERS))
    p.add_argument("--cells", nargs="+", default=list(grids.CELLS))
    p.set_defaults(fn=cmd_qa)
    p = sub.add_parser("pending", help="read signoff/pending; fail on an unknown key or an accuracy gate")
    p.set_defaults(fn=cmd_pending)
    p = sub.add_parser("report", help="short report of the reference runs and the QA")
    p.add_argument("--corners", nargs="+", default=list(grids.CORNERS))
    p.add_argument("--cells", nargs="+", default=list(grids.CELLS))
    p.add_argument("--out-dir", type=Path, default=ROOT / "reports")
    p.set_defaults(fn=cmd_report)
    args = ap.parse_args(argv)

    # turn every failure into exit 2 with its message
    try:
        return args.fn(args)
    except Exception as exc:
        print(f"culm {args.cmd}: error: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
