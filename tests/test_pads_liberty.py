"""IO pad Liberty tests."""
import dataclasses
import re
import shutil
import subprocess
from decimal import ROUND_HALF_EVEN, Decimal
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from culm.corners import CornerError
from culm.header import HeaderError, OperatingConditions, leakage_unit_watts
from culm.liberty import LibertyError
from culm.pads.liberty import (IO_CORNERS, IO_KIT_CORNERS, IO_SKEW_CORNERS, SOURCE_GROUP, IoHeader, PadLeakage,
                               PadPgPin, PadPin, PadState, io_corner_from_header, io_corner_header,
                               parse_io_corner, read_io_header, read_io_leakage, read_io_pins,
                               read_io_source_power, shipped_io_liberty, write_io_library)

CASES = Path(__file__).parent / "cases"
CORNER = "typ_1p2V_3p3V_25C"
CELL = "sg13g2_IOPadIn"
AREA = 120.0   # um^2, made up for the tests
COMMENT = "Test case: made-up leakage values."
UNITS = {"leakage_power_unit": "1pW", "time_unit": "1ns", "voltage_unit": "1V",
         "current_unit": "1uA", "pulling_resistance_unit": "1kohm", "capacitive_load_unit": "1,pf"}
HEADER = IoHeader(path=CASES / "io_header_built_in_test", library=f"case_io_{CORNER}", units=UNITS,
                  nom_process=1.0, nom_temperature=25.0, nom_voltage=1.2,
                  operating_conditions=(OperatingConditions(f"case_io_{CORNER}", 1.0, 25.0, 1.2),),
                  default_operating_conditions=f"case_io_{CORNER}",
                  voltage_map=(("vdd", 1.2), ("iovdd", 3.3), ("vss", 0.0), ("iovss", 0.0)),
                  input_voltage={"pad": {"vih": 3.3, "vil": 0.0, "vimax": 3.3, "vimin": 0.0}},
                  output_voltage={"core": {"voh": 1.2, "vol": 0.0, "vomax": 1.2, "vomin": 0.0}},
                  default_cell_leakage_power=0.0, leakage_form="pg_pin", leakage_rule="mean")
PINS = (PadPin("pad", "input", None, True, "pad", "iovdd", "iovss", capacitance_pf=0.2),
        PadPin("p2c", "output", "pad", False, "core", "vdd", "vss"))
PG_PINS = (PadPgPin("iovdd", "primary_power", "iovdd"), PadPgPin("iovss", "primary_ground", "iovss"),
           PadPgPin("vdd", "primary_power", "vdd"), PadPgPin("vss", "primary_ground", "vss"))


def pad(low: dict, high: dict, source=(2e-12, 7e-11)) -> PadLeakage:
    """sg13g2_IOPadIn with made-up W per rail with the pad low and high."""
    return PadLeakage(CELL, AREA, PINS, PG_PINS,
                      (PadState("!pad", low, source[0]), PadState("pad", high, source[1])))


def unconditional(text: str, rail: str) -> str:
    (value,) = re.findall(r"leakage_power \(\) \{\s*value : ([0-9.]+);\s*related_pg_pin : "
                          + rail + ";", text)
    return value


def test_six_kit_headers(root):
    units = set()
    for name in IO_KIT_CORNERS:
        path = shipped_io_liberty(name, root)
        h = read_io_header(path)
        c = io_corner_from_header(name, h)
        print(f"\n{name}: {h.leakage_form} {h.leakage_rule}, vdd {h.voltage('vdd')} V, "
              f"iovdd {h.voltage('iovdd')} V, {h.units['leakage_power_unit']}", end="")
        assert (h.leakage_form, h.leakage_rule) == ("pg_pin", "mean")
        assert (h.voltage("vdd"), h.voltage("iovdd")) == (c.vdd, c.iovdd)
        assert [n for n, _ in h.voltage_map][:2] == ["vdd", "iovdd"]
        assert leakage_unit_watts(h.units["leakage_power_unit"]) > 0
        assert h.default_cell_leakage_power == 0
        units.add(tuple(sorted(h.units.items())))
    assert len(units) == 1


def test_skew_corners_take_the_typical_header(root):
    for name in IO_SKEW_CORNERS:
        c, h = io_corner_header(name, root)
        print(f"\n{name}: {c.process}, library {h.library} from {h.derived_from}", end="")
        (oc,) = h.operating_conditions
        assert h.library == f"culm_io_{name}" and oc.name == name and h.default_operating_conditions == name
        assert h.derived_from == f"sg13g2_io_{CORNER}.lib" and c.process in ("sf", "fs")


