"""Leakage state tests."""
import itertools
from pathlib import Path

import pytest

from culm import logic
from culm.cells import CellError, load_cell
from culm.states import (FINAL_STEP, WRITE_STEP, enumerate_states, pin_values, when_string,
                         write_sequence)

CASES = Path(__file__).parent / "cases"
SPACE = ("CLK", "D", "RESET_B", "Q")   # input pins and the pin that names the stored bit


@pytest.fixture(scope="module")
def cell():
    return load_cell("sg13g2_dfrbp_1")


@pytest.fixture(scope="module")
def states(cell):
    return enumerate_states(cell)


def partition_faults(whens, pins):
    """Assignments of the pins for which not exactly one when string is true, with the count."""
    faults = []
    for bits in itertools.product((0, 1), repeat=len(pins)):
        values = dict(zip(pins, bits))
        hits = sum(logic.evaluate(w, values) for w in whens)
        if hits != 1:
            faults.append((values, hits))
    return faults


def test_dfrbp_1_has_12_states(cell, states):
    assert len(states) == 12
    assert [s.index for s in states] == list(range(12))
    cleared = [s for s in states if s.level("RESET_B") == 0]
    assert len(cleared) == 4 and all(not s.iq_free and s.iq == 0 for s in cleared)
    free = [s for s in states if s.level("RESET_B") == 1]
    assert len(free) == 8 and all(s.iq_free for s in free)
    assert sorted((s.inputs, s.iq) for s in free) == sorted(
        (tuple(zip(cell.inputs, (c, d, 1))), iq) for c, d, iq in itertools.product((0, 1), repeat=3))


def test_state_5(cell, states):
    assert when_string(cell, states[5]) == "!CLK & D & RESET_B & Q"
    assert pin_values(cell, states[5]) == {"CLK": 0, "D": 1, "RESET_B": 1, "Q": 1, "Q_N": 0}


def test_when_strings_name_the_bit_through_q(cell, states):
    # Name the bit through Q, since OpenSTA 3.1 counts both IQ states when the bit is 0.
    for s in states:
        w = when_string(cell, s)
        assert "IQ" not in logic.names(w)
        assert logic.names(w) == (set(SPACE) if s.iq_free else set(SPACE) - {"Q"})


def test_when_strings_partition_the_space(cell, states):
    whens = [when_string(cell, s) for s in states]
    assert len(set(whens)) == 12
    assert partition_faults(whens, SPACE) == []


def test_partition_check_catches_overlap_and_gap(cell, states):
    whens = [when_string(cell, s) for s in states]
    overlap = [w.replace(" & !RESET_B", "") if w == "!CLK & !D & !RESET_B" else w for w in whens]
    assert overlap != whens
    faults = partition_faults(overlap, SPACE)
    assert faults and all(hits == 2 for _, hits in faults)
    gap = [w for w in whens if w != "CLK & D & RESET_B & Q"]
    assert partition_faults(gap, SPACE) == [({"CLK": 1, "D": 1, "RESET_B": 1, "Q": 1}, 0)]
    flipped = [w.replace("& Q", "& !Q") if w == "CLK & D & RESET_B & Q" else w for w in whens]
    assert sorted(hits for _, hits in partition_faults(flipped, SPACE)) == [0, 2]


def test_sequences_end_at_the_state(cell, states):
    for s in states:
        seq = write_sequence(cell, s)
        assert {p: seq.level_at_end(p) for p in cell.inputs} == dict(s.inputs), s.label
        assert seq.start["RESET_B"] == 0 and seq.start["CLK"] == 0
        times = [t for t, _, _ in seq.events]
        assert times == sorted(times) and len(set(times)) == len(times)
        assert times[-1] <= seq.end


def test_final_phase_clock_first_data_last_100ps(cell, states):
    for s in states:
        seq = write_sequence(cell, s)
        clk = [i for i, (_, p, _) in enumerate(seq.events) if p == "CLK"]
        fall = clk[1]                        # the write pulse: CLK rises, then falls
        assert seq.events[fall][2] == 0
        final = seq.events[fall + 1:]
        if not final:
            continue
        assert final[0][0] == pytest.approx(seq.events[fall][0] + WRITE_STEP, rel=1e-12)
        gaps = [b[0] - a[0] for a, b in zip(final, final[1:])]
        assert gaps == pytest.approx([FINAL_STEP] * len(gaps), rel=1e-9), s.label
        pins = [p for _, p, _ in final]
        assert len(set(pins)) == len(pins)
        if "CLK" in pins:
            assert pins[0] == "CLK", s.label
        if "D" in pins:
            assert pins[-1] == "D", s.label


def test_clock_last_change_precedes_data_last_change(cell, states):
    # where D moves after the write pulse (state's D differs from its bit), CLK has moved first
    moved = 0
    for s in states:
        seq = write_sequence(cell, s)
        last = {p: t for t, p, _ in seq.events}
        if s.level("D") != s.iq:
            assert last["CLK"] < last["D"], s.label
            moved += 1
    assert moved == 6   # 4 with the bit free, 2 cleared with D = 1


def test_every_sequence_writes_the_bit(cell, states):
    for s in states:
        seq = write_sequence(cell, s)
        level = dict(seq.start)
        writes = []
        for _, pin, v in seq.events:
            if pin == "CLK" and level["CLK"] == 0 and v == 1 and level["RESET_B"] == 1:
                writes.append(level["D"])
            level[pin] = v
        assert writes and all(d == s.iq for d in writes), s.label


def test_missing_or_garbled_cell_fails():
    with pytest.raises(CellError, match="nocell"):
        load_cell("nocell")
    # a clear that reads two pins, a form the write sequence does not know
    with pytest.raises(CellError, match="not one pin"):
        load_cell("states_bad_clear", CASES)
