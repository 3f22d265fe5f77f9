"""Pad device sweeps and their fitted tables."""
from __future__ import annotations

import json
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..corners import PROCESS_CORNERS
from ..devices import DECKS, FIT_RANGE, read_columns, sweep_values
from ..grids import FIT_TEMPS
from ..ngspice import Progress, fill_template, run_deck
from ..reference import compose_values
from ..table import NotCharacterised, ParameterTable, TableError
from .netlist import FlatDevice, Stack, device_key

# Hold gmin two decades under 1e-20 S, since at 1e-20 S it adds 3.7 % to an ESD dpantenna's
# 2.7 aA at 3.3 V and 25 degC: each of the diode's three elements takes its own gmin.
GMIN = 1e-22        # S, pad decks
ABSTOL = 1e-18      # A, pad decks
MOS_ABSTOL = 1e-16  # A, transistor sweeps
VSTEP = 0.05        # V
CORE_MAX = 1.8      # V, end of the core-range sweeps
IO_MAX = 4.0        # V, end of the IO-range sweeps
IO_RANGE = (2.9, 3.7)       # V, where IO-range elements are fitted
OVER_GATE = (2.5, 4.0)      # V, gate sweep of the overdriven PMOS
OVER_SOURCE = (0.8, 1.8)    # V, source sweep of the overdriven PMOS
# Start the diode sweep at 1 V, below the IO range it is fitted over, since the clamps' small
# dantenna (0.48 x 0.64 um) steps from 4 fA at 0.05 V to 0.3 nA at 0.15 V at 110 degC, and
# its operating point at 0 and at 0.1 V fails every stepping there.
DIODE_START = 1.0   # V
STACK_START = 0.5   # V, first point of the stack sweep, below the core fit range
RANGES = {"core": FIT_RANGE, "io": IO_RANGE}
# A, a current whose power at the top of the IO range is 1e-4 of the accuracy gate's 5 pW floor
NEGLIGIBLE = 1e-16
MAX_DEVICES = 64    # per session

# components of each sweep, and the PSP103 quantity of each
OFF_PARTS = {"sub": "ids", "overlap": "igd", "gidl": "igidl", "junction": "ijd"}
GATE_PARTS = {"gate": "ige"}
OVER_PARTS = {"sub_over": "ids", "gidl_over": "igidl", "overlap_over": "igd"}
INNER = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos",
         "sg13_hv_nmos": "nsg13_hv_nmos", "sg13_hv_pmos": "nsg13_hv_pmos"}


class PadTableError(Exception):
    pass


@dataclass(frozen=True)
class FamilySweep:
    """One sweep of the device families it applies to, and the components fitted from it."""
    part: str                   # data file of the sweep deck
    kind: str                   # mos or diode
    voltage_class: str | None   # lv or hv of a transistor, None for both
    type: str | None            # n or p of a transistor, None for both
    span: str                   # core or io, the range its tables cover
    components: tuple[str, ...]
    second: tuple[float, float] | None = None   # V, fitted range of the source voltage

    @property
    def first(self) -> tuple[float, float]:
        """V, fitted range of the swept voltage."""
        return RANGES[self.span]

    def takes(self, d: FlatDevice) -> bool:
        """Whether a device family has this sweep."""
        if d.kind != self.kind:
            return False
        return d.kind == "diode" or (self.voltage_class in (None, d.voltage_class) and self.type in (None, d.type))


# sweeps of the device families, in the order they are fitted and checked
FAMILY_SWEEPS = (
    FamilySweep("diode", "diode", None, None, "io", ("reverse",)),
    FamilySweep("off", "mos", None, None, "core", tuple(OFF_PARTS)),
    FamilySweep("gate", "mos", None, None, "core", tuple(GATE_PARTS)),
    FamilySweep("high", "mos", "hv", None, "io", (*OFF_PARTS, *GATE_PARTS)),
    FamilySweep("over", "mos", "hv", "p", "io", tuple(OVER_PARTS), FIT_RANGE),
)


def family_sweeps(d: FlatDevice, overdriven=None) -> tuple[FamilySweep, ...]:
    """The sweeps of one device family, in the order they are fitted and checked. Given the
    families that some state overdrives, the overdrive sweep is left out of the others."""
    return tuple(family_sweep for family_sweep in FAMILY_SWEEPS if family_sweep.takes(d)
                 and (family_sweep.part != "over" or overdriven is None or device_key(d) in overdriven))


