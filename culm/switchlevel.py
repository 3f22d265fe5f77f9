"""Switch-level resolver of a cell's states."""
from __future__ import annotations

from dataclasses import dataclass

from .cells import Cell
from .kit import Device, Subckt
from .states import State, pin_values, write_sequence

MAX_SWEEPS = 200   # relaxation passes per input change
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


class SwitchLevelError(Exception):
    pass


@dataclass(frozen=True)
class Resolved:
    levels: dict[str, int | None]   # net -> 0, 1, or None where no level was ever set
    strength: dict[str, str]        # net -> strong, weak or floating
    group: dict[str, int]           # net -> index of its strong group
    on: frozenset[str]              # devices that conduct

    def members(self, index: int) -> list[str]:
        return sorted(n for n, g in self.group.items() if g == index)


def device_type(device: Device) -> str:
    if device.model == NMOS:
        return "n"
    if device.model == PMOS:
        return "p"
    raise SwitchLevelError(f"device {device.name}: model {device.model} is not a low-voltage MOSFET")


def _on_level(device: Device) -> int:
    return 1 if device_type(device) == "n" else 0


class _Union:
    def __init__(self, items):
        self.parent = {i: i for i in items}

    def find(self, item):
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)

    def groups(self) -> dict:
        out: dict = {}
        for item in self.parent:
            out.setdefault(self.find(item), []).append(item)
        return out


def _conducting(devices, levels) -> list[Device]:
    return [d for d in devices if levels[d.gate] == _on_level(d)]


def _settle(devices, nets, drivers: dict[str, int], levels: dict, where: str) -> None:
    """Relax the node levels in place until no level changes."""
    for _ in range(MAX_SWEEPS):
        # join nets through conducting channels
        union = _Union(nets)
        for d in _conducting(devices, levels):
            union.join(d.drain, d.source)

        # give each group its drivers' level, or keep its stored level
        changed, fights = False, []
        for members in union.groups().values():
            driven = {drivers[n] for n in members if n in drivers}
            stored = {levels[n] for n in members if levels[n] is not None}
            if len(driven) == 2:
                fights.append(members)
                continue
            if driven:
                level = driven.pop()
            elif len(stored) == 1:
                level = stored.pop()
            else:
                continue
            for n in members:
                if levels[n] != level:
                    levels[n] = level
                    changed = True
        if not changed:
            if fights:
                names = ", ".join(sorted(fights[0]))
                raise SwitchLevelError(f"{where}: group driven both ways ({names})")
            return
    raise SwitchLevelError(f"{where}: levels still change after {MAX_SWEEPS} passes")


def resolve(cell: Cell, subckt: Subckt, state: State) -> Resolved:
    """Replay the state's write sequence on the transistor graph."""
    where = f"{cell.name} state {state.label}"
    rails = {"VDD": 1, "VSS": 0}
    nets = sorted({n for d in subckt.devices for n in (d.drain, d.gate, d.source)} | set(subckt.ports))
    for rail in rails:
        if rail not in nets:
            raise SwitchLevelError(f"{where}: no rail {rail}")
    for d in subckt.devices:
        device_type(d)

    # replay the write sequence
    seq = write_sequence(cell, state)
    inputs = dict(seq.start)
    levels: dict[str, int | None] = {n: None for n in nets}
    _settle(subckt.devices, nets, {**rails, **inputs}, levels, f"{where}, at start")
    for time, pin, level in seq.events:
        inputs[pin] = level
        _settle(subckt.devices, nets, {**rails, **inputs}, levels, f"{where}, after {pin} = {level} at {time:.3g} s")

    # check every gate
    for d in subckt.devices:
        if levels[d.gate] is None:
            raise SwitchLevelError(f"{where}: gate node {d.gate} of {d.name} is undetermined")

    # check each output against its function in the state
    want = pin_values(cell, state)
    for pin in cell.outputs:
        if levels[pin.name] is None:
            raise SwitchLevelError(f"{where}: output {pin.name} is undetermined")
        if levels[pin.name] != want[pin.name]:
            raise SwitchLevelError(f"{where}: output {pin.name} resolves to {levels[pin.name]}, "
                                   f"where its function {pin.function} gives {want[pin.name]}")

    # join nets through devices that pass their level strongly
    on = _conducting(subckt.devices, levels)
    strong = _Union(nets)
    for d in on:
        if levels[d.drain] == 1 - _on_level(d):
            strong.join(d.drain, d.source)

    # mark each strong group strong, weak or floating
    drivers = {**rails, **inputs}
    logical = _Union(nets)
    for d in on:
        logical.join(d.drain, d.source)
    driven_roots = {logical.find(n) for n in drivers}
    strength, group = {}, {}
    for index, members in enumerate(sorted(strong.groups().values(), key=lambda m: sorted(m)[0])):
        if any(n in drivers for n in members):
            kind = "strong"
        elif logical.find(members[0]) in driven_roots:
            kind = "weak"
        else:
            kind = "floating"
        for n in members:
            strength[n] = kind
            group[n] = index
    return Resolved(dict(levels), strength, group, frozenset(d.name for d in on))


