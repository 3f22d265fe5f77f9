"""IO pad core input capacitance."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ..capacitance import (EDGE, HOLD, TMAX, TSTEP, WINDOW, edge_capacitances, round_time, settled_charges,
                           window_measures)
from ..corners import PROCESS_CORNERS
from ..ngspice import NgspiceError, Progress, fill_template, run_deck
from ..reference import compose_values
from .capacitance import PICOFARAD, PadCapacitanceError, _positive, point_wheres, setup, swing_role
from .netlist import FlatDevice, FlatNetlist, Pad
from .reference import netlist_lines
from .tables import GMIN

DECKS = Path(__file__).resolve().parents[2] / "decks"
METHOD = "transient edges"
MAX_POINTS = 8     # per session, bounding the work by transients, never by seconds
PREFIXES = ("qi_", "ie_", "iq_", "pt_", "pv_", "pio_")


@dataclass(frozen=True)
class EdgeCharge:
    rise: float    # C the pin's source delivers over the rising edge's window
    fall: float    # C the pin's source takes back over the falling edge's window
    swing: float   # V


def edge_pins(pad: Pad) -> tuple[str, ...]:
    """The inputs on the core supply, in the description's order."""
    return tuple(p for p in pad.inputs if swing_role(pad, p) == "core")


def input_stage(pad: Pad, flat: FlatNetlist, pin: str) -> FlatNetlist:
    """The devices that fix the operating point of every device whose gate is the pin: the
    channel-connected groups those gates belong to, and the groups that drive their other gates,
    on to the pins and rails. The devices left out touch the kept groups' nets by their gates
    alone, so no current or charge of the pin flows through them."""
    where = f"{pad.name} pin {pin}"
    held = set(pad.rails) | set(pad.inputs)

    # join the nets of each device's channel, junctions and bulk, leaving out the held ones
    parent: dict[str, str] = {}

    def find(net: str) -> str:
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    def terminals(d: FlatDevice) -> list[str]:
        return [n for i, n in enumerate(d.nodes) if not (d.kind == "mos" and i == 1)]

    for d in flat.devices:
        nets = [n for n in terminals(d) if n not in held]
        for a, b in zip(nets, nets[1:]):
            parent[find(a)] = find(b)

    # name each device's group, a device between held nets alone a group of its own
    def group(d: FlatDevice) -> str:
        nets = [n for n in terminals(d) if n not in held]
        return find(nets[0]) if nets else f"device {d.name}"

    groups: dict[str, list[FlatDevice]] = {}
    for d in flat.devices:
        groups.setdefault(group(d), []).append(d)

    # start from the groups the pin's gates belong to
    if any(pin in terminals(d) for d in flat.devices):
        raise PadCapacitanceError(f"{where}: the pin reaches a channel, junction or bulk, so no input stage "
                                  "stands apart from the pad")
    todo = [group(d) for d in flat.devices if d.kind == "mos" and d.nodes[1] == pin]
    if not todo:
        raise PadCapacitanceError(f"{where}: the pin reaches no gate")

    # add the group that drives each other gate of a kept group
    kept: set[str] = set()
    while todo:
        name = todo.pop()
        if name in kept:
            continue
        kept.add(name)
        for d in groups[name]:
            if d.kind != "mos" or d.nodes[1] in held:
                continue
            if find(d.nodes[1]) not in groups:
                raise PadCapacitanceError(f"{where}: gate net {d.nodes[1]} of {d.name} has no device driving it")
            todo.append(find(d.nodes[1]))

    # keep the pad's order of devices and ports
    devices = tuple(d for d in flat.devices if group(d) in kept)
    nets = {n for d in devices for n in d.nodes}
    return FlatNetlist(flat.name, tuple(p for p in flat.ports if p in nets), devices)


def stages(pad: Pad, flat: FlatNetlist) -> dict[str, FlatNetlist]:
    """Each core input's stage.

    Take a core input's capacitance on its stage alone, since with the whole pad the operating
    point fails near the level shifter's trip and the transient stalls on the output clamps'
    gate diodes.
    """
    return {pin: input_stage(pad, flat, pin) for pin in edge_pins(pad)}


def edge_times() -> tuple[float, float, float]:
    """Start of the rising and the falling edge, and the end of the transient, s."""
    return round_time(HOLD), round_time(HOLD + WINDOW), round_time(HOLD + 2 * WINDOW)


