"""Reference run report."""
from __future__ import annotations

import json
from pathlib import Path

from .corners import parse_corner
from .header import leakage_unit_watts
from .liberty import read_cells, read_leakage, read_unit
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


def cell_section(res: Results, corners: list[str], libraries: dict[str, dict[str, float]] | None = None) -> list[str]:
    """Lines of one cell and process corner, with the written values where a library is given."""
    raw = res.raw
    n, sec = raw["points_run"], raw["session_s"]
    states = raw["states"]
    lines = [f"## {res.cell} at mos_{res.process} (run {res.run})", ""]

    # list state values at each written corner's own V and T
    for k in corners:
        c = parse_corner(k)
        if c.process != res.process:
            continue
        written = (libraries or {}).get(k)
        lines += [f"State values at {k} ({c.vdd:g} V, {c.temp:g} degC), pW:", "",
                  "| state (when) | internal | direct | " + ("written | error |" if written else ""),
                  "|---|---|---|" + ("---|---|" if written else "")]
        for s in states:
            direct = res.power(s["index"], c.vdd, c.temp) * 1e12
            row = f"| `{s['when']}` | {s['label']} | {direct:.4f} |"
            if written:
                row += f" {written[s['when']]:.4f} | {(written[s['when']] / direct - 1) * 100:+.2f} % |"
            lines.append(row)
        lines.append("")

    # give settle figures, points and times
    rel, ab, at = _settle(res)
    lines += [f"Settle check (|P(t_end) - P(t_end/2)| <= max(0.1 %, 0.01 pW), t_end = "
              f"{at['tstop'] * 1e3:g} ms): worst {rel * 100:.2e} % at state "
              f"`{states[[s['index'] for s in states].index(at['state'])]['when']}`, "
              f"{at['vdd']:g} V, {at['temp']:g} degC; worst absolute {ab * 1e12:.2e} pW; "
              f"points rerun for settling: {_reruns(raw)}.",
              f"Points run: {n} ({len(states)} states x {len(raw['grid'])} (V, T) points) in one "
              f"ngspice session.",
              f"Times: session {sec:.2f} s wall, {sec / n:.3f} s per point (includes ngspice start "
              f"and model load).", ""]
    return lines


def gate_section(summary: dict) -> list[str]:
    """Lines of the accuracy gate, each term's error and the speed of the method."""
    lines = []
    for name, cell in summary["cells"].items():
        w, x = cell["worst"], cell["extrapolated"]
        node = cell["weak_node"]
        lines += [f"## Accuracy gate: {name} (qa run {summary['run']}, reference run {cell['reference_run']})", "",
                  f"Surrogate against direct ngspice at every state and unseen point: {cell['gated']} items, "
                  f"{cell['misses']} miss(es) of max(5 %, 5 pW). Worst {w['signed']:+.2f} % at `{w['when']}`, "
                  f"{w['vdd']:g} V, {w['temp']:g} degC.", "",
                  "| state (when) | internal | worst error | at |", "|---|---|---|---|"]
        for s in cell["states"]:
            lines.append(f"| `{s['when']}` | {s['label']} | {s['signed']:+.2f} % | {s['vdd']:g} V, {s['temp']:g} degC |")
        lines += ["", f"Extrapolated points, reported and not gated: worst {x['signed']:+.2f} % at `{x['when']}`, "
                  f"{x['vdd']:g} V, {x['temp']:g} degC (extrapolated).",
                  f"Weak nodes against the settled transistor-level voltages: worst {node['volts'] * 1e3:+.2f} mV "
                  f"({node['where']}), which moves the leakage the node feeds by {node['effect'] * 100:.2f} %.", ""]
    for process, terms in summary["terms"].items():
        lines += [f"## Terms at mos_{process}", "",
                  "Each table against a fresh sweep at the unseen temperatures and supplies, half a step "
                  "off the fit's voltages. The error holds the fit and the interpolation in T together.", "",
                  "| term | worst error | at | points | worst fit residual |", "|---|---|---|---|---|"]
        for t in terms:
            lines.append(f"| {t['component']} | {t['worst'] * 100:+.2f} % | {t['where']} | {t['points']} | "
                         f"{t['fit'] * 100:.2f} % |")
        lines.append("")
    for process, speed in summary["speed"].items():
        sessions = "; ".join(f"run {r['run']}: {r['geometries']} geometries and {r['chains']} chains at "
                             f"{len(r['temps'])} temperatures in {r['session_s']:.2f} s" for r in speed["tables"])
        lines += [f"## Speed at mos_{process}", "",
                  f"Device sweeps: {sessions}.",
                  f"Surrogate over {speed['states']} states x {speed['points']} unseen points: "
                  f"{speed['network_s']:.3f} s to build the networks, {speed['solve_s']:.3f} s to solve.",
                  f"Direct ngspice for the same {speed['direct_points']} state points: {speed['direct_s']:.1f} s, "
                  "from the reference session's time per point (the session also ran the extrapolated and "
                  "corner points).", ""]
    return lines


def write_report(cells: list[str], corners: list[str], out_dir: Path, build: Path, qa_run: str | None = None) -> Path:
    """Write <out_dir>/<run>.md for the newest culm qa run, or the one named."""
    # read each cell's reference results
    sections = []
    processes = sorted({parse_corner(k).process for k in corners})
    for cell in cells:
        for p in processes:
            res = Results(build / "ref" / cell / f"{p}.json")
            written = {}
            for k in corners:
                lib = build / "lib" / f"culm_{k}.lib"
                if lib.is_file() and cell in read_cells(lib):
                    scale = leakage_unit_watts(read_unit(lib)) * 1e12
                    written[k] = {w: v * scale for w, v in read_leakage(lib, cell).items()}
            sections += cell_section(res, corners, written)

    # read the qa run's summary
    runs = sorted(d.name for d in (build / "qa").iterdir() if (d / "summary.json").is_file()) \
        if (build / "qa").is_dir() else []
    run = qa_run or (runs[-1] if runs else None)
    if run is None or not (build / "qa" / run / "summary.json").is_file():
        raise FileNotFoundError(f"no culm qa summary under {build / 'qa'}")
    summary = json.loads((build / "qa" / run / "summary.json").read_text())
    if summary.get("verdict") != "culm qa: PASS" or not summary.get("cells"):
        raise ValueError(f"qa run {run} did not pass whole ({summary.get('verdict')})")
    sections += gate_section(summary)

    # write the report, saying it is generated and by what
    out = Path(out_dir) / f"{run}.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    text = [f"# Culm run {run}", "",
            "Generated by `culm report` (culm/report.py) from build/ref/ and build/qa/. Reference values "
            "are direct ngspice 45 transients (decks/cell_states.sp), all sources' static power. "
            "Surrogate values come from the device tables of decks/device_sweeps.sp.", ""] + sections
    out.write_text("\n".join(text) + "\n")
    return out
