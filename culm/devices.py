"""Device sweeps and their fitted tables."""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

import lmfit
import numpy as np

from . import kit
from .corners import PROCESS_CORNERS
from .grids import FIT_TEMPS
from .ngspice import Progress, fill_template, run_deck
from .reference import GMIN, compose_values
from .switchlevel import device_type
from .table import NotCharacterised, ParameterTable, TableError

DECKS = Path(__file__).resolve().parent.parent / "decks"

VMAX = 1.8          # V, end of every drain and gate sweep
VSTEP = 0.05        # V
FIT_RANGE = (0.85, 1.7)     # V, where A, B and C are fitted
XMAX = 0.6          # V, end of the follower's overdrive sweep
XSTEP = 0.01        # V
WEAK_X = (0.08, 0.32)       # V, overdrive range of the follower fit
WEAK_SUPPLY = (1.0, 1.8)    # V, supply range of the follower fit
BOLTZMANN = 8.617333262e-5  # eV/K
KELVIN = 273.15

# components measured in each sweep, and the PSP103 quantity of each
OFF_COMPONENTS = {"sub": "ids", "overlap": "igd", "gidl": "igidl", "junction": "ijd"}
GATE_COMPONENTS = {"gate": "ige"}
POWER_COMPONENTS = ("sub", "overlap", "gidl", "junction", "gate", "chain")
MAX_GEOMETRIES = 64   # per session


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class Geometry:
    kind: str     # n or p
    model: str
    w: float      # m
    l: float      # m
    ng: int
    ad: float
    as_: float
    pd: float
    ps: float

    @property
    def family(self) -> str:
        return f"{self.kind}|{self.l:.4g}|{self.ng}"

    def params(self) -> str:
        return (f"w={self.w!r} l={self.l!r} ng={self.ng} ad={self.ad!r} as={self.as_!r} "
                f"pd={self.pd!r} ps={self.ps!r} m=1")


def geometry_of(device: kit.Device) -> Geometry:
    if device.m != 1:
        raise DeviceError(f"device {device.name}: m = {device.m} is not characterised (m = 1 only)")
    return Geometry(device_type(device), device.model, device.w, device.l, device.ng,
                    device.ad, device.as_, device.pd, device.ps)


def table_key(family: str, component: str) -> str:
    return f"{family}|{component}"


# Hold a chain as links from its far end, each link the devices in parallel between two nodes.
Link = tuple[Geometry, ...]


def chain_key(chain_kind: str, links: tuple[Link, ...]) -> str:
    return "chain|" + chain_kind + "|" + "/".join(
        "+".join(f"{g.w:.4g}:{g.l:.4g}:{g.ng}" for g in link) for link in links)


def chain_label(chain_kind: str, links: tuple[Link, ...]) -> str:
    """`NMOS chain of 2`, or with parallel links `NMOS chain of 3 devices in 2 links`."""
    devices = sum(len(link) for link in links)
    name = f"{'NMOS' if chain_kind == 'n' else 'PMOS'} chain of {devices}"
    return name if devices == len(links) else f"{name} devices in {len(links)} links"


def check_families(geometries: list[Geometry]) -> None:
    """Within a family, diffusion sizes must follow W, so that one table on ln W holds it."""
    seen: dict[tuple, Geometry] = {}
    for g in geometries:
        other = seen.setdefault((g.family, g.w), g)
        if other != g:
            raise DeviceError(f"two geometries of {g.family} at W = {g.w:.4g} m differ in diffusion: "
                              f"{other} and {g}")


# ---------------------------------------------------------------------------------------------
# Sweep deck

def _instance(name: str, nodes: str, g: Geometry) -> str:
    return f"{name} {nodes} {g.model} {g.params()}"


def sweep_values(start: float, stop: float, step: float) -> np.ndarray:
    return start + step * np.arange(int(math.floor((stop - start) / step + 1e-9)) + 1)


