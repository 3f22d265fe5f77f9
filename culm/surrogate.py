"""DC network solve of a cell's states."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit
from .cells import Cell
from .devices import (BOLTZMANN, FIT_RANGE, KELVIN, WEAK_SUPPLY, WEAK_X, Geometry, Link, Tables,
                      chain_key, characterise, geometry_of, table_key)
from .states import State, enumerate_states, when_string
from .switchlevel import chains, device_type, resolve

LOW, HIGH = -1, -2        # node labels of the two rails
MAX_NEWTON = 100          # Newton steps per solve
MAX_STEP = 0.05           # V, largest node move per Newton step
TOLERANCE = 1e-9          # V, last step of a converged solve
WEAK_GUESS = 0.18         # V, first guess of a weak node's distance from its rail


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


@dataclass
class Solution:
    power: np.ndarray                 # W per point
    by_device: dict[str, np.ndarray]  # W per point, by the device whose element reaches the low rail
    nodes: dict[str, np.ndarray]      # V per point of each weak net
    sensitivity: dict[str, np.ndarray]   # d ln I / dV of the leakage a weak net feeds or draws, 1/V
    extrapolated: np.ndarray          # True where a table was extended in T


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

def element_current(element: Element, params: np.ndarray, volts: np.ndarray, supply: np.ndarray,
              temps: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Current and its derivative in the element's voltage, at each point."""
    if element.component == "weak":
        log_i0, slope, body = params.T
        thermal = BOLTZMANN * (temps + KELVIN)
        x = np.maximum(volts, 1e-6)
        tail = -np.expm1(-x / thermal)
        current = np.exp(log_i0 + slope * x + body * supply) * tail
        return current, current * (slope + np.exp(-x / thermal) / thermal / tail)
    log_a, b, c = params.T
    v = np.maximum(volts, 1e-6)
    current = np.exp(log_a + b * np.log(v) - c / v)
    current = np.where(volts > 0, current, 0.0)
    return current, current * (b / v + c / v ** 2)


def solve(network: Network, tables: Tables, supply, temps) -> Solution:
    """Total static power and its parts at each (V, T) point, with the weak nodes solved."""
    supply = np.atleast_1d(np.asarray(supply, dtype=float))
    temps = np.atleast_1d(np.asarray(temps, dtype=float))
    if supply.shape != temps.shape:
        raise SurrogateError("supplies and temperatures differ in length")
    where = f"{network.cell} state {network.state.label}"
    n, m = len(supply), len(network.unknowns)

    # look up each element's parameters
    params, extrapolated = [], np.zeros(n, dtype=bool)
    for e in network.elements:
        p, outside = tables.params(e.key, temps, e.width)
        params.append(p)
        extrapolated |= outside

    # guess each weak node a threshold off its rail
    u = np.empty((n, m))
    for k, (_, kind) in enumerate(network.unknowns):
        u[:, k] = supply - WEAK_GUESS if kind == "n" else WEAK_GUESS

    def potential(label):
        if label == LOW:
            return np.zeros(n)
        if label == HIGH:
            return supply
        return u[:, label]

    # solve KCL at the weak nodes by Newton's method
    for step in range(MAX_NEWTON + 1):
        residual = np.zeros((n, m))
        jacobian = np.zeros((n, m, m))
        for e, p in zip(network.elements, params):
            volts = potential(e.source) - potential(e.sink)
            current, slope = element_current(e, p, volts, supply, temps)
            for node, sense in ((e.sink, 1.0), (e.source, -1.0)):
                if node >= 0:
                    residual[:, node] += sense * current
                    for other, s2 in ((e.source, 1.0), (e.sink, -1.0)):
                        if other >= 0:
                            jacobian[:, node, other] += sense * s2 * slope
        if m == 0:
            break
        delta = np.linalg.solve(jacobian, -residual[:, :, None])[:, :, 0]
        if not np.all(np.isfinite(delta)):
            raise SurrogateError(f"{where}: Newton step is not finite")
        u += np.clip(delta, -MAX_STEP, MAX_STEP)
        if np.abs(delta).max() < TOLERANCE:
            break
    else:
        raise SurrogateError(f"{where}: weak nodes not converged after {MAX_NEWTON} Newton steps "
                             f"(last step {np.abs(delta).max():.3g} V)")

    # check the solution against the rails and the fitted ranges
    if np.any(u < 0) or np.any(u > supply[:, None]):
        raise SurrogateError(f"{where}: a weak node lands outside the rails")
    power = np.zeros(n)
    by_device: dict[str, np.ndarray] = {}
    drain_current, drain_slope = np.zeros((n, m)), np.zeros((n, m))
    for e, p in zip(network.elements, params):
        volts = potential(e.source) - potential(e.sink)
        if e.component == "weak":
            if np.any(volts < WEAK_X[0] / 2) or np.any(volts > 2 * WEAK_X[1]) or \
                    np.any(supply < WEAK_SUPPLY[0]) or np.any(supply > WEAK_SUPPLY[1]):
                raise SurrogateError(f"{where}: weak link {e.device} at {volts.min():.3f} to "
                                     f"{volts.max():.3f} V lies outside its fit")
        elif np.any((volts > 0) & ((volts < FIT_RANGE[0]) | (volts > FIT_RANGE[1]))):
            raise SurrogateError(f"{where}: {e.component} element of {e.device} at {volts.min():.3f} "
                                 f"to {volts.max():.3f} V lies outside the fitted {FIT_RANGE} V")
        current, slope = element_current(e, p, volts, supply, temps)
        for end in {e.source, e.sink}:
            if end >= 0 and e.component != "weak":
                drain_current[:, end] += current
                drain_slope[:, end] += slope
        if e.source == HIGH:
            power += supply * current
        if e.sink == LOW:
            by_device[e.device] = by_device.get(e.device, 0) + supply * current

    # check that the power leaving VDD equals the power reaching the low rail
    sunk = sum(by_device.values()) if by_device else np.zeros(n)
    if np.any(np.abs(sunk - power) > 1e-6 * power):
        raise SurrogateError(f"{where}: KCL does not close ({np.abs(sunk - power).max():.3g} W)")
    nodes = {net: u[:, k] for k, (net, _) in enumerate(network.unknowns)}
    sensitivity = {net: drain_slope[:, k] / drain_current[:, k] for k, (net, _) in enumerate(network.unknowns)}
    return Solution(power, by_device, nodes, sensitivity, extrapolated)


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


def load_tables(process: str, models: list[CellModel], path: Path, run_dir: Path,
                root: Path | None = None, cache: Path | None = None) -> Tables:
    """The device tables of a process corner, characterising on demand what they lack."""
    tables = Tables.load(path) if path.is_file() else Tables(process)
    if tables.process != process:
        raise SurrogateError(f"{path}: tables of mos_{tables.process}, expected mos_{process}")
    geometries, found = needs(models)
    grown = characterise(process, geometries, found, run_dir, tables, root=root, cache=cache)
    if grown is not tables:
        grown.save(path)
    return grown


def evaluate(model: CellModel, tables: Tables, points: list[tuple[float, float]]) -> dict[int, Solution]:
    """Every state of a cell at every (V, T) point."""
    supply = np.array([v for v, _ in points], dtype=float)
    temps = np.array([t for _, t in points], dtype=float)
    return {index: solve(net, tables, supply, temps) for index, net in model.networks.items()}
