"""Pin capacitance tests."""
import json
import math
import re
from dataclasses import replace
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from culm.capacitance import (WINDOW, CapacitanceError, CapacitanceResults, CellCharges, PinCharge,
                              edge_order, gather, held_state, label_charges, pin_charges, render_deck,
                              run_session, save_results, settled, window_charge)
from culm.cells import Pin, load_cell
from culm.corners import WRITTEN_CORNERS, libraries_of_process, parse_corner
from culm.header import HeaderError
from culm.liberty import LibertyError, cell_group, to_capacitive_unit, write_cell_library
from culm.states import when_string
from test_liberty import AREA, CORNER, HEADER, made_up_values

CASES = Path(__file__).parent / "cases"
LINEAR = CASES / "cap_linear_pins.sp"
LINEAR_FARADS = {"CLK": 1e-15, "D": 3e-15, "RESET_B": 2e-15}   # the capacitors of cap_linear_pins.sp
HELD = {
    "sg13g2_dfrbp_1": "!CLK & !D & RESET_B & !Q",
    "sg13g2_dfrbp_2": "!CLK & !D & RESET_B & !Q",
    "sg13g2_dlhq_1": "!D & !GATE & !Q",
    "sg13g2_dllrq_1": "!D & GATE_N & RESET_B & !Q",
    "sg13g2_slgcp_1": "CLK & !GATE & !SCE & !GCLK",
    "sg13g2_sdfbbp_1": "!CLK & !D & RESET_B & !SCD & !SCE & SET_B & !Q",
}


def made_up_results(path: Path, cell_name: str, process: str, scale: float = 1.0) -> Path:
    """A results file of made-up charges: input k draws 2 + k fC rising and 2.5 + k fC falling,
    times `scale`, at each written corner of the process, with the corner's supply as swing."""
    cell = load_cell(cell_name)
    corners = libraries_of_process(process, list(WRITTEN_CORNERS))
    charges = [{p: PinCharge((2 + k) * scale * 1e-15, (2.5 + k) * scale * 1e-15, parse_corner(c).vdd)
                for k, p in enumerate(cell.inputs)} for c in corners]
    save_results(gather(cell, process, corners, charges), path, "test case")
    return path


def subckt_ports(path: Path, name: str) -> tuple[str, ...]:
    # read the ports from the fixture's .subckt line
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            return tuple(fields[2:])
    pytest.fail(f"no .subckt {name} in {path}")


def test_charge_integral_on_linear_capacitors(tmp_path):
    # run the deck on a cell of known capacitors, with the flip-flop's pins and held state
    cell = replace(load_cell("sg13g2_dfrbp_1"), name="culm_case_linear_pins")
    ports = subckt_ports(LINEAR, cell.name)
    text, _ = render_deck(cell, ports, "tt", [(1.2, 25.0)], str(LINEAR))
    assert [line.split()[0] for line in text.splitlines() if line.startswith("Xc")] == ["Xc0", "Xc1", "Xc2"]
    print(f"\nngspice: {LINEAR.name} at tt, 1.2 V, 25 degC")
    (charges,), _ = run_session(cell, ports, "tt", [(1.2, 25.0)], tmp_path / "linear", netlist=str(LINEAR))

    # compare each edge with the capacitor
    for pin, farads in LINEAR_FARADS.items():
        c = charges[pin]
        print(f"{pin}: rise {c.rise / c.swing * 1e15:.5f} fF, fall {c.fall / c.swing * 1e15:.5f} fF, "
              f"hand value {farads * 1e15:g} fF")
        assert c.swing == 1.2
        assert c.rise / c.swing == pytest.approx(farads, rel=0.005)
        assert c.fall / c.swing == pytest.approx(farads, rel=0.005)


def window_values(first: dict[str, float], second: dict[str, float]) -> dict[str, float]:
    """Made-up ngspice results of sg13g2_dfrbp_1 at one point: each pin's first and second
    window charges in C, signed as ngspice integrates them, and settled currents of 0 A."""
    cell = load_cell("sg13g2_dfrbp_1")
    state = held_state(cell)
    values = {"pt_k0": 25.0, "pv_k0": 1.2}
    for pin in cell.inputs:
        tag = f"{pin.lower()}_k0"
        for w, (edge, charge) in enumerate(zip(edge_order(state.level(pin)), (first[pin], second[pin])), 1):
            values[f"qi_{w}_{tag}"] = -charge if edge == "rise" else charge
        values.update({f"{kind}_{w}_{tag}": 0.0 for kind in ("ie", "iq") for w in (0, 1, 2)})
    return values


