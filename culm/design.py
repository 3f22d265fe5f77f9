"""Design check against the flattened transistor netlist."""
from __future__ import annotations

import itertools
import json
import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import kit, logic
from .cells import Cell, load_cell
from .corners import parse_corner
from .grids import CELLS
from .ngspice import fill_template, run_deck
from .pending import read_rows
from .qa.direct import QAError, written_values
from .reference import (ABSTOL, EDGE, GMIN, SETTLE_RETRIES, STATE_TOL, TSTEP, TSTOP, max_step, rerun_length,
                        settled)
from .states import State, enumerate_states, pin_values, when_string

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "decks" / "design_state.sp"
STA_SCRIPT = ROOT / "sta" / "leakage.tcl"
VECTORS = ROOT / "designs" / "vectors.toml"

CORNERS = ("typ_1p20V_25C", "slow_1p35V_125C")
LIMIT = 0.10            # |P_sta - P_ngspice| over P_ngspice
RAILS = ("VDD", "VSS")
MAX_DELTAS = 100        # zero-delay steps a time step may take before the logic is called unstable
SUM_REL = 1e-3          # instance powers against the total, as the settle rule
SUM_ABS = 0.01e-12      # W


class DesignError(Exception):
    pass


# ---------------------------------------------------------------------------------------------
# the mapped netlist

@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict          # pin -> net name, "0" or "1" for a tied pin, None for an open output


@dataclass(frozen=True)
class Netlist:
    top: str
    inputs: tuple[str, ...]    # input ports, in port order
    outputs: tuple[str, ...]
    instances: tuple[Instance, ...]
    path: Path

    def tied(self) -> list[tuple[str, str, str]]:
        """(instance, pin, level) of each input pin tied to a constant."""
        return [(i.name, p, n) for i in self.instances for p, n in i.pins.items() if n in ("0", "1")]


def read_netlist(path: Path, top: str, cells: dict[str, Cell]) -> Netlist:
    """The top module of a Yosys JSON netlist. Every instance must be a described cell with each
    input connected, and every net must have one driver."""
    try:
        modules = json.loads(Path(path).read_text())["modules"]
        module = modules[top]
        ports = {name: (p["direction"], p["bits"]) for name, p in module["ports"].items()}
        raw_cells = module["cells"]
        netnames = {name: n["bits"] for name, n in module["netnames"].items()}
    except (OSError, KeyError, TypeError, ValueError) as exc:
        raise DesignError(f"{path}: no readable module {top} ({exc!r})") from None

    # name each net bit by its port, else by a public net name, else by its number
    names: dict[int, str] = {}
    for name, (direction, bits) in ports.items():
        if len(bits) != 1 or not isinstance(bits[0], int):
            raise DesignError(f"{path}: port {name} is not one bit")
        names.setdefault(bits[0], name)
    for name, bits in sorted(netnames.items()):
        if len(bits) == 1 and isinstance(bits[0], int) and not name.startswith("$"):
            names.setdefault(bits[0], name)

    # read each instance's pins
    instances = []
    for name, c in raw_cells.items():
        if c["type"] not in cells:
            raise DesignError(f"{path}: instance {name} is a {c['type']}, which no cell description gives")
        cell = cells[c["type"]]
        known = set(cell.inputs) | {p.name for p in cell.outputs}
        pins = {}
        for pin, bits in c["connections"].items():
            if pin not in known:
                raise DesignError(f"{path}: instance {name} connects {pin}, no pin of {cell.name}")
            if len(bits) != 1 or bits[0] not in ("0", "1") and not isinstance(bits[0], int):
                raise DesignError(f"{path}: instance {name} pin {pin} is connected to {bits}")
            pins[pin] = bits[0] if bits[0] in ("0", "1") else names.get(bits[0], f"n{bits[0]}")
        for pin in cell.inputs:
            if pin not in pins:
                raise DesignError(f"{path}: instance {name} leaves input {pin} open")
        for pin in cell.outputs:
            pins.setdefault(pin.name, None)
        instances.append(Instance(name, cell.name, pins))
    netlist = Netlist(top, tuple(n for n, (d, _) in ports.items() if d == "input"),
                      tuple(n for n, (d, _) in ports.items() if d == "output"),
                      tuple(sorted(instances, key=lambda i: i.name)), Path(path))
    drivers(netlist, cells)
    return netlist


def drivers(netlist: Netlist, cells: dict[str, Cell]) -> dict[str, tuple[str, str]]:
    """net -> (instance or 'port', pin or port) of its one driver. A net read but not driven, or
    driven twice, raises."""
    out: dict[str, tuple[str, str]] = {p: ("port", p) for p in netlist.inputs}
    for inst in netlist.instances:
        for pin in cells[inst.cell].outputs:
            net = inst.pins[pin.name]
            if net is None:
                continue
            if net in out:
                raise DesignError(f"{netlist.path}: net {net} is driven by {out[net][0]} {out[net][1]} "
                                  f"and by {inst.name} {pin.name}")
            out[net] = (inst.name, pin.name)
    for inst in netlist.instances:
        for pin in cells[inst.cell].inputs:
            net = inst.pins[pin]
            if net not in ("0", "1") and net not in out:
                raise DesignError(f"{netlist.path}: net {net} at {inst.name} {pin} has no driver")
    return out


