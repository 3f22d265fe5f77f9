"""The culm qa command."""
from __future__ import annotations

import json
import time
from pathlib import Path

from .. import kit
from ..cells import load_cell
from ..corners import corner_header, libraries_of_process, parse_corner
from ..grids import TEMP_RANGE, unseen_grid
from ..liberty import read_cells
from ..pending import PENDING, left_out, listed_figures, miss_row, read_rows
from ..reference import Results
from ..states import enumerate_states, when_string
from ..surrogate import cell_model, evaluate, load_tables, needs
from .direct import Item, QAError, check_cell, worst
from .figures import Miss, histogram_lines, histogram_png, worst_leaking, write_misses
from .gate import GateItem, judge_gate, worst_gated, worst_per_state
from .kit import compare_kit
from .terms import check_terms, judge_terms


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


def written_libraries(corners: list[str], cells: list[str], build: Path) -> dict[tuple[str, str], Path]:
    """The file each cell is written in at each corner: the merged library, or for a cell left
    out of it, the cell's own file."""
    out = {}
    for corner in corners:
        merged = build / "lib" / f"culm_{corner}.lib"
        in_merged = set(read_cells(merged))
        for name in cells:
            out[(name, corner)] = merged if name in in_merged else build / "lib" / corner / f"{name}.lib"
    return out


def check_libraries(corners: list[str], cells: list[str], build: Path, run: str,
                    listed: set[tuple[str, str]], root: Path) -> tuple[list[str], list[str], list[Miss], dict]:
    """Each written leakage value against the direct run of its state at the corner itself,
    and the worst-leaking state of each cell and corner."""
    fails: list[str] = []
    lines: list[str] = []
    misses: list[Miss] = []
    leakiest: dict = {}
    for corner_name in corners:
        # read the corner's V and T from its header
        corner, _ = corner_header(corner_name, root)
        merged = build / "lib" / f"culm_{corner_name}.lib"
        files = written_libraries([corner_name], cells, build)
        in_merged = {name for (name, _), path in files.items() if path == merged}
        for name in cells:
            # check the cell is in the merged library exactly when no row lists it
            is_listed = (name, corner_name) in listed
            if is_listed and name in in_merged:
                fails.append(f"{name}/{corner_name}: listed in signoff/pending but present in {merged}")
            if not is_listed and name not in in_merged:
                fails.append(f"{name}/{corner_name}: not listed, yet absent from {merged}")

            # read a left-out cell from its per-cell file
            lib = files[(name, corner_name)]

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
            misses += [Miss("library", name, i.when, i.label, corner.process, corner_name, corner.vdd,
                            corner.temp, i.p_lib, i.p_ref) for i in items if not i.ok]

            # pick the state that leaks most in the written library
            index, when, watts = worst_leaking([(i.state, i.when, i.p_lib) for i in items])
            direct = p_ref[index]
            leakiest[f"{name}/{corner_name}"] = {"when": when, "label": states[index].label,
                                                 "written": watts, "direct": direct,
                                                 "reference_run": res.run, "in_library": not is_listed}
            lines.append(f"worst-leaking state {name}/{corner_name}: {when} ({states[index].label}), "
                         f"written {watts * 1e12:.4f} pW, direct {direct * 1e12:.4f} pW")
    return fails, lines, misses, leakiest