def test_edge_labelling():
    print("\nlabels of the two windows of a pin held at 0 and at 1")
    assert edge_order(0) == ("rise", "fall")
    assert edge_order(1) == ("fall", "rise")
    assert label_charges(0, 3e-15, 2e-15) == (3e-15, 2e-15)
    assert label_charges(1, 3e-15, 2e-15) == (2e-15, 3e-15)

    # RESET_B is held at 1 and CLK and D at 0; take the larger charge first, then second
    cell = load_cell("sg13g2_dfrbp_1")
    assert held_state(cell).level("RESET_B") == 1 and held_state(cell).level("CLK") == 0
    for first, second in ((4e-15, 3e-15), (3e-15, 4e-15)):
        print(f"first window {first:g} C, second {second:g} C")
        charges = pin_charges(cell, window_values({p: first for p in cell.inputs},
                                                  {p: second for p in cell.inputs}), 0, "case")
        assert (charges["CLK"].rise, charges["CLK"].fall) == (first, second)
        assert (charges["RESET_B"].rise, charges["RESET_B"].fall) == (second, first)

        # write them and read the attributes back
        text = cell_group(cell, HEADER, made_up_values(cell), AREA, CellCharges("case", HELD[cell.name], charges))
        lib = parse_liberty("library (case) {\n" + text + "}\n")
        pins = {str(g.args[0]): g for g in lib.get_groups("cell")[0].get_groups("pin")}
        for pin, rise, fall in (("CLK", first, second), ("RESET_B", second, first)):
            assert float(pins[pin]["rise_capacitance"]) == pytest.approx(rise / 1.2 / 1e-12, rel=1e-5)
            assert float(pins[pin]["fall_capacitance"]) == pytest.approx(fall / 1.2 / 1e-12, rel=1e-5)
            assert float(pins[pin]["capacitance"]) == pytest.approx((rise + fall) / 2.4 / 1e-12, rel=1e-5)


def test_unsettled_or_negative_window_fails():
    cell = load_cell("sg13g2_dfrbp_1")
    ones = {p: 2e-15 for p in cell.inputs}
    print("\na window whose current still moves 2 % of its charge, and one of negative charge")
    values = window_values(ones, ones)
    values["iq_1_d_k0"] = 0.02 * 2e-15 / 5e-9
    with pytest.raises(CapacitanceError, match="case: pin D not settled at the end of its rise window"):
        pin_charges(cell, values, 0, "case")
    values = window_values(ones, {**ones, "CLK": -2e-15})
    with pytest.raises(CapacitanceError, match="case: pin CLK draws -2e-15 C over its fall edge"):
        pin_charges(cell, values, 0, "case")