# ---------------------------------------------------------------------------------------------
# state vectors and their stimulus

@dataclass(frozen=True)
class Vector:
    name: str
    data: str           # bits clocked in, first bit first
    enable: str         # enable level in each cycle
    hold: dict          # input port -> level held after the last cycle


@dataclass(frozen=True)
class Stimulus:
    clock: str
    data: str
    enable: str
    period: float                 # s
    start: dict                   # input port -> level at t = 0
    run: dict                     # input port -> level while the pattern is clocked in
    vectors: tuple[Vector, ...]


def _bits(text, what: str, where: str) -> str:
    if not isinstance(text, str) or not text or set(text) - {"0", "1"}:
        raise DesignError(f"{where}: {what} {text!r} is not a string of 0 and 1")
    return text


def _levels(table, ports: tuple[str, ...], what: str, where: str) -> dict[str, int]:
    if not isinstance(table, dict):
        raise DesignError(f"{where}: {what} is not a table")
    if set(table) != set(ports):
        missing, extra = sorted(set(ports) - set(table)), sorted(set(table) - set(ports))
        raise DesignError(f"{where}: {what} must give every input port once"
                          + (f"; missing {', '.join(missing)}" if missing else "")
                          + (f"; not a port {', '.join(extra)}" if extra else ""))
    for port, level in table.items():
        if type(level) is not int or level not in (0, 1):
            raise DesignError(f"{where}: {what} {port} = {level!r} is not 0 or 1")
    return {p: table[p] for p in ports}


def read_vectors(path: Path, ports: tuple[str, ...]) -> Stimulus:
    """The stimulus file. Every level table gives every input port of the design once."""
    where = str(path)
    try:
        raw = tomllib.loads(Path(path).read_text())
        clock, data, enable = raw["clock"], raw["data"], raw["enable"]
        period = float(raw["period_ns"]) * 1e-9
        start, run, vectors = raw["start"], raw["run"], raw["vector"]
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as exc:
        raise DesignError(f"{where}: not a readable vector file ({exc!r})") from None
    for role, port in (("clock", clock), ("data", data), ("enable", enable)):
        if port not in ports:
            raise DesignError(f"{where}: {role} {port!r} is not an input port")
    if not period > 4 * EDGE:
        raise DesignError(f"{where}: period {period!r} s is too short for {EDGE!r} s edges")
    start = _levels(start, ports, "start", where)
    run = _levels(run, ports, "run", where)

    # read each vector
    out, seen = [], set()
    for k, v in enumerate(vectors):
        at = f"{where}: vector {k + 1}"
        try:
            name, bits = v["name"], _bits(v["data"], "data", at)
            enables = _bits(v.get("enable", "1" * len(bits)), "enable", at)
            hold = _levels(v["hold"], ports, "hold", at)
        except (KeyError, TypeError) as exc:
            raise DesignError(f"{at}: {exc!r}") from None
        if not re.fullmatch(r"[a-z][a-z0-9_]*", str(name)) or name in seen:
            raise DesignError(f"{at}: name {name!r} is not a new lower-case word")
        if len(enables) != len(bits):
            raise DesignError(f"{at}: {len(enables)} enable levels for {len(bits)} data bits")
        seen.add(name)
        out.append(Vector(name, bits, enables, hold))
    if not out:
        raise DesignError(f"{where}: no vector")
    return Stimulus(clock, data, enable, period, start, run, tuple(out))


def events(stimulus: Stimulus, vector: Vector) -> list[tuple[float, str, int]]:
    """(time s, port, level) of every input change, in time order. The run levels follow the
    start 1 ns apart. Each cycle starts 1 ns after them and one period after the last: the data
    and enable change at its start, the clock rises half a period later and falls a quarter
    later. The hold levels follow one period after the last cycle's start, 1 ns apart, the clock
    first and the data last."""
    step = 1e-9
    now = dict(stimulus.start)
    out = []
    t = 0.0

    def change(port, level, at):
        if now[port] != level:
            out.append((round(at, 15), port, level))
            now[port] = level
            return True
        return False

    # set the run levels one at a time
    for port, level in stimulus.run.items():
        if change(port, level, t + step):
            t += step

    # clock each bit in
    t += step
    for bit, enable in zip(vector.data, vector.enable):
        change(stimulus.data, int(bit), t)
        change(stimulus.enable, int(enable), t)
        change(stimulus.clock, 1, t + stimulus.period / 2)
        change(stimulus.clock, 0, t + stimulus.period * 3 / 4)
        t += stimulus.period

    # move to the hold levels, clock first and data last
    others = [p for p in vector.hold if p not in (stimulus.clock, stimulus.data)]
    for port in [stimulus.clock, *others, stimulus.data]:
        if change(port, vector.hold[port], t):
            t += step
    return out


# ---------------------------------------------------------------------------------------------
# logic simulation with unknown levels

def _common(fn, values: dict[str, int | None]):
    """fn over every completion of the unknown (None) values: the one result, or None where
    completions differ."""
    unknown = [k for k, v in values.items() if v is None]
    results = set()
    for combo in itertools.product((0, 1), repeat=len(unknown)):
        results.add(fn({**values, **dict(zip(unknown, combo))}))
        if len(results) > 1:
            return None
    return results.pop()