def pwl_points() -> list[tuple[float, int]]:
    """(time, 0/1 level) corners of a measured pin's source: held at 0, a rising edge, a falling edge."""
    rise, fall, _ = edge_times()
    return [(0.0, 0), (rise, 0), (round_time(rise + EDGE), 1), (fall, 1), (round_time(fall + EDGE), 0)]


def result_names(pad: Pad, count: int) -> set[str]:
    """Result names as ngspice prints them, in lower case."""
    names = set()
    for pi in range(count):
        names |= {f"pt_k{pi}", f"pv_k{pi}", f"pio_k{pi}"}
        for pin in edge_pins(pad):
            tag = f"{pin.lower()}_k{pi}"
            names |= {f"qi_{w}_{tag}" for w in (1, 2)}
            names |= {f"{kind}_{w}_{tag}" for kind in ("ie", "iq") for w in (0, 1, 2)}
    return names


def render_deck(pad: Pad, copies: dict[str, FlatNetlist], process: str, points: list[tuple[float, float, float]],
                template: Path = DECKS / "pad_input_capacitance.sp") -> tuple[str, set[str]]:
    """The deck of one session over (core, IO, T) points and the result names it must print,
    each core input on its stage's netlist."""
    # check the process corner, the points and the copies
    if process not in PROCESS_CORNERS:
        raise PadCapacitanceError(f"process corner {process!r} is not one of {', '.join(PROCESS_CORNERS)}")
    if not points:
        raise PadCapacitanceError(f"{pad.name}: no point to run")
    if list(copies) != list(edge_pins(pad)):
        raise PadCapacitanceError(f"{pad.name}: copies of {list(copies)}, expected {list(edge_pins(pad))}")

    # define each stage, then drive the rails, grounds at 0
    subcircuits = []
    for k, flat in enumerate(copies.values()):
        lines, _ = netlist_lines(flat, sense=False)
        subcircuits += [f".subckt culm_stage_{k} {' '.join(flat.ports)}", *lines, f".ends culm_stage_{k}"]
    sources = [f"V{r} {r} 0 dc 0" for r in pad.rails]
    rails = [f"  alter V{pad.rail_of('core')} dc = $&vc", f"  alter V{pad.rail_of('io')} dc = $&vi"]

    # Write a lone value twice, since ngspice makes a one-value compose a scalar it cannot index.
    twice = 2 if len(points) == 1 else 1
    corners = pwl_points()
    vectors = [f"compose cores values {compose_values([p[0] for p in points] * twice)}",
               f"compose ios values {compose_values([p[1] for p in points] * twice)}",
               f"compose temps values {compose_values([p[2] for p in points] * twice)}",
               f"compose t_edges values {compose_values([x for t, _ in corners for x in (t, 0.0)])}",
               f"compose l_edges values {compose_values([x for _, v in corners for x in (0.0, float(v))])}"]

    # lay out each copy: the measured pin's PWL, a DC level on each held pin its stage reads
    rise, fall, end = edge_times()
    instances, held_alters, saves, measures = [], [], [], []
    for k, (measured, flat) in enumerate(copies.items()):
        node, tag = f"c{k}_{measured}", f"{measured.lower()}_k{{$pi}}"
        sources.append(f"V{node} {node} 0 pwl(0 0 1 0)")
        held_alters += ["  let pw = t_edges + vc * l_edges", f"  alter @V{node}[pwl] = [ $&pw ]"]
        for held, level in setup(pad, measured).held.items():
            if held in flat.ports:
                supply = "$&vi" if swing_role(pad, held) == "io" else "$&vc"
                sources.append(f"Vc{k}_{held} c{k}_{held} 0 dc 0")
                held_alters.append(f"  alter Vc{k}_{held} dc = " + (supply if level else "0"))
        instances.append(f"Xc{k} {' '.join(p if p in pad.rails else f'c{k}_{p}' for p in flat.ports)} culm_stage_{k}")
        saves += [f"v({node})", f"i(V{node})"]

        measures += window_measures(f"V{node}", tag, rise, fall, end)

    # fill the template's fields
    fields = {
        "CELL": pad.name, "PROCESS": process, "SUBCIRCUITS": "\n".join(subcircuits),
        "SOURCES": "\n".join(sources), "COPIES": "\n".join(instances),
        "GMIN": repr(GMIN), "ABSTOL": repr(pad.abstol), "VECTORS": "\n".join(vectors), "SAVES": " ".join(saves),
        "POINT_INDEXES": " ".join(str(i) for i in range(len(points))),
        "RAILS": "\n".join(rails), "HELD": "\n".join(held_alters), "MEASURES": "\n".join(measures),
        "TSTEP": repr(TSTEP), "TSTOP": repr(end), "TMAX": repr(TMAX),
    }
    text = fill_template(template, fields, PadCapacitanceError)
    return text, result_names(pad, len(points))


