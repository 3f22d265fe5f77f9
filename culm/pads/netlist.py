"""IO pads and their DC networks."""
from __future__ import annotations

import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import logic
from ..kit import KitError

PADS_DIR = Path(__file__).resolve().parents[2] / "cells" / "io"
IO_LIBRARY = "libs.ref/sg13g2_io"

# primitives of the IO netlist, by the model each instance names
MOS_MODELS = {"sg13_lv_nmos": ("n", "lv"), "sg13_lv_pmos": ("p", "lv"),
              "sg13_hv_nmos": ("n", "hv"), "sg13_hv_pmos": ("p", "hv")}
DIODE_MODELS = ("dantenna", "dpantenna")
RESISTOR_MODELS = ("rppd",)
PRIMITIVE_PARAMS = ("w", "l")

RAIL_ROLES = ("core", "io", "ground")
ROLE_POTENTIAL = {"ground": "0", "core": "vdd", "io": "iovdd"}
# Order the potentials, since the core supply (1.08 to 1.65 V) lies below the IO supply (3.0 to 3.6 V).
POTENTIAL_ORDER = {"0": 0, "vdd": 1, "iovdd": 2}


class PadError(Exception):
    pass


@dataclass(frozen=True)
class PadPin:
    name: str
    direction: str          # input, output or inout
    swing: str              # the pg pin whose level the pin swings to
    ground: str             # the pg pin of its low level
    voltage: str            # its input_voltage or output_voltage group
    function: str | None = None
    three_state: str | None = None    # where true, the driver is off and a source holds the pin


@dataclass(frozen=True)
class Pad:
    name: str
    rails: dict             # pg pin -> core, io or ground
    pins: tuple[PadPin, ...]
    ties: dict              # local net name -> pg pin
    source: Path
    abstol: float = 1e-18   # A, the reference decks' abstol

    @property
    def inputs(self) -> tuple[str, ...]:
        return tuple(p.name for p in self.pins if p.direction == "input")

    @property
    def outputs(self) -> tuple[PadPin, ...]:
        """Pins the pad drives, three-state ones included."""
        return tuple(p for p in self.pins if p.direction in ("output", "inout"))

    @property
    def three_states(self) -> tuple[PadPin, ...]:
        return tuple(p for p in self.pins if p.three_state is not None)

    def pin(self, name: str) -> PadPin:
        return next(p for p in self.pins if p.name == name)

    def rail_of(self, role: str) -> str:
        names = [r for r, k in self.rails.items() if k == role]
        if len(names) != 1:
            raise PadError(f"{self.source}: {len(names)} pg pins carry the {role} supply, expected 1")
        return names[0]