def _outputs(cell: Cell, inputs: dict, iq) -> dict[str, int | None]:
    stored, inverse = cell.storage.variables
    out = {}
    for pin in cell.outputs:
        out[pin.name] = _common(lambda v, f=pin.function: logic.evaluate(f, {**v, inverse: 1 - v[stored]}),
                                {**inputs, stored: iq})
    return out


def _next(cell: Cell, inputs: dict, iq, previous_clock):
    """The stored bit after one zero-delay step: forced by clear, preset or an open latch, else
    taken on a rising clock edge, else kept."""
    def step(v):
        levels = {p: v[p] for p in cell.inputs}
        forced = cell.forced_bit(levels)
        if forced is not None:
            return forced
        if cell.storage.group == "ff" and v["_previous"] == 0 and logic.evaluate(cell.storage.strobe, levels) == 1:
            return cell.next_bit(levels)
        return v["_iq"]
    return _common(step, {**inputs, "_iq": iq, "_previous": previous_clock})


@dataclass
class Logic:
    nets: dict      # net -> level or None
    iq: dict        # instance -> stored bit or None
    clock: dict     # instance -> clock level last seen, flip-flops only


def _inputs(inst: Instance, cell: Cell, nets: dict) -> dict:
    return {p: int(inst.pins[p]) if inst.pins[p] in ("0", "1") else nets[inst.pins[p]] for p in cell.inputs}


def simulate(netlist: Netlist, cells: dict[str, Cell], start: dict[str, int],
             changes: list[tuple[float, str, int]]) -> Logic:
    """Every net and stored bit after the changes, by zero-delay steps at each change's time.

    A flip-flop takes its data as it stood before the time step of its clock edge. Data that
    moved within that step, as behind a gated clock, is a race and raises.
    """
    nets = {net: None for net in drivers(netlist, cells)}
    state = Logic(nets={**nets, **start}, iq={i.name: None for i in netlist.instances},
                  clock={i.name: None for i in netlist.instances})
    times = sorted({t for t, _, _ in changes})

    def settle(before: dict, label: str):
        for _ in range(MAX_DELTAS):
            moved = False

            # update every stored bit from the nets as they stand
            new_iq, new_clock = {}, {}
            for inst in netlist.instances:
                cell = cells[inst.cell]
                levels = _inputs(inst, cell, state.nets)
                new_iq[inst.name] = _next(cell, levels, state.iq[inst.name], state.clock[inst.name])
                if cell.storage.group == "ff":
                    clock = _common(lambda v: logic.evaluate(cell.storage.strobe, v), levels)
                    new_clock[inst.name] = clock
                    edge = state.clock[inst.name] == 0 and clock == 1
                    takes = _common(lambda v: cell.forced_bit(v) is None, levels) is not False
                    if edge and takes and before is not None:
                        for pin in cell.data:
                            net = inst.pins[pin]
                            if net not in ("0", "1") and before.get(net) != state.nets[net]:
                                raise DesignError(f"{label}: {inst.name} takes {pin} on its clock edge "
                                                  f"while net {net} moves in the same step")
            moved |= new_iq != state.iq
            state.iq = new_iq
            state.clock.update(new_clock)

            # drive each output net from its instance
            for inst in netlist.instances:
                cell = cells[inst.cell]
                outs = _outputs(cell, _inputs(inst, cell, state.nets), state.iq[inst.name])
                for pin, level in outs.items():
                    net = inst.pins[pin]
                    if net is not None and state.nets.get(net, "unset") != level:
                        state.nets[net] = level
                        moved = True
            if not moved:
                return
        raise DesignError(f"{label}: the logic does not settle in {MAX_DELTAS} steps")

    # settle the start, then each time step
    settle(None, "start")
    for t in times:
        before = dict(state.nets)
        for when, port, level in changes:
            if when == t:
                state.nets[port] = level
        settle(before, f"at {t * 1e9:.3f} ns")
    return state


@dataclass(frozen=True)
class Placed:
    """An instance in its held state."""
    instance: Instance
    state: State
    when: str
    levels: dict          # pin -> 0 or 1, inputs and outputs


def held_states(netlist: Netlist, cells: dict[str, Cell], logic_state: Logic, vector: str) -> list[Placed]:
    """Each instance's state after the vector. An unknown level or stored bit raises."""
    out = []
    for inst in netlist.instances:
        cell = cells[inst.cell]
        inputs = _inputs(inst, cell, logic_state.nets)
        iq = logic_state.iq[inst.name]
        unknown = [p for p, v in inputs.items() if v is None]
        if unknown:
            raise DesignError(f"vector {vector}: {inst.name} input {unknown[0]} is unknown at the hold")

        # find the cell's state of these inputs and stored bit
        matches = [s for s in enumerate_states(cell) if dict(s.inputs) == inputs]
        if not matches:
            raise DesignError(f"vector {vector}: {inst.name} has no state with inputs {inputs}")
        if matches[0].iq_free:
            if iq is None:
                raise DesignError(f"vector {vector}: {inst.name} holds an unknown bit")
            matches = [s for s in matches if s.iq == iq]
        state = matches[0]
        if iq != state.iq:
            raise DesignError(f"vector {vector}: {inst.name} holds {iq}, where its inputs force {state.iq}")
        out.append(Placed(inst, state, when_string(cell, state), pin_values(cell, state)))
    return out


