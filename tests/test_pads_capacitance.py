"""Pad pin capacitance tests."""
import json
import math

import pytest

from culm import kit
from culm.ngspice import run_deck
from culm.pads.capacitance import (FREQUENCY, PREFIXES, PadCapacitanceError, driver_off, failure_text,
                                   kit_comparison, measured_pins, pin_charges, pin_record, quasi_static_charge,
                                   quasi_static_pins, read_results, render_deck, results_path, run_pad_capacitance, run_session,
                                   save_results, setup, step_levels)
from culm.pads import input_capacitance as edges
from culm.pads.netlist import FlatDevice, FlatNetlist, load_pad, pad_netlist

POINT = (1.2, 3.3, 25.0)   # V core, V IO, degC
TRISTATE = "sg13g2_IOPadTriOut4mA"
INPUT = "sg13g2_IOPadIn"
HAND_STEPS = 4

# Give the pad an uneven table, so that a factor of 2 or a swapped axis shows. Its integral is
# 0.825 V * (100 + 150 + 100 + 120 + 90) fF = 462 fC over 3.3 V, 140 fF.
HAND_TABLES = {"pad": [200e-15, 150e-15, 100e-15, 120e-15, 180e-15]}
HAND_PF = {"pad": 0.140}
STAGE = FlatNetlist("stage", ("vss", "c2p"), (FlatDevice("xn", "mos", "sg13_lv_nmos", ("q", "c2p", "vss", "vss"),
                                                                   1e-6, 1.3e-7),))


@pytest.fixture(scope="module")
def root():
    return kit.kit_root()


def made_up_values(pad, tables: dict, steps: int = HAND_STEPS, frequency: float = FREQUENCY) -> dict:
    """ngspice results at point 0 for every measured pin from its table of incremental
    capacitances in F. Each level and each held input reads exactly."""
    values = {"pt_k0": POINT[2], "pv_k0": POINT[0], "pio_k0": POINT[1]}
    for pin in quasi_static_pins(pad):
        swing = POINT[1] if pad.pin(pin).swing == "iovdd" else POINT[0]
        for si, fraction in enumerate(step_levels(steps)):
            tag = f"{pin.lower()}_s{si}_k0"

            # sign each current as ngspice counts a source's current, into its + node
            values[f"ci_{tag}"] = -2 * math.pi * frequency * tables[pin][si]
            values[f"vm_{tag}"] = fraction * swing
            for held, level in setup(pad, pin).held.items():
                if held in pad.inputs:
                    values[f"vh_{held.lower()}_{tag}"] = level * POINT[0]
    return values


def test_charge_over_swing_by_hand():
    # integrate each pin's made-up table
    pad = load_pad(TRISTATE)
    print(f"\n{TRISTATE}: tables by hand {HAND_TABLES}")
    got = pin_charges(pad, made_up_values(pad, HAND_TABLES), 0, "hand case", steps=HAND_STEPS)

    # compare each measured pin's capacitance with the hand integral
    assert set(got) == {"pad"}
    for pin, want in [(p, HAND_PF[p]) for p in got]:
        record = pin_record(pad, pin, got[pin])
        print(f"{pin}: {record['capacitance_pf']:.6f} pF, hand {want:.6f} pF, step {record['step_v']} V")
        assert record["capacitance_pf"] == pytest.approx(want, rel=1e-9)
        assert record["rise_capacitance_pf"] == record["fall_capacitance_pf"] == record["capacitance_pf"]


def test_trapezoid_refusals():
    # integrate unequal steps, then refuse levels that do not rise and values that are not numbers
    print("\ntrapezoid over 0, 1, 3 V of 1, 3, 1 F: 2 + 4 = 6 C")
    assert quasi_static_charge([0.0, 1.0, 3.0], [1.0, 3.0, 1.0]) == pytest.approx(6.0)
    with pytest.raises(PadCapacitanceError, match="do not rise"):
        quasi_static_charge([0.0, 1.0, 1.0], [1.0, 1.0, 1.0])
    with pytest.raises(PadCapacitanceError, match="no integral"):
        quasi_static_charge([0.0, 1.0], [1.0, float("nan")])