def table_key(family: str, component: str, span: str) -> str:
    """Key of one component of one device family over the core or IO range."""
    return f"{family}|{component}|{span}"


@dataclass
class PadFit:
    table: ParameterTable | None   # None where the component measured zero over the whole sweep
    residual: np.ndarray           # worst |relative residual| per temperature
    span: tuple[float, float]      # V, fitted range of the first voltage
    second: tuple[float, float] | None = None   # V, fitted range of the second voltage


class PadTables:
    """Fitted tables of the pads' devices at one process corner."""

    def __init__(self, process: str, entries: dict[str, PadFit], runs: list):
        self.process = process
        self.entries = entries
        self.runs = runs

    def get(self, key: str) -> PadFit:
        if key not in self.entries:
            raise NotCharacterised(f"mos_{self.process}: {key} is not characterised")
        return self.entries[key]

    def save(self, path: Path) -> None:
        path.parent.mkdir(parents=True, exist_ok=True)
        arrays, index = {}, []
        for n, (key, f) in enumerate(sorted(self.entries.items())):
            index.append({"key": key, "zero": f.table is None, "span": list(f.span),
                          "second": None if f.second is None else list(f.second)})
            arrays[f"r{n}"] = f.residual
            if f.table is not None:
                arrays[f"t{n}"], arrays[f"v{n}"] = f.table.temps, f.table.values
        meta = json.dumps({"process": self.process, "keys": index, "runs": self.runs})
        np.savez(path, meta=np.array(meta), **arrays)

    @classmethod
    def load(cls, path: Path) -> "PadTables":
        if not path.is_file():
            raise PadTableError(f"no pad device tables {path}")
        try:
            with np.load(path) as data:
                meta = json.loads(str(data["meta"]))
                entries = {}
                for n, item in enumerate(meta["keys"]):
                    table = None if item["zero"] else ParameterTable(data[f"t{n}"], np.zeros(1), data[f"v{n}"])
                    second = None if item["second"] is None else tuple(float(x) for x in item["second"])
                    entries[str(item["key"])] = PadFit(table, data[f"r{n}"], tuple(float(x) for x in item["span"]),
                                                       second)
        except (KeyError, ValueError, TypeError, OSError, EOFError, zipfile.BadZipFile, TableError) as exc:
            raise PadTableError(f"{path}: garbled pad device tables ({exc!r})") from None
        return cls(str(meta["process"]), entries, list(meta["runs"]))


# ---------------------------------------------------------------------------------------------
# Sweep deck

def _params(d: FlatDevice) -> str:
    return f"w={d.w!r} l={d.l!r}"


def families(devices: list[FlatDevice]) -> list[FlatDevice]:
    """One device per family, in key order."""
    found = {}
    for d in devices:
        if d.kind != "resistor":
            found.setdefault(device_key(d), d)
    return [found[k] for k in sorted(found)]


def stack_families(stacks) -> list[Stack]:
    """One stack per family, in key order."""
    found = {}
    for st in stacks:
        found.setdefault(st.key, st)
    return [found[k] for k in sorted(found)]


def stack_components(st: Stack) -> tuple[str, ...]:
    """The stack's current from its far end, and each on device's gate current."""
    return ("stack", *(f"gate{i}" for i, on in enumerate(st.on) if on))