# ---------------------------------------------------------------------------------------------
# the ngspice deck

@dataclass(frozen=True)
class Flat:
    text: str
    expected: set
    pins: tuple       # per instance, its signal pins in .subckt port order


def _pwl(start: int, changes: list[tuple[float, int]], vdd: float) -> str:
    points = [(0.0, start * vdd)]
    level = start
    for t, v in changes:
        points += [(t, level * vdd), (t + EDGE, v * vdd)]
        level = v
    return " ".join(f"{t!r} {v!r}" for t, v in points)


def node_names(netlist: Netlist) -> dict[str, str]:
    """net -> its deck node. Prefix every net, since ngspice reads a bare number as a node
    number, and refuse two nets that would share a node."""
    nets = set(netlist.inputs) | {n for i in netlist.instances for n in i.pins.values() if n not in (None, "0", "1")}
    out = {n: "net_" + re.sub(r"[^A-Za-z0-9_]", "_", n).lower() for n in nets}
    if len(set(out.values())) != len(out):
        raise DesignError(f"{netlist.path}: two nets share a deck node name")
    return out


def render_deck(design: str, netlist: Netlist, cells: dict[str, Cell], subckts: dict[str, kit.Subckt],
                corner: str, vector: str, start: dict[str, int], changes: list[tuple[float, str, int]],
                tstop: float = TSTOP) -> Flat:
    """The flattened transistor deck of one vector at one corner, and the result names it prints."""
    c = parse_corner(corner)
    node = node_names(netlist)

    # drive the ports and the tied levels
    sources = [f"V{p} {node[p]} 0 pwl({_pwl(start[p], [(t, v) for t, q, v in changes if q == p], c.vdd)})"
               for p in netlist.inputs]
    tied = sorted({n for _, _, n in netlist.tied()})
    sources += [f"VTIE{level} tie{level} 0 dc {float(level) * c.vdd!r}" for level in tied]
    total = [f"v({node[p]})*i(V{p})" for p in netlist.inputs] + [f"v(tie{lv})*i(VTIE{lv})" for lv in tied]
    saves = [x for p in netlist.inputs for x in (f"v({node[p]})", f"i(V{p})")]
    saves += [x for lv in tied for x in (f"v(tie{lv})", f"i(VTIE{lv})")]

    # place each instance on its own VDD source, each signal pin behind an ammeter
    lines, powers, voltages, prints, all_pins = [], [], [], [], []
    for k, inst in enumerate(netlist.instances):
        sub = subckts[inst.cell]
        cell = cells[inst.cell]
        known = set(cell.inputs) | {p.name for p in cell.outputs}
        if set(sub.ports) != known | set(RAILS) or len(sub.ports) != len(known) + len(RAILS):
            raise DesignError(f"{inst.cell}: .subckt ports {sub.ports} differ from the cell's pins and rails")
        pins = tuple(p for p in sub.ports if p not in RAILS)
        all_pins.append(pins)
        lines += [f"* {inst.name} ({inst.cell})", f"VD{k} vdd{k} 0 dc {c.vdd!r}"]
        for j, pin in enumerate(pins):
            net = inst.pins[pin]
            target = f"tie{net}" if net in ("0", "1") else f"open{k}_{j}" if net is None else node[net]
            lines.append(f"VA{k}_{j} {target} a{k}_{j} dc 0")
        ports = [f"vdd{k}" if p == "VDD" else "0" if p == "VSS" else f"a{k}_{pins.index(p)}" for p in sub.ports]
        lines.append(f"X{k} {' '.join(ports)} {inst.cell}")
        total.append(f"v(vdd{k})*i(VD{k})")
        saves += [f"v(vdd{k})", f"i(VD{k})"] + [x for j in range(len(pins)) for x in (f"v(a{k}_{j})", f"i(VA{k}_{j})")]

        # sum the instance's power: its VDD source, then the current into each pin
        terms = " + ".join(f"v(a{k}_{j})*i(VA{k}_{j})" for j in range(len(pins)))
        powers += [f"let q = -v(vdd{k})*i(VD{k})", f"let pv_{k} = q[length(q) - 1]",
                   f"let q = q + {terms}", f"let pi_{k} = q[length(q) - 1]", f"print pv_{k} pi_{k}"]
        prints += [f"pv_{k}", f"pi_{k}"]
        for j in range(len(pins)):
            voltages += [f"let w = v(a{k}_{j})", f"let vp_{k}_{j} = w[length(w) - 1]", f"print vp_{k}_{j}"]
            prints.append(f"vp_{k}_{j}")

    # fill the template
    fields = {
        "DESIGN": design, "CORNER": corner, "VECTOR": vector, "PROCESS": c.process, "TEMP": repr(c.temp),
        "SOURCES": "\n".join(sources), "INSTANCES": "\n".join(lines), "GMIN": repr(GMIN),
        "ABSTOL": repr(ABSTOL), "SAVES": " ".join(saves), "TSTEP": repr(TSTEP), "TSTOP": repr(tstop),
        "THALF": repr(tstop / 2), "TMAX": repr(max_step(tstop)), "POWER": " + ".join(total),
        "INSTANCE_POWER": "\n".join(powers), "PIN_VOLTAGES": "\n".join(voltages),
    }
    deck = fill_template(DECK, fields, DesignError)
    return Flat(deck, {"p_total", "ph_total"} | set(prints), tuple(all_pins))