@dataclass(frozen=True)
class Chain:
    kind: str                          # n or p
    links: tuple[tuple[str, ...], ...]   # devices of each link, in parallel, from the far end
    far: int                           # strong group at the far end
    rail: int                          # strong group at the rail end
    carries: bool                      # False where both ends sit at the same level

    @property
    def devices(self) -> tuple[str, ...]:
        return tuple(n for link in self.links for n in link)


def off_rail(kind: str) -> int:
    """The level of a device type's bulk, at which its off gate and its rail end sit."""
    return 0 if kind == "n" else 1


def chains(resolved: Resolved, subckt: Subckt) -> list[Chain]:
    """Series paths of off devices through floating nodes that touch nothing else.

    A link of a chain is one device or several in parallel between the same two nodes. A
    floating node must join exactly two links.
    """
    by_name = {d.name: d for d in subckt.devices}
    gates = {d.gate for d in subckt.devices}
    floating = {n for n, k in resolved.strength.items() if k == "floating"}

    # Group the channels at each floating net by the net at their other end. Key by net, not by
    # group, since a path that leaves a strong group and comes back to it is a chain too.
    sides: dict[str, dict[str, list[str]]] = {n: {} for n in floating}
    for d in subckt.devices:
        for here, there in ((d.drain, d.source), (d.source, d.drain)):
            if here in floating:
                sides[here].setdefault(there, []).append(d.name)
    for net, links in sides.items():
        devices = sorted({n for link in links.values() for n in link})
        if net in gates:
            raise SwitchLevelError(f"floating node {net} drives a gate; no chain covers it")
        if len(links) != 2 or net in links or any(n in resolved.on for n in devices):
            raise SwitchLevelError(f"floating node {net} touches {len(devices)} channels "
                                   f"({', '.join(devices)}) in {len(links)} links; no chain covers it")

    # walk each chain from one end to the other
    out, seen = [], set()
    for net in sorted(floating):
        if net in seen:
            continue
        path, ends, walked = [], [], {net}
        for first in sorted(sides[net]):
            side, node, nxt = [], net, first
            while True:
                side.append(tuple(sorted(sides[node][nxt])))
                if nxt not in floating:
                    ends.append(resolved.group[nxt])
                    break
                if nxt in walked:
                    raise SwitchLevelError(f"floating nodes {', '.join(sorted(walked))} form a loop that "
                                           "reaches no strong node; no chain covers them")
                walked.add(nxt)
                node, nxt = nxt, next(k for k in sides[nxt] if k != node)
            path.append(side)
        seen |= walked
        links = list(reversed(path[0])) + path[1]
        names = [n for link in links for n in link]
        kind = device_type(by_name[names[0]])
        if any(device_type(by_name[n]) != kind for n in names):
            raise SwitchLevelError(f"chain {', '.join(names)} mixes device types")
        for n in names:
            if resolved.levels[by_name[n].gate] != off_rail(kind):
                raise SwitchLevelError(f"chain {', '.join(names)}: gate of {n} is not at its off rail")

        # orient the chain from its far end to its rail end
        first, last = ends
        level = {e: resolved.levels[resolved.members(e)[0]] for e in ends}
        if level[first] == level[last]:
            out.append(Chain(kind, tuple(links), first, last, False))
        elif level[last] == off_rail(kind):
            out.append(Chain(kind, tuple(links), first, last, True))
        else:
            out.append(Chain(kind, tuple(reversed(links)), last, first, True))
    return out
