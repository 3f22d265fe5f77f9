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


# ---------------------------------------------------------------------------------------------
# latches and the clock gate

# Give each cell's state count and the space its when strings partition: its inputs and the
# output that names the stored bit.
RELEASE = {
    "sg13g2_dfrbp_1": (12, ("CLK", "D", "RESET_B", "Q")),
    "sg13g2_dfrbp_2": (12, ("CLK", "D", "RESET_B", "Q")),
    "sg13g2_dlhq_1": (6, ("D", "GATE", "Q")),
    "sg13g2_dllrq_1": (10, ("D", "GATE_N", "RESET_B", "Q")),
    "sg13g2_slgcp_1": (12, ("CLK", "GATE", "SCE", "GCLK")),
    "sg13g2_sdfbbp_1": (80, ("CLK", "D", "RESET_B", "SCD", "SCE", "SET_B", "Q")),
}


@pytest.mark.parametrize("name", RELEASE)
def test_when_strings_partition_each_cell(name):
    count, space = RELEASE[name]
    cell = load_cell(name)
    states = enumerate_states(cell)
    whens = [when_string(cell, s) for s in states]
    print(f"\n{name}: {len(states)} states")
    assert len(states) == count and len(set(whens)) == count
    assert partition_faults(whens, space) == []
    for s in states:
        assert "IQ" not in logic.names(whens[s.index]) and "IQN" not in logic.names(whens[s.index])
        assert (cell.stored_pin in logic.names(whens[s.index])) == s.iq_free, s.label


@pytest.mark.parametrize("name", RELEASE)
def test_every_state_stores_its_bit(name):
    # Replay each write sequence on the cell's function: a strobe at its active level with clear
    # and preset inactive loads the data, clear forces 0, preset 1, both clear_preset_var1, and
    # an ff's clock loads only on its edge.
    cell = load_cell(name)
    strobe, active = cell.strobe
    clear, preset = cell.clear, cell.preset
    both = {"L": 0, "H": 1}[cell.storage.clear_preset[0]] if cell.storage.clear_preset else None
    for s in enumerate_states(cell):
        seq = write_sequence(cell, s)
        level, bit = dict(seq.start), None
        for _, pin, v in [(0.0, None, None), *seq.events]:
            if pin is not None:
                edge = pin == strobe and v == active
                level[pin] = v
            else:
                edge = False
            cleared = bool(clear) and level[clear[0]] == clear[1]
            preset_on = bool(preset) and level[preset[0]] == preset[1]
            if cleared and preset_on:
                bit = both
            elif cleared:
                bit = 0
            elif preset_on:
                bit = 1
            elif (cell.storage.group == "latch" and level[strobe] == active) or edge:
                bit = cell.next_bit(level)
        assert {p: seq.level_at_end(p) for p in cell.inputs} == dict(s.inputs), s.label
        assert bit == s.iq, s.label


def test_latch_states():
    cell = load_cell("sg13g2_dlhq_1")
    states = enumerate_states(cell)
    open_ = [s for s in states if s.level("GATE") == 1]
    assert [(s.level("D"), s.iq, s.iq_free) for s in open_] == [(0, 0, False), (1, 1, False)]
    assert [when_string(cell, s) for s in open_] == ["!D & GATE", "D & GATE"]
    assert sum(s.iq_free for s in states) == 4

    # clear before transparency: RESET_B low forces 0 with the latch open and D = 1
    cell = load_cell("sg13g2_dllrq_1")
    states = enumerate_states(cell)
    cleared = [s for s in states if s.level("RESET_B") == 0]
    assert len(cleared) == 4 and all(s.iq == 0 and not s.iq_free for s in cleared)
    (s,) = [s for s in states if dict(s.inputs) == {"D": 1, "GATE_N": 0, "RESET_B": 1}]
    assert (s.iq, s.iq_free, when_string(cell, s)) == (1, False, "D & !GATE_N & RESET_B")
    assert write_sequence(cell, s).start == {"D": 0, "GATE_N": 1, "RESET_B": 0}