# ---------------------------------------------------------------------------------------------
# OpenSTA's side

_PLAIN = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_FLOAT = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
_TOTAL = re.compile(rf"^Total\s+{_FLOAT}\s+{_FLOAT}\s+{_FLOAT}\s+{_FLOAT}\s")
_INSTANCE = re.compile(rf"^\s*{_FLOAT}\s+{_FLOAT}\s+{_FLOAT}\s+{_FLOAT}\s+(\S+)\s*$")
_ACTIVITY = re.compile(rf"^activity (\S+) {_FLOAT} {_FLOAT} (\S+)$")
_ANNOTATE = re.compile(rf"^annotate (\S+) duty ([01]) propagated {_FLOAT}$")


def gated_clock_pins(netlist: Netlist, cells: dict[str, Cell]) -> list[tuple[str, str]]:
    """(instance, pin) of each input driven by a clock gate's gated clock."""
    gated = {inst.pins[p.name] for inst in netlist.instances for p in cells[inst.cell].outputs
             if p.gate_role == "out" and inst.pins[p.name] is not None}
    return [(inst.name, pin) for inst in netlist.instances for pin in cells[inst.cell].inputs
            if inst.pins[pin] in gated]


def activity_file(netlist: Netlist, cells: dict[str, Cell], placed: list[Placed], ports: dict[str, int]) -> str:
    """The Tcl that sets each input port's level and lists the pins to annotate where OpenSTA
    propagates another level: every stored output and every gated-clock pin."""
    by_name = {p.instance.name: p for p in placed}
    for name in list(by_name) + list(ports):
        if not _PLAIN.match(name):
            raise DesignError(f"{netlist.path}: name {name!r} needs escaping in OpenSTA")
    stored = [(p.instance.name, pin.name) for p in placed for pin in cells[p.instance.cell].outputs]
    stored += gated_clock_pins(netlist, cells)
    lines = ["# Vector for sta/leakage.tcl, written by culm design",
             "set port_duty {" + " ".join(f"{p} {ports[p]}" for p in netlist.inputs) + "}",
             "set stored {" + " ".join(f"{i}/{pin} {by_name[i].levels[pin]}" for i, pin in stored) + "}"]
    return "\n".join(lines) + "\n"


def _block(text: str, name: str, where: str) -> list[str]:
    begin, end = f"{name} begin", f"{name} end"
    lines = text.splitlines()
    if lines.count(begin) != 1 or lines.count(end) != 1 or lines.index(begin) > lines.index(end):
        raise DesignError(f"{where}: no single {name} section")
    block = lines[lines.index(begin) + 1:lines.index(end)]
    if not any("(Watts)" in line for line in block):
        raise DesignError(f"{where}: the {name} section gives no power in Watts")
    return block


def total_leakage(text: str, where: str) -> float:
    """The Leakage column of report_power's Total row, W."""
    rows = [m for line in _block(text, "report_power", where) if (m := _TOTAL.match(line))]
    if len(rows) != 1:
        raise DesignError(f"{where}: {len(rows)} Total rows in report_power, not 1")
    value = float(rows[0].group(3))
    if not math.isfinite(value) or value <= 0:
        raise DesignError(f"{where}: Total leakage {value!r} W is not a positive number")
    return value


def instance_leakage(text: str, where: str) -> dict[str, float]:
    """instance -> the Leakage column of its row in report_power -instances, W."""
    out = {}
    for line in _block(text, "report_power instances", where):
        if m := _INSTANCE.match(line):
            if m.group(5) in out:
                raise DesignError(f"{where}: instance {m.group(5)} reported twice")
            out[m.group(5)] = float(m.group(3))
    return out


def check_activities(text: str, placed: list[Placed], cells: dict[str, Cell], where: str,
                     tied: set[str] = frozenset()) -> tuple[int, dict[str, float]]:
    """The number of pins annotated, and the duty OpenSTA gives each tied pin. Every other
    instance pin must stand at its vector's level with no toggling, or OpenSTA weighs another
    state."""
    seen = {}
    for line in text.splitlines():
        if line.startswith("activity "):
            m = _ACTIVITY.match(line)
            if not m:
                raise DesignError(f"{where}: activity line does not parse: {line!r}")
            seen[m.group(1)] = (float(m.group(2)), float(m.group(3)))
    wrong, tied_duty = [], {}
    for p in placed:
        for pin, level in p.levels.items():
            key = f"{p.instance.name}/{pin}"
            if key not in seen:
                raise DesignError(f"{where}: OpenSTA printed no activity for {key}")
            density, duty = seen[key]
            if key in tied:
                tied_duty[key] = duty
            elif density != 0 or duty != level:
                wrong.append(f"{key} at duty {duty:g}, density {density:g}, where the vector holds {level}")
    if wrong:
        raise DesignError(f"{where}: OpenSTA weighs {len(wrong)} pin(s) at another level: {'; '.join(wrong[:4])}")
    return sum(1 for line in text.splitlines() if _ANNOTATE.match(line)), tied_duty


