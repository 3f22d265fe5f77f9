"""Cell descriptions."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import logic

CELLS_DIR = Path(__file__).resolve().parent.parent / "cells"


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str          # input | output
    clock: bool = False
    function: str | None = None


@dataclass(frozen=True)
class FF:
    variables: tuple[str, str]
    clocked_on: str
    next_state: str
    clear: str | None = None


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    stored_pin: str
    pins: tuple[Pin, ...]
    ff: FF
    source: Path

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
    def clock(self) -> tuple[str, int]:
        """Clock pin and the level after its active edge (1: rising)."""
        return self.literal(self.ff.clocked_on)

    @property
    def clear(self) -> tuple[str, int] | None:
        """Clear pin and its active level."""
        return self.literal(self.ff.clear) if self.ff.clear else None

    @property
    def data(self) -> tuple[str, ...]:
        return tuple(p for p in self.inputs if p in logic.names(self.ff.next_state))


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
        if raw["kind"] != "ff":
            raise CellError(f"{path}: kind {raw['kind']!r} is not built yet (ff only)")
        pins = tuple(Pin(p["name"], p["direction"], bool(p.get("clock", False)), p.get("function"))
                     for p in raw["pin"])
        f = raw["ff"]
        ff = FF(tuple(f["variables"]), f["clocked_on"], f["next_state"], f.get("clear"))
        cell = Cell(name, raw["kind"], raw["stored_pin"], pins, ff, path)
    except (KeyError, TypeError, tomllib.TOMLDecodeError, logic.LogicError) as exc:
        raise CellError(f"{path}: {exc!r}") from None

    # check pins
    seen = [p.name for p in pins]
    if len(set(seen)) != len(seen):
        raise CellError(f"{path}: a pin is named twice")
    for p in pins:
        if p.direction not in ("input", "output"):
            raise CellError(f"{path}: pin {p.name} has direction {p.direction!r}")
    if cell.stored_pin not in [p.name for p in cell.outputs]:
        raise CellError(f"{path}: stored_pin {cell.stored_pin} is no output")

    # Check clock and clear as one pin each, the only form the write sequence knows.
    for expr in filter(None, (ff.clocked_on, ff.clear)):
        pin, _ = cell.literal(expr)
        if pin not in cell.inputs:
            raise CellError(f"{path}: {expr!r} names no input pin")
    if not cell.data:
        raise CellError(f"{path}: next_state {ff.next_state!r} reads no input pin")
    return cell
