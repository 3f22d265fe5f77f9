"""DC network solve of a cell's states."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit
from .cells import Cell, load_cell
from .devices import (BOLTZMANN, FIT_RANGE, KELVIN, WEAK_SUPPLY, WEAK_X, Geometry, Link, Tables,
                      chain_key, characterise, check_families, geometry_of, sweep_values, table_key)
from .states import State, enumerate_states, when_string
from .switchlevel import chains, device_type, resolve

LOW, HIGH = -1, -2        # node labels of the two rails
MAX_NEWTON = 100          # Newton steps per solve
MAX_STEP = 0.05           # V, largest node move per Newton step
TOLERANCE = 1e-9          # V, last step of a converged solve
WEAK_GUESS = 0.18         # V, first guess of a weak node's distance from its rail
SERVED_TEMPS = (-55.0, 150.0)   # degC, over which the served supply range holds
SERVED_TEMP_STEP = 5.0    # degC
SERVED_SCAN = 0.01        # V, first scan of the served range
SERVED_STEP = 0.001       # V, resolution of its ends


class SurrogateError(Exception):
    pass


@dataclass(frozen=True)
class Element:
    component: str             # sub, overlap, gidl, junction, gate, chain or weak
    devices: tuple[str, ...]   # the device, or a chain's devices from its far end
    key: str                   # table key
    width: float               # m
    source: int                # node the current leaves: LOW, HIGH or an unknown's index
    sink: int                  # node it enters
    shape: tuple[int, ...] = ()   # devices per link of a chain, from its far end

    @property
    def device(self) -> str:
        return self.devices[0]


@dataclass(frozen=True)
class Network:
    cell: str
    state: State
    elements: tuple[Element, ...]
    unknowns: tuple[tuple[str, str], ...]   # (net, type of the device that passes it) per unknown


def device_list(subckt: kit.Subckt) -> dict[str, Geometry]:
    """The surrogate's devices and their geometries, read from the kit's netlist."""
    return {d.name: geometry_of(d) for d in subckt.devices}


def build_network(cell: Cell, subckt: kit.Subckt, state: State, geometries: dict[str, Geometry]) -> Network:
    """The DC network of one state: strong groups on rails, weak groups as unknowns."""
    where = f"{cell.name} state {when_string(cell, state)}"
    resolved = resolve(cell, subckt, state)
    found = chains(resolved, subckt)
    in_chain = {n for c in found for n in c.devices}
    bridged = {(frozenset((d.drain, d.source)), device_type(d)) for d in subckt.devices if d.name in resolved.on}

    # number the weak groups
    weak_groups = sorted({resolved.group[n] for n, k in resolved.strength.items() if k == "weak"})
    index = {g: k for k, g in enumerate(weak_groups)}

    def node(net: str) -> int | None:
        kind = resolved.strength[net]
        if kind == "strong":
            return HIGH if resolved.levels[net] == 1 else LOW
        if kind == "weak":
            return index[resolved.group[net]]
        return None

    elements: list[Element] = []
    passes: dict[int, str] = {}

    def add(component, device, geometry, source, sink):
        key = table_key(geometry.family, component)
        elements.append(Element(component, (device,), key, geometry.w, source, sink))

    for d in subckt.devices:
        g = geometries[d.name]
        kind = device_type(d)
        rail = LOW if kind == "n" else HIGH          # the bulk and the off gate
        other = HIGH if kind == "n" else LOW
        if resolved.strength[d.gate] != "strong":
            raise SurrogateError(f"{where}: gate {d.gate} of {d.name} is {resolved.strength[d.gate]}")
        gate = node(d.gate)
        ends = [node(d.drain), node(d.source)]

        # Refuse a source off the rail whose diffusion differs from the drain's, since the
        # junction tables hold the drain's.
        if (g.as_, g.ps) != (g.ad, g.pd) and ends[1] != rail:
            raise SurrogateError(f"{where}: {d.name} has its source off the rail and a source "
                                 "diffusion unlike its drain's; the junction tables hold the drain's only")

        # add an element from `away` towards the rail, in the sense the current flows
        def toward_rail(component, away, to=rail):
            if kind == "n":
                add(component, d.name, g, away, to)
            else:
                add(component, d.name, g, to, away)

        if gate == other:
            # on: a gate current into a channel at the rail, junctions from a channel off it
            if ends[0] == ends[1]:
                if ends[0] == rail:
                    toward_rail("gate", gate)
                else:
                    toward_rail("junction", ends[0])
                    toward_rail("junction", ends[1])
                continue
            strong = [e for e in ends if e in (LOW, HIGH)]
            weak = [e for e in ends if e not in (LOW, HIGH)]
            if len(strong) != 1 or len(weak) != 1 or strong[0] != other:
                raise SurrogateError(f"{where}: {d.name} is on between nodes the network does not model")

            # The weak link's own gate current, some 1e-17 A at a threshold's overdrive, is left out.
            w = weak[0]
            if passes.setdefault(w, kind) != kind:
                raise SurrogateError(f"{where}: weak node passed by both device types")
            if kind == "n":
                add("weak", d.name, g, other, w)
            else:
                add("weak", d.name, g, w, other)
            toward_rail("junction", strong[0])
            toward_rail("junction", w)
            continue

        # off: each terminal off the rail leaks to the gate and the bulk
        for e in ends:
            if e is None or e == rail:
                continue
            if kind == "n":
                add("overlap", d.name, g, e, gate)
            else:
                add("overlap", d.name, g, gate, e)
            toward_rail("gidl", e)
            toward_rail("junction", e)

        # off: the channel, where no chain holds it
        if d.name in in_chain or ends[0] == ends[1]:
            continue
        if None in ends:
            raise SurrogateError(f"{where}: {d.name} ends on a floating node outside a chain")

        # Leave out a channel off its rail that an on device of its type bridges. Its source is
        # the weak end, a weak level past its gate, so it carries decades less than the on device.
        if rail not in ends:
            if (frozenset((d.drain, d.source)), kind) in bridged:
                continue
            raise SurrogateError(f"{where}: {d.name} is off between two nodes off its rail "
                                 f"(source not at the rail); the network does not model it")
        far = ends[0] if ends[1] == rail else ends[1]
        toward_rail("sub", far)

    # add each chain as one element from its far end to its rail end
    for c in found:
        if not c.carries:
            continue
        links = tuple(tuple(geometries[n] for n in link) for link in c.links)
        shape = tuple(len(link) for link in c.links)
        far = node(resolved.members(c.far)[0])
        near = node(resolved.members(c.rail)[0])
        if near not in (LOW, HIGH) or far is None:
            raise SurrogateError(f"{where}: chain {', '.join(c.devices)} has no rail end")
        key = chain_key(c.kind, links)
        if c.kind == "n":
            elements.append(Element("chain", c.devices, key, links[0][0].w, far, near, shape))
        else:
            elements.append(Element("chain", c.devices, key, links[0][0].w, near, far, shape))

    # name each unknown by its first net
    unknowns = []
    for g in weak_groups:
        k = index[g]
        if k not in passes:
            raise SurrogateError(f"{where}: weak node {resolved.members(g)} has no weak link")
        unknowns.append((resolved.members(g)[0], passes[k]))
    return Network(cell.name, state, tuple(elements), tuple(unknowns))


def network_chains(network: Network, geometries: dict[str, Geometry]) -> list[tuple[str, tuple[Link, ...]]]:
    """(type, links) of each chain element of a network, for the sweeps."""
    out = []
    for e in network.elements:
        if e.component != "chain":
            continue
        bounds = np.cumsum((0,) + e.shape)
        links = tuple(tuple(geometries[n] for n in e.devices[a:b]) for a, b in zip(bounds[:-1], bounds[1:]))
        out.append((geometries[e.device].kind, links))
    return out


# ---------------------------------------------------------------------------------------------
# Solve

def power_law_current(log_a, b, c, volts) -> tuple[np.ndarray, np.ndarray]:
    """I = A V^B exp(-C/V) for V > 0, else 0, and dI/dV."""
    inverse = 1.0 / np.maximum(volts, 1e-6)
    current = np.exp(log_a - b * np.log(inverse) - c * inverse)
    current[volts <= 0] = 0.0
    return current, current * inverse * (b + c * inverse)


def follower_current(log_i0, slope, body, volts, supply, thermal) -> tuple[np.ndarray, np.ndarray]:
    """The weak link's current at overdrive `volts`, and its derivative."""
    x = np.maximum(volts, 1e-6)
    tail = -np.expm1(-x / thermal)
    current = np.exp(log_i0 + slope * x + body * supply) * tail
    return current, current * (slope + np.exp(-x / thermal) / thermal / tail)