def render_sweeps(process: str, geometries: list[Geometry], chains: list[tuple[Link, ...]],
                  temps: list[float], offset: float = 0.0,
                  template: Path = DECKS / "device_sweeps.sp") -> tuple[str, set[str]]:
    """The sweep deck of one session and the result names it must print.

    A check session passes an offset of half a step, so that its voltages lie between the fit's.
    """
    if process not in PROCESS_CORNERS:
        raise DeviceError(f"process corner {process!r} is not one of {', '.join(PROCESS_CORNERS)}")
    if not geometries and not chains:
        raise DeviceError("no geometry and no chain to sweep")
    if len(geometries) + len(chains) > MAX_GEOMETRIES:
        raise DeviceError(f"{len(geometries)} geometries and {len(chains)} chains exceed the limit "
                          f"of {MAX_GEOMETRIES} per session")
    lines, saves = [], ["v(d)", "v(g)", "v(x)", "v(vdd)"]
    off, gate, weak = ["let vsweep = v(d)"], ["let vsweep = v(g)"], ["let xsweep = v(x)", "let supply = v(vdd)"]
    off_names, gate_names, weak_names = ["vsweep"], ["vsweep"], ["xsweep", "supply"]

    # place each geometry in the three sweeps
    for k, g in enumerate(geometries):
        inner = "nsg13_lv_nmos" if g.kind == "n" else "nsg13_lv_pmos"
        if g.kind == "n":
            lines += [_instance(f"XO{k}", "d 0 0 0", g), _instance(f"XG{k}", "0 g 0 0", g),
                      _instance(f"XW{k}", "vdd vdd xs 0", g)]
        else:
            lines += [_instance(f"XO{k}", "dneg 0 0 0", g), _instance(f"XG{k}", "0 gneg 0 0", g),
                      _instance(f"XW{k}", "0 0 x vdd", g)]
        for component, quantity in OFF_COMPONENTS.items():
            saves.append(f"@n.xo{k}.{inner}[{quantity}]")
            off.append(f"  let o{k}_{component} = @n.xo{k}.{inner}[{quantity}]")
            off_names.append(f"o{k}_{component}")
        for component, quantity in GATE_COMPONENTS.items():
            saves.append(f"@n.xg{k}.{inner}[{quantity}]")
            gate.append(f"  let g{k}_{component} = @n.xg{k}.{inner}[{quantity}]")
            gate_names.append(f"g{k}_{component}")
        saves.append(f"@n.xw{k}.{inner}[ids]")
        weak.append(f"  let w{k}_weak = @n.xw{k}.{inner}[ids]")
        weak_names.append(f"w{k}_weak")

    # Place each chain, its far end at the swept node and its rail end on the rail. Take the
    # chain's current as the sum over the devices of its far link.
    for j, chain in enumerate(chains):
        if not chain or any(not link for link in chain):
            raise DeviceError(f"chain {j} has an empty link")
        kind = chain[0][0].kind
        if any(g.kind != kind for link in chain for g in link):
            raise DeviceError(f"chain {j} mixes device types")
        inner = "nsg13_lv_nmos" if kind == "n" else "nsg13_lv_pmos"
        top = "d" if kind == "n" else "dneg"
        nodes = [top] + [f"c{j}_{i}" for i in range(1, len(chain))] + ["0"]
        for i, link in enumerate(chain):
            for k, g in enumerate(link):
                lines.append(_instance(f"XC{j}_{i}_{k}", f"{nodes[i]} 0 {nodes[i + 1]} 0", g))
        far = [f"@n.xc{j}_0_{k}.{inner}[ids]" for k in range(len(chain[0]))]
        saves += far
        off.append(f"  let c{j}_chain = {' + '.join(far)}")
        off_names.append(f"c{j}_chain")

    fields = {
        "PROCESS": process, "DEVICES": "\n".join(lines), "GMIN": repr(GMIN),
        "VECTORS": f"compose temps values {compose_values(list(temps) * (2 if len(temps) == 1 else 1))}",
        "SAVES": " ".join(saves), "TEMP_INDEXES": " ".join(str(i) for i in range(len(temps))),
        "VSTART": repr(offset), "VMAX": repr(VMAX), "VSTEP": repr(VSTEP),
        "XSTART": repr(offset * XSTEP / VSTEP), "XMAX": repr(XMAX), "XSTEP": repr(XSTEP),
        "DDMIN": repr(WEAK_SUPPLY[0] + offset),
        "OFF_LETS": "\n".join(off), "OFF_NAMES": " ".join(off_names),
        "GATE_LETS": "\n".join(gate), "GATE_NAMES": " ".join(gate_names),
        "WEAK_LETS": "\n".join(weak), "WEAK_NAMES": " ".join(weak_names),
    }
    text = fill_template(template, fields, DeviceError)
    return text, {f"sweeps_t{i}" for i in range(len(temps))}


