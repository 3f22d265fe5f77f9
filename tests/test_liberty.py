"""Liberty writer tests."""
import re
import tomllib
from decimal import Decimal
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from culm.capacitance import CellCharges, PinCharge, held_state
from culm.cells import load_cell
from culm.header import Header, HeaderError, OperatingConditions
from culm.liberty import (LibertyError, cell_group, merge, read_cell_leakage_power,
                          read_leakage, read_unit, to_leakage_unit, write_cell_library)
from culm.states import enumerate_states, when_string

CASES = Path(__file__).parent / "cases"
CORNER = "typ_1p20V_25C"
CELL = "sg13g2_dfrbp_1"
AREA = 50.0   # um^2, made up for the test
UNITS = {"leakage_power_unit": "1pW", "time_unit": "1ns", "voltage_unit": "1V",
         "current_unit": "1uA", "pulling_resistance_unit": "1kohm", "capacitive_load_unit": "1,pf"}
HEADER = Header(path=CASES / "liberty_header_built_in_test", library=f"case_{CORNER}", units=UNITS,
                nom_process=1.0, nom_temperature=25.0, nom_voltage=1.2,
                operating_conditions=(OperatingConditions(f"case_{CORNER}", 1.0, 25.0, 1.2),),
                default_operating_conditions=f"case_{CORNER}", leakage_rule="mean")
COMMENT = "Test case: made-up leakage_power values (tests/cases/liberty_dfrbp_1_values.toml)."


def values_w() -> dict[int, float]:
    # Read made-up W per State.index, all unequal and with more places than the 4 printed
    # decimals of 1pW, so that rounding is exercised.
    raw = tomllib.loads((CASES / "liberty_dfrbp_1_values.toml").read_text())
    assert raw["unit"] == "W"
    return {int(k): float(v) for k, v in raw["values"].items()}


def made_up_charges(cell) -> CellCharges:
    # give input k a made-up rise charge of 2 + k fC and fall charge of 2.5 + k fC at 1.2 V
    pins = {p: PinCharge((2 + k) * 1e-15, (2.5 + k) * 1e-15, 1.2) for k, p in enumerate(cell.inputs)}
    return CellCharges("test case", when_string(cell, held_state(cell)), pins)


def write(path: Path, comment: str = COMMENT, values=None) -> Path:
    cell = load_cell(CELL)
    return write_cell_library(path, HEADER, CORNER, comment, cell,
                              values_w() if values is None else values, AREA, made_up_charges(cell))


def test_to_leakage_unit():
    assert to_leakage_unit(5.86105e-10, "1pW") == pytest.approx(586.105, rel=1e-9)
    assert to_leakage_unit(5.86105e-10, "1nW") == pytest.approx(0.586105, rel=1e-9)
    with pytest.raises(HeaderError):
        to_leakage_unit(5.86105e-10, "1 pW")


def test_dfrbp_1_library_reads_back(tmp_path):
    path = write(tmp_path / CORNER / f"{CELL}.lib")
    text = path.read_text()
    parse_liberty(text)
    cell = load_cell(CELL)
    states = enumerate_states(cell)
    got = read_leakage(path, CELL)
    whens = [when_string(cell, s) for s in states]
    assert list(got) == whens and len(set(whens)) == 12
    assert not any(re.search(r"\bIQN?\b", w) for w in got)
    w = values_w()
    for s in states:   # the unit conversion is checked here apart from to_leakage_unit: 1 pW = 1e-12 W
        assert got[when_string(cell, s)] == pytest.approx(w[s.index] * 1e12, abs=0.5e-4 + 1e-9)
    printed = [Decimal(v) for v in re.findall(r"\bvalue : ([0-9.]+);", text)]
    assert len(printed) == 12
    mean = sum(printed) / 12
    assert abs(Decimal(repr(read_cell_leakage_power(path, CELL))) - mean) <= Decimal("0.0001")
    assert read_unit(path) == "1pW"
    assert "area : 50;" in text and "pg_pin (VDD)" in text and "pg_pin (VSS)" in text
    assert text.count("related_pg_pin : VDD;") == 12
    assert "timing" not in text
    pins = {str(g.args[0]): g for g in parse_liberty(text).get_groups("cell")[0].get_groups("pin")}
    for name in ("Q", "Q_N"):
        assert not [a for a in ("capacitance", "rise_capacitance", "fall_capacitance")
                    if pins[name].get_attributes(a)]
    assert float(pins["CLK"]["rise_capacitance"]) == pytest.approx(2e-15 / 1.2 / 1e-12, rel=1e-5)