def run_sta(lib: Path, verilog: Path, top: str, vector_tcl: Path, run_dir: Path) -> str:
    """OpenSTA's output on one vector. An error, a warning or a non-zero exit raises."""
    exe = shutil.which("sta")
    if exe is None:
        raise DesignError("sta (OpenSTA) is not on PATH")
    env = {"CULM_LIB": str(lib), "CULM_NETLIST": str(verilog), "CULM_TOP": top, "CULM_VECTOR": str(vector_tcl)}
    proc = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], cwd=run_dir,
                          env={**os.environ, **env}, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    text = proc.stdout + proc.stderr
    (run_dir / "sta.log").write_text(text)
    for n, line in enumerate(text.splitlines(), 1):
        if re.match(r"^\s*(Error|Warning)\b", line):
            raise DesignError(f"{run_dir}: OpenSTA (sta.log line {n}): {line.strip()}")
    if proc.returncode != 0:
        raise DesignError(f"{run_dir}: OpenSTA exit status {proc.returncode}")
    return text


# ---------------------------------------------------------------------------------------------
# comparison

def error(p_sta: float, p_spice: float) -> float:
    """(P_sta - P_ngspice) / P_ngspice."""
    for what, value in (("OpenSTA", p_sta), ("ngspice", p_spice)):
        if not math.isfinite(value) or value <= 0:
            raise DesignError(f"{what} total {value!r} W is not a positive number")
    return (p_sta - p_spice) / p_spice


def within(p_sta: float, p_spice: float) -> bool:
    return abs(error(p_sta, p_spice)) <= LIMIT


# ---------------------------------------------------------------------------------------------
# one vector at one corner

PREFIXES = ("p_", "ph_", "pv_", "pi_", "vp_")


@dataclass(frozen=True)
class Row:
    instance: str
    cell: str
    when: str
    library: float     # W, the written value of the instance's state
    sta: float         # W, OpenSTA's leakage of the instance
    vdd: float         # W, delivered by the instance's VDD source
    spice: float       # W, VDD and the current into each signal pin of the instance


@dataclass(frozen=True)
class Outcome:
    design: str
    corner: str
    vector: str
    p_sta: float       # W
    p_spice: float     # W, at t_end
    tstop: float       # s, transient that settled
    annotated: int     # pins OpenSTA needed annotated
    tied: dict         # tied pin -> the duty OpenSTA gives it
    run: str           # ngspice run that made the values
    rows: tuple[Row, ...]

    @property
    def error(self) -> float:
        return error(self.p_sta, self.p_spice)

    @property
    def ok(self) -> bool:
        return within(self.p_sta, self.p_spice)

    @property
    def name(self) -> str:
        return f"{self.design}/{self.corner}/{self.vector}"

    def text(self) -> str:
        return (f"{'pass' if self.ok else 'miss'} {self.name}: OpenSTA {self.p_sta * 1e12:.4f} pW, "
                f"ngspice {self.p_spice * 1e12:.4f} pW, error {self.error * 100:+.2f} % "
                f"(limit {LIMIT * 100:g} %), {self.annotated} pin(s) annotated"
                + (f", {len(self.tied)} tied pin(s) at duty {', '.join(f'{d:g}' for d in sorted(set(self.tied.values())))}"
                   if self.tied else ""))


@dataclass(frozen=True)
class Design:
    name: str          # shift_register or shift_register_tied
    top: str
    netlist: Netlist
    verilog: Path


def library_values(lib: Path, cells: dict[str, Cell], names: set[str]) -> dict[str, dict[int, tuple[str, float]]]:
    """cell -> state index -> (when, W) of the written library, read back with liberty-parser."""
    try:
        return {n: written_values(cells[n], enumerate_states(cells[n]), lib) for n in sorted(names)}
    except QAError as exc:
        raise DesignError(str(exc)) from None


def spice_levels(flat: Flat, values: dict, placed: list[Placed], vdd: float, where: str) -> None:
    """Every instance pin must end within 10 % of the supply of its vector's level."""
    bad = []
    for k, p in enumerate(placed):
        for j, pin in enumerate(flat.pins[k]):
            v, want = values[f"vp_{k}_{j}"], p.levels[pin] * vdd
            if not abs(v - want) <= STATE_TOL * vdd:   # NaN is a miss
                bad.append(f"{p.instance.name}/{pin} = {v:.4g} V, expected {want:.4g} V")
    if bad:
        raise DesignError(f"{where}: state not reached ({'; '.join(bad[:4])})")


def instance_sum(values: dict, count: int, where: str) -> None:
    """The instances' powers must add up to the total, as every source's current is counted once."""
    total = values["p_total"]
    parts = sum(values[f"pi_{k}"] for k in range(count))
    if not abs(parts - total) <= max(SUM_REL * abs(total), SUM_ABS):
        raise DesignError(f"{where}: the instances add up to {parts!r} W, the sources deliver {total!r} W")