@pytest.mark.parametrize("case, says", [
    ("io_rule_neither.lib", "no leakage rule holds for every cell"),
    ("io_rule_both.lib", "leakage rule ambiguous: cell_leakage_power mean, pg_pin mean"),
    ("io_header_garbled.lib", "liberty-parser cannot parse it"),
])
def test_bad_header_fails(case, says):
    print(f"\n{case} must fail with {says!r}")
    with pytest.raises(HeaderError, match=re.escape(case) + ".*" + re.escape(says)):
        read_io_header(CASES / case)


@pytest.mark.parametrize("name", ["typ_1p20V_25C", "typ_1p2V_3p3V_26C", "slow_1p08V_3p3V_125C", "tt_1p2V_3p3V_25C"])
def test_not_an_io_corner_fails(name):
    with pytest.raises(CornerError, match="is not an IO corner"):
        parse_io_corner(name)


def test_io_corner_names():
    c = parse_io_corner("fast_1p65V_3p6V_m40C")
    assert (c.process, c.vdd, c.iovdd, c.temp, c.shipped) == ("ff", 1.65, 3.6, -40.0, True)
    assert [parse_io_corner(n).shipped for n in IO_SKEW_CORNERS] == [False, False]
    assert len(IO_CORNERS) == 8


def test_missing_kit_fails(tmp_path):
    with pytest.raises(HeaderError, match="shipped IO Liberty file absent"):
        io_corner_header(CORNER, tmp_path / "nokit")


def test_written_library_reads_back(tmp_path):
    cell = pad({"vdd": 300.12345e-12, "iovdd": 10.5e-12}, {"vdd": 200.00011e-12, "iovdd": 4.25e-12})
    path = write_io_library(tmp_path / f"culm_io_{CORNER}.lib", HEADER, parse_io_corner(CORNER), [cell], COMMENT)
    text = path.read_text()

    # read with liberty-parser alone
    lib = parse_liberty(text)
    (group,) = lib.get_groups("cell")
    rows = {(str(g["when"]).strip('"') if g["when"] is not None else None, str(g["related_pg_pin"])): g["value"]
            for g in group.get_groups("leakage_power")}
    print("\n" + "\n".join(f"{k}: {v} pW" for k, v in rows.items()))
    assert rows[("!pad", "vdd")] == 300.1234 and rows[("pad", "vdd")] == 200.0001
    assert rows[("!pad", "iovdd")] == 10.5 and rows[("pad", "iovdd")] == 4.25
    assert str(lib.args[0]) == f"culm_io_{CORNER}" and group["pad_cell"] == "true"
    assert "wire_load" not in text and "default_input_pin_cap" not in text

    # read with the project's readers
    got = read_io_leakage(path, CELL)
    assert got[("!pad", "vdd")] == pytest.approx(300.1234e-12, rel=1e-12)
    assert got[("pad", "iovdd")] == pytest.approx(4.25e-12, rel=1e-12)
    assert got[(None, "vdd")] == pytest.approx(250.0618e-12, rel=1e-12)
    assert read_io_source_power(path, CELL) == pytest.approx({"!pad": 2e-12, "pad": 7e-11}, rel=1e-12)
    assert read_io_pins(path, CELL) == {"pad": ("input", None), "p2c": ("output", "pad")}
    h = read_io_header(path)
    assert (h.leakage_form, h.leakage_rule, h.voltage_map) == ("pg_pin", "mean", HEADER.voltage_map)


def test_generator_heads_the_file(tmp_path):
    cell = pad({"vdd": 3e-10, "iovdd": 1e-11}, {"vdd": 2e-10, "iovdd": 2e-11})
    command = f"culm pad-write --corners {CORNER} --pads {CELL}"
    text = write_io_library(tmp_path / "io.lib", HEADER, parse_io_corner(CORNER), [cell], COMMENT,
                            generator=command).read_text()
    first = text.splitlines()[0]
    print(f"\n{first}")
    assert first.startswith("/* Generated file, not to be edited: written by `" + command + "`")
    assert parse_liberty(text).args[0] == f"culm_io_{CORNER}"
    with pytest.raises(LibertyError, match="comment delimiter"):
        write_io_library(tmp_path / "bad.lib", HEADER, parse_io_corner(CORNER), [cell], COMMENT, generator="a */ b")