def check_gate(corners: list[str], cells: list[str], build: Path, run: str,
               listed: set[tuple[str, str]], figures_listed: set[str],
               root: Path) -> tuple[list[str], list[str], dict, list[GateItem]]:
    """The surrogate against the direct runs over the whole unseen grid, each term against its
    own sweep and its allotment, and the time of each."""
    fails: list[str] = []
    lines: list[str] = []
    summary: dict = {"cells": {}, "terms": {}, "speed": {}}
    every: list[GateItem] = []
    grid = unseen_grid()
    summary["extrapolated_points"] = [list(p) for p in grid.reported]
    processes = sorted({parse_corner(k).process for k in corners})
    for process in processes:
        # build every state's network and load the device tables
        start = time.perf_counter()
        models = [cell_model(load_cell(name), root) for name in cells]
        build_s = time.perf_counter() - start
        tables = load_tables(process, models, build / "devices" / f"{process}.npz",
                             build / "runs" / f"devices-{process}", root, build / "cache" / "ngspice")
        libraries = libraries_of_process(process, corners)
        gated = grid.gated
        reported = grid.reported

        # time the surrogate over the gated points
        start = time.perf_counter()
        solutions = {m.cell.name: evaluate(m, tables, gated) for m in models}
        solve_s = time.perf_counter() - start
        direct_s, direct_points = 0.0, 0
        node_worst = (0.0, "", 0.0)
        for m in models:
            res = Results(build / "ref" / m.cell.name / f"{process}.json", m.cell.name, process)
            extra = evaluate(m, tables, reported)
            items, node_error = [], (0.0, "", 0.0)
            for state in enumerate_states(m.cell):
                for points, sol in ((gated, solutions[m.cell.name][state.index]), (reported, extra[state.index])):
                    for k, (v, t) in enumerate(points):
                        items.append(GateItem(m.cell.name, process, state.index, when_string(m.cell, state),
                                              state.label, v, t, float(sol.power[k]), res.power(state.index, v, t)))
                        if points is gated:
                            node_error = max(node_error, _node_error(res, state.index, v, t, sol, k),
                                             key=lambda e: abs(e[2]))
            f, l = judge_gate(items, libraries, listed, run)
            fails += f
            lines += [f"accuracy gate: {m.cell.name} at mos_{process} over {len(gated)} unseen points "
                      f"and {len(reported)} extrapolated ones, reference run {res.run}"] + l
            summary["cells"][f"{m.cell.name}/{process}"] = _cell_summary(items, node_error, res.run)
            every += items
            node_worst = max(node_worst, (node_error[0], f"{m.cell.name} {node_error[1]}", node_error[2]),
                             key=lambda e: abs(e[2]))
            per_point = res.raw["session_s"] / res.raw["points_run"]
            direct_points += len(gated) * len(m.networks)
            direct_s += per_point * len(gated) * len(m.networks)

        # compare each term with a fresh sweep at the unseen temperatures
        geometries, chains = needs(models)
        terms = check_terms(process, tables, geometries, chains, grid.supplies, grid.temperatures,
                            build / "runs" / f"terms-{process}", build / "cache" / "ngspice")
        summary["terms"][process] = [t.__dict__ for t in terms]
        for t in terms:
            lines.append(f"term {t.component} at mos_{process}: worst {t.worst * 100:+.2f} % at {t.where} "
                         f"on {t.current:.3g} A ({t.points} points); worst fit residual {t.fit * 100:.2f} %")

        # judge each term's allotment, the weak nodes by their effect on the leakage they feed
        figures = {t.component: (t.worst, t.where) for t in terms if t.component != "weak"}
        figures["weak-node"] = (node_worst[2], f"{node_worst[1]} ({node_worst[0] * 1e3:+.2f} mV)")
        f, l = judge_terms(figures, process, figures_listed, run)
        fails += f
        lines += l
        summary["terms"][process].append({"component": "weak-node", "worst": node_worst[2],
                                          "where": figures["weak-node"][1], "points": len(gated),
                                          "fit": None, "current": None})
        summary["speed"][process] = {"states": sum(len(m.networks) for m in models),
                                     "points": len(gated), "network_s": build_s, "solve_s": solve_s,
                                     "direct_s": direct_s, "direct_points": direct_points,
                                     "tables": tables.runs}
        lines.append(f"speed at mos_{process}: surrogate {build_s:.3f} s to build the networks and "
                     f"{solve_s:.3f} s to solve {direct_points} state points; direct ngspice "
                     f"{direct_s:.1f} s for the same points at its session's mean time per point")

    # add up the speed over every process corner
    speed = summary["speed"].values()
    total = {"states": sum(v["states"] for v in speed),
             "surrogate_s": sum(v["network_s"] + v["solve_s"] for v in speed),
             "direct_s": sum(v["direct_s"] for v in speed),
             "direct_points": sum(v["direct_points"] for v in speed)}
    summary["speed_total"] = total
    lines.append(f"speed over {len(processes)} process corner(s): surrogate {total['surrogate_s']:.3f} s, "
                 f"direct ngspice {total['direct_s']:.1f} s for {total['direct_points']} state points")
    return fails, lines, summary, every


def _node_error(res: Results, state: int, vdd: float, temp: float, sol, k: int) -> tuple[float, str, float]:
    """Weak-node voltage error against the settled transistor-level voltage, in V, with its net
    and the relative change it makes in the leakage the node feeds or draws, at the net where
    that change is largest."""
    worst = (0.0, "", 0.0)
    nodes = res.nodes(state, vdd, temp)
    for net, volts in sol.nodes.items():
        if net not in nodes:
            raise QAError(f"{res.path}: no voltage of {net} at state {state}, {vdd} V, {temp} degC")
        delta = float(volts[k]) - nodes[net]
        if abs(delta * float(sol.sensitivity[net][k])) > abs(worst[2]):
            worst = (delta, f"{net}, state {state}, {vdd:g} V, {temp:g} degC",
                     delta * float(sol.sensitivity[net][k]))
    return worst