def load_pad(name: str, pads_dir: Path = PADS_DIR) -> Pad:
    """Read cells/io/<name>.toml. Any flaw is a PadError naming the file."""
    path = pads_dir / f"{name}.toml"
    if not path.is_file():
        raise PadError(f"no pad description {path}")

    # read the file
    try:
        raw = tomllib.loads(path.read_text())
        unknown = set(raw) - {"name", "rails", "pin", "ties", "abstol"}
        if unknown:
            raise PadError(f"{path}: unknown key {sorted(unknown)[0]!r}")
        if raw["name"] != name:
            raise PadError(f"{path}: name is {raw['name']!r}, not {name!r}")
        for p in raw["pin"]:
            extra = set(p) - {"name", "direction", "swing", "ground", "voltage", "function", "three_state"}
            if extra:
                raise PadError(f"{path}: pin {p.get('name')!r} has unknown key {sorted(extra)[0]!r}")
        pins = tuple(PadPin(p["name"], p["direction"], p["swing"], p["ground"], p["voltage"], p.get("function"),
                            p.get("three_state"))
                     for p in raw["pin"])
        pad = Pad(name, dict(raw["rails"]), pins, dict(raw.get("ties", {})), path, float(raw["abstol"]))
    except (KeyError, TypeError, tomllib.TOMLDecodeError) as exc:
        raise PadError(f"{path}: {exc!r}") from None

    # check rails and pins
    for rail, role in pad.rails.items():
        if role not in RAIL_ROLES:
            raise PadError(f"{path}: rail {rail} carries {role!r}, not one of {', '.join(RAIL_ROLES)}")
    for role in ("core", "io"):
        pad.rail_of(role)
    names = [p.name for p in pins]
    if len(set(names)) != len(names) or set(names) & set(pad.rails):
        raise PadError(f"{path}: a pin is named twice or named as a rail")
    for p in pins:
        if p.direction not in ("input", "output", "inout"):
            raise PadError(f"{path}: pin {p.name} has direction {p.direction!r}")
        if pad.rails.get(p.swing) not in ("core", "io"):
            raise PadError(f"{path}: pin {p.name} swings to {p.swing!r}, which is no supply rail")
        if pad.rails.get(p.ground) != "ground":
            raise PadError(f"{path}: pin {p.name} has ground {p.ground!r}, which is no ground rail")
        if p.direction != "input":
            if p.function is None:
                raise PadError(f"{path}: output {p.name} has no function")
            if logic.names(p.function) - set(pad.inputs) - {q.name for q in pad.three_states}:
                raise PadError(f"{path}: function {p.function!r} of {p.name} reads a name that is neither an "
                               "input nor a three-state pin")
        if p.three_state is not None:
            if p.direction == "input":
                raise PadError(f"{path}: input {p.name} has a three_state condition")
            if logic.names(p.three_state) - set(pad.inputs):
                raise PadError(f"{path}: three_state {p.three_state!r} of {p.name} reads a name that is no input")
        elif p.direction == "inout":
            raise PadError(f"{path}: inout {p.name} has no three_state condition")
    if not 1e-21 <= pad.abstol <= 1e-12:
        raise PadError(f"{path}: abstol {pad.abstol!r} A lies outside 1e-21 to 1e-12 A")
    for net, rail in pad.ties.items():
        if rail not in pad.rails:
            raise PadError(f"{path}: tie {net} names {rail!r}, which is no rail")
    if not pad.inputs:
        raise PadError(f"{path}: the pad has no input")
    return pad


# ---------------------------------------------------------------------------------------------
# Kit netlist

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?([a-z]*)$")