@pytest.mark.parametrize("share, ok", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_settle_rule_just_inside_and_just_past(share, ok):
    # a change over the last quarter window worth a share of a 2 fC charge, in both senses
    print(f"\ncurrent change of {share * 100:+.2f} % of the charge: {'settled' if ok else 'not settled'}")
    assert settled(1e-9 + share * 2e-15 / WINDOW, 1e-9, 2e-15) is ok


def test_settle_rule_refuses_a_missing_value():
    print("\na NaN or infinite current or charge is never settled")
    for end, earlier, charge in ((math.nan, 0.0, 2e-15), (0.0, math.inf, 2e-15), (0.0, 0.0, math.nan)):
        assert settled(end, earlier, charge) is False


def test_static_current_is_taken_off():
    # A source that also feeds 0.3 fC of static current over the window, on each edge
    static = -0.3e-15 / WINDOW
    print(f"\nstatic pin current {static:g} A over a {WINDOW:g} s window, on 2 fC edges")
    assert window_charge("rise", -2e-15 + static * WINDOW, static) == pytest.approx(2e-15, rel=1e-12)
    assert window_charge("fall", 2e-15 + static * WINDOW, static) == pytest.approx(2e-15, rel=1e-12)


def test_session_bound_by_transients(tmp_path):
    cell = load_cell("sg13g2_dlhq_1")
    points = [(1.2, 25.0), (1.5, 25.0), (1.8, 25.0)]
    print("\nthree transients against a limit of two")
    with pytest.raises(CapacitanceError, match="3 transients exceed the limit of 2"):
        run_session(cell, ("Q", "D", "GATE", "VDD", "VSS"), "tt", points, tmp_path / "run", max_transients=2)
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("farads, unit, text", [
    (1.23457e-15, "1,pf", "0.00123457"),
    (1.23457e-15, "1,ff", "1.23457"),
    (1.23457e-15, "10,ff", "0.123457"),
    (1.23457e-15, "100,ff", "0.0123457"),
])
def test_unit_conversion(farads, unit, text):
    print(f"\n{farads} F in {unit}")
    assert to_capacitive_unit(farads, unit) == pytest.approx(float(text), rel=1e-9)

    # write one pin at that unit and read the printed value
    cell = load_cell("sg13g2_dlhq_1")
    header = replace(HEADER, units={**HEADER.units, "capacitive_load_unit": unit})
    charges = {p: PinCharge(farads * 1.2, farads * 1.2, 1.2) for p in cell.inputs}
    group = cell_group(cell, header, made_up_values(cell), AREA, CellCharges("case", HELD[cell.name], charges))
    assert f"      rise_capacitance : {text};" in group.splitlines()


@pytest.mark.parametrize("unit", ["1pf", "1,nf", "1,FF", "0,ff", "pf", "1,pF"])
def test_garbled_unit_fails(unit):
    print(f"\nunit {unit!r}")
    with pytest.raises(HeaderError, match="not a Liberty capacitance unit"):
        to_capacitive_unit(1e-15, unit)


def edit(path: Path, change) -> Path:
    raw = json.loads(path.read_text())
    change(raw)
    path.write_text(json.dumps(raw))
    return path


@pytest.mark.parametrize("change, match", [
    (lambda r: r["corners"].pop("typ_1p50V_25C"), "no corner typ_1p50V_25C"),
    (lambda r: r["corners"]["typ_1p20V_25C"]["pins"].pop("GATE"), "typ_1p20V_25C: no pin GATE"),
    (lambda r: r["corners"]["typ_1p20V_25C"]["pins"]["D"].update(rise_charge=0.0),
     "typ_1p20V_25C pin D: rise_charge 0.0 is not a finite positive number"),
    (lambda r: r["corners"]["typ_1p20V_25C"]["pins"]["D"].update(fall_charge=-2.5e-15),
     "typ_1p20V_25C pin D: fall_charge -2.5e-15 is not a finite positive number"),
    (lambda r: r["corners"]["typ_1p50V_25C"]["pins"]["GATE"].update(rise_charge=math.nan),
     "typ_1p50V_25C pin GATE: rise_charge nan is not a finite positive number"),
    (lambda r: r["corners"]["typ_1p20V_25C"]["pins"]["D"].update(rise_capacitance=4e-15),
     "typ_1p20V_25C pin D: capacitance 4e-15 F is not its charge over the swing"),
    (lambda r: r["corners"]["typ_1p20V_25C"]["pins"]["D"].update(swing=1.5),
     "typ_1p20V_25C pin D: swing 1.5 V is not the corner's supply 1.2 V"),
    (lambda r: r["corners"]["typ_1p50V_25C"].update(temp=125.0),
     "typ_1p50V_25C ran at 1.5 V, 125.0 degC, not 1.5 V, 25.0 degC"),
    (lambda r: r.pop("run"), "garbled capacitance results"),
    (lambda r: r.update(held=None), "garbled capacitance results \\(held state None\\)"),
])
def test_bad_results_fail(tmp_path, change, match):
    path = edit(made_up_results(tmp_path / "tt.json", "sg13g2_dlhq_1", "tt"), change)
    print(f"\nreading {path.name}, expecting: {match}")
    with pytest.raises(CapacitanceError, match=f"{re.escape(str(path))}: .*{match}"):
        CapacitanceResults(path, "sg13g2_dlhq_1", "tt")


def test_missing_garbled_or_wrong_file_fails(tmp_path):
    print("\na missing file, a garbled one, and one of another cell or process")
    with pytest.raises(CapacitanceError, match=f"no capacitance results {re.escape(str(tmp_path / 'absent.json'))}"):
        CapacitanceResults(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"run": "case", "cell": ')
    with pytest.raises(CapacitanceError, match=f"{re.escape(str(garbled))}: garbled capacitance results"):
        CapacitanceResults(garbled)
    path = made_up_results(tmp_path / "ss.json", "sg13g2_dlhq_1", "ss")
    where = re.escape(str(path))
    with pytest.raises(CapacitanceError, match=f"{where}: results of cell 'sg13g2_dlhq_1', expected 'sg13g2_dfrbp_1'"):
        CapacitanceResults(path, "sg13g2_dfrbp_1", "ss")
    with pytest.raises(CapacitanceError, match=f"{where}: results of process 'ss', expected 'tt'"):
        CapacitanceResults(path, "sg13g2_dlhq_1", "tt")
    with pytest.raises(CapacitanceError, match=f"{where}: no corner typ_1p20V_25C"):
        CapacitanceResults(path, "sg13g2_dlhq_1", "ss").charges("typ_1p20V_25C")


def test_results_read_back(tmp_path):
    path = made_up_results(tmp_path / "ss.json", "sg13g2_dlhq_1", "ss")
    charges = CapacitanceResults(path, "sg13g2_dlhq_1", "ss").charges("slow_1p35V_125C")
    print(f"\n{path.name}: {charges}")
    assert charges.run == "test case" and charges.held == HELD["sg13g2_dlhq_1"]
    got = {p: (c.rise, c.fall, c.swing) for p, c in charges.pins.items()}
    assert got == {"D": pytest.approx((2e-15, 2.5e-15, 1.35), rel=1e-12),
                   "GATE": pytest.approx((3e-15, 3.5e-15, 1.35), rel=1e-12)}


@pytest.mark.parametrize("pin, match", [
    (Pin("Q", "inout", function="IQ"), "pin Q is three-state or bidirectional \\(direction inout"),
    (Pin("Q", "internal", function="IQ"), "pin Q has direction internal; only input and output"),
    (Pin("Q", "output", function="IQ", three_state="!GATE"), "pin Q is three-state or bidirectional "
                                                             "\\(direction output, three_state '!GATE'"),
])
def test_writer_refuses_three_state_and_bidirectional_pins(tmp_path, pin, match):
    cell = load_cell("sg13g2_dlhq_1")
    odd = replace(cell, pins=tuple(pin if p.name == "Q" else p for p in cell.pins))
    charges = CellCharges("case", HELD[cell.name], {p: PinCharge(2e-15, 2e-15, 1.2) for p in cell.inputs})
    print(f"\nwriting sg13g2_dlhq_1 with {pin}")
    with pytest.raises(LibertyError, match=f"cell sg13g2_dlhq_1: {match}"):
        write_cell_library(tmp_path / "odd.lib", HEADER, CORNER, "Test case.", odd, made_up_values(cell), AREA, charges)
    assert not (tmp_path / "odd.lib").exists()


@pytest.mark.parametrize("name", sorted(HELD))
def test_held_state_of_each_cell(tmp_path, name):
    cell = load_cell(name)
    state = held_state(cell)
    print(f"\n{name}: held at {when_string(cell, state)}")
    assert when_string(cell, state) == HELD[name]
    assert state.iq_free and state.iq == 0

    # find the when string in the results and in the written comment
    path = made_up_results(tmp_path / "tt.json", name, "tt")
    assert json.loads(path.read_text())["held"] == HELD[name]
    charges = CapacitanceResults(path, name, "tt").charges(CORNER)
    text = write_cell_library(tmp_path / f"{name}.lib", HEADER, CORNER, "Test case.", cell,
                              made_up_values(cell), AREA, charges).read_text()
    comment = " ".join(line.strip(" */") for line in text.splitlines())
    assert (f"culm capacitance run test case, each pin edging alone from the held state {HELD[name]} "
            "and back, and capacitance is the mean") in comment
    assert ("The preset's first edge sets the stored bit" in comment) == (cell.preset is not None)
