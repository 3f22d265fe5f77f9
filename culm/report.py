"""Reference run report."""
from __future__ import annotations

import json
from pathlib import Path

from .corners import parse_corner
from .header import leakage_unit_watts
from .liberty import read_cells, read_leakage, read_unit
from .qa.kit import MEDIAN_LIMIT, MIN_PAIRS
from .reference import Results


def _settle(res: Results) -> tuple[float, float, dict]:
    """Worst |P(t_end) - P(t_end/2)| over the points, relative and absolute, and the worst
    relative point."""
    worst_rel, worst_abs, at = 0.0, 0.0, None
    for p in res.raw["points"]:
        d = abs(p["p"] - p["p_half"])
        rel = d / abs(p["p"])
        if rel > worst_rel:
            worst_rel, at = rel, p
        worst_abs = max(worst_abs, d)
    return worst_rel, worst_abs, at


def _reruns(raw: dict) -> int:
    """Points whose transient was lengthened by the settle check (t_end above the run's first)."""
    base = min(p["tstop"] for p in raw["points"])
    return sum(1 for p in raw["points"] if p["tstop"] > base)


def session_rows(results: list[Results]) -> list[str]:
    """One table row per reference session: points, time and the settle check."""
    lines = ["| cell | process | run | points | session | per point | worst settle | points rerun |",
             "|---|---|---|---|---|---|---|---|"]
    for res in results:
        raw = res.raw
        rel, ab, at = _settle(res)
        lines.append(f"| {res.cell} | mos_{res.process} | {res.run} | {raw['points_run']} "
                     f"({len(raw['states'])} states x {len(raw['grid'])} (V, T)) | {raw['session_s']:.1f} s | "
                     f"{raw['session_s'] / raw['points_run']:.3f} s | {rel * 100:.2e} %, {ab * 1e12:.2e} pW | "
                     f"{_reruns(raw)} |")
    return lines