def test_clock_gate_states():
    cell = load_cell("sg13g2_slgcp_1")
    states = enumerate_states(cell)
    low = [s for s in states if s.level("CLK") == 0]
    assert [(s.level("GATE"), s.level("SCE"), s.iq) for s in low] == [(0, 0, 0), (0, 1, 1), (1, 0, 1), (1, 1, 1)]
    assert not any(s.iq_free for s in low)
    high = [s for s in states if s.level("CLK") == 1]
    assert len(high) == 8 and all(s.iq_free for s in high)

    # check GCLK follows CLK & IQ and names the bit while CLK is high
    assert when_string(cell, states[5]) == "CLK & !GATE & !SCE & GCLK" and states[5].iq == 1
    assert when_string(cell, states[4]) == "CLK & !GATE & !SCE & !GCLK" and states[4].iq == 0
    assert pin_values(cell, states[5])["GCLK"] == 1 and pin_values(cell, states[4])["GCLK"] == 0
    assert all(pin_values(cell, s)["GCLK"] == 0 for s in low)
    assert write_sequence(cell, states[5]).start == {"CLK": 1, "GATE": 0, "SCE": 0}


def write_case(tmp_path, name, text):
    (tmp_path / f"{name}.toml").write_text(f'name = "{name}"\n' + text)
    return tmp_path


GATE_PINS = '''
[[pin]]
name = "CLK"
direction = "input"
clock = true
clock_gate = "clock"

[[pin]]
name = "GATE"
direction = "input"
clock_gate = "enable"

[[pin]]
name = "SCE"
direction = "input"
clock_gate = "test"

[[pin]]
name = "GCLK"
direction = "output"
function = "{function}"
clock_gate = "{out}"

[latch]
variables = ["IQ", "IQN"]
enable = "{enable}"
data_in = "GATE | SCE"
'''


@pytest.mark.parametrize("kind, function, out, enable, match", [
    ("clock_gate", "CLK & IQ", "out", "!CLK", None),
    ("clock_gate", "CLK | IQ", "out", "!CLK", "is not CLK & IQ"),
    ("clock_gate", "CLK & IQ", "test", "!CLK", "2 pins have clock_gate = 'test'"),
    ("clock_gate", "CLK & IQ", "out", "CLK", "open while CLK is low"),
    ("latch", "CLK & IQ", "out", "!CLK", "clock gate attributes on a cell of kind latch"),
    ("counter", "CLK & IQ", "out", "!CLK", "kind 'counter' is not one of"),
])
def test_clock_gate_description_refused(tmp_path, kind, function, out, enable, match):
    head = f'kind = "{kind}"\nclock_gating_integrated_cell = "latch_posedge_precontrol"\nstored_pin = "GCLK"\n'
    folder = write_case(tmp_path, "case_gate", head + GATE_PINS.format(function=function, out=out, enable=enable))
    if match is None:
        assert load_cell("case_gate", folder).gating == "latch_posedge_precontrol"
        return
    with pytest.raises(CellError, match=match):
        load_cell("case_gate", folder)


def test_stored_pin_that_misses_the_bit_fails(tmp_path):
    # Q_N as the stored pin would name the bit upside down in every when string
    text = ('kind = "latch"\nstored_pin = "Q_N"\n[[pin]]\nname = "D"\ndirection = "input"\n'
            '[[pin]]\nname = "GATE"\ndirection = "input"\n[[pin]]\nname = "Q_N"\ndirection = "output"\n'
            'function = "IQN"\n[latch]\nvariables = ["IQ", "IQN"]\nenable = "GATE"\ndata_in = "D"\n')
    cell = load_cell("case_latch", write_case(tmp_path, "case_latch", text))
    with pytest.raises(CellError, match="does not carry IQ"):
        enumerate_states(cell)


def test_latch_with_an_ff_group_fails(tmp_path):
    text = ('kind = "latch"\nstored_pin = "Q"\n[[pin]]\nname = "D"\ndirection = "input"\n'
            '[[pin]]\nname = "Q"\ndirection = "output"\nfunction = "IQ"\n'
            '[ff]\nvariables = ["IQ", "IQN"]\nclocked_on = "D"\nnext_state = "D"\n')
    with pytest.raises(CellError, match=r"has no \[ff\] group"):
        load_cell("case_latch", write_case(tmp_path, "case_latch", text))


