"""The culm command."""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from . import grids, kit
from .capacitance import MAX_TRANSIENTS
from .corners import PROCESS_CORNERS
from .reference import MAX_POINTS
from .runid import ROOT, run_id

BUILD = ROOT / "build"
CACHE = BUILD / "cache" / "ngspice"   # stored ngspice runs, by a hash of all that a run reads


def ref_path(cell: str, process: str) -> Path:
    return BUILD / "ref" / cell / f"{process}.json"


def cap_path(cell: str, process: str) -> Path:
    return BUILD / "cap" / cell / f"{process}.json"


def cell_lib_path(corner: str, cell: str) -> Path:
    return BUILD / "lib" / corner / f"{cell}.lib"


def merged_path(corner: str) -> Path:
    return BUILD / "lib" / f"culm_{corner}.lib"


def cmd_cells(args) -> int:
    for name in kit.confirm_cells(args.cells, kit.kit_root()):
        print(name)
    return 0


def reference_points(process: str, corners: list[str]) -> list[tuple[float, float]]:
    """The unseen grid, its extrapolated points and the V and T of every written corner of this process."""
    from .corners import parse_corner
    grid = grids.unseen_grid()
    points = grid.gated + grid.reported
    for k in corners:
        c = parse_corner(k)
        if c.process == process and (c.vdd, c.temp) not in points:
            points.append((c.vdd, c.temp))
    return points


def cmd_reference(args) -> int:
    from .reference import run_reference, save_results
    points = reference_points(args.process, args.corners)
    subckt = kit.read_subckt(args.cell, kit.netlist_path(kit.kit_root()))
    results = run_reference(args.cell, args.process, points, BUILD / "runs" / f"{args.cell}-{args.process}",
                            args.max_points, nodes=subckt.internal_nets, cache=CACHE)

    # name the run that made the values, an earlier one where the session was reused
    run = results["made_in"]
    save_results(results, ref_path(args.cell, args.process), run)
    print(f"{args.cell} at mos_{args.process}: {results['points_run']} points in "
          f"{results['session_s']:.2f} s, run {run}: {ref_path(args.cell, args.process)}")
    return 0


def cmd_capacitance(args) -> int:
    from .capacitance import run_capacitance, save_results
    results = run_capacitance(args.cell, args.process, BUILD / "runs" / f"cap-{args.cell}-{args.process}",
                              cache=CACHE, max_transients=args.max_transients)

    # name the run that made the values, an earlier one where the session was reused
    run = results["made_in"]
    save_results(results, cap_path(args.cell, args.process), run)
    print(f"{args.cell} at mos_{args.process}: {results['transients']} transients in "
          f"{results['session_s']:.2f} s, run {run}: {cap_path(args.cell, args.process)}")
    return 0


def tables_path(process: str) -> Path:
    return BUILD / "devices" / f"{process}.npz"


def cmd_sweep(args) -> int:
    from .cells import load_cell
    from .surrogate import cell_model, load_tables
    root = kit.kit_root()
    models = [cell_model(load_cell(c), root) for c in kit.confirm_cells(args.cells, root)]
    path = tables_path(args.process)
    if path.exists():
        path.unlink()
    tables = load_tables(args.process, models, path, BUILD / "runs" / f"devices-{args.process}", root, CACHE)
    for key, entry in sorted(tables.entries.items()):
        print(f"{key}: worst fit residual {entry.residual.max() * 100:.3f} %")
    lowest, highest = tables.supply_range()
    print(f"wrote {path}: {len(tables.entries)} tables from {len(tables.runs)} sweep session(s), "
          f"{sum(r['session_s'] for r in tables.runs):.2f} s, serving {lowest:.3f} to {highest:.3f} V")
    return 0