def render_pad_sweeps(process: str, devices: list[FlatDevice], temps: list[float], offset: float = 0.0,
                      template: Path = DECKS / "pad_sweeps.sp", overdriven=None) -> tuple[str, set[str], dict]:
    """The sweep deck of one session, the result names it must print and the columns of each
    data file. A check session passes an offset of half a step."""
    if process not in PROCESS_CORNERS:
        raise PadTableError(f"process corner {process!r} is not one of {', '.join(PROCESS_CORNERS)}")
    devices = families(devices)
    if not devices or len(devices) > MAX_DEVICES:
        raise PadTableError(f"{len(devices)} device families to sweep, expected 1 to {MAX_DEVICES}")
    lines, saves = [], ["v(d)", "v(g)", "v(h)", "v(o)", "v(s)", "v(r)"]
    lets = {"off": ["let vsweep = v(d)"], "gate": ["let vsweep = v(g)"], "high": ["let vsweep = v(h)"],
            "over": ["let osweep = v(o)", "let ssweep = v(s)"], "diode": ["let vsweep = v(r)"]}
    columns = {"off": ["vsweep"], "gate": ["vsweep"], "high": ["vsweep"], "over": ["osweep", "ssweep"],
               "diode": ["vsweep"]}

    def measure(part: str, name: str, instance: str, inner: str, quantity: str):
        saves.append(f"@n.{instance}.{inner}[{quantity}]")
        lets[part].append(f"  let {name} = @n.{instance}.{inner}[{quantity}]")
        columns[part].append(name)

    for k, d in enumerate(devices):
        # place a diode with its cathode at the IO sweep and its anode on ground
        if d.kind == "diode":
            lines += [f"VS{k} r c{k} 0", f"XD{k} 0 c{k} {d.model} {_params(d)}"]
            saves.append(f"i(vs{k})")
            lets["diode"].append(f"  let x{k}_reverse = i(vs{k})")
            columns["diode"].append(f"x{k}_reverse")
            continue

        # place a transistor in the core sweeps, and an HV one in the IO and overdrive sweeps
        inner = INNER[d.model]
        n = d.type == "n"
        lines += [f"XO{k} {'d' if n else 'dneg'} 0 0 0 {d.model} {_params(d)}",
                  f"XG{k} 0 {'g' if n else 'gneg'} 0 0 {d.model} {_params(d)}"]
        for component, quantity in OFF_PARTS.items():
            measure("off", f"x{k}_{component}", f"xo{k}", inner, quantity)
        measure("gate", f"x{k}_gate", f"xg{k}", inner, "ige")
        if d.voltage_class != "hv":
            continue
        lines += [f"XH{k} {'h' if n else 'hneg'} 0 0 0 {d.model} {_params(d)}",
                  f"XI{k} 0 {'hg' if n else 'hgneg'} 0 0 {d.model} {_params(d)}"]
        for component, quantity in OFF_PARTS.items():
            measure("high", f"x{k}_{component}", f"xh{k}", inner, quantity)
        measure("high", f"x{k}_gate", f"xi{k}", inner, "ige")
        if any(family_sweep.part == "over" for family_sweep in family_sweeps(d, overdriven)):
            lines.append(f"XV{k} 0 o s s {d.model} {_params(d)}")
            for component, quantity in OVER_PARTS.items():
                measure("over", f"x{k}_{component}", f"xv{k}", inner, quantity)

    fields = {
        "PROCESS": process, "DEVICES": "\n".join(lines), "GMIN": repr(GMIN), "ABSTOL": repr(ABSTOL),
        "MOS_ABSTOL": repr(MOS_ABSTOL),
        "VECTORS": f"compose temps values {compose_values(list(temps) * (2 if len(temps) == 1 else 1))}",
        "SAVES": " ".join(saves), "TEMP_INDEXES": " ".join(str(i) for i in range(len(temps))),
        "VSTART": repr(offset), "DSTART": repr(diode_start(offset)), "VSTEP": repr(VSTEP), "CORE_MAX": repr(CORE_MAX), "IO_MAX": repr(IO_MAX),
        "OSTART": repr(OVER_GATE[0] + offset), "OMAX": repr(OVER_GATE[1]),
        "SSTART": repr(OVER_SOURCE[0] + offset), "SMAX": repr(OVER_SOURCE[1]),
    }
    for part in ("off", "gate", "high", "over", "diode"):
        fields[f"{part.upper()}_LETS"] = "\n".join(lets[part])
        fields[f"{part.upper()}_NAMES"] = " ".join(columns[part])
    text = fill_template(template, fields, PadTableError)
    return text, {f"sweeps_t{i}" for i in range(len(temps))}, columns


def diode_start(offset: float) -> float:
    """V, first point of the diode sweep."""
    return DIODE_START + offset