def test_voltage_groups_at_the_corner(root, tmp_path):
    # expect the corner's supplies, though the kit prints typical levels in every file
    name = "slow_1p08V_3p0V_125C"
    corner, header = io_corner_header(name, root)
    cell = pad({"vdd": 3e-10, "iovdd": 1e-11}, {"vdd": 2e-10, "iovdd": 2e-11})
    lib = parse_liberty(write_io_library(tmp_path / "io.lib", header, corner, [cell], COMMENT).read_text())
    (pad_levels,) = lib.get_groups("input_voltage")
    (core_levels,) = lib.get_groups("output_voltage")
    print(f"\n{name}: shipped pad vih {header.input_voltage['pad']['vih']} V, written {pad_levels['vih']} V")
    assert (pad_levels["vih"], pad_levels["vimax"], pad_levels["vil"]) == (corner.iovdd, corner.iovdd, 0)
    assert (core_levels["voh"], core_levels["vomax"]) == (corner.vdd, corner.vdd)


@pytest.mark.parametrize("vdd", [(300.12345e-12, 200.00011e-12), (200.00011e-12, 300.12345e-12),
                                 (1.00005e-12, 1.00015e-12), (1.00015e-12, 1.00005e-12)])
def test_unconditional_group_is_the_mean_in_the_last_place(tmp_path, vdd):
    cell = pad({"vdd": vdd[0], "iovdd": 3.33333e-12}, {"vdd": vdd[1], "iovdd": 1.11111e-12})
    text = write_io_library(tmp_path / "io.lib", HEADER, parse_io_corner(CORNER), [cell], COMMENT).read_text()
    for rail in ("vdd", "iovdd"):
        printed = [Decimal(v) for v in re.findall(r'when : "!?pad";\s*value : ([0-9.]+);\s*related_pg_pin : '
                                                   + rail + ";", text)]
        mean = sum(printed) / len(printed)
        written = Decimal(unconditional(text, rail))
        print(f"\n{rail}: states {printed}, mean {mean}, written {written}", end="")
        assert len(printed) == 2 and printed[0] != printed[1]
        assert written == mean.quantize(Decimal("0.0001"), rounding=ROUND_HALF_EVEN)
        assert abs(written - mean) <= Decimal("0.00005")


@pytest.mark.parametrize("value, says", [(float("nan"), "not a finite number"), (float("inf"), "not a finite number"),
                                         (-1e-15, "negative beyond rounding")])
def test_bad_value_fails(tmp_path, value, says):
    cell = pad({"vdd": value, "iovdd": 1e-12}, {"vdd": 1e-12, "iovdd": 1e-12})
    with pytest.raises(LibertyError, match=says):
        write_io_library(tmp_path / "io.lib", HEADER, parse_io_corner(CORNER), [cell], COMMENT)


def test_negative_within_rounding_prints_zero(tmp_path):
    cell = pad({"vdd": 1e-12, "iovdd": -1e-18}, {"vdd": 2e-12, "iovdd": 1e-12}, source=(-1e-18, 0.0))
    path = write_io_library(tmp_path / "io.lib", HEADER, parse_io_corner(CORNER), [cell], COMMENT)
    assert read_io_leakage(path, CELL)[("!pad", "iovdd")] == 0
    assert "-0.0000" not in path.read_text()


@pytest.mark.parametrize("body, says", [
    (None, "cannot be read"),
    ("library (x) {\n  leakage_power_unit : \"1pW\"\n", "cannot parse"),
    ("library (x) {\n  leakage_power_unit : \"1pW\";\n}\n", f"no cell {CELL}"),
    (f"library (x) {{\n  leakage_power_unit : \"1pW\";\n  cell ({CELL}) {{\n    leakage_power () {{\n"
     "      when : \"pad\";\n    }\n  }\n}\n", "0 value attributes"),
    (f"library (x) {{\n  leakage_power_unit : \"1pW\";\n  cell ({CELL}) {{\n"
     + "    leakage_power () {\n      when : \"pad\";\n      value : 1;\n      related_pg_pin : vdd;\n    }\n" * 2
     + "  }\n}\n", "given twice"),
    (f"library (x) {{\n  leakage_power_unit : \"1qW\";\n  cell ({CELL}) {{\n  }}\n}}\n", "not a Liberty power unit"),
])
def test_reader_refuses(tmp_path, body, says):
    path = tmp_path / "bad.lib"
    if body is not None:
        path.write_text(body)
    print(f"\nreader must fail with {says!r}")
    with pytest.raises(LibertyError, match=says):
        read_io_leakage(path, CELL)


