"""Leakage states of a cell."""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from . import logic
from .cells import Cell, CellError

WRITE_STEP = 1e-9     # s between events of the write itself
FINAL_STEP = 100e-12  # s between the last input changes


@dataclass(frozen=True)
class State:
    index: int
    inputs: tuple[tuple[str, int], ...]   # (pin, level) in the cell's input order
    iq: int                                # stored bit in the state (forced value if dropped)
    iq_free: bool                          # False when clear, preset or an open latch sets it

    def level(self, pin: str) -> int:
        return dict(self.inputs)[pin]

    @property
    def label(self) -> str:
        """The state's internal meaning, for reports."""
        terms = [p if v else "!" + p for p, v in self.inputs]
        terms.append(("IQ" if self.iq else "!IQ") if self.iq_free else f"IQ={self.iq} forced")
        return " & ".join(terms)


def enumerate_states(cell: Cell) -> list[State]:
    """The cell's states in a fixed order, each assigning every input pin and the stored bit IQ.

    IQ takes 0 and 1 where neither clear, preset nor an open latch sets it. Where one does, IQ is
    as set and drops out of the state: cleared, IQ = 0; preset, IQ = 1; both, IQ =
    clear_preset_var1; transparent, IQ = the latch's data. So sg13g2_dfrbp_1 has 4 cleared
    states + 8 = 12, sg13g2_dlhq_1 2 transparent + 4 = 6, and sg13g2_sdfbbp_1 48 forced + 32 = 80.
    """
    states = []
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        inputs = tuple(zip(cell.inputs, levels))
        forced = cell.forced_bit(dict(inputs))
        if forced is not None:
            states.append(State(len(states), inputs, forced, False))
        else:
            for iq in (0, 1):
                states.append(State(len(states), inputs, iq, True))

    # check the stored pin carries the bit wherever the bit is free
    for s in states:
        if s.iq_free and pin_values(cell, s)[cell.stored_pin] != s.iq:
            raise CellError(f"{cell.source}: stored_pin {cell.stored_pin} does not carry IQ in "
                            f"state {s.label}")
    return states


# Name the stored bit through the output that carries it (Q, or GCLK while CLK is high), not
# through IQ, since OpenSTA 3.1 counts both IQ states when the bit is 0. A cell's when strings
# partition the space of its input pins and that output, each point matched by exactly one.
def when_string(cell: Cell, state: State) -> str:
    terms = [p if v else "!" + p for p, v in state.inputs]
    if state.iq_free:
        terms.append(cell.stored_pin if state.iq else "!" + cell.stored_pin)
    return " & ".join(terms)


def pin_values(cell: Cell, state: State) -> dict[str, int]:
    """Every pin's level in the state, inputs as assigned and outputs by their functions."""
    values = dict(state.inputs)
    stored, inverse = cell.storage.variables
    levels = {**values, stored: state.iq, inverse: 1 - state.iq}
    for pin in cell.outputs:
        values[pin.name] = logic.evaluate(pin.function, levels)
    return values


@dataclass(frozen=True)
class Sequence:
    start: dict[str, int]                       # level of every input at t = 0
    events: tuple[tuple[float, str, int], ...]  # (time s, pin, new level), in time order
    # End (s) from which the inputs hold. It is the last event's time, or that event's slot
    # when the state's levels needed no final change.
    end: float

    def level_at_end(self, pin: str) -> int:
        level = self.start[pin]
        for _, p, v in self.events:
            if p == pin:
                level = v
        return level


def write_sequence(cell: Cell, state: State) -> Sequence:
    """The inputs' events that bring the cell's transistors into the state, for the deck."""
    # Start with the clock or enable inactive and clear active. Start a preset inactive when a
    # clear sets the bit, since both active at once is a state of its own, not a known start.
    strobe, active = cell.strobe
    clear, preset = cell.clear, cell.preset
    start = {p: 0 for p in cell.inputs}
    start[strobe] = 1 - active
    if preset:
        start[preset[0]] = 1 - preset[1] if clear else preset[1]
    if clear:
        start[clear[0]] = clear[1]
    now = dict(start)
    events = []
    t = 0.0

    def change(pin, level, step):
        nonlocal t
        if now[pin] != level:
            t += step
            events.append((t, pin, level))
            now[pin] = level

    # Release clear or preset, set the data to the bit, and pulse the clock or open and close
    # the latch. Every data pin takes the bit, which must then be the data function's value.
    for reset in filter(None, (clear, preset)):
        change(reset[0], 1 - reset[1], WRITE_STEP)
    for pin in cell.data:
        change(pin, state.iq, WRITE_STEP)
    if cell.next_bit(now) != state.iq:
        raise CellError(f"{cell.source}: data {cell.storage.data!r} is not {state.iq} with every "
                        f"data pin at {state.iq}")
    change(strobe, active, WRITE_STEP)
    change(strobe, 1 - active, WRITE_STEP)

    # move the rest to the state's levels one at a time, clock first and data last, then hold
    t += WRITE_STEP - FINAL_STEP
    others = [p for p in cell.inputs if p != strobe and p not in cell.data]
    for pin in [strobe, *others, *cell.data]:
        change(pin, state.level(pin), FINAL_STEP)
    return Sequence(start, tuple(events), t)
