"""Pad sweeps, reference runs, libraries and QA."""
from __future__ import annotations

import json
import re
import tomllib
from pathlib import Path

import numpy as np

from .. import grids, kit
from ..pending import figure_key, listed_figures, read_rows
from .liberty import (PadLeakage, PadPgPin, PadPin, PadState, io_corner_header, parse_io_corner, read_io_leakage,
                      read_io_source_power, write_io_library)
from .model import PadModel, evaluate_pad, pad_model, state_label, state_sources
from .netlist import confirm_pads, device_key, io_file, load_pad, pad_netlist
from .reference import run_pad_reference, save_pad_results
from .tables import (NEGLIGIBLE, RANGES, VSTEP, PadTables, characterise_pads, families, family_sweeps, over_form,
                     power_form, run_pad_sweeps, stack_components, stack_families, table_key)

PAD_POINTS = grids.ROOT / "qa" / "pad_points.toml"
GATE_REL = 0.05        # of the direct value
GATE_ABS = 5e-12       # W
ALLOTMENT = 0.01       # of a term's own current at unseen points


class PadRunError(Exception):
    pass


def io_supplies(path: Path = PAD_POINTS) -> tuple[float, ...]:
    try:
        values = tuple(float(x) for x in tomllib.loads(path.read_text())["io_supplies"])
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as exc:
        raise PadRunError(f"{path}: garbled IO supplies ({exc!r})") from None
    if not values:
        raise PadRunError(f"{path}: no IO supply")
    return values


def unseen_points(path: Path = PAD_POINTS) -> list[tuple[float, float, float]]:
    """(core, IO, T) points of the gate: the core grid's supplies and temperatures by the IO supplies."""
    grid = grids.unseen_grid()
    return [(v, io, t) for t in grid.temperatures for v in grid.supplies for io in io_supplies(path)]


def corner_points(process: str, corners: list[str]) -> list[tuple[float, float, float]]:
    """The (core, IO, T) point of every written IO corner of a process."""
    out = []
    for name in corners:
        c = parse_io_corner(name)
        if c.process == process and (c.vdd, c.iovdd, c.temp) not in out:
            out.append((c.vdd, c.iovdd, c.temp))
    return out


def ref_path(build: Path, pad: str, process: str) -> Path:
    return build / "io" / "ref" / pad / f"{process}.json"


def tables_path(build: Path, process: str) -> Path:
    return build / "io" / "devices" / f"{process}.npz"


def library_path(build: Path, corner: str) -> Path:
    return build / "io" / "lib" / f"culm_io_{corner}.lib"


# ---------------------------------------------------------------------------------------------
# Commands

def pad_families(pads: list[str], root: Path) -> tuple[list, list, set]:
    """Every device and every stack of the pads' states, and the device families that a state
    overdrives."""
    names = confirm_pads(pads, root)
    devices = [d for name in names for d in pad_netlist(load_pad(name), root).devices]
    networks = [net for name in names for net in pad_model(name, root).networks.values()]
    stacks = [st for net in networks for st in net.stacks]
    overdriven = {e.key.rsplit("|", 1)[0] for net in networks for e in net.elements if e.component == "sub_over"}
    return devices, stacks, overdriven


def sweep(process: str, pads: list[str], build: Path, cache: Path) -> PadTables:
    """Sweep and fit every device family of the pads at one process corner."""
    root = kit.kit_root()
    devices, stacks, overdriven = pad_families(pads, root)
    tables = characterise_pads(process, devices, build / "runs" / f"pad-devices-{process}", root=root, cache=cache,
                               stacks=stacks, overdriven=overdriven)
    path = tables_path(build, process)
    tables.save(path)
    for key, fit in sorted(tables.entries.items()):
        text = "zero, no current above the floor" if fit.table is None else \
            f"worst fit residual {fit.residual.max() * 100:.3f} %"
        print(f"{key}: {text}")
    print(f"wrote {path}: {len(tables.entries)} tables, session {tables.runs[0]['run']} "
          f"{tables.runs[0]['session_s']:.2f} s")
    return tables


def reference(pad: str, process: str, corners: list[str], build: Path, cache: Path) -> dict:
    """Direct runs of every state of a pad at the unseen points and the process's written corners."""
    points = unseen_points()
    written = corner_points(process, corners)
    points += [p for p in written if p not in points]

    # Hold each state at the written corners and at the coldest unseen temperature, where the
    # leakage is least and settles slowest, and take the operating point alone elsewhere, since
    # the holds of every point cost as much again as their operating points.
    coldest = min(p[2] for p in unseen_points())
    holds = set(written) | {p for p in unseen_points() if p[2] == coldest}
    results = run_pad_reference(pad, process, points, build / "runs" / f"{pad}-{process}", cache=cache, holds=holds)
    path = ref_path(build, pad, process)
    save_pad_results(results, path)
    print(f"wrote {path}: {len(results['points'])} points, {len(results['misses'])} misses, run "
          f"{results['made_in']}, session {results['session_s']:.2f} s")
    for miss in results["misses"]:
        print(f"miss {miss['text']}")
    return results