def render_stack_sweeps(process: str, stacks, temps: list[float], offset: float = 0.0,
                        template: Path = DECKS / "pad_stacks.sp") -> tuple[str, set[str], list[str]]:
    """The stack sweep deck of one session, the result names it must print and its columns."""
    stacks = stack_families(stacks)
    if not stacks or len(stacks) > MAX_DEVICES:
        raise PadTableError(f"{len(stacks)} stacks to sweep, expected 1 to {MAX_DEVICES}")
    lines, saves, lets, columns = [], ["v(q)"], ["let vsweep = v(q)"], ["vsweep"]

    # Place each stack between the sweep and ground, its far end and each on gate behind a sense
    # source of its own, so that the gate currents are read apart.
    for k, st in enumerate(stacks):
        if any(d.voltage_class != "lv" for d in st.devices):
            raise PadTableError(f"stack {st.key}: only stacks of core devices are swept")
        top = "q" if st.type == "n" else "qneg"
        lines.append(f"VSF{k} {top} sf{k} 0")
        nets = [f"sf{k}"] + [f"sn{k}_{i}" for i in range(1, len(st.devices))] + ["0"]
        for i, (d, on) in enumerate(zip(st.devices, st.on)):
            gate = "0"
            if on:
                lines.append(f"VSG{k}_{i} {top} sg{k}_{i} 0")
                gate = f"sg{k}_{i}"
            lines.append(f"XS{k}_{i} {nets[i]} {gate} {nets[i + 1]} 0 {d.model} {_params(d)}")
        for component in stack_components(st):
            source = f"vsf{k}" if component == "stack" else f"vsg{k}_{component[4:]}"
            saves.append(f"i({source})")
            lets.append(f"  let s{k}_{component} = i({source})")
            columns.append(f"s{k}_{component}")

    fields = {
        "PROCESS": process, "DEVICES": "\n".join(lines), "GMIN": repr(GMIN), "MOS_ABSTOL": repr(MOS_ABSTOL),
        "VECTORS": f"compose temps values {compose_values(list(temps) * (2 if len(temps) == 1 else 1))}",
        "SAVES": " ".join(saves), "TEMP_INDEXES": " ".join(str(i) for i in range(len(temps))),
        "STACK_START": repr(STACK_START + offset), "CORE_MAX": repr(CORE_MAX), "VSTEP": repr(VSTEP),
        "STACK_LETS": "\n".join(lets), "STACK_NAMES": " ".join(columns),
    }
    text = fill_template(template, fields, PadTableError)
    return text, {f"stacks_t{i}" for i in range(len(temps))}, columns


def sweep_counts(offset: float) -> dict[str, int]:
    """Rows of each data file."""
    core = len(sweep_values(offset, CORE_MAX, VSTEP))
    io = len(sweep_values(offset, IO_MAX, VSTEP))
    diode = len(sweep_values(diode_start(offset), IO_MAX, VSTEP))
    stack = len(sweep_values(STACK_START + offset, CORE_MAX, VSTEP))
    over = len(sweep_values(OVER_GATE[0] + offset, OVER_GATE[1], VSTEP)) * \
        len(sweep_values(OVER_SOURCE[0] + offset, OVER_SOURCE[1], VSTEP))
    return {"off": core, "gate": core, "high": io, "over": over, "diode": diode, "stack": stack}


