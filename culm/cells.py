"""Cell descriptions."""
from __future__ import annotations

import itertools
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import logic

CELLS_DIR = Path(__file__).resolve().parent.parent / "cells"
KINDS = {"ff": "ff", "latch": "latch", "clock_gate": "latch"}   # cell kind -> storage group
GATE_ROLES = ("clock", "enable", "test", "out")                  # clock_gate_<role>_pin
GATE_TYPES = ("latch_posedge_precontrol",)
CLEAR_PRESET_LEVELS = {"L": 0, "H": 1}   # clear_preset_var values that leave a static state


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str          # input | output
    clock: bool = False
    function: str | None = None
    gate_role: str | None = None   # clock, enable, test or out on a clock gate
    three_state: str | None = None   # three_state expression of a tristate output


@dataclass(frozen=True)
class Storage:
    group: str                  # ff or latch
    variables: tuple[str, str]
    strobe: str                 # clocked_on of an ff, enable of a latch
    data: str                   # next_state of an ff, data_in of a latch
    clear: str | None = None
    preset: str | None = None
    clear_preset: tuple[str, str] | None = None   # clear_preset_var1 and clear_preset_var2

    @property
    def attributes(self) -> list[tuple[str, str]]:
        """The group's Liberty attributes in the order written."""
        if self.group == "ff":
            out = [("clocked_on", self.strobe), ("next_state", self.data)]
        else:
            out = [("enable", self.strobe), ("data_in", self.data)]
        out += [("clear", self.clear)] if self.clear else []
        out += [("preset", self.preset)] if self.preset else []
        if self.clear_preset:
            out += [("clear_preset_var1", self.clear_preset[0]), ("clear_preset_var2", self.clear_preset[1])]
        return out


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    stored_pin: str
    pins: tuple[Pin, ...]
    storage: Storage
    source: Path
    gating: str | None = None   # clock_gating_integrated_cell of a clock gate

    @property
    def inputs(self) -> tuple[str, ...]:
        return tuple(p.name for p in self.pins if p.direction == "input")

    @property
    def outputs(self) -> tuple[Pin, ...]:
        return tuple(p for p in self.pins if p.direction == "output")

    def literal(self, expr: str) -> tuple[str, int]:
        """A single pin, plain or negated: the pin and the level at which the expression is 1."""
        tree = logic.parse(expr)
        if tree[0] == "name":
            return tree[1], 1
        if tree[0] == "not" and tree[1][0] == "name":
            return tree[1][1], 0
        raise CellError(f"{self.source}: {expr!r} is not one pin or its negation")

    @property
    def strobe(self) -> tuple[str, int]:
        """Clock or enable pin and its active level (after the rising edge of an ff's clock: 1)."""
        return self.literal(self.storage.strobe)

    @property
    def clear(self) -> tuple[str, int] | None:
        """Clear pin and its active level."""
        return self.literal(self.storage.clear) if self.storage.clear else None

    @property
    def preset(self) -> tuple[str, int] | None:
        """Preset pin and its active level."""
        return self.literal(self.storage.preset) if self.storage.preset else None

    def forced_bit(self, inputs: dict[str, int]) -> int | None:
        """The stored bit where clear, preset or an open latch sets it, else None."""
        clear, preset = self.clear, self.preset
        cleared = bool(clear) and inputs[clear[0]] == clear[1]
        preset_on = bool(preset) and inputs[preset[0]] == preset[1]
        if cleared and preset_on:
            return CLEAR_PRESET_LEVELS[self.storage.clear_preset[0]]
        if cleared:
            return 0
        if preset_on:
            return 1
        if self.transparent(inputs):
            return self.next_bit(inputs)
        return None

    @property
    def data(self) -> tuple[str, ...]:
        return tuple(p for p in self.inputs if p in logic.names(self.storage.data))

    def transparent(self, inputs: dict[str, int]) -> bool:
        """True where a latch's enable is active, so that the stored bit follows its data."""
        return self.storage.group == "latch" and logic.evaluate(self.storage.strobe, inputs) == 1

    def next_bit(self, inputs: dict[str, int]) -> int:
        return logic.evaluate(self.storage.data, inputs)


def _pins(raw: list[dict]) -> tuple[Pin, ...]:
    return tuple(Pin(p["name"], p["direction"], bool(p.get("clock", False)), p.get("function"),
                     p.get("clock_gate"), p.get("three_state")) for p in raw)


