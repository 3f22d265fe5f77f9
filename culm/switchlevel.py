"""Switch-level resolver of a cell's states."""
from __future__ import annotations

from dataclasses import dataclass

from .cells import Cell
from .kit import Device, Subckt
from .states import State, write_sequence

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

    # check the outputs
    for pin in cell.outputs:
        if levels[pin.name] is None:
            raise SwitchLevelError(f"{where}: output {pin.name} is undetermined")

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
    kind: str                  # n or p
    devices: tuple[str, ...]   # from the far end to the rail end
    far: int                   # strong group at the far end
    rail: int                  # strong group at the rail end
    carries: bool              # False where both ends sit at the same level


def off_rail(kind: str) -> int:
    """The level of a device type's bulk, at which its off gate and its rail end sit."""
    return 0 if kind == "n" else 1


def chains(resolved: Resolved, subckt: Subckt) -> list[Chain]:
    """Series paths of off devices through floating nodes that touch nothing else."""
    by_name = {d.name: d for d in subckt.devices}
    gates = {resolved.group[d.gate] for d in subckt.devices}
    floating = {g for n, g in resolved.group.items() if resolved.strength[n] == "floating"}

    # list the channels at each floating group
    touching: dict[int, list[Device]] = {g: [] for g in floating}
    for d in subckt.devices:
        for end in (d.drain, d.source):
            if resolved.group[end] in floating:
                touching[resolved.group[end]].append(d)
    for g, devices in touching.items():
        names = ", ".join(resolved.members(g))
        if g in gates:
            raise SwitchLevelError(f"floating node {names} drives a gate; no chain covers it")
        if len(devices) != 2 or any(d.name in resolved.on for d in devices):
            raise SwitchLevelError(f"floating node {names} touches {len(devices)} channels "
                                   f"({', '.join(d.name for d in devices)}); no chain covers it")

    # walk each chain from one end to the other
    out, seen = [], set()
    for g in sorted(floating):
        if g in seen:
            continue
        path, ends = [], []
        for start in touching[g]:
            side, node, device = [], g, start
            while True:
                side.append(device.name)
                nxt = resolved.group[device.source if resolved.group[device.drain] == node else device.drain]
                if nxt not in floating:
                    ends.append(nxt)
                    break
                seen.add(nxt)
                device = next(d for d in touching[nxt] if d.name != device.name)
                node = nxt
            path.append(side)
        seen.add(g)
        names = list(reversed(path[0])) + path[1]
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
            out.append(Chain(kind, tuple(names), first, last, False))
        elif level[last] == off_rail(kind):
            out.append(Chain(kind, tuple(names), first, last, True))
        else:
            out.append(Chain(kind, tuple(reversed(names)), last, first, True))
    return out