def check_vector(design: Design, cells: dict[str, Cell], subckts: dict[str, kit.Subckt], stimulus: Stimulus,
                 vector: Vector, corner: str, lib: Path, run_dir: Path, cache: Path | None,
                 root: Path) -> Outcome:
    """OpenSTA's leakage of the mapped design in one vector's state against ngspice's."""
    where = f"{design.name} at {corner}, vector {vector.name}"
    changes = events(stimulus, vector)
    placed = held_states(design.netlist, cells, simulate(design.netlist, cells, stimulus.start, changes),
                         vector.name)

    # run ngspice, ten times longer where the power has not settled, at most twice
    tstop = TSTOP
    for tries in range(SETTLE_RETRIES + 1):
        flat = render_deck(design.name, design.netlist, cells, subckts, corner, vector.name, stimulus.start,
                           changes, tstop)
        values = run_deck(flat.text, run_dir / f"ngspice_{tries}", PREFIXES, flat.expected, root, cache=cache)
        if settled(values["p_total"], values["ph_total"]):
            break
        if tries == SETTLE_RETRIES:
            raise DesignError(f"{where}: not settled after {tstop} s ({values['p_total']!r} W against "
                              f"{values['ph_total']!r} W at half time); run folder {run_dir}")
        tstop = rerun_length(tstop)
    spice_levels(flat, values, placed, parse_corner(corner).vdd, where)
    instance_sum(values, len(placed), where)

    # run OpenSTA on the same vector
    run_dir.mkdir(parents=True, exist_ok=True)
    vector_tcl = run_dir / "vector.tcl"
    vector_tcl.write_text(activity_file(design.netlist, cells, placed, vector.hold))
    text = run_sta(lib, design.verilog, design.top, vector_tcl, run_dir)
    tied = {f"{i}/{pin}" for i, pin, _ in design.netlist.tied()}
    annotated, tied_duty = check_activities(text, placed, cells, where, tied)
    p_sta = total_leakage(text, where)
    per_instance = instance_leakage(text, where)
    if set(per_instance) != {p.instance.name for p in placed}:
        raise DesignError(f"{where}: report_power -instances lists {sorted(per_instance)}")

    # tabulate each instance beside its library value
    written = library_values(lib, cells, {p.instance.cell for p in placed})
    rows = []
    for k, p in enumerate(placed):
        when, value = written[p.instance.cell][p.state.index]
        if when != p.when:
            raise DesignError(f"{where}: {lib} gives {p.instance.cell}'s state {p.state.label} as {when!r}, "
                              f"not {p.when!r}")
        rows.append(Row(p.instance.name, p.instance.cell, p.when, value, per_instance[p.instance.name],
                        values[f"pv_{k}"], values[f"pi_{k}"]))
    return Outcome(design.name, corner, vector.name, p_sta, values["p_total"], tstop, annotated, tied_duty,
                   values.run, tuple(rows))


# ---------------------------------------------------------------------------------------------
# judgement

TIED = "shift_register_tied"
WORKAROUND = ("drive RESET_B and SCE from ports, or set each tied pin's level with "
              "set_power_activity -pins")


def tied_key(corner: str) -> str:
    parse_corner(corner)
    return f"figure:tied-pins/{corner}"


def worst(outcomes: list[Outcome]) -> Outcome:
    """The outcome of largest |error|; on a tie the first given."""
    if not outcomes:
        raise DesignError("no outcome to pick a worst from")
    best = outcomes[0]
    for o in outcomes[1:]:
        if abs(o.error) > abs(best.error):
            best = o
    return best


def tied_row(o: Outcome, run: str) -> str:
    return (f"{tied_key(o.corner)}  misses: worst {o.error * 100:+.2f} % on vector {o.vector} (OpenSTA "
            f"{o.p_sta * 1e12:.2f} pW, ngspice {o.p_spice * 1e12:.2f} pW; run {run}). OpenSTA 3.1 takes "
            f"a tied RESET_B or SCE at duty 0.5. Workaround: {WORKAROUND}")


def judge(outcomes: list[Outcome], listed: set[str], run: str) -> tuple[list[str], list[str]]:
    """(lines, failures). Every vector of the design must lie within the limit. The tied design
    misses by a listed row or passes with none listed."""
    lines, failures = [], []
    for o in outcomes:
        if o.design != TIED:
            lines.append(o.text())
            if not o.ok:
                failures.append(f"{o.name}: {o.error * 100:+.2f} % is past {LIMIT * 100:g} %")

    # judge the tied design by its worst vector at each corner
    corners = list(dict.fromkeys(o.corner for o in outcomes if o.design == TIED))
    for corner in corners:
        w = worst([o for o in outcomes if o.design == TIED and o.corner == corner])
        key = tied_key(corner)
        for o in outcomes:
            if o.design == TIED and o.corner == corner:
                lines.append(o.text())
        if not w.ok and key in listed:
            lines.append(f"listed miss {key}: worst {w.error * 100:+.2f} % on vector {w.vector}")
        elif not w.ok:
            failures.append(f"{key}: worst {w.error * 100:+.2f} % on vector {w.vector}, and no row lists it; "
                            f"commit this row to signoff/pending:\n{tied_row(w, run)}")
        elif key in listed:
            failures.append(f"{key}: stale row, worst {w.error * 100:+.2f} % on vector {w.vector} is within "
                            f"{LIMIT * 100:g} %")
        else:
            lines.append(f"pass {key}: worst {w.error * 100:+.2f} % on vector {w.vector}")
    listed_corners = {k for k in listed if k.startswith("figure:tied-pins/")}
    for key in sorted(listed_corners - {tied_key(c) for c in corners}):
        failures.append(f"{key}: listed, but the run checked no tied design at that corner")
    return lines, failures