def test_shipped_clock_gate_whens_by_output_function():
    # Evaluate the kit's own slgcp_1 when strings on the project's states, every output by its
    # function (GCLK = CLK & IQ). Four match one state each; two match two states each, which
    # makes them findings for a comparison, not pairs.
    from culm import kit
    from culm.header import shipped_liberty
    from culm.liberty import read_leakage

    cell = load_cell("sg13g2_slgcp_1")
    states = enumerate_states(cell)
    shipped = read_leakage(shipped_liberty("typ_1p20V_25C", kit.kit_root()), cell.name)
    print(f"\nshipped sg13g2_slgcp_1 when strings: {list(shipped)}")
    matches = {w: [s.index for s in states if logic.evaluate(w, pin_values(cell, s))] for w in shipped}
    assert sorted(len(m) for m in matches.values()) == [1, 1, 1, 1, 2, 2]
    assert matches["CLK&GATE&SCE&GCLK"] == [11] and matches["!CLK&GATE&SCE&!GCLK"] == [3]
    assert matches["!GATE&!SCE&!GCLK"] == [0, 4]


LATCH_CASE = ('kind = "latch"\nstored_pin = "Q"\n[[pin]]\nname = "D"\ndirection = "input"\n'
              '[[pin]]\nname = "E"\ndirection = "input"\n[[pin]]\nname = "GATE"\ndirection = "input"\n'
              '[[pin]]\nname = "Q"\ndirection = "output"\nfunction = "{function}"\n'
              '[latch]\nvariables = ["IQ", "IQN"]\nenable = "GATE"\ndata_in = "{data}"\n')


def test_data_that_no_write_can_set_fails(tmp_path):
    # refuse D & !E, which is 0 with both data pins at 1, so the write cannot store a 1
    folder = write_case(tmp_path, "case_latch", LATCH_CASE.format(function="IQ", data="D & !E"))
    cell = load_cell("case_latch", folder)
    (one,) = [s for s in enumerate_states(cell) if s.iq_free and s.iq == 1 and s.level("D") == 0
              and s.level("E") == 0]
    with pytest.raises(CellError, match="is not 1 with every data pin at 1"):
        write_sequence(cell, one)


@pytest.mark.parametrize("function, data, match", [
    ("IQ & X", "D", "reads X, which is no input pin"),
    ("IQ", "D | X", "reads a name that is no input pin"),
    ("IQ &", "D", "output Q"),
])
def test_unknown_names_fail(tmp_path, function, data, match):
    folder = write_case(tmp_path, "case_latch", LATCH_CASE.format(function=function, data=data))
    with pytest.raises(CellError, match=match):
        load_cell("case_latch", folder)


GATE_HEAD = 'kind = "clock_gate"\nclock_gating_integrated_cell = "latch_posedge_precontrol"\nstored_pin = "GCLK"\n'


def test_clock_gate_roles_on_the_wrong_direction_fail(tmp_path):
    # give the out role to the input SCE and the test role to the output GCLK
    text = GATE_PINS.format(function="CLK & IQ", out="test", enable="!CLK")
    text = text.replace('name = "SCE"\ndirection = "input"\nclock_gate = "test"',
                        'name = "SCE"\ndirection = "input"\nclock_gate = "out"')
    folder = write_case(tmp_path, "case_gate", GATE_HEAD + text)
    with pytest.raises(CellError, match="out must be an output and the others inputs"):
        load_cell("case_gate", folder)


def test_unknown_clock_gate_role_fails(tmp_path):
    text = GATE_PINS.format(function="CLK & IQ", out="out", enable="!CLK")
    text = text.replace("\n[latch]", '\n[[pin]]\nname = "TE"\ndirection = "input"\nclock_gate = "scan"\n\n[latch]')
    with pytest.raises(CellError, match="are not clock, enable, test, out"):
        load_cell("case_gate", write_case(tmp_path, "case_gate", GATE_HEAD + text))