def test_missing_or_garbled_value_names_pin_and_step():
    # drop the pad's current at one step, then garble a core pin's level
    pad = load_pad(TRISTATE)
    values = made_up_values(pad, HAND_TABLES)
    del values["ci_pad_s2_k0"]
    print(f"\n{TRISTATE}: no pad current at step 2, then the pad read off its step")
    with pytest.raises(PadCapacitanceError, match="pin pad: no ci_pad_s2_k0 at step 2"):
        pin_charges(pad, values, 0, "hand case", steps=HAND_STEPS)
    values = made_up_values(pad, HAND_TABLES)
    values["ci_pad_s1_k0"] = float("inf")
    with pytest.raises(PadCapacitanceError, match="pin pad: ci_pad_s1_k0 = inf at step 1"):
        pin_charges(pad, values, 0, "hand case", steps=HAND_STEPS)
    values = made_up_values(pad, HAND_TABLES)
    values["vm_pad_s3_k0"] = 0.5
    with pytest.raises(PadCapacitanceError, match="pin pad: step 3 ran at 0.5 V"):
        pin_charges(pad, values, 0, "hand case", steps=HAND_STEPS)


def test_failure_names_pin_point_and_step():
    # read a log whose second point printed no level for the pad at its fifth step
    pad = load_pad(TRISTATE)
    points = [POINT, (1.5, 3.3, 25.0)]
    values = {f"{kind}_{pin}_s{si}_k{pi}" for kind in ("vm", "ci") for pin in ("pad",)
              for si in range(73) for pi in (0, 1)}
    values.discard("vm_pad_s4_k1")
    log = "".join(f"{name} = 0.0\n" for name in sorted(values)) + "--- stderr ---\nWarning: Dynamic gmin stepping failed\n"
    text = failure_text(pad, points, 72, log)
    print(f"\n{text}")
    assert text == "pin pad at 1.5 V, 3.3 V, 25.0 degC, step 4 of 72"
    assert failure_text(pad, points, 72, "vm_pad_s4_k1 = 0.0\n" + log) is None


def test_held_levels():
    # hold the driver off for the pad, and the driver on for c2p
    pad = load_pad(TRISTATE)
    plans = {p: setup(pad, p) for p in measured_pins(pad)}
    for pin, plan in plans.items():
        print(f"\n{TRISTATE} {pin}: held {plan.held}, free {plan.free}", end="")
    assert list(plans) == ["c2p_en", "c2p", "pad"] and quasi_static_pins(pad) == ("pad",)
    assert quasi_static_pins(load_pad("sg13g2_IOPadOut4mA")) == ()
    assert plans["pad"].held == {"c2p_en": 0, "c2p": 0}
    assert plans["c2p"].held == {"c2p_en": 1} and plans["c2p_en"].held == {"c2p": 0, "pad": 0}
    assert setup(load_pad(INPUT), "pad").free == ("p2c",)


def capacitor_deck(root, name: str, lines: list[str]) -> tuple:
    """The pad's deck at POINT with its devices replaced by `lines`."""
    pad = load_pad(name)
    ports = pad_netlist(pad, root).ports
    text, expected = render_deck(pad, FlatNetlist(name, ports, ()), "tt", [POINT])
    return pad, text.replace("\n.ends", "\n" + "\n".join(lines) + "\n.ends", 1), expected


def test_linear_capacitors(tmp_path, root):
    # run the deck on capacitors of known value in place of the pad
    pad = load_pad(TRISTATE)
    capacitors = {"pad": 200e-15}
    # Put 1 Tohm beside each capacitor, since a pin left free would otherwise have no DC path.
    lines = [f"C{p} {p} {pad.pin(p).ground} {f!r}" for p, f in capacitors.items()]
    lines += [f"R{p} {p} {pad.pin(p).ground} 1e12" for p in capacitors]
    pad, text, expected = capacitor_deck(root, TRISTATE, lines)
    print(f"\nngspice: capacitors {capacitors} in place of {TRISTATE} in {tmp_path}")
    values = run_deck(text, tmp_path / "capacitors", PREFIXES, expected, root)
    got = pin_charges(pad, values, 0, "capacitors alone")

    # compare each pin with its capacitor, and read the driver off at the pad
    for pin, farads in capacitors.items():
        record = pin_record(pad, pin, got[pin])
        print(f"{pin}: {record['capacitance_pf']:.6f} pF, capacitor {farads * 1e12:g} pF, held inputs read "
              f"{record['read']}")
        assert record["capacitance_pf"] == pytest.approx(farads * 1e12, rel=0.01)
    assert driver_off(pin_record(pad, "pad", got["pad"]))