def cmd_write(args) -> int:
    from .capacitance import CapacitanceResults
    from .cells import load_cell
    from .corners import corner_header
    from .liberty import write_cell_library
    from .reference import Results
    from .states import enumerate_states
    from .surrogate import cell_model, evaluate, load_tables
    root = kit.kit_root()
    cells = kit.confirm_cells(args.cell, root)
    run = run_id()
    models, tables = {}, {}

    def model_of(name):
        if name not in models:
            models[name] = cell_model(load_cell(name), root)
        return models[name]

    for corner_name in args.corner:
        corner, header = corner_header(corner_name, root)
        where = f"{corner.vdd:g} V, {corner.temp:g} degC"
        for name in cells:
            cell = load_cell(name)

            # take each state's value from the surrogate, or from the direct run
            if args.source == "surrogate":
                if corner.process not in tables:
                    tables[corner.process] = load_tables(corner.process, [model_of(c) for c in cells],
                                                         tables_path(corner.process),
                                                         BUILD / "runs" / f"devices-{corner.process}", root, CACHE)
                table = tables[corner.process]
                solved = evaluate(model_of(name), table, [(corner.vdd, corner.temp)])
                values = {i: float(sol.power[0]) for i, sol in solved.items()}
                sessions = ", ".join(r["run"] for r in table.runs)
                comment = (f"leakage_power values: Culm surrogate at mos_{corner.process}, {where}, device "
                           f"tables of sweep run {sessions}; written in run {run}.")
            else:
                res = Results(ref_path(name, corner.process), name, corner.process)
                values = {s.index: res.power(s.index, corner.vdd, corner.temp) for s in enumerate_states(cell)}
                comment = (f"leakage_power values: direct ngspice results (culm reference, mos_{corner.process}, "
                           f"{where}), run {res.run}; not the surrogate.")
            # take each input pin's charges from the capacitance run of the process
            charges = CapacitanceResults(cap_path(name, corner.process), name, corner.process).charges(corner_name)
            out = cell_lib_path(corner_name, name)
            write_cell_library(out, header, corner_name, comment, cell, values,
                               kit.cell_area(name, kit.lef_path(root)), charges)
            print(f"wrote {out} ({args.source})")
    return 0


def cmd_merge(args) -> int:
    from .liberty import merge
    from .pending import left_out, read_rows
    root = kit.kit_root()
    order = kit.cell_list(root)
    cells = kit.confirm_cells(args.cells, root)
    rows = read_rows()
    for corner in args.corner:
        leave = {c for c, k in left_out(rows) if k == corner}
        paths = [cell_lib_path(corner, c) for c in cells]
        out = merged_path(corner)
        names = merge(paths, out, order, leave,
                      generator=f"culm merge --corner {corner} --cells {' '.join(args.cells)}")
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