def run_pad_sweeps(process: str, devices: list[FlatDevice], temps: list[float], run_dir: Path,
                   root: Path | None = None, offset: float = 0.0, cache: Path | None = None, stacks=(),
                   overdriven=None) -> dict:
    """Every sweep of every pad device family and stack at every temperature, in one ngspice session."""
    text, expected, columns = render_pad_sweeps(process, devices, temps, offset, overdriven=overdriven)
    for stale in run_dir.glob("*.dat") if run_dir.is_dir() else []:
        stale.unlink()
    counts = sweep_counts(offset)
    print(f"pad device sweeps at mos_{process}: {len(families(devices))} device families, "
          f"{len(stack_families(stacks))} stacks, {len(temps)} temperatures in two ngspice sessions", flush=True)
    per_temp = sum(v for k, v in counts.items() if k != "stack")
    progress = Progress(f"pad device sweeps at mos_{process}", "sweeps_t", per_temp * len(temps), per_temp)
    values = run_deck(text, run_dir, ("sweeps_",), expected, root, progress, cache, keep=("*.dat",))
    for i, t in enumerate(temps):
        if abs(values[f"sweeps_t{i}"] - t) > 1e-9:
            raise PadTableError(f"{run_dir}: sweep {i} ran at {values[f'sweeps_t{i}']} degC, not {t}")
    sweeps = []
    for i in range(len(temps)):
        sweeps.append({part: read_columns(run_dir / f"{part}_{i}.dat", columns[part], counts[part])
                       if len(columns[part]) > (2 if part == "over" else 1) else None
                       for part in columns})
    seconds, runs = values.seconds, values.run

    # sweep the stacks in a session of their own
    if stack_families(stacks):
        stack_text, stack_expected, stack_columns = render_stack_sweeps(process, stacks, temps, offset)
        stack_dir = run_dir / "stacks"
        for stale in stack_dir.glob("*.dat") if stack_dir.is_dir() else []:
            stale.unlink()
        rows = counts["stack"]
        progress = Progress(f"pad stack sweeps at mos_{process}", "stacks_t", rows * len(temps), rows)
        stack_values = run_deck(stack_text, stack_dir, ("stacks_",), stack_expected, root, progress, cache,
                                keep=("*.dat",))
        for i, t in enumerate(temps):
            if abs(stack_values[f"stacks_t{i}"] - t) > 1e-9:
                raise PadTableError(f"{stack_dir}: stack sweep {i} ran at {stack_values[f'stacks_t{i}']} degC, not {t}")
            sweeps[i]["stack"] = read_columns(stack_dir / f"stack_{i}.dat", stack_columns, rows)
        seconds += stack_values.seconds
        runs = f"{runs}, {stack_values.run}"
    return {"temps": list(temps), "sweeps": sweeps, "session_s": seconds, "run": runs,
            "run_dir": str(run_dir), "offset": offset}


# ---------------------------------------------------------------------------------------------
# Fits

def forward(raw: np.ndarray, where: str) -> np.ndarray:
    """Magnitudes of a swept current whose nonzero values share one sign."""
    signs = set(np.sign(raw[raw != 0]).tolist())
    if len(signs) > 1:
        raise PadTableError(f"{where}: the swept current changes sign")
    return np.abs(raw)


def over_form(params: np.ndarray, gate: np.ndarray, source: np.ndarray) -> np.ndarray:
    """ln I = ln A + B ln Vg - (C - E Vs) / Vg + D ln Vs: the power-law form in the gate-drain
    voltage, its barrier lowered by the source-drain voltage."""
    return (params[0] + params[1] * np.log(gate) - (params[2] - params[4] * source) / gate
            + params[3] * np.log(source))


def fit_over(gate: np.ndarray, source: np.ndarray, current: np.ndarray, where: str) -> tuple[np.ndarray, np.ndarray]:
    """ln A, B, C, D and E of the overdriven form over both fit ranges, and the relative
    residuals where the current stands above NEGLIGIBLE."""
    keep = (gate >= IO_RANGE[0] - 1e-9) & (gate <= IO_RANGE[1] + 1e-9) & \
        (source >= FIT_RANGE[0] - 1e-9) & (source <= FIT_RANGE[1] + 1e-9)
    gate, source, current = gate[keep], source[keep], current[keep]
    if not len(current) or np.any(current <= 0):
        raise PadTableError(f"{where}: no points, or a current of zero inside the fit range")
    basis = np.stack([np.ones_like(gate), np.log(gate), -1.0 / gate, np.log(source), source / gate], axis=1)
    params, *_ = np.linalg.lstsq(basis, np.log(current), rcond=None)
    residual = np.exp(over_form(params, gate, source) - np.log(current)) - 1
    return params, np.where(current > NEGLIGIBLE, residual, 0.0)


def power_form(params: np.ndarray, v: np.ndarray) -> np.ndarray:
    """ln I = ln A + B ln V - C / V."""
    return params[0] + params[1] * np.log(v) - params[2] / v