def pad_leakage(model: PadModel, tables: PadTables, vdd: float, iovdd: float, temp: float, area: float,
                capacitances: dict) -> PadLeakage:
    """A pad's states at one point, as the IO writer takes them. A pin on the core supply draws
    its power from a core cell's vdd, so it is added to vdd; a pin on the IO supply is the pad's
    own source. capacitances maps each input and three-state pin to (pF, driver off, rise pF, fall pF)."""
    pad = model.pad
    solved = evaluate_pad(model, tables, [vdd], [iovdd], [temp])
    rails = [r for r, role in pad.rails.items() if role != "ground"]
    states = []
    for index, sol in solved.items():
        power = {r: float(sol.sources.get(r, np.zeros(1))[0]) for r in rails}
        source = 0.0
        for name in model.networks[index].state.driven:
            drawn = float(sol.sources.get(name, np.zeros(1))[0])
            swing = pad.pin(name).swing
            if pad.rails[swing] == "io":
                source += drawn
            else:
                power[swing] += drawn
        states.append(PadState(state_label(model, index), power, source))
    pins = []
    for p in pad.pins:
        cap, off, rise, fall = capacitances.get(p.name, (None, None, None, None))
        pins.append(PadPin(p.name, p.direction, p.function, pad.rails[p.swing] == "io", p.voltage, p.swing, p.ground,
                           p.three_state, cap, off if p.three_state else None, rise, fall))
    pg = tuple(PadPgPin(r, "primary_ground" if role == "ground" else "primary_power", r)
               for r, role in pad.rails.items())
    return PadLeakage(pad.name, area, tuple(pins), pg, tuple(states))


def split_direct(pad, sources: dict) -> tuple[dict, float]:
    """A direct run's power per rail as the writer splits it, pins on the core supply in vdd, and
    the power of the pad's own source."""
    power = {r: w for r, w in sources.items() if r in pad.rails}
    source = 0.0
    for name, w in sources.items():
        if name in pad.rails:
            continue
        swing = pad.pin(name).swing
        if pad.rails[swing] == "io":
            source += w
        else:
            power[swing] += w
    return power, source


def netlist_path(build: Path, pad: str) -> Path:
    return build / "io" / "netlist" / f"{pad}.sp"


def write_netlist(pad: str, build: Path, root: Path) -> Path:
    """The pad as one flat .subckt with its ties applied, the netlist that signoff simulates."""
    from .netlist import flatten, io_netlist_path
    from .reference import netlist_lines
    flat = pad_netlist(load_pad(pad), root)
    ports = flatten(pad, io_netlist_path(root)).ports
    lines, _ = netlist_lines(flat, sense=False)
    path = netlist_path(build, pad)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([f"* {pad}, flattened from the kit's sg13g2_io.spi with its ties; written by culm pad-write",
                               f".subckt {pad} {' '.join(ports)}", *lines, f".ends {pad}", ""]))
    return path


def corner_capacitances(build: Path, pad: str, corner: str) -> dict:
    """pin -> (pF, driver off, rise pF, fall pF) of each measured pin of a pad at one IO corner."""
    from .capacitance import driver_off, read_results, results_path
    process = parse_io_corner(corner).process
    pins = read_results(results_path(build, pad, process), pad, process)["corners"][corner]["pins"]
    return {pin: (record["capacitance_pf"], driver_off(record) if record.get("three_state") else None,
                  record["rise_capacitance_pf"], record["fall_capacitance_pf"])
            for pin, record in pins.items()}


def left_out(corner: str) -> set[str]:
    """The pads that signoff/pending lists as left out of a corner's IO library."""
    found = set()
    for row in read_rows():
        m = re.fullmatch(rf"culm_io:liberty:([A-Za-z0-9_]+)/{re.escape(corner)}/present", row.key)
        if m:
            found.add(m.group(1))
    return found