@pytest.mark.parametrize("change, match", [
    (lambda v: v.pop(5), "state 5.*no value"),
    (lambda v: v.update({12: 1e-10}), "state 12"),
    (lambda v: v.update({3: -1e-12}), "state 3.*negative"),
    (lambda v: v.update({7: float("nan")}), "state 7.*not a finite"),
])
def test_bad_state_values_raise(change, match):
    v = values_w()
    change(v)
    with pytest.raises(LibertyError, match=f"{CELL}.*{match}"):
        cell_group(load_cell(CELL), HEADER, v, AREA, made_up_charges(load_cell(CELL)))


def test_merge_order_and_leave_out(tmp_path):
    one = write(tmp_path / "a.lib")
    two = tmp_path / "b.lib"
    two.write_text(one.read_text().replace(f"cell ({CELL})", "cell (case_dfrbp_2)"))
    out = tmp_path / f"culm_{CORNER}.lib"
    order = ["case_dfrbp_2", "case_unused", CELL]
    assert merge([one, two], out, order, generator="make lib") == ["case_dfrbp_2", CELL]
    text = out.read_text()
    assert text.startswith("/* Generated file") and "`make lib`" in text
    assert text.index("cell (case_dfrbp_2)") < text.index(f"cell ({CELL})")
    assert read_leakage(out, CELL) == read_leakage(one, CELL)
    assert merge([one], out, order, leave_out={CELL}, generator="make lib") == []
    text = out.read_text()
    assert "cell (" not in text and "left out: sg13g2_dfrbp_1" in text
    assert read_unit(out) == "1pW"


def test_merge_refuses_one_cell_twice(tmp_path):
    one = write(tmp_path / "a.lib")
    two = tmp_path / "b.lib"
    two.write_text(one.read_text())
    out = tmp_path / "out.lib"
    with pytest.raises(LibertyError, match=f"cell {CELL} in both .*a.lib and .*b.lib"):
        merge([one, two], out, [CELL], generator="make lib")
    assert not out.exists()


def test_merge_keeps_each_cell_comment(tmp_path):
    # write two cells whose values came from different runs
    print("\nmerge: two cells, each with its own source comment")
    one = write(tmp_path / "a.lib", comment="Values of run A.")
    other = load_cell("sg13g2_dfrbp_2")
    two = write_cell_library(tmp_path / "b.lib", HEADER, CORNER, "Values of run B.",
                             other, values_w(), AREA, made_up_charges(other))
    out = tmp_path / "out.lib"
    assert merge([one, two], out, [CELL, "sg13g2_dfrbp_2"], generator="make lib") == [CELL, "sg13g2_dfrbp_2"]
    text = out.read_text()
    assert text.index("Values of run A.") < text.index("cell (sg13g2_dfrbp_2)") < text.index("Values of run B.")


def test_merge_refuses(tmp_path):
    one = write(tmp_path / "a.lib")
    other = tmp_path / "b.lib"
    other.write_text(one.read_text().replace("  nom_temperature : ", "  nom_temperature : 1", 1))
    out = tmp_path / "out.lib"
    with pytest.raises(LibertyError, match="headers differ: .*a.lib and .*b.lib"):
        merge([one, other], out, [CELL], generator="make lib")
    bad = tmp_path / "unbalanced.lib"
    bad.write_text(one.read_text().rstrip().removesuffix("}"))
    with pytest.raises(LibertyError, match="unbalanced"):
        merge([bad], out, [CELL], generator="make lib")
    two = tmp_path / "two.lib"
    group = one.read_text().split(f"  cell ({CELL})", 1)[1].rsplit("}", 1)[0]
    two.write_text(one.read_text().rstrip().removesuffix("}") + f"  cell (case_x){group}}}\n")
    with pytest.raises(LibertyError, match="2 cell groups"):
        merge([two], out, [CELL, "case_x"], generator="make lib")
    assert not out.exists()


def test_read_leakage_refuses(tmp_path):
    with pytest.raises(LibertyError, match="cannot be read"):
        read_leakage(tmp_path / "absent.lib", CELL)
    # a value without its ':' and the cell group not closed
    with pytest.raises(LibertyError, match="cannot parse"):
        read_leakage(CASES / "liberty_garbled.lib", CELL)
    path = write(tmp_path / "a.lib")
    with pytest.raises(LibertyError, match="no cell case_absent"):
        read_leakage(path, "case_absent")
    text = path.read_text()
    no_value = tmp_path / "no_value.lib"
    no_value.write_text(re.sub(r"\n\s*value : [0-9.]+;", "", text, count=1))
    with pytest.raises(LibertyError, match="leakage_power group 1: no value"):
        read_leakage(no_value, CELL)
    twice = tmp_path / "twice.lib"
    twice.write_text(text.replace('"!CLK & !D & RESET_B & Q"', '"!CLK & !D & RESET_B & !Q"'))
    with pytest.raises(LibertyError, match="given twice"):
        read_leakage(twice, CELL)