def read_columns(path: Path, names: list[str], rows: int) -> dict[str, np.ndarray]:
    """One wrdata file: a header of names, then rows of numbers, all finite."""
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise DeviceError(f"sweep data missing: {path} ({exc})") from None
    if not lines:
        raise DeviceError(f"{path}: empty")
    header = lines[0].split()
    if header[1:] != [n.lower() for n in names]:
        raise DeviceError(f"{path}: columns {header[1:]}, expected {names}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as exc:
        raise DeviceError(f"{path}: a row does not parse ({exc})") from None
    if data.shape != (rows, len(header)) or not np.all(np.isfinite(data)):
        raise DeviceError(f"{path}: {data.shape} values, expected {rows} rows of {len(header)}, all finite")
    return {n: data[:, k + 1] for k, n in enumerate(names)}


def run_sweeps(process: str, geometries: list[Geometry], chains: list[tuple[Link, ...]],
               temps: list[float], run_dir: Path, root: Path | None = None, offset: float = 0.0,
               cache: Path | None = None, peak: bool = False) -> dict:
    """Every sweep of every geometry and chain at every temperature, in one ngspice session."""
    text, expected = render_sweeps(process, geometries, chains, temps, offset)
    for stale in run_dir.glob("*.dat") if run_dir.is_dir() else []:
        stale.unlink()
    print(f"device sweeps at mos_{process}: {len(geometries)} geometries, {len(chains)} chains, "
          f"{len(temps)} temperatures in one ngspice session", flush=True)
    # count one point per bias point of the three sweeps, all devices at once
    n_v = len(sweep_values(offset, VMAX, VSTEP))
    n_x = len(sweep_values(offset * XSTEP / VSTEP, XMAX, XSTEP))
    n_d = len(sweep_values(WEAK_SUPPLY[0] + offset, VMAX, VSTEP))
    per_temp = 2 * n_v + n_x * n_d
    progress = Progress(f"device sweeps at mos_{process}", "sweeps_t", per_temp * len(temps), per_temp)
    values = run_deck(text, run_dir, ("sweeps_",), expected, root, progress, cache, keep=("*.dat",), peak=peak)
    for i, t in enumerate(temps):
        if abs(values[f"sweeps_t{i}"] - t) > 1e-9:
            raise DeviceError(f"{run_dir}: sweep {i} ran at {values[f'sweeps_t{i}']} degC, not {t}")

    # read the data of every temperature
    off_names = ["vsweep"] + [f"o{k}_{c}" for k in range(len(geometries)) for c in OFF_COMPONENTS] \
        + [f"c{j}_chain" for j in range(len(chains))]
    gate_names = ["vsweep"] + [f"g{k}_{c}" for k in range(len(geometries)) for c in GATE_COMPONENTS]
    weak_names = ["xsweep", "supply"] + [f"w{k}_weak" for k in range(len(geometries))]
    sweeps = []
    for i in range(len(temps)):
        sweeps.append({"off": read_columns(run_dir / f"off_{i}.dat", off_names, n_v),
                       "gate": read_columns(run_dir / f"gate_{i}.dat", gate_names, n_v),
                       "weak": read_columns(run_dir / f"weak_{i}.dat", weak_names, n_x * n_d)})
    return {"temps": list(temps), "sweeps": sweeps, "session_s": values.seconds, "run": values.run,
            "peak_bytes": values.peak,
            "run_dir": str(run_dir),
            "offset": offset}


# ---------------------------------------------------------------------------------------------
# Fits

def physical(component: str, raw: np.ndarray) -> np.ndarray:
    """Leakage current in the sense it flows in the circuit, from PSP103's NMOS-like frame.
    The frame holds both types alike, so the sign depends on the component only."""
    sign = {"sub": 1, "overlap": -1, "gidl": 1, "junction": -1, "gate": 1, "chain": 1, "weak": 1}[component]
    return sign * raw


def power_law(params, v):
    return params["log_a"] + params["b"] * np.log(v) - params["c"] / v


def fit_power(v: np.ndarray, current: np.ndarray, where: str) -> tuple[np.ndarray, np.ndarray]:
    """ln A, B and C of I = A V^B exp(-C/V) over the fit range, and the relative residuals."""
    keep = (v >= FIT_RANGE[0] - 1e-9) & (v <= FIT_RANGE[1] + 1e-9)
    v, current = v[keep], current[keep]
    bad = ~(current > 0)
    if np.any(bad):
        raise DeviceError(f"{where}: current {current[bad][0]!r} A at {v[bad][0]:g} V is not a "
                          "leakage in the forward sense")
    params = lmfit.Parameters()
    params.add("log_a", value=float(np.log(current).mean()))
    params.add("b", value=1.0)
    params.add("c", value=0.0)
    result = lmfit.minimize(lambda p: power_law(p, v) - np.log(current), params, method="leastsq")
    if not result.success:
        raise DeviceError(f"{where}: fit did not converge ({result.message})")
    best = np.array([result.params[k].value for k in ("log_a", "b", "c")])
    residual = np.exp(power_law(result.params, v) - np.log(current)) - 1
    return best, residual


def weak_form(params, x, supply, temp):
    thermal = BOLTZMANN * (temp + KELVIN)
    return (params["log_i0"] + params["slope"] * x + params["body"] * supply
            + np.log(-np.expm1(-x / thermal)))


def fit_weak(x: np.ndarray, supply: np.ndarray, current: np.ndarray, temp: float,
             where: str) -> tuple[np.ndarray, np.ndarray]:
    """ln I0, slope and body factor of the follower's current, and the relative residuals."""
    keep = ((x >= WEAK_X[0] - 1e-9) & (x <= WEAK_X[1] + 1e-9)
            & (supply >= WEAK_SUPPLY[0] - 1e-9) & (supply <= WEAK_SUPPLY[1] + 1e-9))
    x, supply, current = x[keep], supply[keep], current[keep]
    bad = ~(current > 0)
    if np.any(bad):
        raise DeviceError(f"{where}: follower current {current[bad][0]!r} A is not forward")
    params = lmfit.Parameters()
    params.add("log_i0", value=float(np.log(current).mean()))
    params.add("slope", value=30.0)
    params.add("body", value=-3.0)
    result = lmfit.minimize(lambda p: weak_form(p, x, supply, temp) - np.log(current), params,
                            method="leastsq")
    if not result.success:
        raise DeviceError(f"{where}: follower fit did not converge ({result.message})")
    best = np.array([result.params[k].value for k in ("log_i0", "slope", "body")])
    residual = np.exp(weak_form(result.params, x, supply, temp) - np.log(current)) - 1
    return best, residual


# ---------------------------------------------------------------------------------------------
# Tables

@dataclass
class Fitted:
    table: ParameterTable
    residual: np.ndarray     # worst |relative residual| per (T, W)


class Tables:
    """Fitted parameter tables of one process corner, keyed by family and component."""

    def __init__(self, process: str, entries: dict[str, Fitted] | None = None, runs: list | None = None,
                 served: dict | None = None):
        self.process = process
        self.entries: dict[str, Fitted] = entries or {}
        self.runs = runs or []
        self.served = served    # supply range every element of the listed cells stays fitted in

    def supply_range(self) -> tuple[float, float]:
        """Lowest and highest served supply, V."""
        if self.served is None:
            raise DeviceError(f"mos_{self.process}: the tables hold no served supply range; "
                              "build them again with culm sweep")
        return self.served["lowest"], self.served["highest"]

    def get(self, key: str) -> Fitted:
        if key not in self.entries:
            raise NotCharacterised(f"mos_{self.process}: {key} is not characterised")
        return self.entries[key]

    def params(self, key: str, temps, width: float) -> tuple[np.ndarray, np.ndarray]:
        try:
            return self.get(key).table.at(temps, width)
        except NotCharacterised:
            raise
        except TableError as exc:
            raise TableError(f"mos_{self.process}: {key}: {exc}") from None

    def missing(self, geometries: list[Geometry], chains: list[tuple[Link, ...]],
                chain_kinds: list[str]) -> tuple[list[Geometry], list[tuple[Link, ...]]]:
        """The geometries and chains whose entries the tables lack."""
        lack_g = []
        for g in geometries:
            keys = [table_key(g.family, c) for c in (*OFF_COMPONENTS, *GATE_COMPONENTS, "weak")]
            if any(k not in self.entries for k in keys) or not np.any(
                    np.isclose(self.entries[keys[0]].table.log_widths, np.log(g.w), atol=1e-9)):
                lack_g.append(g)
        lack_c = [c for c, k in zip(chains, chain_kinds) if chain_key(k, c) not in self.entries]
        return lack_g, lack_c

    def save(self, path: Path) -> None:
        path.parent.mkdir(parents=True, exist_ok=True)
        arrays, index = {}, []
        for n, (key, f) in enumerate(sorted(self.entries.items())):
            index.append(key)
            arrays[f"t{n}"] = f.table.temps
            arrays[f"w{n}"] = f.table.log_widths
            arrays[f"v{n}"] = f.table.values
            arrays[f"r{n}"] = f.residual
        meta = json.dumps({"process": self.process, "keys": index, "runs": self.runs, "served": self.served})
        np.savez(path, meta=np.array(meta), **arrays)

    @classmethod
    def load(cls, path: Path) -> "Tables":
        if not path.is_file():
            raise DeviceError(f"no device tables {path}")
        try:
            with np.load(path) as data:
                meta = json.loads(str(data["meta"]))
                entries = {key: Fitted(ParameterTable(data[f"t{n}"], data[f"w{n}"], data[f"v{n}"]),
                                       data[f"r{n}"]) for n, key in enumerate(meta["keys"])}
            served = meta.get("served")
            if served is not None:
                served = {"lowest": float(served["lowest"]), "highest": float(served["highest"]),
                          "temps": [float(t) for t in served["temps"]],
                          "cells": [str(c) for c in served["cells"]],
                          "rule": None if served.get("rule") is None else dict(served["rule"])}
                if not served["lowest"] <= served["highest"] or len(served["temps"]) != 2:
                    raise ValueError(f"served range {served} is not a range")
        except (KeyError, ValueError, TypeError, OSError, TableError) as exc:
            raise DeviceError(f"{path}: garbled device tables ({exc!r})") from None
        return cls(meta["process"], entries, meta["runs"], served)


def _stack(per_width: dict[float, list[tuple[np.ndarray, np.ndarray]]], temps: list[float]) -> Fitted:
    widths = sorted(per_width)
    values = np.array([[per_width[w][i][0] for w in widths] for i in range(len(temps))])
    worst = np.array([[np.abs(per_width[w][i][1]).max() for w in widths] for i in range(len(temps))])
    return Fitted(ParameterTable(np.array(temps), np.log(np.array(widths)), values), worst)


def fit_tables(process: str, geometries: list[Geometry], chains: list[tuple[Link, ...]],
               chain_kinds: list[str], data: dict) -> dict[str, Fitted]:
    """Fit every component of every geometry and chain at every temperature of a sweep run."""
    temps = data["temps"]
    fits: dict[str, dict[float, list]] = {}
    for k, g in enumerate(geometries):
        for i, t in enumerate(temps):
            sweep = data["sweeps"][i]
            where = f"mos_{process} {g.family} W={g.w:.4g} at {t:g} degC"
            for component in (*OFF_COMPONENTS, *GATE_COMPONENTS):
                part = "off" if component in OFF_COMPONENTS else "gate"
                v = sweep[part]["vsweep"]
                v = np.abs(v)
                current = physical(component, sweep[part][f"{'o' if part == 'off' else 'g'}{k}_{component}"])
                fit = fit_power(v, current, f"{where}, {component}")
                fits.setdefault(table_key(g.family, component), {}).setdefault(g.w, []).append(fit)
            weak = sweep["weak"]
            current = physical("weak", weak[f"w{k}_weak"])
            fit = fit_weak(np.abs(weak["xsweep"]), weak["supply"], current, t, f"{where}, weak")
            fits.setdefault(table_key(g.family, "weak"), {}).setdefault(g.w, []).append(fit)
    for j, (chain, ckind) in enumerate(zip(chains, chain_kinds)):
        for i, t in enumerate(temps):
            sweep = data["sweeps"][i]["off"]
            where = f"mos_{process} chain {chain_key(ckind, chain)} at {t:g} degC"
            fit = fit_power(np.abs(sweep["vsweep"]), physical("chain", sweep[f"c{j}_chain"]), where)
            fits.setdefault(chain_key(ckind, chain), {}).setdefault(chain[0][0].w, []).append(fit)
    return {key: _stack(per_width, temps) for key, per_width in fits.items()}


def characterise(process: str, geometries: list[Geometry], chains: list[tuple[str, tuple[Link, ...]]],
                 run_dir: Path, tables: Tables | None = None, temps: tuple[float, ...] = FIT_TEMPS,
                 root: Path | None = None, cache: Path | None = None, peak: bool = False) -> Tables:
    """Sweep and fit what the tables lack, and return the tables with the new entries.

    A family that lacks a width is swept again whole, so that its table spans all its widths.
    """
    tables = tables or Tables(process)
    check_families(geometries + [g for _, c in chains for link in c for g in link])
    kinds = [k for k, _ in chains]
    lack_g, lack_c = tables.missing(geometries, [c for _, c in chains], kinds)
    if not lack_g and not lack_c:
        return tables

    # list whole families and the missing chains
    families = {g.family for g in lack_g}
    sweep_g = sorted({g for g in geometries if g.family in families}, key=lambda g: (g.family, g.w))
    todo = {chain_key(k, c): (k, c) for k, c in chains if chain_key(k, c) not in tables.entries}
    sweep_k = [todo[key][0] for key in sorted(todo)]
    sweep_c = [todo[key][1] for key in sorted(todo)]

    # sweep, fit and add
    data = run_sweeps(process, sweep_g, sweep_c, list(temps), run_dir, root, cache=cache, peak=peak)
    entries = dict(tables.entries)
    entries.update(fit_tables(process, sweep_g, sweep_c, sweep_k, data))
    runs = tables.runs + [{"run": data["run"], "run_dir": data["run_dir"], "session_s": data["session_s"],
                           "peak_bytes": data["peak_bytes"],
                           "geometries": len(sweep_g), "chains": len(sweep_c), "temps": list(temps)}]
    return Tables(process, entries, runs)