def write(corners: list[str], pads: list[str], build: Path, run: str) -> list[Path]:
    """One IO library per corner, every pad's values from the surrogate, less the pads that
    signoff/pending lists as left out of it."""
    root = kit.kit_root()
    names = confirm_pads(pads, root)
    models = {n: pad_model(n, root) for n in names}
    lef = io_file(root, "lef/sg13g2_io.lef")
    for n in names:
        print(f"wrote {write_netlist(n, build, root)}")
    out = []
    for name in corners:
        corner, header = io_corner_header(name, root)
        tables = PadTables.load(tables_path(build, corner.process))
        absent = left_out(name)
        for n in sorted(absent & set(names)):
            print(f"left {n} out of {name}: listed in signoff/pending")
        cells = [pad_leakage(models[n], tables, corner.vdd, corner.iovdd, corner.temp, kit.cell_area(n, lef),
                             corner_capacitances(build, n, name))
                 for n in names if n not in absent]
        sessions = ", ".join(r["run"] for r in tables.runs)
        comment = (f"leakage_power values: Culm surrogate at mos_{corner.process}, {corner.vdd:g} V core, "
                   f"{corner.iovdd:g} V IO, {corner.temp:g} degC, pad device tables of sweep run {sessions}; "
                   f"written in run {run}.")
        path = write_io_library(library_path(build, name), header, corner, cells, comment,
                                generator=f"culm pad-write --corners {name} --pads {' '.join(pads)}")
        print(f"wrote {path}: {', '.join(n for n in names if n not in absent)}")
        out.append(path)
    return out


# ---------------------------------------------------------------------------------------------
# QA

def gate_item(model_w: float, direct_w: float) -> tuple[bool, float]:
    """Whether a value meets max(5 %, 5 pW) of the direct one, and its signed error in W."""
    if not (np.isfinite(model_w) and np.isfinite(direct_w)):
        return False, float("nan")
    error = model_w - direct_w
    return abs(error) <= max(GATE_REL * abs(direct_w), GATE_ABS), error


def error_text(item: dict) -> str:
    """An item's error in pW, with its share of the direct value where that exceeds the 5 pW floor."""
    text = f"{item['error_w'] * 1e12:+.4g} pW"
    return text + (f" ({item['error_w'] / item['direct_w'] * 100:+.3f} %)" if abs(item["direct_w"]) > GATE_ABS else "")


def gate_pad(model: PadModel, tables: PadTables, results: dict) -> tuple[list[dict], int]:
    """Every source and the total of every state at every gated point of a reference run."""
    points = [p for p in results["points"]]
    if not points:
        raise PadRunError(f"{model.pad.name} at {results['process']}: no reference point to gate")
    vdd = np.array([p["vdd"] for p in points])
    iovdd = np.array([p["iovdd"] for p in points])
    temps = np.array([p["temp"] for p in points])
    solved = evaluate_pad(model, tables, vdd, iovdd, temps)
    items, misses = [], 0
    for k, p in enumerate(points):
        sol = solved[p["state"]]
        own = set(state_sources(model, p["state"]))
        if set(p["sources"]) != own or set(sol.sources) - own:
            raise PadRunError(f"{model.pad.name} state {state_label(model, p['state'])}: the reference run holds "
                              f"the power of {sorted(p['sources'])}, the state's sources are {sorted(own)}")
        for source in (*state_sources(model, p["state"]), "total"):
            if source == "total":
                direct, value = p["p_op"], float(sol.total[k])
            else:
                direct = p["sources"][source]
                value = float(sol.sources.get(source, np.zeros(len(points)))[k])
            ok, error = gate_item(value, direct)
            misses += not ok
            items.append({"state": state_label(model, p["state"]), "vdd": p["vdd"], "iovdd": p["iovdd"],
                          "temp": p["temp"], "source": source, "direct_w": direct, "model_w": value,
                          "error_w": error, "pass": ok})
    return items, misses


def worst_item(items: list[dict]) -> dict:
    """The item whose error is largest against its allowance; on a tie the first."""
    if not items:
        raise PadRunError("no gate item to pick a worst from")
    worst, share = items[0], -1.0
    for item in items:
        allowed = max(GATE_REL * abs(item["direct_w"]), GATE_ABS)
        s = abs(item["error_w"]) / allowed if np.isfinite(item["error_w"]) else float("inf")
        if s > share:
            worst, share = item, s
    return worst