# ---------------------------------------------------------------------------------------------
# the run

def _pw(watts: float) -> str:
    return f"{watts * 1e12:.2f}"


def report_lines(outcomes: list[Outcome], run: str, lines: list[str], failures: list[str]) -> list[str]:
    """The report: totals per corner, then each vector's instances."""
    out = [f"# Design check, run {run}", "",
           f"Written by `culm design` (culm.design) in run {run}. OpenSTA's report_power on the mapped "
           f"shift register against an ngspice transient of its flattened transistor netlist, in each "
           f"vector's held state. A total passes within {LIMIT * 100:g} % of the ngspice value.", ""]
    for corner in dict.fromkeys(o.corner for o in outcomes):
        here = [o for o in outcomes if o.corner == corner]
        out += [f"## {corner}", "",
                "| design | vector | OpenSTA (pW) | ngspice (pW) | error | pins annotated | transient | ngspice run |",
                "|---|---|---|---|---|---|---|---|"]
        for o in here:
            out.append(f"| {o.design} | {o.vector} | {_pw(o.p_sta)} | {_pw(o.p_spice)} | {o.error * 100:+.2f} % | "
                       f"{o.annotated} | {o.tstop * 1e3:g} ms | {o.run} |")
        out.append("")
        for o in here:
            out += [f"### {o.design}, vector {o.vector}, at {corner}", "",
                    "| instance | cell | state | library (pW) | OpenSTA (pW) | ngspice VDD (pW) | ngspice (pW) | "
                    "OpenSTA against ngspice |", "|---|---|---|---|---|---|---|---|"]
            for r in o.rows:
                out.append(f"| {r.instance} | {r.cell} | `{r.when}` | {_pw(r.library)} | {_pw(r.sta)} | "
                           f"{_pw(r.vdd)} | {_pw(r.spice)} | {(r.sta - r.spice) / r.spice * 100:+.2f} % |")
            out.append("")
    out += ["## Verdict", "", "```", *lines, *[f"FAIL {f}" for f in failures],
            f"culm design: {'FAIL' if failures else 'PASS'}", "```", ""]
    return out


def run_design(corners: list[str], build: Path, run: str, jobs: int, pending: Path, cache: Path | None) -> int:
    """Check every vector of both designs at each corner; 0 when all pass, 1 otherwise."""
    root = kit.kit_root()
    for corner in corners:
        parse_corner(corner)
    print(f"culm design: run {run}", flush=True)

    # read the cells, both mapped designs and the vectors
    cells = {name: load_cell(name) for name in CELLS}
    subckts = {name: kit.read_subckt(name, kit.netlist_path(root)) for name in CELLS}
    designs = []
    for name in ("shift_register", TIED):
        netlist = read_netlist(build / "design" / f"{name}.json", "shift_register", cells)
        designs.append(Design(name, "shift_register", netlist, build / "design" / f"{name}.v"))
    stimulus = read_vectors(VECTORS, designs[0].netlist.inputs)
    if designs[1].netlist.inputs != designs[0].netlist.inputs:
        raise DesignError("the tied design's input ports differ from the design's")

    # run every vector of both designs at each corner, one ngspice process a worker
    tasks = [(d, v, k) for k in corners for d in designs for v in stimulus.vectors]
    print(f"culm design: {len(tasks)} vectors on {jobs} worker(s)", flush=True)

    def task(item):
        d, v, k = item
        out = check_vector(d, cells, subckts, stimulus, v, k, build / "lib" / f"culm_{k}.lib",
                           build / "runs" / "design" / f"{d.name}-{k}-{v.name}", cache, root)
        print(f"culm design: {out.text()}", flush=True)
        return out

    outcomes, errors = [], []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(task, item) for item in tasks]
        for item, future in zip(tasks, futures):
            try:
                outcomes.append(future.result())
            except Exception as exc:   # every failure is reported, then fails the run
                errors.append(f"{item[0].name} at {item[2]}, vector {item[1].name}: {type(exc).__name__}: {exc}")

    # judge, write the report, print the verdict
    listed = {r.key for r in read_rows(pending) if r.key.startswith("figure:tied-pins/")}
    lines, failures = judge(outcomes, listed, run)
    failures = [*errors, *failures]
    out_dir = build / "design" / run
    out_dir.mkdir(parents=True, exist_ok=True)
    text = "\n".join(report_lines(outcomes, run, lines, failures))
    (out_dir / "report.md").write_text(text)
    print(f"wrote {out_dir / 'report.md'}\n")
    print(text)
    print(f"culm design: {'FAIL' if failures else 'PASS'}")
    return 1 if failures else 0