def cmd_budget(args) -> int:
    import time
    from .budget import (BudgetError, check_pad_served, default_io_supply, format_budget, format_pad_budget,
                         io_corner_supplies, io_library_unit, library_unit, over_limit, pad_over_limit, pad_served,
                         parse_power, parse_range, plot_budgets, plot_pad_budgets, run_budget, run_pad_budget,
                         write_csv, write_pad_csv)
    from .cells import CellError, load_cell
    from .surrogate import cell_model, load_tables
    started = time.process_time()
    print(f"culm budget: run {run_id()}", flush=True)

    def named(path: Path) -> Path:
        return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path

    # read the grid, the limit and the process corners before any work
    cells = args.cells or ([] if args.pads else list(grids.CELLS))
    if args.iovdd is not None and not args.pads:
        raise BudgetError("--iovdd sets the IO supplies of pads, and no pad is given (--pads)")
    supplies = parse_range(args.vdd, "supply range", "V")
    io_supplies = None
    if args.pads:
        io_supplies = parse_range(default_io_supply() if args.iovdd is None else args.iovdd, "IO supply range", "V")
    temps = parse_range(args.temp, "temperature range", "degC")
    limit = parse_power(args.limit) if args.limit is not None else None
    root = kit.kit_root()
    units = {}
    for process in args.process:
        if cells:
            units[f"mos_{process}"] = library_unit(process, root)
        if args.pads:
            units[f"mos_{process} IO"] = io_library_unit(process, root)
    if len(set(units.values())) != 1:
        raise BudgetError(f"the libraries of {', '.join(units)} use different leakage units")
    unit, scale = next(iter(units.values()))

    # read the pads and their tables, and refuse what they do not serve before any solve
    pad_models, pad_tables = [], {}
    if args.pads:
        from .pads.model import pad_model
        from .pads.netlist import PadError, confirm_pads
        from .pads.run import tables_path as pad_tables_path
        from .pads.tables import PadTableError, PadTables
        for name in confirm_pads(args.pads, root):
            try:
                pad_models.append(pad_model(name, root))
            except PadError as exc:
                raise BudgetError(f"pad {name} is not built ({exc})") from None
        for process in args.process:
            path = pad_tables_path(BUILD, process)
            try:
                pad_tables[process] = PadTables.load(path)
            except PadTableError as exc:
                raise BudgetError(f"{exc}; make {named(path)} builds them") from None
            runs = ", ".join(r["run"] for r in pad_tables[process].runs)
            for m in pad_models:
                served = pad_served(m, pad_tables[process])
                check_pad_served(served, supplies, io_supplies, temps)
                print(f"{served.where}: pad device tables {named(path)} of sweep run {runs}, serving "
                      f"{served.core[0]:g} to {served.core[1]:g} V core and {served.io[0]:g} to {served.io[1]:g} V IO "
                      f"over {served.temps[0]:g} to {served.temps[1]:g} degC", flush=True)

    # read the cells; one without a description is not built
    models = []
    for name in kit.confirm_cells(cells, root) if cells else []:
        try:
            models.append(cell_model(load_cell(name), root))
        except CellError as exc:
            raise BudgetError(f"cell {name} is not built ({exc})") from None

    # load each process corner's tables, characterising only what a cell lacks
    tables = {}
    for process in args.process if models else []:
        path = tables_path(process)
        tables[process] = load_tables(process, models, path, BUILD / "runs" / f"devices-{process}", root, CACHE)
        lowest, highest = tables[process].supply_range()
        runs = ", ".join(r["run"] for r in tables[process].runs)
        print(f"mos_{process}: device tables {path.relative_to(ROOT)} of sweep run {runs}, serving "
              f"{lowest:.3f} to {highest:.3f} V over {tables[process].served['temps'][0]:g} to "
              f"{tables[process].served['temps'][1]:g} degC", flush=True)

    # solve every state of every cell on the grid
    budgets = []
    if models:
        solve_start = time.process_time()
        budgets = run_budget(models, tables, supplies, temps)
        solve_time = time.process_time() - solve_start
        points = sum(b.power.size for b in budgets)
        for b in budgets:
            print()
            print(format_budget(b, unit, scale))
        states = sum(len(m.networks) for m in models)
        print(f"\nsolved {points} state-points ({len(supplies)} supplies x {len(temps)} temperatures x {states} "
              f"states of {len(models)} cell(s) x {len(args.process)} process corner(s)) "
              f"in {solve_time:.2f} s of CPU, {solve_time / points * 1e6:.2f} us a state-point")

    # solve every state of every pad on the grid
    pad_budgets = []
    nominal = io_corner_supplies()[1]
    if pad_models:
        solve_start = time.process_time()
        pad_budgets = run_pad_budget(pad_models, pad_tables, supplies, io_supplies, temps)
        solve_time = time.process_time() - solve_start
        points = sum(b.points for b in pad_budgets)
        for b in pad_budgets:
            print()
            print(format_pad_budget(b, unit, scale, nominal))
        states = sum(len(m.networks) for m in pad_models)
        print(f"\nsolved {points} pad state-points ({len(supplies)} core supplies x {len(io_supplies)} IO supplies "
              f"x {len(temps)} temperatures x {states} states of {len(pad_models)} pad(s) x {len(args.process)} "
              f"process corner(s)) in {solve_time:.2f} s of CPU, {solve_time / points * 1e6:.2f} us a state-point")

    # Write the CSV and the plot on request. With cells and pads both, the pads' go beside the
    # cells' under the same name ending in -pads, since their columns differ.
    def pad_path(path: Path) -> Path:
        return path.with_name(f"{path.stem}-pads{path.suffix}") if budgets else path
    if args.csv:
        begun = time.process_time()
        if budgets:
            rows = write_csv(budgets, args.csv, unit, scale)
            print(f"wrote {args.csv}: {rows} rows in {time.process_time() - begun:.2f} s of CPU")
        if pad_budgets:
            begun = time.process_time()
            rows = write_pad_csv(pad_budgets, pad_path(args.csv), unit, scale)
            print(f"wrote {pad_path(args.csv)}: {rows} rows in {time.process_time() - begun:.2f} s of CPU")
    if args.plot:
        if budgets:
            begun = time.process_time()
            plot_budgets(budgets, args.plot, unit, scale)
            print(f"wrote {args.plot} in {time.process_time() - begun:.2f} s of CPU")
        if pad_budgets:
            begun = time.process_time()
            plot_pad_budgets(pad_budgets, pad_path(args.plot), unit, scale, nominal)
            print(f"wrote {pad_path(args.plot)} in {time.process_time() - begun:.2f} s of CPU")

    # list every state and point over the limit
    status = 0
    if limit is not None:
        over = over_limit(budgets, limit)
        for row in over:
            print(f"over {args.limit}: {row.cell} mos_{row.process} {row.when} at {row.supply:g} V, "
                  f"{row.temp:g} degC: {row.power / scale:.6g} {unit}"
                  + (" (extrapolated)" if row.extrapolated else ""))
        pad_over = pad_over_limit(pad_budgets, limit)
        for row in pad_over:
            print(f"over {args.limit}: {row.pad} mos_{row.process} {row.when} at {row.supply:g} V core, "
                  f"{row.io_supply:g} V IO, {row.temp:g} degC: {row.power / scale:.6g} {unit} in total")
        count = len(over) + len(pad_over)
        print(f"limit {args.limit}: {count} state-point(s) over it: " + ("FAIL" if count else "PASS"))
        status = 1 if count else 0
    print(f"culm budget: {time.process_time() - started:.2f} s of CPU in all")
    return status