def corner_table(res_by_process: dict[str, Results], corners: list[str],
                 written: dict[str, dict[str, float]]) -> list[str]:
    """One cell's written values at every corner, with the error against the direct run."""
    first = next(iter(res_by_process.values()))
    lines = ["| state (when) | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for s in first.states:
        row = f"| `{s['when']}` |"
        for k in corners:
            c = parse_corner(k)
            direct = res_by_process[c.process].power(s["index"], c.vdd, c.temp) * 1e12
            value = written.get(k, {}).get(s["when"])
            row += (f" {value:.2f} ({(value / direct - 1) * 100:+.2f} %) |" if value is not None
                    else f" left out, direct {direct:.2f} |")
        lines.append(row)
    return lines


def gate_section(summary: dict) -> list[str]:
    """Lines of the accuracy gate, histograms, worst states, each term's error and the speed."""
    run = summary["run"]
    if "extrapolated_points" not in summary:
        raise ValueError(f"qa run {run}: its summary names no extrapolated points; run make qa again")
    lines = [f"## Accuracy gate (qa run {run})", "",
             "The surrogate against direct ngspice at every state and every unseen point, bound "
             "max(5 %, 5 pW). The extrapolated points, one at each end of the temperature range "
             f"({', '.join(f'{v:g} V, {t:g} degC' for v, t in summary['extrapolated_points'])}), are "
             "reported and gate nothing.", "",
             "| cell | process | reference run | items | misses | worst error | at | extrapolated cold | "
             "extrapolated hot | weak node |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, cell in summary["cells"].items():
        w, node = cell["worst"], cell["weak_node"]
        ends = [cell["extrapolated"][end] for end in ("cold", "hot")]
        shown = [f"{x['signed']:+.2f} % at {x['vdd']:g} V, {x['temp']:g} degC" if x else "none" for x in ends]
        name_cell, process = name.split("/")
        lines.append(f"| {name_cell} | mos_{process} | {cell['reference_run']} | {cell['gated']} | "
                     f"{cell['misses']} | {w['signed']:+.2f} % | `{w['when']}`, {w['vdd']:g} V, "
                     f"{w['temp']:g} degC | {shown[0]} | {shown[1]} | "
                     f"{node['volts'] * 1e3:+.2f} mV, {node['effect'] * 100:+.2f} % |")
    lines += ["", "The weak-node column gives the surrogate's weak-node voltage against the settled "
              "transistor-level voltage, and the change it makes in the leakage the node feeds.", ""]

    # give each cell's histogram
    for name, text in summary.get("histograms", {}).items():
        lines += [f"### Error histogram of {name}", "",
                  "Signed error of the surrogate over every state and unseen point, 1 % bins, "
                  f"qa run {run}. The PNG is build/qa/{run}/hist_{name}.png.", ""]
        lines += ["    " + t for t in text] + [""]

    # give the worst-leaking state of each cell and corner
    lines += [f"## Worst-leaking state (qa run {run})", "",
              "| cell | corner | state (when) | internal | written | direct | reference run |",
              "|---|---|---|---|---|---|---|"]
    for key, w in summary.get("worst_leaking", {}).items():
        cell, corner = key.split("/")
        lines.append(f"| {cell} | {corner} | `{w['when']}` | {w['label']} | {w['written'] * 1e12:.2f} pW | "
                     f"{w['direct'] * 1e12:.2f} pW | {w['reference_run']} |")
    lines.append("")

    # give each term against its own sweep
    lines += [f"## Terms against their own sweeps (qa run {run})", "",
              "Each table against its own sweep at the unseen temperatures and supplies, half a step off "
              "the fit's voltages. The error holds the fit and the interpolation in T together. The "
              "allotment is 1 % per term. The weak links are judged by the weak-node figure, their effect "
              "on the leakage the node feeds, and their follower current is given beside it.", "",
              "| process | term | worst error | at | current there | points | worst fit residual |",
              "|---|---|---|---|---|---|---|"]
    for process, terms in summary["terms"].items():
        for t in terms:
            current = "" if t["current"] is None else f"{t['current']:.3g} A"
            fit = "" if t["fit"] is None else f"{t['fit'] * 100:.2f} %"
            lines.append(f"| mos_{process} | {t['component']} | {t['worst'] * 100:+.2f} % | {t['where']} | "
                         f"{current} | {t['points']} | {fit} |")
    lines.append("")

    # give the speed of the method
    speed = summary["speed"]
    lines += [f"## Speed (qa run {run})", "",
              "| process | states | unseen points | surrogate | direct ngspice |", "|---|---|---|---|---|"]
    for process, v in speed.items():
        lines.append(f"| mos_{process} | {v['states']} | {v['points']} | {v['network_s'] + v['solve_s']:.3f} s | "
                     f"{v['direct_s']:.1f} s |")
    total = summary["speed_total"]
    lines += [f"| all | {total['states']} | | {total['surrogate_s']:.3f} s | {total['direct_s']:.1f} s |", "",
              "The surrogate's time builds every state's network and solves every state at every unseen "
              "point in one process. The direct time is the reference session's mean time per point times "
              "the same count of points.", ""]
    sessions = [f"mos_{p}: run {r['run']}, {r['geometries']} geometries and {r['chains']} chains at "
                f"{len(r['temps'])} temperatures in {r['session_s']:.2f} s"
                for p, v in speed.items() for r in v["tables"]]
    lines += ["Device sweep sessions: " + "; ".join(sessions) + ".", ""]
    return lines


def kit_section(summary: dict) -> list[str]:
    """A table per kit corner of the written values against the shipped ones."""
    run = summary["run"]
    kit = summary.get("kit")
    if not kit or "all" not in kit:
        raise ValueError(f"qa run {run}: its summary holds no kit comparison; run make qa again")
    lines = [f"## Against the kit's shipped tables (qa run {run})", "",
             "Each shipped leakage_power when is evaluated on the project's states, every output by its "
             "function. A when true on exactly one state pairs the shipped value with the written one. "
             f"The median |error| of each cell and corner must be at most {MEDIAN_LIMIT * 100:g} % over "
             f"at least {MIN_PAIRS} pairs. A when true on no state or on several, or one that cannot be "
             "evaluated on the cell's pins, makes no pair and is listed as a finding. "
             f"Over all {kit['all']['pairs']} pairs the median |error| is {kit['all']['median'] * 100:.2f} %.", ""]
    for corner, cells in kit.items():
        if corner == "all":
            continue
        lines += [f"### {corner}", "", "| cell | pairs | median | worst pair | findings |", "|---|---|---|---|---|"]
        for cell, s in cells.items():
            median = "" if s["median"] is None else f"{s['median'] * 100:.2f} %"
            worst = "" if s["worst"] is None else f"{s['worst']['rel'] * 100:+.2f} % at `{s['worst']['when']}`"
            found = "; ".join(f"`{f['when']}` {f['text']}" if f["when"] is not None else f["text"]
                              for f in s["findings"]) or "none"
            lines.append(f"| {cell} | {s['pairs']} | {median} | {worst} | {found} |")
        lines.append("")
    return lines


def write_report(cells: list[str], corners: list[str], out_dir: Path, build: Path, qa_run: str | None = None) -> Path:
    """Write <out_dir>/<run>.md for the newest culm qa run, or the one named."""
    # read each cell's reference results and written values
    sections = []
    processes = sorted({parse_corner(k).process for k in corners})
    sessions = []
    for cell in cells:
        res_by_process = {p: Results(build / "ref" / cell / f"{p}.json", cell, p) for p in processes}
        sessions += res_by_process.values()
        written = {}
        for k in corners:
            lib = build / "lib" / f"culm_{k}.lib"
            if lib.is_file() and cell in read_cells(lib):
                scale = leakage_unit_watts(read_unit(lib)) * 1e12
                written[k] = {w: v * scale for w, v in read_leakage(lib, cell).items()}
        sections += [f"## {cell} at the written corners", "",
                     "Written leakage_power values in pW, with the error against the direct run at the "
                     "corner's own V and T.", ""] + corner_table(res_by_process, corners, written) + [""]
    sections += ["## Reference sessions", ""] + session_rows(sessions) + [""]

    # read the qa run's summary
    runs = sorted(d.name for d in (build / "qa").iterdir() if (d / "summary.json").is_file()) \
        if (build / "qa").is_dir() else []
    run = qa_run or (runs[-1] if runs else None)
    if run is None or not (build / "qa" / run / "summary.json").is_file():
        raise FileNotFoundError(f"no culm qa summary under {build / 'qa'}")
    summary = json.loads((build / "qa" / run / "summary.json").read_text())
    if summary.get("verdict") != "culm qa: PASS" or not summary.get("cells"):
        raise ValueError(f"qa run {run} did not pass whole ({summary.get('verdict')})")
    sections = gate_section(summary) + kit_section(summary) + sections

    # write the report, saying it is generated and by what
    out = Path(out_dir) / f"{run}.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    text = [f"# Culm run {run}", "",
            "Generated by `culm report` (culm/report.py) from build/ref/ and build/qa/. Reference values "
            "are direct ngspice 45 transients (decks/cell_states.sp), all sources' static power. "
            "Surrogate values come from the device tables of decks/device_sweeps.sp.", ""] + sections
    out.write_text("\n".join(text) + "\n")
    return out