def made_up_values(cell) -> dict[int, float]:
    # give state k a made-up 100 + k pW
    return {s.index: (100 + s.index) * 1e-12 for s in enumerate_states(cell)}


@pytest.mark.parametrize("name, group", [
    ("sg13g2_dlhq_1", ['latch (IQ,IQN) {', 'enable : "GATE";', 'data_in : "D";', '}']),
    ("sg13g2_dllrq_1", ['latch (IQ,IQN) {', 'enable : "!GATE_N";', 'data_in : "D";',
                        'clear : "!RESET_B";', '}']),
    ("sg13g2_slgcp_1", ['latch (IQ,IQN) {', 'enable : "!CLK";', 'data_in : "GATE | SCE";', '}']),
])
def test_latch_group_written(tmp_path, name, group):
    cell = load_cell(name)
    print(f"\nwriting {name}")
    path = write_cell_library(tmp_path / f"{name}.lib", HEADER, CORNER,
                              f"Test case: made-up values for {name}.", cell, made_up_values(cell), AREA,
                              made_up_charges(cell))
    text = path.read_text()
    parse_liberty(text)
    lines = [line.strip() for line in text.splitlines()]
    start = lines.index(group[0])
    assert lines[start:start + len(group)] == group
    assert "ff (" not in text
    whens = read_leakage(path, name)
    assert list(whens) == [when_string(cell, s) for s in enumerate_states(cell)]
    assert not any(re.search(r"\bIQN?\b", w) for w in whens)


def test_clock_gate_attributes_written(tmp_path):
    cell = load_cell("sg13g2_slgcp_1")
    path = write_cell_library(tmp_path / "slgcp.lib", HEADER, CORNER, "Test case: made-up values.",
                              cell, made_up_values(cell), AREA, made_up_charges(cell))
    (group,) = parse_liberty(path.read_text()).get_groups("cell")
    assert str(group.get_attributes("clock_gating_integrated_cell")[0]).strip('"') == "latch_posedge_precontrol"
    roles = {}
    for pin in group.get_groups("pin"):
        for role in ("clock", "enable", "test", "out"):
            if pin.get_attributes(f"clock_gate_{role}_pin"):
                roles[role] = str(pin.args[0])
    assert roles == {"clock": "CLK", "enable": "GATE", "test": "SCE", "out": "GCLK"}
    (gclk,) = [p for p in group.get_groups("pin") if str(p.args[0]) == "GCLK"]
    assert str(gclk.get_attributes("function")[0]).strip('"') == "CLK & IQ"

    # no clock gate attribute on a latch
    latch = load_cell("sg13g2_dlhq_1")
    text = write_cell_library(tmp_path / "dlhq.lib", HEADER, CORNER, "Test case: made-up values.",
                              latch, made_up_values(latch), AREA, made_up_charges(latch)).read_text()
    assert "clock_gat" not in text


def test_ff_group_with_preset_written(tmp_path):
    cell = load_cell("sg13g2_sdfbbp_1")
    print("\nwriting sg13g2_sdfbbp_1")
    path = write_cell_library(tmp_path / "sdfbbp.lib", HEADER, CORNER,
                              "Test case: made-up values for sg13g2_sdfbbp_1.", cell, made_up_values(cell), AREA,
                              made_up_charges(cell))
    text = path.read_text()
    parse_liberty(text)
    lines = [line.strip() for line in text.splitlines()]
    group = ['ff (IQ,IQN) {', 'clocked_on : "CLK";', 'next_state : "(SCE & SCD) | (!SCE & D)";',
             'clear : "!RESET_B";', 'preset : "!SET_B";', 'clear_preset_var1 : "H";',
             'clear_preset_var2 : "L";', '}']
    start = lines.index(group[0])
    assert lines[start:start + len(group)] == group
    whens = read_leakage(path, "sg13g2_sdfbbp_1")
    assert len(whens) == 80 and list(whens) == [when_string(cell, s) for s in enumerate_states(cell)]