def spice_value(text: str) -> float:
    """A SPICE number with its scale factor; letters after the scale, such as the m of um, are
    ignored as SPICE ignores them."""
    m = _VALUE.match(text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * _SCALE.get(m.group(2) or "", 1.0)


def io_file(root: Path, rel: str) -> Path:
    path = root / IO_LIBRARY / rel
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def io_cell_list(root: Path) -> list[str]:
    return [line.split()[0] for line in io_file(root, "doc/sg13g2_io.celllist").read_text().splitlines()
            if line.strip() and not line.startswith("#")]


def confirm_pads(names: list[str], root: Path) -> list[str]:
    """Each name must stand in the IO library's cell list; returns them in its order."""
    known = io_cell_list(root)
    missing = [n for n in names if n not in known]
    if missing:
        raise KitError(f"not in the IO library's cell list {io_file(root, 'doc/sg13g2_io.celllist')}: "
                       f"{', '.join(missing)}")
    return [n for n in known if n in names]


def io_netlist_path(root: Path) -> Path:
    return io_file(root, "spice/sg13g2_io.spi")


@dataclass(frozen=True)
class FlatDevice:
    name: str                 # instance path, dot-separated
    kind: str                 # mos, diode or resistor
    model: str
    nodes: tuple[str, ...]    # mos d g s b; diode anode cathode; resistor 1 2 body
    w: float                  # m
    l: float                  # m

    @property
    def type(self) -> str:
        return MOS_MODELS[self.model][0]

    @property
    def voltage_class(self) -> str:
        return MOS_MODELS[self.model][1]


@dataclass(frozen=True)
class FlatNetlist:
    name: str
    ports: tuple[str, ...]
    devices: tuple[FlatDevice, ...]

    @property
    def nets(self) -> tuple[str, ...]:
        return tuple(sorted({n for d in self.devices for n in d.nodes}))


def read_subckts(path: Path) -> dict[str, tuple[tuple[str, ...], list[tuple[int, list[str]]]]]:
    """Every .subckt of a netlist: its ports and its instance lines with their line numbers."""
    out: dict = {}
    current = None
    for n, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if current is not None:
                raise KitError(f"{path}:{n}: .subckt inside .subckt {current}")
            current = fields[1]
            if current in out:
                raise KitError(f"{path}:{n}: .subckt {current} given twice")
            out[current] = (tuple(fields[2:]), [])
        elif head == ".ends":
            if current is None:
                raise KitError(f"{path}:{n}: .ends outside a .subckt")
            current = None
        elif current is None:
            continue
        elif fields[0][0].upper() == "X":
            out[current][1].append((n, fields))
        else:
            raise KitError(f"{path}:{n}: line does not parse as an instance of {current}: {line.strip()}")
    if current is not None:
        raise KitError(f"{path}: .subckt {current} has no .ends")
    return out


def flatten(cell: str, path: Path) -> FlatNetlist:
    """The cell's devices through its whole hierarchy, nets named by instance path."""
    subckts = read_subckts(path)
    if cell not in subckts:
        raise KitError(f"no .subckt {cell} in {path}")
    devices: list[FlatDevice] = []

    def walk(name: str, prefix: str, bind: dict[str, str], depth: int):
        if depth > 16:
            raise KitError(f"{path}: hierarchy under {cell} deeper than 16")
        ports, lines = subckts[name]

        def net(local: str) -> str:
            return bind[local] if local in bind else prefix + local

        for n, fields in lines:
            where = f"{path}:{n}"
            args = [f for f in fields[1:] if "=" not in f]
            params = [f for f in fields[1:] if "=" in f]
            if not args:
                raise KitError(f"{where}: instance {fields[0]} names no model")
            model, nodes = args[-1], args[:-1]
            inst = prefix + fields[0].lower()

            # descend into a subcircuit of the file
            if model in subckts:
                inner_ports = subckts[model][0]
                if len(nodes) != len(inner_ports) or params:
                    raise KitError(f"{where}: {fields[0]} joins {len(nodes)} nets to {model}'s "
                                   f"{len(inner_ports)} ports, or passes parameters")
                walk(model, inst + ".", dict(zip(inner_ports, (net(x) for x in nodes))), depth + 1)
                continue

            # read a primitive's width and length
            count = 4 if model in MOS_MODELS else 2 if model in DIODE_MODELS else 3 if model in RESISTOR_MODELS else 0
            if not count:
                raise KitError(f"{where}: {fields[0]} names {model!r}, neither a subcircuit of the file "
                               "nor a known primitive")
            if len(nodes) != count:
                raise KitError(f"{where}: {model} {fields[0]} has {len(nodes)} nets, expected {count}")
            values = {}
            for item in params:
                key, _, text = item.partition("=")
                if key.lower() not in PRIMITIVE_PARAMS:
                    raise KitError(f"{where}: unexpected parameter {item!r}")
                try:
                    values[key.lower()] = spice_value(text)
                except ValueError as exc:
                    raise KitError(f"{where}: {exc}") from None
            if set(values) != set(PRIMITIVE_PARAMS):
                raise KitError(f"{where}: {fields[0]} lacks w or l")
            kind = "mos" if model in MOS_MODELS else "diode" if model in DIODE_MODELS else "resistor"
            devices.append(FlatDevice(inst, kind, model, tuple(net(x) for x in nodes), values["w"], values["l"]))

    ports = subckts[cell][0]
    walk(cell, "", {p: p for p in ports}, 0)
    if not devices:
        raise KitError(f"{path}: {cell} holds no device")
    return FlatNetlist(cell, ports, tuple(devices))


def pad_netlist(pad: Pad, root: Path) -> FlatNetlist:
    """The pad's flat netlist with each tie applied; a tie that matches no net raises."""
    flat = flatten(pad.name, io_netlist_path(root))
    if set(flat.ports) != set(pad.rails) | {p.name for p in pad.pins}:
        raise PadError(f"{pad.source}: pins and rails {sorted(set(pad.rails) | {p.name for p in pad.pins})} "
                       f"differ from the kit's ports {sorted(flat.ports)}")
    renamed = {}
    for local, rail in pad.ties.items():
        hits = [n for n in flat.nets if n.rsplit(".", 1)[-1] == local]
        if not hits:
            raise PadError(f"{pad.source}: tie {local} matches no net of {pad.name}")
        renamed.update({n: rail for n in hits})
    devices = tuple(FlatDevice(d.name, d.kind, d.model, tuple(renamed.get(n, n) for n in d.nodes), d.w, d.l)
                    for d in flat.devices)
    return FlatNetlist(flat.name, flat.ports, devices)


# ---------------------------------------------------------------------------------------------
# States

@dataclass(frozen=True)
class PadState:
    index: int
    inputs: tuple[tuple[str, int], ...]    # every pin a source drives: the inputs, and a three-state pin whose driver is off

    @property
    def levels(self) -> dict[str, int]:
        return dict(self.inputs)

    @property
    def driven(self) -> tuple[str, ...]:
        return tuple(n for n, _ in self.inputs)


def pad_states(pad: Pad) -> list[PadState]:
    """Every assignment of the pad's inputs, the first input slowest. A three-state pin whose
    driver is off in an assignment is a state variable there, driven low and high."""
    states: list[PadState] = []
    for bits in itertools.product((0, 1), repeat=len(pad.inputs)):
        levels = dict(zip(pad.inputs, bits))
        off = [p.name for p in pad.three_states if logic.evaluate(p.three_state, levels)]
        for extra in itertools.product((0, 1), repeat=len(off)):
            states.append(PadState(len(states), tuple(zip(pad.inputs, bits)) + tuple(zip(off, extra))))
    return states


def pad_values(pad: Pad, state: PadState) -> dict[str, int]:
    """Every pin's level in a state: the driven pins', then each output's by its function, taken
    in the order the functions can be evaluated."""
    values = dict(state.levels)
    left = [p for p in pad.outputs if p.name not in values]
    while left:
        ready = [p for p in left if logic.names(p.function) <= set(values)]
        if not ready:
            raise PadError(f"{pad.source}: the functions of {', '.join(p.name for p in left)} read each other")
        for p in ready:
            values[p.name] = logic.evaluate(p.function, values)
            left.remove(p)
    return values


def pad_when(pad: Pad, state: PadState) -> str:
    """The state's when string over the driven pins, as `!pad` or `pad`."""
    return " & ".join(n if v else f"!{n}" for n, v in state.inputs)


# ---------------------------------------------------------------------------------------------
# Network

@dataclass(frozen=True)
class Node:
    source: str      # the source that holds the net: a pg pin, an input pin, or ground
    potential: str   # 0, vdd or iovdd


@dataclass(frozen=True)
class PadElement:
    component: str          # sub, overlap, gidl, junction, gate, reverse, sub_over, gidl_over, overlap_over
    device: str
    key: str                # table key
    high: Node              # the end the current leaves
    low: Node               # the end it enters
    across: tuple[str, str]     # potentials whose difference is the element's voltage
    second: tuple[str, str] | None = None   # a two-voltage element's second voltage


@dataclass(frozen=True)
class PadNetwork:
    pad: str
    state: PadState
    elements: tuple[PadElement, ...]
    nodes: dict             # net -> Node
    stacks: tuple = ()      # Stack per series path through unheld nets


def device_key(d: FlatDevice) -> str:
    """The table family of a device: model, W and L."""
    return f"{d.model}|{d.w:.4g}|{d.l:.4g}"


def element_key(d: FlatDevice, component: str) -> str:
    return f"{device_key(d)}|{component}"


def resolve(pad: Pad, flat: FlatNetlist, state: PadState) -> dict[str, Node]:
    """Every net's source and potential in a state, by propagation through on devices and
    resistors. A net left unknown, or two sources joined, raises."""
    where = f"{pad.name} state {pad_when(pad, state)}"
    known: dict[str, Node] = {}
    for rail, role in pad.rails.items():
        known[rail] = Node("ground" if role == "ground" else rail, ROLE_POTENTIAL[role])
    for name, level in state.inputs:
        known[name] = Node(name, ROLE_POTENTIAL[pad.rails[pad.pin(name).swing]] if level else "0")

    def on(d: FlatDevice) -> bool:
        gate, bulk = known.get(d.nodes[1]), known.get(d.nodes[3])
        return gate is not None and bulk is not None and on_device(d, gate, bulk)

    def join(a: str, b: str, by: str, level: str | None = None) -> bool:
        if a in known and b in known:
            if known[a].potential != known[b].potential:
                raise PadError(f"{where}: {by} joins {a} at {known[a].potential} to {b} at {known[b].potential}")
            return False
        if a in known or b in known:
            src, dst = (a, b) if a in known else (b, a)
            if level is not None and known[src].potential != level:
                return False
            known[dst] = known[src]
            return True
        return False

    # Propagate until nothing changes. An on transistor passes only its bulk's level, since it
    # passes the other one a threshold short; a node so reached belongs to a stack.
    changed = True
    while changed:
        changed = False
        for d in flat.devices:
            if d.kind == "resistor":
                changed |= join(d.nodes[0], d.nodes[1], d.name)
            elif d.kind == "mos" and on(d):
                changed |= join(d.nodes[0], d.nodes[2], d.name, known[d.nodes[3]].potential)
    return known


@dataclass(frozen=True)
class Stack:
    type: str                           # n or p
    devices: tuple[FlatDevice, ...]     # in series, from the far end to the rail end
    on: tuple[bool, ...]                # per device, on with its gate at the far end's level
    far: str                            # held net at the far end
    rail: str                           # held net at the rail end, the devices' bulk level

    @property
    def key(self) -> str:
        return stack_key(self.type, self.devices, self.on)


def stack_key(kind: str, devices, on) -> str:
    """The table family of a stack: its type and each device's family and gate, from the far end."""
    return f"stack|{kind}|" + "/".join(f"{device_key(d)}:{'on' if o else 'off'}" for d, o in zip(devices, on))


def find_stacks(pad: Pad, flat: FlatNetlist, nodes: dict[str, Node], where: str) -> list[Stack]:
    """Series transistors through nets that no source holds. Each such net must join exactly two
    channels of one type and drive no gate, and each stack must end on two held nets, its rail
    end at the devices' bulk level. A device in a stack is on with its gate at the far end's
    level or off with its gate at the rail end's."""
    loose = sorted(n for n in flat.nets if n not in nodes)
    gates_and_bulks = {n for d in flat.devices if d.kind == "mos" for n in (d.nodes[1], d.nodes[3])}
    touching: dict[str, list[FlatDevice]] = {n: [] for n in loose}
    for d in flat.devices:
        for n in set(d.nodes) & set(loose):
            if d.kind != "mos" or n not in (d.nodes[0], d.nodes[2]):
                raise PadError(f"{where}: net {n} is held by no source and reaches {d.name} off its channel")
            touching[n].append(d)
    for n in loose:
        if n in gates_and_bulks:
            raise PadError(f"{where}: net {n} is held by no source and drives a gate or bulk")
        if len(touching[n]) != 2:
            raise PadError(f"{where}: net {n} is held by no source and joins {len(touching[n])} channels, not 2")

    # walk each stack from one held end to the other
    stacks, seen = [], set()
    for start in loose:
        if start in seen:
            continue
        ends, sides = [], []
        for first in touching[start]:
            chain, net, device = [], start, first
            while True:
                chain.append(device)
                other = device.nodes[2] if device.nodes[0] == net else device.nodes[0]
                if other in nodes:
                    ends.append(other)
                    break
                seen.add(other)
                net, device = other, next(d for d in touching[other] if d is not device)
            sides.append(chain)
        seen.add(start)
        devices = list(reversed(sides[0])) + sides[1]
        kind = devices[0].type
        if any(d.type != kind for d in devices):
            raise PadError(f"{where}: stack {', '.join(d.name for d in devices)} mixes device types")
        bulk = {nodes[d.nodes[3]].potential for d in devices}
        if len(bulk) != 1:
            raise PadError(f"{where}: stack {', '.join(d.name for d in devices)} has its bulks at two levels")
        level = bulk.pop()

        # orient the stack from its far end to its rail end
        first, last = ends
        if nodes[last].potential != level:
            first, last, devices = last, first, devices[::-1]
        if nodes[last].potential != level:
            raise PadError(f"{where}: stack {', '.join(d.name for d in devices)} has neither end at its bulk level")
        on = []
        for d in devices:
            gate = nodes[d.nodes[1]].potential
            if gate == nodes[first].potential and on_device(d, nodes[d.nodes[1]], nodes[d.nodes[3]]):
                on.append(True)
            elif gate == level:
                on.append(False)
            else:
                raise PadError(f"{where}: stack device {d.name} has its gate at {gate}, neither the far end's "
                               "level with the device on nor the rail end's")
        if all(on):
            raise PadError(f"{where}: stack {', '.join(d.name for d in devices)} has no device off")
        stacks.append(Stack(kind, tuple(devices), tuple(on), first, last))
    return stacks


def build_pad_network(pad: Pad, flat: FlatNetlist, state: PadState) -> PadNetwork:
    """The DC network of one state: each leakage path an element between two held nets, and each
    stack one element from its far end to its rail end with the gate current of each on device."""
    where = f"{pad.name} state {pad_when(pad, state)}"
    nodes = resolve(pad, flat, state)
    stacks = find_stacks(pad, flat, nodes, where)
    in_stack = {d.name for st in stacks for d in st.devices}
    rank = POTENTIAL_ORDER
    elements: list[PadElement] = []

    def add(component, d, a: Node, b: Node, second=None):
        """An element from the higher of a and b to the lower."""
        if rank[a.potential] == rank[b.potential]:
            return
        high, low = (a, b) if rank[a.potential] > rank[b.potential] else (b, a)
        elements.append(PadElement(component, d.name, element_key(d, component), high, low,
                                   (high.potential, low.potential), second))

    # add each stack, whose sweep holds every current of its devices but the on gates'
    for st in stacks:
        far, rail = nodes[st.far], nodes[st.rail]
        names = ",".join(d.name for d in st.devices)
        if far.potential != rail.potential:
            add_key = f"{st.key}|stack"
            high, low = (far, rail) if rank[far.potential] > rank[rail.potential] else (rail, far)
            elements.append(PadElement("stack", names, add_key, high, low, (high.potential, low.potential)))
        for k, (d, o) in enumerate(zip(st.devices, st.on)):
            gate = nodes[d.nodes[1]]
            if o and gate.potential != rail.potential:
                high, low = (gate, rail) if rank[gate.potential] > rank[rail.potential] else (rail, gate)
                elements.append(PadElement("stack_gate", d.name, f"{st.key}|gate{k}", high, low,
                                           (high.potential, low.potential)))

    for d in flat.devices:
        if d.name in in_stack:
            continue
        ends = [nodes[n] for n in d.nodes]
        if d.kind == "resistor":
            continue
        if d.kind == "diode":
            anode, cathode = ends
            if rank[anode.potential] > rank[cathode.potential]:
                raise PadError(f"{where}: diode {d.name} is forward biased")
            add("reverse", d, cathode, anode)
            continue

        # a transistor
        drain, gate, source, bulk = ends
        if on_device(d, gate, bulk):
            if drain.potential != source.potential:
                raise PadError(f"{where}: {d.name} is on between two potentials")
            if drain.potential != bulk.potential:
                raise PadError(f"{where}: {d.name} is on with its channel off its bulk")
            add("gate", d, gate, drain)
            continue
        if gate.potential == bulk.potential:
            # off with the gate at the bulk: each end off the bulk leaks to gate and bulk
            for end in (drain, source):
                if (rank[end.potential] - rank[bulk.potential]) * (1 if d.type == "n" else -1) < 0:
                    raise PadError(f"{where}: {d.name} has a junction forward biased")
            for end in (drain, source):
                add("overlap", d, end, gate)
                add("gidl", d, end, bulk)
                add("junction", d, end, bulk)
            if drain.potential != source.potential:
                if bulk.potential not in (drain.potential, source.potential):
                    raise PadError(f"{where}: {d.name} is off with neither end at its bulk")
                add("sub", d, drain, source)
            continue

        # Off with the gate beyond the bulk: fit the channel, GIDL and overlap on the gate-drain
        # and source-drain voltages together, since the gate's excess moves all three. Take the
        # end at the bulk as the source, since the kit writes either end first.
        if drain.potential == bulk.potential:
            drain, source = source, drain
        if d.type != "p" or bulk.potential != source.potential or rank[drain.potential] >= rank[source.potential]:
            raise PadError(f"{where}: {d.name} is off with its gate beyond its bulk in a bias the "
                           "tables do not hold (a PMOS with its source at the bulk and its drain below)")
        pair = (gate.potential, drain.potential)
        second = (source.potential, drain.potential)
        elements.append(PadElement("sub_over", d.name, element_key(d, "sub_over"), source, drain, pair, second))
        elements.append(PadElement("gidl_over", d.name, element_key(d, "gidl_over"), bulk, drain, pair, second))
        elements.append(PadElement("overlap_over", d.name, element_key(d, "overlap_over"), gate, drain, pair,
                                   second))
        add("junction", d, bulk, drain)
    return PadNetwork(pad.name, state, tuple(elements), nodes, tuple(stacks))


def on_device(d: FlatDevice, gate: Node, bulk: Node) -> bool:
    """An NMOS is on with its gate above its bulk, a PMOS with its gate below."""
    order = POTENTIAL_ORDER[gate.potential] - POTENTIAL_ORDER[bulk.potential]
    return order > 0 if d.type == "n" else order < 0