def pin_charges(pad: Pad, values: dict[str, float], pi: int, where: str) -> dict[str, EdgeCharge]:
    """Each core input's rise and fall charges at point `pi`, with the settle check of every
    window and of the hold. A missing or non-finite value raises, naming `where`."""
    out = {}
    for pin in edge_pins(pad):
        tag = f"{pin.lower()}_k{pi}"
        for name in [f"qi_{w}_{tag}" for w in (1, 2)] + [f"{kind}_{w}_{tag}" for kind in ("ie", "iq") for w in (0, 1, 2)]:
            if name not in values or not math.isfinite(values[name]):
                raise PadCapacitanceError(f"{where}: pin {pin}: {name} = {values.get(name)!r}")

        # take the settled charges of the rising and the falling window
        charges = settled_charges(values, tag, ("rise", "fall"), f"{where}: pin {pin}", PadCapacitanceError)
        out[pin] = EdgeCharge(charges[0], charges[1], values[f"pv_k{pi}"])
    return out


def run_session(pad: Pad, copies: dict[str, FlatNetlist], process: str, points: list[tuple[float, float, float]],
                run_dir: Path, root: Path | None = None, cache: Path | None = None,
                max_points: int = MAX_POINTS) -> tuple[list[dict[str, EdgeCharge]], dict]:
    """Each core input's charges at every (core, IO, T) point, one transient a point, in one session."""
    # bound the session by its transients
    points = [(float(a), float(b), float(c)) for a, b, c in points]
    if len(set(points)) != len(points):
        raise PadCapacitanceError(f"{pad.name}: a point is given twice")
    if len(points) > max_points:
        raise PadCapacitanceError(f"{pad.name} at {process}: {len(points)} transients exceed the limit of {max_points}")

    # run the deck
    text, expected = render_deck(pad, copies, process, points)
    progress = Progress(f"{pad.name} core input capacitance at mos_{process}", "pv_", len(points))
    try:
        values = run_deck(text, run_dir, PREFIXES, expected, root, progress, cache)
    except NgspiceError as exc:
        raise PadCapacitanceError(f"{pad.name} at {process}, core inputs: {exc}") from None

    # check that ngspice read every point, then take the charges
    wheres = point_wheres(pad, process, points, values, run_dir)
    return [pin_charges(pad, values, pi, where) for pi, where in enumerate(wheres)], values


def pin_record(pad: Pad, pin: str, charge: EdgeCharge, stage: FlatNetlist) -> dict:
    """One core input's entry in the results."""
    rise, fall, mean = edge_capacitances(charge.rise, charge.fall, charge.swing)
    return {
        "method": METHOD, "direction": pad.pin(pin).direction, "three_state": None,
        "swing_pin": pad.pin(pin).swing, "swing": charge.swing, "held": dict(setup(pad, pin).held),
        "stage_devices": len(stage.devices), "rise_charge": charge.rise, "fall_charge": charge.fall,
        "rise_capacitance_pf": rise / PICOFARAD, "fall_capacitance_pf": fall / PICOFARAD,
        "capacitance_pf": mean / PICOFARAD,
    }


def check_record(record: dict, supply: float, where: str) -> None:
    """A core input's record: its swing the core supply, and each capacitance its charge over the swing."""
    swing = _positive(record["swing"], "swing", where)
    if abs(swing - supply) > 1e-12:
        raise PadCapacitanceError(f"{where}: swing {swing!r} V is not the core supply {supply!r} V")
    rise = _positive(record["rise_charge"], "rise charge", where)
    fall = _positive(record["fall_charge"], "fall charge", where)
    for key, want in (("rise_capacitance_pf", rise / swing), ("fall_capacitance_pf", fall / swing),
                      ("capacitance_pf", (rise + fall) / 2 / swing)):
        got = _positive(record[key], key, where)
        if abs(got - want / PICOFARAD) > 1e-9 * got:
            raise PadCapacitanceError(f"{where}: {key} {got!r} pF is not its charge over the swing")
    _positive(record["stage_devices"], "stage devices", where)