def _cell_summary(items: list[GateItem], node_error: tuple, run: str) -> dict:
    gated = [i for i in items if i.gated]
    per_state = worst_per_state(items)
    worst = worst_gated(items)
    # take the worst extrapolated item at each end of the temperature range
    ends = {}
    for end, side in (("cold", lambda t: t < TEMP_RANGE[0]), ("hot", lambda t: t > TEMP_RANGE[1])):
        worst_end = max((i for i in items if not i.gated and side(i.temp)), key=lambda i: abs(i.signed),
                        default=None)
        ends[end] = None if worst_end is None else \
            {"when": worst_end.when, "signed": worst_end.signed, "vdd": worst_end.vdd, "temp": worst_end.temp}
    return {
        "reference_run": run, "gated": len(gated), "misses": sum(not i.ok for i in gated),
        "worst": {"when": worst.when, "signed": worst.signed, "vdd": worst.vdd, "temp": worst.temp},
        "states": [{"when": w.when, "label": w.label, "signed": w.signed, "vdd": w.vdd, "temp": w.temp}
                   for w in per_state.values()],
        "extrapolated": ends,
        "weak_node": {"volts": node_error[0], "where": node_error[1], "effect": node_error[2]},
    }


def run_qa(corners: list[str], cells: list[str], build: Path, run: str, pending: Path = PENDING,
           parts: tuple[str, ...] = ("library", "gate", "kit")) -> int:
    """Run the library check, the accuracy gate and the kit comparison, returning 0 only when
    nothing failed.

    Committed rows of signoff/pending decide which cells are left out, never the run, and a
    run never edits them. A listed cell must be absent from the merged library and an unlisted
    one present. Any error fails.
    """
    fails: list[str] = []
    lines: list[str] = []
    summary: dict = {}
    folder = build / "qa" / run
    folder.mkdir(parents=True, exist_ok=True)
    try:
        # read the kit's cells and the committed rows
        root = kit.kit_root()
        cells = kit.confirm_cells(cells, root)
        rows = read_rows(pending)
        listed = left_out(rows)
        misses: list[Miss] = []
        if "library" in parts:
            f, l, found, leakiest = check_libraries(corners, cells, build, run, listed, root)
            fails, lines, misses = fails + f, lines + l, misses + found
            summary["worst_leaking"] = leakiest
        if "kit" in parts:
            shipped = [k for k in corners if parse_corner(k).shipped]
            f, l, summary["kit"] = compare_kit(shipped, [load_cell(c) for c in cells],
                                               written_libraries(shipped, cells, build), root)
            fails, lines = fails + f, lines + l
        if "gate" in parts:
            f, l, gate_summary, items = check_gate(corners, cells, build, run, listed, listed_figures(rows), root)
            fails, lines = fails + f, lines + l
            summary.update(gate_summary)
            misses += [Miss("gate", i.cell, i.when, i.label, i.process, "", i.vdd, i.temp, i.p_sur, i.p_ref)
                       for i in items if i.gated and not i.ok]

            # histogram each cell's signed errors over every state and unseen point
            summary["histograms"] = {}
            for name in cells:
                by_process = {}
                for i in items:
                    if i.cell == name and i.gated:
                        by_process.setdefault(i.process, []).append(i.signed)
                histogram_png(folder / f"hist_{name}.png", f"{name}, qa run {run}", by_process)
                text = histogram_lines(by_process)
                summary["histograms"][name] = text
                lines += [f"error histogram {name}, every state at every unseen point, 1 % bins:"] + text

        # write the misses, a header alone when there are none
        if {"library", "gate"} <= set(parts):
            write_misses(folder / "misses.csv", misses)
            lines.append(f"misses: {len(misses)}, listed in {folder / 'misses.csv'}")

    # fail on any error, naming it
    except Exception as exc:
        fails.append(f"error: {type(exc).__name__}: {exc}")

    # print the lines and the verdict
    for line in lines:
        print(line)
    for f in fails:
        print("FAIL " + f)
    verdict = "culm qa: FAIL" if fails else "culm qa: PASS"
    print(verdict)

    # write build/qa/<run>/report.md and the summary the short report reads
    out = build / "qa" / run / "report.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"# culm qa, run {run}\n\nLibrary against direct runs at each corner, the "
                   f"surrogate against direct runs at unseen points, bound max(5 %, 5 pW), and the "
                   f"written values against the kit's shipped tables.\n\n"
                   + "".join(f"    {l}\n" for l in lines + ["FAIL " + f for f in fails] + [verdict]))
    (out.parent / "summary.json").write_text(json.dumps({"run": run, "verdict": verdict, **summary},
                                                        indent=1) + "\n")
    return 1 if fails else 0