def cmd_design(args) -> int:
    from .design import run_design
    from .pending import PENDING
    return run_design(args.corners, BUILD, run_id(), args.jobs, PENDING, CACHE)


def cmd_report(args) -> int:
    from .report import write_report
    out = write_report(args.cells, args.corners, args.out_dir, BUILD)
    print(f"wrote {out}")
    return 0


def cmd_bench(args) -> int:
    from .bench import (CELLS, BenchError, format_report, pin_one_core, plot, run_bench, save_timings,
                        summarise)
    run = run_id()
    core = pin_one_core()
    print(f"culm bench: run {run} on core {core}", flush=True)
    kit.confirm_cells(args.cells, kit.kit_root())
    if args.cells != list(CELLS):
        print(f"culm bench: cells {', '.join(args.cells)} in place of {', '.join(CELLS)}", flush=True)

    # time every measurement, then keep the timings
    run_dir = BUILD / "bench" / run
    timings = run_bench(run, run_dir, args.cells, args.process, tuple(args.direct), tuple(args.dense))
    save_timings(timings, run_dir / "timings.json")

    # work out the figures, then write the report and its plot
    summary = summarise(run, args.process, timings, args.cells, tuple(args.direct), tuple(args.dense))
    args.out_dir.mkdir(parents=True, exist_ok=True)
    picture = args.out_dir / f"{run}-bench.png"
    plot(summary, picture)
    text = format_report(summary, picture.name)
    report = args.out_dir / f"{run}-bench.md"
    report.write_text(text)
    if not picture.is_file() or picture.stat().st_size == 0:
        raise BenchError(f"no plot {picture}")
    print()
    print(text)
    print(f"wrote {report} and {picture}")
    return 0


def cmd_pad_sweep(args) -> int:
    from .pads.run import sweep
    sweep(args.process, args.pads, BUILD, CACHE)
    return 0


def cmd_pad_reference(args) -> int:
    from .pads.run import reference
    results = reference(args.pad, args.process, args.corners, BUILD, CACHE)
    return 1 if results["misses"] else 0


def cmd_pad_write(args) -> int:
    from .pads.run import write
    write(args.corners, args.pads, BUILD, run_id())
    return 0


def cmd_pad_qa(args) -> int:
    from .pads.run import pad_qa
    return 1 if pad_qa(args.corners, args.pads, BUILD, run_id(), CACHE) else 0