def test_scan_flip_flop_states():
    cell = load_cell("sg13g2_sdfbbp_1")
    states = enumerate_states(cell)
    by_inputs = {}
    for s in states:
        by_inputs.setdefault((s.level("RESET_B"), s.level("SET_B")), []).append(s)
    print("\nsg13g2_sdfbbp_1: " + ", ".join(f"RESET_B={r} SET_B={p}: {len(v)} states"
                                             for (r, p), v in sorted(by_inputs.items())))

    # force the bit under clear, preset and both, and keep it free otherwise
    assert [len(by_inputs[k]) for k in ((0, 0), (0, 1), (1, 0), (1, 1))] == [16, 16, 16, 32]
    assert all(not s.iq_free and s.iq == 1 for s in by_inputs[(0, 0)])
    assert all(not s.iq_free and s.iq == 0 for s in by_inputs[(0, 1)])
    assert all(not s.iq_free and s.iq == 1 for s in by_inputs[(1, 0)])
    assert all(s.iq_free for s in by_inputs[(1, 1)])

    # give Q high and Q_N low with clear and preset both active
    for s in by_inputs[(0, 0)]:
        assert pin_values(cell, s)["Q"] == 1 and pin_values(cell, s)["Q_N"] == 0, s.label

    # start with clear active and preset released, then release clear
    seq = write_sequence(cell, by_inputs[(0, 0)][0])
    assert seq.start["RESET_B"] == 0 and seq.start["SET_B"] == 1
    assert seq.events[0][1:] == ("RESET_B", 1)
    assert cell.storage.attributes[2:] == [("clear", "!RESET_B"), ("preset", "!SET_B"),
                                           ("clear_preset_var1", "H"), ("clear_preset_var2", "L")]


SCAN_FF = '''kind = "ff"
stored_pin = "Q"
[[pin]]
name = "CLK"
direction = "input"
[[pin]]
name = "D"
direction = "input"
[[pin]]
name = "RESET_B"
direction = "input"
[[pin]]
name = "SET_B"
direction = "input"
[[pin]]
name = "Q"
direction = "output"
function = "IQ"
[ff]
variables = ["IQ", "IQN"]
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"
{extra}
'''


@pytest.mark.parametrize("extra, match", [
    ('preset = "!SET_B"\nclear_preset_var1 = "L"\nclear_preset_var2 = "H"', None),
    ('preset = "!SET_B"', "needed with clear and preset together"),
    ('preset = "!SET_B"\nclear_preset_var1 = "H"', "needed with clear and preset together"),
    ('clear_preset_var1 = "H"\nclear_preset_var2 = "L"', "needed with clear and preset together"),
    ('preset = "!SET_B"\nclear_preset_var1 = "X"\nclear_preset_var2 = "L"', "must each be one of L, H"),
    ('preset = "!SET_B"\nclear_preset_var1 = 1\nclear_preset_var2 = "L"', "must each be one of L, H"),
    ('preset = "!SET_B"\nclear_preset_var1 = "H"\nclear_preset_var2 = "H"', "leave IQN equal to IQ"),
    ('preset = "!RESET_B"\nclear_preset_var1 = "H"\nclear_preset_var2 = "L"', "share a pin"),
    ('preset = "!SET"\nclear_preset_var1 = "H"\nclear_preset_var2 = "L"', "names no input pin"),
    ('preset = "!SET_B & !CLK"\nclear_preset_var1 = "H"\nclear_preset_var2 = "L"', "not one pin"),
])
def test_preset_description_refused(tmp_path, extra, match):
    folder = write_case(tmp_path, "case_ff", SCAN_FF.format(extra=extra))
    if match is None:
        cell = load_cell("case_ff", folder)
        states = enumerate_states(cell)
        both = [s for s in states if s.level("RESET_B") == 0 and s.level("SET_B") == 0]
        assert cell.preset == ("SET_B", 0) and len(states) == 20
        assert len(both) == 4 and all(s.iq == 0 and not s.iq_free for s in both)
        return
    with pytest.raises(CellError, match=match):
        load_cell("case_ff", folder)


def test_preset_without_clear_starts_preset(tmp_path):
    # start with the preset active where no clear sets the bit, then release it
    text = SCAN_FF.format(extra='preset = "!SET_B"').replace('clear = "!RESET_B"\n', "")
    cell = load_cell("case_ff", write_case(tmp_path, "case_ff", text))
    states = enumerate_states(cell)
    print(f"\npreset only: {len(states)} states")
    assert cell.clear is None and len(states) == 24
    for s in states:
        seq = write_sequence(cell, s)
        assert seq.start["SET_B"] == 0 and seq.events[0][1:] == ("SET_B", 1)
        assert {p: seq.level_at_end(p) for p in cell.inputs} == dict(s.inputs)