def load_cell(name: str, cells_dir: Path = CELLS_DIR) -> Cell:
    """Read cells/<name>.toml. Any flaw is a CellError naming the file, and nothing is guessed."""
    path = cells_dir / f"{name}.toml"
    if not path.is_file():
        raise CellError(f"no cell description {path}")

    # read the file
    try:
        raw = tomllib.loads(path.read_text())
        if raw["name"] != name:
            raise CellError(f"{path}: name is {raw['name']!r}, not {name!r}")
        kind = raw["kind"]
        if kind not in KINDS:
            raise CellError(f"{path}: kind {kind!r} is not one of {', '.join(KINDS)}")
        group = KINDS[kind]
        other = "latch" if group == "ff" else "ff"
        if other in raw:
            raise CellError(f"{path}: a cell of kind {kind} has no [{other}] group")
        g = raw[group]
        pair = (g.get("clear_preset_var1"), g.get("clear_preset_var2")) if "clear_preset_var1" in g or \
            "clear_preset_var2" in g else None
        if group == "ff":
            storage = Storage("ff", tuple(g["variables"]), g["clocked_on"], g["next_state"], g.get("clear"),
                              g.get("preset"), pair)
        else:
            storage = Storage("latch", tuple(g["variables"]), g["enable"], g["data_in"], g.get("clear"),
                              g.get("preset"), pair)
        cell = Cell(name, kind, raw["stored_pin"], _pins(raw["pin"]), storage, path,
                    raw.get("clock_gating_integrated_cell"))
    except (KeyError, TypeError, tomllib.TOMLDecodeError, logic.LogicError) as exc:
        raise CellError(f"{path}: {exc!r}") from None

    # check pins
    pins = cell.pins
    seen = [p.name for p in pins]
    if len(set(seen)) != len(seen):
        raise CellError(f"{path}: a pin is named twice")
    for p in pins:
        if p.direction not in ("input", "output"):
            raise CellError(f"{path}: pin {p.name} has direction {p.direction!r}")
    if cell.stored_pin not in [p.name for p in cell.outputs]:
        raise CellError(f"{path}: stored_pin {cell.stored_pin} is no output")
    if len(storage.variables) != 2:
        raise CellError(f"{path}: variables {storage.variables!r} are not two names")

    # Check clock or enable, clear and preset as one pin each, the only form the write sequence knows.
    used = []
    for expr in filter(None, (storage.strobe, storage.clear, storage.preset)):
        pin, _ = cell.literal(expr)
        if pin not in cell.inputs:
            raise CellError(f"{path}: {expr!r} names no input pin")
        used.append(pin)
    if len(set(used)) != len(used):
        raise CellError(f"{path}: clock or enable, clear and preset share a pin")
    _check_clear_preset(cell)
    if not cell.data:
        raise CellError(f"{path}: data {storage.data!r} reads no input pin")
    if logic.names(storage.data) - set(cell.inputs):
        raise CellError(f"{path}: data {storage.data!r} reads a name that is no input pin")
    _check_outputs(cell)
    _check_gating(cell)
    return cell


def _check_clear_preset(cell: Cell) -> None:
    # require both values exactly when clear and preset are both given
    storage = cell.storage
    both = bool(storage.clear and storage.preset)
    pair = storage.clear_preset
    if (pair is not None) != both or (pair is not None and None in pair):
        raise CellError(f"{cell.source}: clear_preset_var1 and clear_preset_var2 are needed with clear "
                        "and preset together, and only then")
    if not both:
        return

    # Require L or H, complementary, since the state keeps IQN = !IQ.
    first, second = storage.clear_preset
    if not all(isinstance(v, str) and v in CLEAR_PRESET_LEVELS for v in (first, second)):
        raise CellError(f"{cell.source}: clear_preset_var1 {first!r} and clear_preset_var2 {second!r} "
                        f"must each be one of {', '.join(CLEAR_PRESET_LEVELS)}")
    if CLEAR_PRESET_LEVELS[first] == CLEAR_PRESET_LEVELS[second]:
        raise CellError(f"{cell.source}: clear_preset_var1 {first!r} and clear_preset_var2 {second!r} "
                        "leave IQN equal to IQ")


def _check_outputs(cell: Cell) -> None:
    # check each output reads only input pins and variables
    known = set(cell.inputs) | set(cell.storage.variables)
    for pin in cell.outputs:
        if not pin.function:
            raise CellError(f"{cell.source}: output {pin.name} has no function")
        try:
            extra = logic.names(pin.function) - known
        except logic.LogicError as exc:
            raise CellError(f"{cell.source}: output {pin.name}: {exc}") from None
        if extra:
            raise CellError(f"{cell.source}: output {pin.name} reads {', '.join(sorted(extra))}, "
                            "which is no input pin or variable")


def _check_gating(cell: Cell) -> None:
    roles = [p.gate_role for p in cell.pins if p.gate_role]
    if cell.kind != "clock_gate":
        if roles or cell.gating:
            raise CellError(f"{cell.source}: clock gate attributes on a cell of kind {cell.kind}")
        return

    # require the integrated cell type and each pin role once
    if cell.gating not in GATE_TYPES:
        raise CellError(f"{cell.source}: clock_gating_integrated_cell {cell.gating!r} is not one of "
                        f"{', '.join(GATE_TYPES)}")
    for role in GATE_ROLES:
        if roles.count(role) != 1:
            raise CellError(f"{cell.source}: {roles.count(role)} pins have clock_gate = {role!r}; "
                            "one is needed")
    if len(roles) != len(GATE_ROLES):
        raise CellError(f"{cell.source}: clock_gate roles {roles} are not {', '.join(GATE_ROLES)}")
    by_role = {p.gate_role: p for p in cell.pins if p.gate_role}
    if by_role["out"].direction != "output" or any(by_role[r].direction != "input" for r in GATE_ROLES[:3]):
        raise CellError(f"{cell.source}: clock_gate out must be an output and the others inputs")

    # check the clock pin opens the latch while low
    clock, active = cell.strobe
    if by_role["clock"].name != clock or active != 0:
        raise CellError(f"{cell.source}: the latch of a posedge clock gate is open while "
                        f"{by_role['clock'].name} is low")

    # Check the gated clock follows the clock while the latch holds 1 and stays low otherwise.
    out = by_role["out"]
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        values = dict(zip(cell.inputs, levels))
        for bit in (0, 1):
            got = logic.evaluate(out.function, {**values, cell.storage.variables[0]: bit,
                                                cell.storage.variables[1]: 1 - bit})
            if got != (values[clock] & bit):
                raise CellError(f"{cell.source}: {out.name} = {out.function} is not {clock} & "
                                f"{cell.storage.variables[0]}")