def cmd_pad_capacitance(args) -> int:
    from .pads.capacitance import kit_comparison, results_path, run_pad_capacitance, save_results
    results = run_pad_capacitance(args.pad, args.process, BUILD / "runs" / f"pad-cap-{args.pad}-{args.process}",
                                  cache=CACHE, max_points=args.max_points)
    path = results_path(BUILD, args.pad, args.process)
    save_results(results, path)

    # print each pin at each corner, then the kit's figures beside them
    for corner, entry in results["corners"].items():
        for pin, r in entry["pins"].items():
            print(f"{args.pad} {pin} at {corner}: {r['capacitance_pf']:.5f} pF over {r['swing']} V, held {r['held']}")
    for row in kit_comparison(results):
        print(f"finding: {row.pad} {row.pin} at {row.corner}: {row.measured_pf:.5f} pF against the kit's "
              f"{row.kit_pf:.5f} pF, ratio {row.ratio:.3f}")
    for session in results["sessions"]:
        print(f"{session['method']}: {results['points']} points in {session['session_s']:.2f} s, run {session['run']}")
    print(f"wrote {path}")
    return 0


def main(argv: list[str] | None = None) -> int:
    from .budget import DEFAULT_SUPPLY, DEFAULT_TEMP, default_io_supply
    from .bench import CELLS as BENCH_CELLS, DENSE_COUNTS, DIRECT_COUNTS, PROCESS as BENCH_PROCESS
    from .design import CORNERS as DESIGN_CORNERS
    from .pads.capacitance import MAX_POINTS as PAD_MAX_POINTS
    from .pads.liberty import IO_CORNERS
    ap = argparse.ArgumentParser(prog="culm", description="Leakage models for SG13G2 sequential cells")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("cells", help="confirm cell names against the kit's cell list")
    p.add_argument("cells", nargs="+")
    p.set_defaults(fn=cmd_cells)
    p = sub.add_parser("reference", help="direct ngspice runs of every state, one session")
    p.add_argument("--cell", required=True)
    p.add_argument("--process", required=True)
    p.add_argument("--corners", nargs="*", default=list(grids.CORNERS))
    p.add_argument("--max-points", type=int, default=MAX_POINTS)
    p.set_defaults(fn=cmd_reference)
    p = sub.add_parser("capacitance", help="input pin capacitance at every written corner of a process, one session")
    p.add_argument("--cell", required=True)
    p.add_argument("--process", required=True)
    p.add_argument("--max-transients", type=int, default=MAX_TRANSIENTS)
    p.set_defaults(fn=cmd_capacitance)
    p = sub.add_parser("sweep", help="sweep and fit the devices of the cells at one process corner")
    p.add_argument("--process", required=True)
    p.add_argument("--cells", nargs="+", default=list(grids.CELLS))
    p.set_defaults(fn=cmd_sweep)
    p = sub.add_parser("write", help="write each cell's Liberty at each written corner")
    p.add_argument("--cell", nargs="+", required=True)
    p.add_argument("--corner", nargs="+", required=True)
    p.add_argument("--source", choices=("surrogate", "direct"), default="surrogate")
    p.set_defaults(fn=cmd_write)
    p = sub.add_parser("merge", help="merge each corner's per-cell files, leaving out listed cells")
    p.add_argument("--corner", nargs="+", required=True)
    p.add_argument("--cells", nargs="+", default=list(grids.CELLS))
    p.set_defaults(fn=cmd_merge)
    p = sub.add_parser("qa", help="library against direct runs, and the surrogate at unseen points")
    p.add_argument("--corners", nargs="+", default=list(grids.CORNERS))
    p.add_argument("--cells", nargs="+", default=list(grids.CELLS))
    p.set_defaults(fn=cmd_qa)
    p = sub.add_parser("pending", help="read signoff/pending; fail on an unknown key or an accuracy gate")
    p.set_defaults(fn=cmd_pending)
    p = sub.add_parser("budget", help="every state's leakage over supply, temperature and process corner")
    p.add_argument("cells", nargs="*", help=f"cells; without cells or pads, {' '.join(grids.CELLS)}")
    p.add_argument("--pads", nargs="+", help="IO pads, beside the cells or in their place")
    p.add_argument("--process", nargs="+", default=list(PROCESS_CORNERS))
    p.add_argument("--vdd", default=DEFAULT_SUPPLY, help="supplies as start:stop:step, V")
    p.add_argument("--iovdd", help=f"IO supplies of the pads as start:stop:step, V; {default_io_supply()} "
                   "unless given")
    p.add_argument("--temp", default=DEFAULT_TEMP, help="temperatures as start:stop:step, degC")
    p.add_argument("--limit", help="list every state and point over this power, e.g. 5nW; exit 1 if any")
    p.add_argument("--csv", type=Path,
                   help="write every state at every point; pads beside cells go to NAME-pads.csv")
    p.add_argument("--plot", type=Path,
                   help="write heat maps of the worst state, PNG; pads beside cells go to NAME-pads.png")
    p.set_defaults(fn=cmd_budget)
    p = sub.add_parser("design", help="OpenSTA's leakage of the mapped shift register against ngspice")
    p.add_argument("--corners", nargs="+", default=list(DESIGN_CORNERS))
    p.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice processes at a time")
    p.set_defaults(fn=cmd_design)
    p = sub.add_parser("bench", help="time the surrogate against direct ngspice runs on one core")
    p.add_argument("--cells", nargs="+", default=list(BENCH_CELLS))
    p.add_argument("--process", default=BENCH_PROCESS, choices=PROCESS_CORNERS)
    p.add_argument("--direct", nargs="+", type=int, default=list(DIRECT_COUNTS),
                   help="points per state of the direct runs and the surrogate")
    p.add_argument("--dense", nargs="+", type=int, default=list(DENSE_COUNTS),
                   help="points per state of the surrogate alone")
    p.add_argument("--out-dir", type=Path, default=ROOT / "reports")
    p.set_defaults(fn=cmd_bench)
    p = sub.add_parser("pad-sweep", help="sweep and fit the pads' devices at one process corner")
    p.add_argument("--process", required=True, choices=PROCESS_CORNERS)
    p.add_argument("--pads", nargs="+", default=list(grids.PADS))
    p.set_defaults(fn=cmd_pad_sweep)
    p = sub.add_parser("pad-reference", help="direct ngspice runs of every state of a pad, one session")
    p.add_argument("--pad", required=True)
    p.add_argument("--process", required=True, choices=PROCESS_CORNERS)
    p.add_argument("--corners", nargs="*", default=list(IO_CORNERS))
    p.set_defaults(fn=cmd_pad_reference)
    p = sub.add_parser("pad-write", help="write the IO library of each corner from the surrogate")
    p.add_argument("--corners", nargs="+", default=list(IO_CORNERS))
    p.add_argument("--pads", nargs="+", default=list(grids.PADS))
    p.set_defaults(fn=cmd_pad_write)
    p = sub.add_parser("pad-qa", help="pads at unseen points per source, libraries against direct runs, terms, kit")
    p.add_argument("--corners", nargs="+", default=list(IO_CORNERS))
    p.add_argument("--pads", nargs="+", default=list(grids.PADS))
    p.set_defaults(fn=cmd_pad_qa)
    p = sub.add_parser("pad-capacitance", help="pin capacitance of a pad at the IO corners of a process, one session")
    p.add_argument("--pad", required=True)
    p.add_argument("--process", required=True, choices=PROCESS_CORNERS)
    p.add_argument("--max-points", type=int, default=PAD_MAX_POINTS)
    p.set_defaults(fn=cmd_pad_capacitance)
    p = sub.add_parser("report", help="short report of the reference runs and the QA")
    p.add_argument("--corners", nargs="+", default=list(grids.CORNERS))
    p.add_argument("--cells", nargs="+", default=list(grids.CELLS))
    p.add_argument("--out-dir", type=Path, default=ROOT / "reports")
    p.set_defaults(fn=cmd_report)
    # Join a value that starts with a minus sign to its option, since argparse takes
    # `--temp -40:125:5` for two options.
    argv = list(sys.argv[1:] if argv is None else argv)
    for k in range(len(argv) - 2, -1, -1):
        if argv[k] in ("--vdd", "--iovdd", "--temp", "--limit") and argv[k + 1].startswith("-"):
            argv[k:k + 2] = [f"{argv[k]}={argv[k + 1]}"]
    args = ap.parse_args(argv)

    # turn every failure into exit 2 with its message
    try:
        return args.fn(args)
    except Exception as exc:
        print(f"culm {args.cmd}: error: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