def element_current(element: Element, params: np.ndarray, volts: np.ndarray, supply: np.ndarray,
                    temps: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Current and its derivative in the element's voltage, at each point."""
    volts = np.atleast_1d(np.asarray(volts, dtype=float))
    if element.component == "weak":
        return follower_current(*params.T, volts, supply, BOLTZMANN * (temps + KELVIN))
    return power_law_current(*params.T, volts)


class Lookup:
    """Element parameters and rail-to-rail currents of one process corner at a set of points.

    Each (key, W) is looked up once, at the distinct temperatures only, so that a V x T grid
    costs one spline evaluation per temperature, not per point. An element from VDD to the low
    rail sees the supply in every state, so its current is kept for the next state.
    """

    def __init__(self, tables: Tables, supply, temps, shared: dict | None = None):
        self.tables = tables
        self.supply = np.atleast_1d(np.asarray(supply, dtype=float))
        self.temps = np.atleast_1d(np.asarray(temps, dtype=float))
        if self.supply.shape != self.temps.shape or self.supply.ndim != 1:
            raise SurrogateError("supplies and temperatures differ in length")
        self.distinct, self.inverse = np.unique(self.temps, return_inverse=True)
        self.at_distinct: dict[tuple[str, float], tuple[np.ndarray, np.ndarray]] = {} if shared is None else shared
        self.found: dict[tuple[str, float], tuple[np.ndarray, np.ndarray]] = {}
        self.rail: dict[tuple[str, float], np.ndarray] = {}
        self.coarser: dict[tuple, Lookup] = {}

    def serves(self, tables: Tables, supply: np.ndarray, temps: np.ndarray) -> bool:
        return (tables is self.tables and supply.shape == self.supply.shape
                and np.array_equal(supply, self.supply) and np.array_equal(temps, self.temps))

    def params(self, key: str, width: float) -> tuple[np.ndarray, np.ndarray]:
        """Parameters per point, shape (n, 3), and whether each point is extrapolated in T."""
        if (key, width) not in self.found:
            if (key, width) not in self.at_distinct:
                self.at_distinct[(key, width)] = self.tables.params(key, self.distinct, width)
            params, outside = self.at_distinct[(key, width)]
            self.found[(key, width)] = (params[self.inverse], outside[self.inverse])
        return self.found[(key, width)]

    def rail_current(self, key: str, width: float) -> np.ndarray:
        """Current of a power-law element across the whole supply, per point."""
        if (key, width) not in self.rail:
            params, _ = self.params(key, width)
            self.rail[(key, width)] = power_law_current(*params.T, self.supply)[0]
        return self.rail[(key, width)]

    def coarse(self, supply: np.ndarray, temps: np.ndarray) -> "Lookup":
        """A look-up at other points of the same temperatures, sharing what is found."""
        if not np.array_equal(np.unique(temps), self.distinct):
            raise SurrogateError("a coarser look-up must hold the same temperatures")
        tag = (supply.tobytes(), temps.tobytes())
        if tag not in self.coarser:
            self.coarser[tag] = Lookup(self.tables, supply, temps, self.at_distinct)
        return self.coarser[tag]


@dataclass(frozen=True)
class Layout:
    """Index arrays of a network's elements for the vector solve.

    Potentials are held as rows [low rail, high rail, unknowns...]. Active elements touch an
    unknown, weak links first. Each other element lies from VDD to the low rail, or carries no
    current because its ends lie on one rail or the wrong way round.
    """
    active: np.ndarray       # element indexes
    active_weak: int         # how many of them are weak links
    source: np.ndarray       # potential row of each active element's source
    sink: np.ndarray         # potential row of each active element's sink
    incidence: np.ndarray    # (m, active): +1 where the current enters a node, -1 where it leaves
    drains: np.ndarray       # (m, active): 1 where a non-weak element touches a node
    across: np.ndarray       # indexes of the elements from VDD to the low rail
    from_high: np.ndarray    # active indexes (into `active`) whose current leaves VDD
    to_low: np.ndarray       # active indexes whose current reaches the low rail


def layout(network: Network) -> Layout:
    """The network's index arrays for the vector solve."""
    elements, m = network.elements, len(network.unknowns)

    def row(label):
        return {LOW: 0, HIGH: 1}.get(label, label + 2)

    touches = [k for k, e in enumerate(elements) if e.source >= 0 or e.sink >= 0]
    active = [k for k in touches if elements[k].component == "weak"] + \
             [k for k in touches if elements[k].component != "weak"]
    incidence, drains = np.zeros((m, len(active))), np.zeros((m, len(active)))
    for j, k in enumerate(active):
        e = elements[k]
        if e.sink >= 0:
            incidence[e.sink, j] += 1.0
        if e.source >= 0:
            incidence[e.source, j] -= 1.0
        for end in {e.source, e.sink}:
            if end >= 0 and e.component != "weak":
                drains[end, j] = 1.0
    across = [k for k, e in enumerate(elements) if (e.source, e.sink) == (HIGH, LOW)]
    if any(elements[k].component == "weak" for k in across):
        raise SurrogateError(f"{network.cell} state {network.state.label}: a weak link lies between the rails")
    return Layout(np.array(active, dtype=int), sum(elements[k].component == "weak" for k in active),
                  np.array([row(elements[k].source) for k in active], dtype=int),
                  np.array([row(elements[k].sink) for k in active], dtype=int),
                  incidence, drains, np.array(across, dtype=int),
                  np.array([j for j, k in enumerate(active) if elements[k].source == HIGH], dtype=int),
                  np.array([j for j, k in enumerate(active) if elements[k].sink == LOW], dtype=int))


@dataclass
class Solution:
    power: np.ndarray                 # W per point
    nodes: dict[str, np.ndarray]      # V per point of each weak net
    sensitivity: dict[str, np.ndarray]   # d ln I / dV of the leakage a weak net feeds or draws, 1/V
    extrapolated: np.ndarray          # True where a table was extended in T
    unserved: np.ndarray              # True where a point lies outside a fit (strict False only)
    network: Network
    supply: np.ndarray                # V per point
    currents: list[np.ndarray]        # A per point of each element, in the network's order

    @property
    def by_device(self) -> dict[str, np.ndarray]:
        """W per point, by the device whose element reaches the low rail."""
        out: dict[str, np.ndarray] = {}
        for e, current in zip(self.network.elements, self.currents):
            if e.sink == LOW:
                out[e.device] = out.get(e.device, 0) + self.supply * current
        return out


def solve(network: Network, tables: Tables, supply, temps, lookup: Lookup | None = None,
          strict: bool = True, warm: bool = True) -> Solution:
    """Total static power and its parts at each (V, T) point, with the weak nodes solved.

    A point outside the fitted ranges raises; with strict False it is marked unserved instead.
    """
    supply = np.atleast_1d(np.asarray(supply, dtype=float))
    temps = np.atleast_1d(np.asarray(temps, dtype=float))
    if supply.shape != temps.shape:
        raise SurrogateError("supplies and temperatures differ in length")
    if lookup is None:
        lookup = Lookup(tables, supply, temps)
    elif not lookup.serves(tables, supply, temps):
        raise SurrogateError("the look-up holds other tables or other points")
    where = f"{network.cell} state {network.state.label}"
    n, m = len(supply), len(network.unknowns)
    shape = layout(network)
    thermal = BOLTZMANN * (temps + KELVIN)

    # look up each element's parameters
    found = [lookup.params(e.key, e.width) for e in network.elements]
    extrapolated = np.zeros(n, dtype=bool)
    for _, outside in found:
        extrapolated |= outside
    active, count = shape.active, shape.active_weak
    planes = np.ascontiguousarray(np.stack([found[k][0] for k in active], axis=1).transpose(2, 1, 0)) \
        if len(active) else np.zeros((3, 0, n))
    weak_planes, power_planes = planes[:, :count], planes[:, count:]

    def currents(volts):
        """Current and slope of the active elements at their voltages."""
        current, slope = np.empty_like(volts), np.empty_like(volts)
        current[:count], slope[:count] = follower_current(*weak_planes, volts[:count], supply, thermal)
        current[count:], slope[count:] = power_law_current(*power_planes, volts[count:])
        return current, slope

    # guess each weak node a threshold off its rail
    potentials = np.empty((m + 2, n))
    potentials[0], potentials[1] = 0.0, supply
    offsets = np.full((m, n), WEAK_GUESS)

    # On a grid of many supplies per temperature, take each node's distance from its rail from
    # a first solve at three supplies, interpolated in V. Newton then starts millivolts from
    # the answer, where a fixed guess leaves it some 70 mV off at the ends of the range.
    distinct = len(lookup.distinct)
    if warm and m and n >= 6 * distinct and supply.max() > supply.min():
        levels = np.linspace(supply.min(), supply.max(), 3)
        coarse_supply, coarse_temps = np.repeat(levels, distinct), np.tile(lookup.distinct, 3)
        first = solve(network, tables, coarse_supply, coarse_temps,
                      lookup.coarse(coarse_supply, coarse_temps), strict=False, warm=False)
        upper = np.clip(np.searchsorted(levels, supply), 1, 2)
        fraction = (supply - levels[upper - 1]) / (levels[upper] - levels[upper - 1])
        for k, (net, kind) in enumerate(network.unknowns):
            distance = coarse_supply - first.nodes[net] if kind == "n" else first.nodes[net]
            distance = np.where(np.isfinite(distance) & (distance > 0) & (distance < coarse_supply),
                                distance, WEAK_GUESS).reshape(3, distinct)
            below, above = distance[upper - 1, lookup.inverse], distance[upper, lookup.inverse]
            offsets[k] = below + fraction * (above - below)
    for k, (_, kind) in enumerate(network.unknowns):
        potentials[k + 2] = supply - offsets[k] if kind == "n" else offsets[k]
    u = potentials[2:]

    # solve KCL at the weak nodes by Newton's method
    unsettled = np.zeros(n, dtype=bool)
    for _ in range(MAX_NEWTON + 1):
        if m == 0:
            break
        current, slope = currents(potentials[shape.source] - potentials[shape.sink])
        residual = shape.incidence @ current
        jacobian = -np.einsum("ke,be,en->nkb", shape.incidence, shape.incidence, slope, optimize=True)
        delta = np.linalg.solve(jacobian, -residual.T[:, :, None])[:, :, 0].T
        finite = np.all(np.isfinite(delta), axis=0)
        if not np.all(finite):
            if strict:
                raise SurrogateError(f"{where}: Newton step is not finite")
            unsettled |= ~finite
            delta[:, ~finite] = 0.0
        u += np.clip(delta, -MAX_STEP, MAX_STEP)
        if np.abs(delta).max() < TOLERANCE:
            break
    else:
        if strict:
            raise SurrogateError(f"{where}: weak nodes not converged after {MAX_NEWTON} Newton steps "
                                 f"(last step {np.abs(delta).max():.3g} V)")
        unsettled |= np.abs(delta).max(axis=0) >= TOLERANCE

    # check the solution against the rails
    off_rails = np.any(u < 0, axis=0) | np.any(u > supply, axis=0)
    if strict and np.any(off_rails):
        raise SurrogateError(f"{where}: a weak node lands outside the rails")

    # evaluate the active elements at the solution
    volts = potentials[shape.source] - potentials[shape.sink]
    current, slope = currents(volts)

    # check each element against its fitted range
    outside = np.zeros_like(volts, dtype=bool)
    x, v = volts[:count], volts[count:]
    outside[:count] = (x < WEAK_X[0] / 2) | (x > 2 * WEAK_X[1]) | \
        (supply < WEAK_SUPPLY[0]) | (supply > WEAK_SUPPLY[1])
    outside[count:] = (v > 0) & ((v < FIT_RANGE[0]) | (v > FIT_RANGE[1]))
    across_outside = (supply < FIT_RANGE[0]) | (supply > FIT_RANGE[1]) if len(shape.across) \
        else np.zeros(n, dtype=bool)
    if strict and (np.any(outside) or np.any(across_outside)):
        bad = {int(active[j]): volts[j] for j in np.flatnonzero(outside.any(axis=1))}
        if np.any(across_outside):
            bad.update({int(k): supply for k in shape.across})
        k = min(bad)
        e, v = network.elements[k], bad[k]
        if e.component == "weak":
            raise SurrogateError(f"{where}: weak link {e.device} at {v.min():.3f} to "
                                 f"{v.max():.3f} V lies outside its fit")
        raise SurrogateError(f"{where}: {e.component} element of {e.device} at {v.min():.3f} "
                             f"to {v.max():.3f} V lies outside the fitted {FIT_RANGE} V")

    # sum the power from VDD and the power reaching the low rail
    rail = [lookup.rail_current(network.elements[k].key, network.elements[k].width) for k in shape.across]
    through = np.sum(rail, axis=0) if rail else np.zeros(n)
    power = supply * (through + current[shape.from_high].sum(axis=0))
    sunk = supply * (through + current[shape.to_low].sum(axis=0))

    # check that the power leaving VDD equals the power reaching the low rail
    unclosed = np.abs(sunk - power) > 1e-6 * power
    if strict and np.any(unclosed):
        raise SurrogateError(f"{where}: KCL does not close ({np.abs(sunk - power).max():.3g} W)")

    # keep every element's current, zero where it carries none
    per_element = [np.zeros(n)] * len(network.elements)
    for j, k in enumerate(active):
        per_element[k] = current[j]
    for k, r in zip(shape.across, rail):
        per_element[k] = r
    nodes = {net: u[k].copy() for k, (net, _) in enumerate(network.unknowns)}
    drain_current, drain_slope = shape.drains @ current, shape.drains @ slope
    sensitivity = {net: drain_slope[k] / drain_current[k] for k, (net, _) in enumerate(network.unknowns)}
    unserved = unsettled | off_rails | outside.any(axis=0) | across_outside | unclosed
    return Solution(power, nodes, sensitivity, extrapolated, unserved, network, supply, per_element)


# ---------------------------------------------------------------------------------------------
# Cells

@dataclass
class CellModel:
    cell: Cell
    subckt: kit.Subckt
    geometries: dict[str, Geometry]
    networks: dict[int, Network]      # by state index


def cell_model(cell: Cell, root: Path) -> CellModel:
    """The networks of every state of a cell, from the kit's netlist."""
    subckt = kit.read_subckt(cell.name, kit.netlist_path(root))
    geometries = device_list(subckt)
    networks = {s.index: build_network(cell, subckt, s, geometries) for s in enumerate_states(cell)}
    return CellModel(cell, subckt, geometries, networks)


def needs(models: list[CellModel]) -> tuple[list[Geometry], list[tuple[str, tuple[Link, ...]]]]:
    """Every geometry and chain the cells' networks use."""
    geometries = sorted({g for m in models for g in m.geometries.values()}, key=lambda g: (g.family, g.w))
    found = {}
    for m in models:
        for net in m.networks.values():
            for kind, geos in network_chains(net, m.geometries):
                found[chain_key(kind, geos)] = (kind, geos)
    return geometries, [found[k] for k in sorted(found)]


def served_rule() -> dict:
    """What the served range depends on besides the tables, kept with it."""
    return {"temps": list(SERVED_TEMPS), "temp_step": SERVED_TEMP_STEP, "scan": SERVED_SCAN,
            "step": SERVED_STEP, "fit_range": list(FIT_RANGE), "weak_x": list(WEAK_X),
            "weak_supply": list(WEAK_SUPPLY)}


def served_range(models: list[CellModel], tables: Tables) -> dict:
    """The lowest and highest supply at which every element of every state of the cells stays
    inside its fit over SERVED_TEMPS, found on a 10 mV scan and refined to 1 mV at each end.

    The fit ranges alone do not give it: a junction that faces a weak node sees the supply less
    the node's distance from its rail, which grows in the cold and at slow corners.
    """
    temps = sweep_values(SERVED_TEMPS[0], SERVED_TEMPS[1], SERVED_TEMP_STEP)
    weak = any(e.component == "weak" for m in models for net in m.networks.values() for e in net.elements)
    low = max(FIT_RANGE[0], WEAK_SUPPLY[0]) if weak else FIT_RANGE[0]
    high = min(FIT_RANGE[1], WEAK_SUPPLY[1]) if weak else FIT_RANGE[1]

    def served(supplies):
        """Whether every state is served at each supply, at every temperature."""
        point_supply, point_temps = np.repeat(supplies, len(temps)), np.tile(temps, len(supplies))
        lookup = Lookup(tables, point_supply, point_temps)
        good = np.ones(len(point_supply), dtype=bool)
        for m in models:
            for net in m.networks.values():
                good &= ~solve(net, tables, point_supply, point_temps, lookup, strict=False).unserved
        return good.reshape(len(supplies), len(temps)).all(axis=1)

    # scan in 10 mV steps; the served supplies must form one range
    scan = np.round(sweep_values(low, high, SERVED_SCAN), 6)
    good = served(scan)
    where = f"mos_{tables.process}, {', '.join(m.cell.name for m in models)}"
    if not good.any():
        raise SurrogateError(f"{where}: no supply from {low:g} to {high:g} V is served over "
                             f"{SERVED_TEMPS[0]:g} to {SERVED_TEMPS[1]:g} degC")
    first, last = np.flatnonzero(good)[[0, -1]]
    if not good[first:last + 1].all():
        gaps = ", ".join(f"{v:.3f}" for v in scan[first:last + 1][~good[first:last + 1]])
        raise SurrogateError(f"{where}: the served supplies are not one range; {gaps} V are not served")

    # refine each end in 1 mV steps between the last supply served and the first not served
    steps = SERVED_STEP * np.arange(1, round(SERVED_SCAN / SERVED_STEP))
    lowest, highest = float(scan[first]), float(scan[last])
    if first > 0:
        candidates = np.append(np.round(scan[first - 1] + steps, 6), scan[first])
        bad = np.flatnonzero(~np.append(served(candidates[:-1]), True))
        lowest = float(candidates[bad[-1] + 1] if len(bad) else candidates[0])
    if last < len(scan) - 1:
        candidates = np.insert(np.round(scan[last] + steps, 6), 0, scan[last])
        bad = np.flatnonzero(~np.insert(served(candidates[1:]), 0, True))
        highest = float(candidates[bad[0] - 1] if len(bad) else candidates[-1])
    return {"lowest": round(lowest, 6), "highest": round(highest, 6), "temps": list(SERVED_TEMPS),
            "cells": sorted(m.cell.name for m in models), "rule": served_rule()}


def load_tables(process: str, models: list[CellModel], path: Path, run_dir: Path,
                root: Path | None = None, cache: Path | None = None) -> Tables:
    """The device tables of a process corner, characterising on demand what they lack, with the
    supply range they serve for the cells."""
    tables = Tables.load(path) if path.is_file() else Tables(process)
    if tables.process != process:
        raise SurrogateError(f"{path}: tables of mos_{tables.process}, expected mos_{process}")

    # keep the tables as they are when they hold every entry and a current served range
    names = {m.cell.name for m in models}
    geometries, found = needs(models)
    check_families(geometries + [g for _, c in found for link in c for g in link])
    lack_g, lack_c = tables.missing(geometries, [c for _, c in found], [k for k, _ in found])
    if not lack_g and not lack_c and tables.served is not None \
            and names <= set(tables.served["cells"]) and tables.served["rule"] == served_rule():
        return tables

    # Sweep what the cells asked for and the cells of the earlier range lack, in one pass, since
    # a family short of a width is swept again whole over the geometries given.
    earlier = set(tables.served["cells"]) if tables.served else set()
    known = {m.cell.name: m for m in models}
    root = kit.kit_root() if root is None else root
    everyone = [known.get(name) or cell_model(load_cell(name), root) for name in sorted(names | earlier)]
    geometries, found = needs(everyone)
    grown = characterise(process, geometries, found, run_dir, tables, root=root, cache=cache)

    # find the served range over every cell, and keep it with the tables
    grown.served = served_range(everyone, grown)
    print(f"mos_{process}: served supplies {grown.served['lowest']:.3f} to {grown.served['highest']:.3f} V "
          f"over {SERVED_TEMPS[0]:g} to {SERVED_TEMPS[1]:g} degC for {len(everyone)} cell(s)", flush=True)
    grown.save(path)
    return grown


def evaluate(model: CellModel, tables: Tables, points: list[tuple[float, float]]) -> dict[int, Solution]:
    """Every state of a cell at every (V, T) point."""
    supply = np.array([v for v, _ in points], dtype=float)
    temps = np.array([t for _, t in points], dtype=float)
    lookup = Lookup(tables, supply, temps)
    return {index: solve(net, tables, supply, temps, lookup) for index, net in model.networks.items()}