JUNCTION = ".model culm_junction d is=1e-18 cjo=100f vj=0.7 m=0.5"


def transient_charge(tmp_path, root) -> float:
    """C a 1 us ramp from 0 to 3.3 V delivers into 200 fF beside a reverse-biased junction, by
    ngspice's transient."""
    deck = "\n".join([
        "Culm junction charge", JUNCTION, "V1 a 0 pwl(0 0 1u 3.3 2u 3.3)", "C1 a 0 200f", "D1 0 a culm_junction",
        ".control", "set numdgt=10", "tran 1n 2u 0 1n", "meas tran m_q integ i(V1) from=0 to=2u",
        "let qt_junction = -m_q", "print qt_junction", "quit", ".endc", ".end"])
    return run_deck(deck, tmp_path / "transient", ("qt_",), {"qt_junction"}, root)["qt_junction"]


def test_nonlinear_capacitor(tmp_path, root):
    # run the deck on the pad pin with 200 fF beside a junction, reverse biased as the pad rises
    lines = [JUNCTION, "Cpad pad iovss 200f", "Dpad iovss pad culm_junction", "Rpad pad iovss 1e12",
             "Cc2p c2p vss 10f", "Rc2p c2p vss 1e12", "Cc2p_en c2p_en vss 10f", "Rc2p_en c2p_en vss 1e12"]
    pad, text, expected = capacitor_deck(root, TRISTATE, lines)
    print(f"\nngspice: 200 fF and a junction in place of {TRISTATE}'s pad in {tmp_path}")
    values = run_deck(text, tmp_path / "junction", PREFIXES, expected, root)
    record = pin_record(pad, "pad", pin_charges(pad, values, 0, "junction")["pad"])

    # compare with the transient and with the junction's charge formula
    transient = transient_charge(tmp_path, root) / POINT[1] * 1e12
    formula = (200e-15 + 100e-15 * 0.7 / 0.5 * (math.sqrt(1 + POINT[1] / 0.7) - 1) / POINT[1]) * 1e12
    print(f"pad: {record['capacitance_pf']:.6f} pF, transient {transient:.6f} pF, formula {formula:.6f} pF")
    assert record["capacitance_pf"] == pytest.approx(transient, rel=0.01)
    assert record["capacitance_pf"] == pytest.approx(formula, rel=0.01)


def results_file(tmp_path, enable_level: float) -> tuple:
    """A results file of TriOut4mA at mos_sf made up from the hand tables, with the pad's enable
    read at `enable_level` V."""
    pad = load_pad(TRISTATE)
    got = pin_charges(pad, made_up_values(pad, HAND_TABLES), 0, "hand case", steps=HAND_STEPS)
    records = {p: edges.pin_record(pad, p, edges.EdgeCharge(40e-15, 36e-15, 1.2), STAGE) for p in ("c2p_en", "c2p")}
    records["pad"] = pin_record(pad, "pad", got["pad"])
    records["pad"]["read"]["c2p_en"].update(low=enable_level, high=enable_level)
    results = {"pad": TRISTATE, "process": "sf", "sessions": [{"method": "quasi-static ac", "run": "hand"}],
               "frequency_hz": FREQUENCY, "steps": HAND_STEPS, "corners": {"sf_1p2V_3p3V_25C": {
                   "vdd": 1.2, "iovdd": 3.3, "temp": 25.0, "pins": records}}}
    path = results_path(tmp_path, TRISTATE, "sf")
    save_results(results, path)
    return path, records


def test_driver_on_refused(tmp_path):
    # read the pad's results with the enable low, then high
    path, records = results_file(tmp_path, 0.0)
    print(f"\n{path}: pad enable read at 0 V, driver off {driver_off(records['pad'])}")
    assert read_results(path, TRISTATE, "sf")["pad"] == TRISTATE
    path, records = results_file(tmp_path, 1.2)
    print(f"{path}: pad enable read at 1.2 V, driver off {driver_off(records['pad'])}")
    assert not driver_off(records["pad"])
    with pytest.raises(PadCapacitanceError, match="taken with the driver on"):
        read_results(path)

    # refuse a level between the rails, and a pin without three_state
    records["pad"]["read"]["c2p_en"].update(low=0.0, high=0.6)
    assert not driver_off(records["pad"])
    with pytest.raises(PadCapacitanceError, match="without a three_state"):
        driver_off(dict(records["pad"], three_state=None))