def check_pad_terms(process: str, pads: list[str], tables: PadTables, build: Path, cache: Path) -> list[dict]:
    """Each component's table against its own sweep at the unseen temperatures, half a step
    off the fit's voltages, where the current stands above NEGLIGIBLE."""
    root = kit.kit_root()
    devices, stacks, overdriven = pad_families(pads, root)
    temps = list(grids.unseen_grid().temperatures)
    data = run_pad_sweeps(process, devices, temps, build / "runs" / f"pad-terms-{process}", root,
                          offset=VSTEP / 2, cache=cache, stacks=stacks, overdriven=overdriven)
    rows: dict[str, dict] = {}

    # list each table with its sweep column, its row name and its fit ranges
    checked = []
    for k, d in enumerate(families(devices)):
        checked += [(table_key(device_key(d), component, family_sweep.span), f"x{k}_{component}", component,
                     device_key(d), family_sweep.part, family_sweep.first, family_sweep.second)
                    for family_sweep in family_sweeps(d, overdriven) for component in family_sweep.components]
    for k, st in enumerate(stack_families(stacks)):
        checked += [(table_key(st.key, component, "core"), f"s{k}_{component}",
                     "stack" if component == "stack" else "stack_gate", st.key, "stack", RANGES["core"], None)
                    for component in stack_components(st)]

    for key, column, component, family, part, first, second in checked:
        fit = tables.get(key)
        row = rows.setdefault(component, {"component": component, "worst": 0.0, "where": "", "points": 0})
        for i, t in enumerate(temps):
            sweep = data["sweeps"][i][part]
            raw = np.abs(sweep[column])
            axis = sweep["osweep"] if second else sweep["vsweep"]
            inside = (axis >= first[0]) & (axis <= first[1])
            if second:
                inside &= (sweep["ssweep"] >= second[0]) & (sweep["ssweep"] <= second[1])
            above = inside & (raw > NEGLIGIBLE)
            if fit.table is None:
                if np.any(above):
                    row["worst"] = float("inf")
                    row["where"] = f"{family} {component} at {t:g} degC: zero in the table, swept above {NEGLIGIBLE:g} A"
                continue
            if not np.any(above):
                continue
            params, _ = fit.table.at([t], 1.0)
            if second:
                model = np.exp(over_form(params[0], sweep["osweep"][above], sweep["ssweep"][above]))
            else:
                model = np.exp(power_form(params[0], axis[above]))
            rel = model / raw[above] - 1
            j = int(np.argmax(np.abs(rel)))
            row["points"] += len(rel)
            if abs(rel[j]) > abs(row["worst"]):
                at = f"{axis[above][j]:.3f} V" + (f", {sweep['ssweep'][above][j]:.3f} V" if second else "")
                row["worst"] = float(rel[j])
                row["where"] = f"{family} {component}, {t:g} degC, {at}, {raw[above][j]:.3g} A"
    return sorted(rows.values(), key=lambda r: r["component"])


def library_against_direct(corners: list[str], pads: list[str], build: Path) -> tuple[list[dict], int]:
    """Each written value against the direct run at its corner's own point, per rail."""
    items, misses = [], 0
    for name in corners:
        corner = parse_io_corner(name)
        lib = library_path(build, name)
        absent = left_out(name)
        for pad in [p for p in pads if p not in absent]:
            results = json.loads(ref_path(build, pad, corner.process).read_text())
            written = read_io_leakage(lib, pad)
            source = read_io_source_power(lib, pad)
            whens = {s["index"]: s["when"] for s in results["states"]}
            at = [p for p in results["points"] if (p["vdd"], p["iovdd"], p["temp"]) == (corner.vdd, corner.iovdd, corner.temp)]
            if len(at) != len(whens):
                raise PadRunError(f"{pad}/{name}: {len(at)} direct points at the corner, expected {len(whens)}")
            description = load_pad(pad)
            for p in at:
                when = whens[p["state"]]
                power, drawn = split_direct(description, p["sources"])
                checks = [(rail, written.get((when, rail)), w) for rail, w in power.items()]
                checks += [("source", source.get(when), drawn)]
                for rail, value, direct in checks:
                    if value is None:
                        raise PadRunError(f"{lib}: {pad} has no value for {when} on {rail}")
                    ok, error = gate_item(value, direct)
                    misses += not ok
                    items.append({"corner": name, "pad": pad, "state": when, "source": rail, "written_w": value,
                                  "direct_w": direct, "error_w": error, "pass": ok})
    return items, misses