def fit_span(v: np.ndarray, current: np.ndarray, span: tuple[float, float], where: str) -> tuple[np.ndarray, np.ndarray]:
    """ln A, B and C of I = A V^B exp(-C/V) over a span, and the relative residuals where the
    current stands above NEGLIGIBLE."""
    keep = (v >= span[0] - 1e-9) & (v <= span[1] + 1e-9)
    v, current = v[keep], current[keep]
    if not len(current) or np.any(current <= 0):
        raise PadTableError(f"{where}: no points, or a current of zero inside the fit range {span} V")
    basis = np.stack([np.ones_like(v), np.log(v), -1.0 / v], axis=1)
    params, *_ = np.linalg.lstsq(basis, np.log(current), rcond=None)
    residual = np.exp(power_form(params, v) - np.log(current)) - 1
    return params, np.where(current > NEGLIGIBLE, residual, 0.0)


def fit_pad_tables(process: str, devices: list[FlatDevice], data: dict, stacks=(), overdriven=None) -> dict[str, PadFit]:
    """Fit every component of every device family at every temperature of a sweep run.

    A component with exact zeros in its fit range and nothing above NEGLIGIBLE at every
    temperature, as the HV devices' gate tunnelling, is kept as a zero entry.
    """
    temps = data["temps"]
    found: dict[str, list] = {}
    shapes: dict[str, tuple] = {}

    def add(key, part, column, span, second=None):
        fits = []
        for i, t in enumerate(temps):
            sweep = data["sweeps"][i][part]
            where = f"mos_{process} {key} at {t:g} degC"
            raw = sweep[column]
            axis = sweep["osweep"] if second else sweep["vsweep"]
            inside = (axis >= span[0] - 1e-9) & (axis <= span[1] + 1e-9)
            if second:
                inside &= (sweep["ssweep"] >= second[0] - 1e-9) & (sweep["ssweep"] <= second[1] + 1e-9)

            # Keep a component that holds exact zeros in its fit range and stays below NEGLIGIBLE
            # as zero at this temperature; any larger current with zeros beside it is refused.
            if np.any(raw[inside] == 0):
                if np.any(np.abs(raw[inside]) > NEGLIGIBLE):
                    raise PadTableError(f"{where}: zeros beside currents above {NEGLIGIBLE:g} A in the fit range")
                fits.append(None)
                continue
            forward(raw[inside], where)
            current = np.abs(raw)
            if second is None:
                fits.append(fit_span(sweep["vsweep"], current, span, where))
            else:
                fits.append(fit_over(sweep["osweep"], sweep["ssweep"], current, where))
        if all(f is None for f in fits):
            found[key] = None
        elif any(f is None for f in fits):
            raise PadTableError(f"mos_{process} {key}: zero at some temperatures only")
        else:
            found[key] = fits
        shapes[key] = (span, second)

    for k, d in enumerate(families(devices)):
        family = device_key(d)
        for family_sweep in family_sweeps(d, overdriven):
            for component in family_sweep.components:
                add(table_key(family, component, family_sweep.span), family_sweep.part, f"x{k}_{component}",
                    family_sweep.first, family_sweep.second)

    for k, st in enumerate(stack_families(stacks)):
        for component in stack_components(st):
            add(table_key(st.key, component, "core"), "stack", f"s{k}_{component}", FIT_RANGE)

    # stack each component's fits over temperature
    entries = {}
    for key, fits in found.items():
        span, second = shapes[key]
        if fits is None:
            entries[key] = PadFit(None, np.zeros(len(temps)), span, second)
            continue
        values = np.array([f[0] for f in fits])[:, None, :]
        worst = np.array([np.abs(f[1]).max() for f in fits])
        entries[key] = PadFit(ParameterTable(np.array(temps), np.zeros(1), values), worst, span, second)
    return entries


def characterise_pads(process: str, devices: list[FlatDevice], run_dir: Path,
                      temps: tuple[float, ...] = FIT_TEMPS, root: Path | None = None,
                      cache: Path | None = None, stacks=(), overdriven=None) -> PadTables:
    """Sweep and fit every device family and stack of the pads at one process corner."""
    data = run_pad_sweeps(process, devices, list(temps), run_dir, root, cache=cache, stacks=stacks,
                          overdriven=overdriven)
    entries = fit_pad_tables(process, devices, data, stacks, overdriven)
    runs = [{"run": data["run"], "run_dir": data["run_dir"], "session_s": data["session_s"],
             "families": len(families(devices)), "stacks": len(stack_families(stacks)), "temps": list(temps)}]
    return PadTables(process, entries, runs)