def test_missing_or_garbled_results(tmp_path):
    # read no file, a file cut short, and a file without a corner
    print(f"\nresults files in {tmp_path}")
    with pytest.raises(PadCapacitanceError, match="no pad capacitance results"):
        read_results(tmp_path / "none.json")
    path, _ = results_file(tmp_path, 0.0)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(PadCapacitanceError, match="garbled"):
        read_results(path)
    raw = json.loads(text)
    raw["corners"] = {}
    path.write_text(json.dumps(raw))
    with pytest.raises(PadCapacitanceError, match="garbled"):
        read_results(path)

    # refuse a capacitance that is not its charge over the swing, and a charge that is not its table's integral
    raw = json.loads(text)
    raw["corners"]["sf_1p2V_3p3V_25C"]["pins"]["pad"]["capacitance_pf"] *= 2
    path.write_text(json.dumps(raw))
    with pytest.raises(PadCapacitanceError, match="not its charge over the swing"):
        read_results(path)
    raw = json.loads(text)
    raw["corners"]["sf_1p2V_3p3V_25C"]["pins"]["pad"]["incremental_pf"][2] *= 2
    path.write_text(json.dumps(raw))
    with pytest.raises(PadCapacitanceError, match="not the integral of its table"):
        read_results(path)

    # refuse a core input whose capacitance is not its charge over the swing, or taken by the pad's method
    raw = json.loads(text)
    raw["corners"]["sf_1p2V_3p3V_25C"]["pins"]["c2p"]["fall_capacitance_pf"] *= 2
    path.write_text(json.dumps(raw))
    with pytest.raises(PadCapacitanceError, match="pin c2p: fall_capacitance_pf .* not its charge over the swing"):
        read_results(path)
    raw = json.loads(text)
    raw["corners"]["sf_1p2V_3p3V_25C"]["pins"]["c2p_en"]["method"] = "quasi-static ac"
    path.write_text(json.dumps(raw))
    with pytest.raises(PadCapacitanceError, match="pin c2p_en: method 'quasi-static ac', expected 'transient edges'"):
        read_results(path)
    raw = json.loads(text)
    raw["sessions"] = []
    path.write_text(json.dumps(raw))
    with pytest.raises(PadCapacitanceError, match="no ngspice session"):
        read_results(path)


def test_ngspice_real_pad_at_tt(tmp_path, root):
    # run the input pad at both typical IO corners in one session
    print(f"\nngspice: {INPUT} at mos_tt in {tmp_path}")
    results = run_pad_capacitance(INPUT, "tt", tmp_path / "run", root)
    path = results_path(tmp_path, INPUT, "tt")
    save_results(results, path)
    read_results(path, INPUT, "tt")

    # print each corner and the kit's figure beside it
    rows = kit_comparison(results, root)
    for row in rows:
        print(f"{row.corner} {row.pin}: {row.measured_pf:.5f} pF, kit {row.kit_pf:.5f} pF, ratio {row.ratio:.3f}")
    assert [r.corner for r in rows] == ["typ_1p2V_3p3V_25C", "typ_1p5V_3p3V_25C"]
    assert all(0.01 < r.measured_pf < 1.0 for r in rows)

    # take the typical point a decade lower in frequency
    pad = load_pad(INPUT)
    lower, _ = run_session(pad, pad_netlist(pad, root), "tt", [POINT], tmp_path / "lower", root,
                           frequency=FREQUENCY / 10)
    at_lower = lower[0]["pad"].charge / POINT[1] * 1e12
    at_test = results["corners"]["typ_1p2V_3p3V_25C"]["pins"]["pad"]["capacitance_pf"]
    print(f"pad at {POINT}: {at_test:.6f} pF at {FREQUENCY:g} Hz, {at_lower:.6f} pF at {FREQUENCY / 10:g} Hz")
    assert at_lower == pytest.approx(at_test, rel=0.005)