def pad_qa(corners: list[str], pads: list[str], build: Path, run: str, cache: Path) -> int:
    """The pads' QA: the gate per source at unseen points, the libraries against direct runs,
    each term against its own sweep, and the kit comparison. Returns the count of failures."""
    from .kit import compare_io_kit
    root = kit.kit_root()
    pads = confirm_pads(pads, root)
    out = build / "io" / "qa" / run
    out.mkdir(parents=True, exist_ok=True)
    lines = [f"# Pad QA, run {run}", ""]
    failures = 0
    processes = sorted({parse_io_corner(c).process for c in corners})

    # gate every source of every state at the unseen points
    lines += ["## Unseen points", "", "| pad | process | items | misses | worst source | worst error | at |",
              "|---|---|---|---|---|---|---|"]
    for pad in pads:
        model = pad_model(pad, root)
        for process in processes:
            results = json.loads(ref_path(build, pad, process).read_text())
            for miss in results["misses"]:
                print(f"MISS {miss['text']}")
                failures += 1
            tables = PadTables.load(tables_path(build, process))
            gated = [p for p in results["points"] if (p["vdd"], p["iovdd"], p["temp"]) in set(unseen_points())]
            if len(gated) != len(unseen_points()) * len(model.networks):
                raise PadRunError(f"{pad} at mos_{process}: {len(gated)} gated points in the reference run, "
                                  f"expected {len(unseen_points()) * len(model.networks)}")
            items, misses = gate_pad(model, tables, dict(results, points=gated))
            worst = worst_item(items)
            for item in items:
                if not item["pass"]:
                    print(f"MISS {pad}/mos_{process}/{item['state']} {item['source']} at {item['vdd']} V, "
                          f"{item['iovdd']} V, {item['temp']} degC: {item['model_w']:.4g} W against "
                          f"{item['direct_w']:.4g} W direct")
            failures += misses
            lines.append(f"| {pad} | mos_{process} | {len(items)} | {misses} | {worst['state']} {worst['source']} | "
                         f"{error_text(worst)} | {worst['vdd']} V, {worst['iovdd']} V, {worst['temp']} degC |")
            print(f"{pad} at mos_{process}: {len(items)} gate items, {misses} misses, worst {worst['state']} "
                  f"{worst['source']} {worst['error_w']:+.4g} W of {worst['direct_w']:.4g} W")

    # compare the written libraries with the direct runs at their corners
    items, misses = library_against_direct(corners, pads, build)
    failures += misses
    lines += ["", "## Libraries against direct runs", "", "| corner | pad | state | source | written (pW) | direct (pW) | error |",
              "|---|---|---|---|---|---|---|"]
    for item in items:
        lines.append(f"| {item['corner']} | {item['pad']} | {item['state']} | {item['source']} | "
                     f"{item['written_w'] * 1e12:.4f} | {item['direct_w'] * 1e12:.4f} | {error_text(item)} |")
        if not item["pass"]:
            print(f"MISS library {item['corner']}/{item['pad']}/{item['state']} {item['source']}")
    print(f"libraries against direct runs: {len(items)} items, {misses} misses")

    # check each term against its own sweep at unseen points; a miss must stand on the list
    listed = listed_figures(read_rows())
    lines += ["", "## Terms at unseen points", "", "| process | component | worst | points | at |", "|---|---|---|---|---|"]
    for process in processes:
        tables = PadTables.load(tables_path(build, process))
        for row in check_pad_terms(process, pads, tables, build, cache):
            mark = "" if abs(row["worst"]) <= ALLOTMENT else " (misses the 1 % allotment)"
            key = figure_key(row["component"].replace("_", "-"), process)
            if mark and key not in listed:
                print(f"MISS term {row['component']} at mos_{process}: {row['worst'] * 100:+.3f} % at {row['where']}, "
                      f"not listed as {key} in signoff/pending")
                failures += 1
            if not row["points"] and not row["where"]:
                row["where"] = f"zero in the tables; no swept current above {NEGLIGIBLE:g} A"
            lines.append(f"| mos_{process} | {row['component']} | {row['worst'] * 100:+.3f} %{mark} | {row['points']} | {row['where']} |")
            print(f"term {row['component']} at mos_{process}: worst {row['worst'] * 100:+.3f} % over {row['points']} points"
                  + mark)

    # compare with the kit's IO tables
    # compare only the pads each library holds; a pad left out stands in signoff/pending
    kit_corners = [c for c in corners if parse_io_corner(c).shipped]
    kit_lines = []
    fails = []
    for c in kit_corners:
        absent = left_out(c)
        held = [p for p in pads if p not in absent]
        kit_lines += [f"{p} left out of {c}: listed in signoff/pending" for p in pads if p not in held]
        more, lines_of, _ = compare_io_kit([c], held, {(p, c): library_path(build, c) for p in held}, root)
        fails += more
        kit_lines += lines_of
    for line in kit_lines:
        print(line)
    failures += len(fails)
    lines += ["", "## Kit comparison", "", "```"] + kit_lines + ["```"]
    (out / "report.md").write_text("\n".join(lines) + "\n")
    print(f"wrote {out / 'report.md'}; pad QA: {failures} failure(s): " + ("FAIL" if failures else "PASS"))
    return failures