def sta_leakage(lib: Path, folder: Path) -> tuple[str, list[float]]:
    """OpenSTA's output and the pad's leakage in W with the pad held low, then high."""
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("OpenSTA (sta) is not on PATH; this check cannot run")
    (folder / "top.v").write_text(f"module top (pad, p2c);\n  input pad;\n  output p2c;\n"
                                  f"  {CELL} u0 (.pad(pad), .p2c(p2c));\nendmodule\n")
    (folder / "run.tcl").write_text(
        f"read_liberty {lib}\nread_verilog {folder / 'top.v'}\nlink_design top\n"
        + "".join(f"set_power_activity -input_ports pad -density 0 -duty {duty}\n"
                  "report_power -instances [get_cells u0] -digits 6\n" for duty in (0, 1)))
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(folder / "run.tcl")],
                         capture_output=True, text=True, timeout=120)
    out = run.stdout + run.stderr
    print("\n" + out)
    assert run.returncode == 0
    rows = re.findall(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+u0$", out, flags=re.M)
    return out, [float(r[2]) for r in rows]


def test_opensta_reads_the_written_library(root, tmp_path):
    # give each rail and the source unequal values, the source far above the rails
    corner, header = io_corner_header(CORNER, root)
    cell = pad({"vdd": 300e-12, "iovdd": 10e-12}, {"vdd": 200e-12, "iovdd": 30e-12}, source=(5e-9, 7e-9))
    path = write_io_library(tmp_path / f"culm_io_{CORNER}.lib", header, corner, [cell], COMMENT)
    out, leakage = sta_leakage(path, tmp_path)
    assert not re.search(r"warning|error", out, flags=re.I)

    # check report_power counts the state's rails and not the pad's source
    assert leakage == pytest.approx([310e-12, 230e-12], rel=1e-6)
    assert SOURCE_GROUP in path.read_text()


# ---------------------------------------------------------------------------------------------
# Three-state and bidirectional pins

TRI_HEADER = IoHeader(path=CASES / "io_header_built_in_test", library=f"case_io_{CORNER}", units=UNITS,
                      nom_process=1.0, nom_temperature=25.0, nom_voltage=1.2,
                      operating_conditions=(OperatingConditions(f"case_io_{CORNER}", 1.0, 25.0, 1.2),),
                      default_operating_conditions=f"case_io_{CORNER}",
                      voltage_map=(("vdd", 1.2), ("iovdd", 3.3), ("vss", 0.0), ("iovss", 0.0)),
                      input_voltage={"pad": {"vih": 3.3, "vil": 0.0, "vimax": 3.3, "vimin": 0.0},
                                     "core": {"vih": 1.2, "vil": 0.0, "vimax": 1.2, "vimin": 0.0}},
                      output_voltage={"pad": {"voh": 3.3, "vol": 0.0, "vomax": 3.3, "vomin": 0.0},
                                      "core": {"voh": 1.2, "vol": 0.0, "vomax": 1.2, "vomin": 0.0}},
                      default_cell_leakage_power=0.0, leakage_form="pg_pin", leakage_rule="mean")


def inout_pad(driver_off=True, capacitance=0.15, c2p=(0.004, None, None)) -> PadLeakage:
    """sg13g2_IOPadInOut4mA's pins and states with made-up values, c2p's capacitance, rise and fall
    as given."""
    from culm.pads.netlist import load_pad, pad_states, pad_when
    description = load_pad("sg13g2_IOPadInOut4mA")
    pins = []
    for p in description.pins:
        io = description.rails[p.swing] == "io"
        cap = capacitance if p.three_state else (0.004 if p.direction == "input" else None)
        edges = c2p[1:] if p.name == "c2p" else (None, None)
        pins.append(PadPin(p.name, p.direction, p.function, io, p.voltage, p.swing, p.ground, p.three_state,
                           c2p[0] if p.name == "c2p" else cap, driver_off if p.three_state else None, *edges))
    states = tuple(PadState(pad_when(description, s), {"vdd": 1e-9 + 1e-11 * s.index, "iovdd": 2e-11}, 0.0)
                   for s in pad_states(description))
    return PadLeakage(description.name, AREA, tuple(pins), PG_PINS, states)


def test_enable_against_function_and_three_state(tmp_path):
    from culm import logic
    from culm.pads.liberty import read_io_pin_attributes
    from culm.pads.netlist import load_pad, pad_states, pad_values, pad_when
    description = load_pad("sg13g2_IOPadInOut4mA")
    path = write_io_library(tmp_path / "inout.lib", TRI_HEADER, parse_io_corner(CORNER), [inout_pad()], COMMENT)
    pins = read_io_pin_attributes(path, "sg13g2_IOPadInOut4mA")
    print(f"\nwritten pad pin: {pins['pad']}")
    assert pins["pad"]["direction"] == "inout" and pins["pad"]["three_state"] == "!c2p_en"
    assert pins["pad"]["function"] == "c2p" and float(pins["pad"]["capacitance"]) == pytest.approx(0.15)
    assert pins["p2c"]["function"] == "pad"

    # check one state with the driver on and one with it off against the written pin
    states = {pad_when(description, s): s for s in pad_states(description)}
    on, off = states["c2p_en & c2p"], states["!c2p_en & !c2p & pad"]
    for state, driven in ((on, False), (off, True)):
        levels = pad_values(description, state)
        disabled = logic.evaluate(pins["pad"]["three_state"], levels)
        print(f"state {pad_when(description, state)}: three_state {disabled}, pad {levels['pad']}, "
              f"p2c {levels['p2c']}")
        assert bool(disabled) == driven == ("pad" in state.driven)
        if not driven:
            assert levels["pad"] == logic.evaluate(pins["pad"]["function"], levels) == 1
        assert levels["p2c"] == levels["pad"]


def test_three_state_pin_without_a_driver_off_capacitance_is_refused(tmp_path):
    print("\nthe writer refuses a three-state pad measured with its driver on, or not measured")
    with pytest.raises(LibertyError, match="not measured with its driver off"):
        write_io_library(tmp_path / "on.lib", TRI_HEADER, parse_io_corner(CORNER), [inout_pad(driver_off=False)],
                         COMMENT)
    with pytest.raises(LibertyError, match="capacitance None pF"):
        write_io_library(tmp_path / "none.lib", TRI_HEADER, parse_io_corner(CORNER), [inout_pad(capacitance=None)],
                         COMMENT)


def test_when_with_the_enable_inverted_is_refused(tmp_path):
    cell = inout_pad()
    swapped = tuple(dataclasses.replace(s, when=s.when.replace("!c2p_en", "EN").replace("c2p_en", "!c2p_en")
                                        .replace("EN", "c2p_en")) for s in cell.states)
    print(f"\nwhens with c2p_en inverted: {[s.when for s in swapped]}")
    with pytest.raises(LibertyError, match="three_state"):
        write_io_library(tmp_path / "inverted.lib", TRI_HEADER, parse_io_corner(CORNER),
                         [dataclasses.replace(cell, states=swapped)], COMMENT)

    # refuse one state alone that names the pad with its driver on
    one = tuple(dataclasses.replace(s, when="c2p_en & c2p & pad") if s.when == "c2p_en & c2p" else s
                for s in cell.states)
    with pytest.raises(LibertyError, match="names pin pad"):
        write_io_library(tmp_path / "named.lib", TRI_HEADER, parse_io_corner(CORNER),
                         [dataclasses.replace(cell, states=one)], COMMENT)


def test_rise_and_fall_capacitance(tmp_path):
    from culm.pads.liberty import read_io_pin_attributes
    print("\nc2p with unequal rise and fall, in both orders, then a mean just inside and just past its limit")
    for rise, fall in ((0.0042, 0.0038), (0.0038, 0.0042)):
        path = write_io_library(tmp_path / "edges.lib", TRI_HEADER, parse_io_corner(CORNER),
                                [inout_pad(c2p=(0.004, rise, fall))], COMMENT)
        pin = read_io_pin_attributes(path, "sg13g2_IOPadInOut4mA")["c2p"]
        print(f"written c2p: {pin}")
        assert float(pin["rise_capacitance"]) == pytest.approx(rise) and float(pin["fall_capacitance"]) == pytest.approx(fall)
        assert float(pin["capacitance"]) == pytest.approx(0.004)
    write_io_library(tmp_path / "inside.lib", TRI_HEADER, parse_io_corner(CORNER),
                     [inout_pad(c2p=(0.004 * (1 + 0.5e-9), 0.0042, 0.0038))], COMMENT)
    with pytest.raises(LibertyError, match="is not the mean of rise and fall"):
        write_io_library(tmp_path / "past.lib", TRI_HEADER, parse_io_corner(CORNER),
                         [inout_pad(c2p=(0.004 * (1 + 2e-9), 0.0042, 0.0038))], COMMENT)

    # refuse a rise without its fall, and a fall that is not a number
    with pytest.raises(LibertyError, match="are not both measured positive numbers"):
        write_io_library(tmp_path / "rise.lib", TRI_HEADER, parse_io_corner(CORNER),
                         [inout_pad(c2p=(0.004, 0.0042, None))], COMMENT)
    with pytest.raises(LibertyError, match="are not both measured positive numbers"):
        write_io_library(tmp_path / "nan.lib", TRI_HEADER, parse_io_corner(CORNER),
                         [inout_pad(c2p=(0.004, 0.0042, float("nan")))], COMMENT)
