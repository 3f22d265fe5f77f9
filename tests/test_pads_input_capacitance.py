"""Pad core input capacitance tests."""
import math

import pytest

from culm import kit
from culm.ngspice import run_deck
from culm.pads import input_capacitance as edges
from culm.pads.capacitance import PadCapacitanceError, quasi_static_charge, setup
from culm.pads.netlist import FlatDevice, FlatNetlist, load_pad, pad_netlist
from culm.pads.reference import netlist_lines

POINT = (1.2, 3.3, 25.0)   # V core, V IO, degC
TRISTATE = "sg13g2_IOPadTriOut4mA"
OUTPUT = "sg13g2_IOPadOut4mA"


@pytest.fixture(scope="module")
def root():
    return kit.kit_root()


def names(flat: FlatNetlist) -> set[str]:
    return {d.name.rsplit(".", 1)[0] for d in flat.devices}


def test_stages_of_the_pads(root):
    # take each core input's stage from the enable's inverter, the NOR and NAND, or the level shifters
    pad = load_pad(TRISTATE)
    found = edges.stages(pad, pad_netlist(pad, root))
    for pin, flat in found.items():
        print(f"\n{TRISTATE} {pin}: {len(flat.devices)} devices in {sorted(names(flat))}, ports {flat.ports}", end="")
    assert names(found["c2p"]) == {"xgatedec.xen_inv", "xgatedec.xngate_nor", "xgatedec.xpgate_nand"}
    assert names(found["c2p_en"]) == {"xgatedec.xen_inv", "xgatedec.xpgate_nand"}
    assert [len(found[p].devices) for p in ("c2p_en", "c2p")] == [6, 10]
    pad = load_pad(OUTPUT)
    flat = edges.stages(pad, pad_netlist(pad, root))["c2p"]
    print(f"\n{OUTPUT} c2p: {len(flat.devices)} devices in {sorted(names(flat))}")
    assert names(flat) == {"xgatelu.xngate_levelup", "xgatelu.xpgate_levelup"} and len(flat.devices) == 12
    assert flat.ports == ("vss", "vdd", "iovdd", "c2p")


def test_stage_refusals(root):
    # refuse a pin on a junction, a pin that reaches no gate, and a gate that nothing drives
    pad = load_pad(TRISTATE)
    inverter = [FlatDevice("xn", "mos", "sg13_lv_nmos", ("q", "c2p", "vss", "vss"), 1e-6, 1.3e-7),
                FlatDevice("xp", "mos", "sg13_lv_pmos", ("q", "c2p", "vdd", "vdd"), 1e-6, 1.3e-7)]
    floating = FlatDevice("xf", "mos", "sg13_lv_nmos", ("q", "float", "vss", "vss"), 1e-6, 1.3e-7)
    junction = FlatDevice("xd", "diode", "dantenna", ("vss", "c2p"), 1e-6, 1e-6)
    ports = ("vss", "vdd", "c2p", "c2p_en")
    print("\nan inverter on c2p, then a junction on it, then no gate, then a floating gate")
    assert len(edges.input_stage(pad, FlatNetlist("case", ports, tuple(inverter)), "c2p").devices) == 2
    with pytest.raises(PadCapacitanceError, match="reaches a channel, junction or bulk"):
        edges.input_stage(pad, FlatNetlist("case", ports, (*inverter, junction)), "c2p")
    with pytest.raises(PadCapacitanceError, match="reaches no gate"):
        edges.input_stage(pad, FlatNetlist("case", ports, tuple(inverter)), "c2p_en")
    with pytest.raises(PadCapacitanceError, match="gate net float of xf has no device driving it"):
        edges.input_stage(pad, FlatNetlist("case", ports, (*inverter, floating)), "c2p")


def made_up_values(pad, rise: float, fall: float, static: float = 2e-9) -> dict:
    """ngspice results at point 0 for each core input: the rising window delivers `rise` and the
    falling one takes back `fall`, C, on a static current in A that ngspice also integrates."""
    values = {"pt_k0": POINT[2], "pv_k0": POINT[0], "pio_k0": POINT[1]}
    for pin in edges.edge_pins(pad):
        tag = f"{pin.lower()}_k0"

        # sign each integral as ngspice counts a source's current, into its + node
        values[f"qi_1_{tag}"] = -rise + static * edges.WINDOW
        values[f"qi_2_{tag}"] = fall + static * edges.WINDOW
        values |= {f"{kind}_{w}_{tag}": static for kind in ("ie", "iq") for w in (0, 1, 2)}
    return values


def test_charges_by_hand():
    # label unequal edges in both orders, the static current taken off each window
    pad = load_pad(TRISTATE)
    for rise, fall in ((40e-15, 36e-15), (36e-15, 40e-15)):
        got = edges.pin_charges(pad, made_up_values(pad, rise, fall), 0, "hand case")["c2p"]
        record = edges.pin_record(pad, "c2p", got, FlatNetlist("case", (), ()))
        print(f"\nrise {rise} C, fall {fall} C: {record['rise_capacitance_pf']:.6f} and "
              f"{record['fall_capacitance_pf']:.6f} pF, mean {record['capacitance_pf']:.6f} pF", end="")
        assert got.rise == pytest.approx(rise, rel=1e-9) and got.fall == pytest.approx(fall, rel=1e-9)
        assert record["rise_capacitance_pf"] == pytest.approx(rise / 1.2e-12, rel=1e-9)
        assert record["capacitance_pf"] == pytest.approx((rise + fall) / 2 / 1.2e-12, rel=1e-9)


def test_settle_limit_and_garbled_values():
    # move the current a quarter window before the rising window's end by just under, then just over, 1 % of its charge
    pad = load_pad(TRISTATE)
    for share, passes in ((0.0099, True), (0.0101, False)):
        values = made_up_values(pad, 40e-15, 36e-15, static=0.0)
        values["iq_1_c2p_k0"] = share * 40e-15 / edges.WINDOW
        print(f"\nrise window current moving by {share:.2%} of the charge: passes {passes}", end="")
        if passes:
            edges.pin_charges(pad, values, 0, "hand case")
        else:
            with pytest.raises(PadCapacitanceError, match="pin c2p not settled at the end of its rise window"):
                edges.pin_charges(pad, values, 0, "hand case")

    # refuse a missing value, a value that is not a number, and a charge that is not positive
    values = made_up_values(pad, 40e-15, 36e-15)
    del values["qi_2_c2p_en_k0"]
    with pytest.raises(PadCapacitanceError, match="pin c2p_en: qi_2_c2p_en_k0 = None"):
        edges.pin_charges(pad, values, 0, "hand case")
    values = made_up_values(pad, 40e-15, 36e-15)
    values["iq_0_c2p_k0"] = float("nan")
    with pytest.raises(PadCapacitanceError, match="pin c2p: iq_0_c2p_k0 = nan"):
        edges.pin_charges(pad, values, 0, "hand case")
    with pytest.raises(PadCapacitanceError, match="draws .* over its fall edge"):
        edges.pin_charges(pad, made_up_values(pad, 40e-15, -36e-15), 0, "hand case")


def test_linear_capacitors(tmp_path, root):
    # run the deck on capacitors of known value in place of the stages
    pad = load_pad(TRISTATE)
    capacitors = {"c2p_en": 30e-15, "c2p": 45e-15}
    copies = {p: FlatNetlist("case", ("vss", p), ()) for p in capacitors}
    text, expected = edges.render_deck(pad, copies, "tt", [POINT])
    for k, (pin, farads) in enumerate(capacitors.items()):
        text = text.replace(f".ends culm_stage_{k}", f"C{pin} {pin} vss {farads!r}\n.ends culm_stage_{k}")
    print(f"\nngspice: capacitors {capacitors} in place of {TRISTATE}'s stages in {tmp_path}")
    values = run_deck(text, tmp_path / "capacitors", edges.PREFIXES, expected, root)
    got = edges.pin_charges(pad, values, 0, "capacitors alone")

    # compare both edges of each pin with its capacitor
    for pin, farads in capacitors.items():
        print(f"{pin}: rise {got[pin].rise / POINT[0] * 1e15:.4f} fF, fall {got[pin].fall / POINT[0] * 1e15:.4f} fF, "
              f"capacitor {farads * 1e15:g} fF")
        assert got[pin].rise / POINT[0] == pytest.approx(farads, rel=0.005)
        assert got[pin].fall / POINT[0] == pytest.approx(farads, rel=0.005)


def small_signal(tmp_path, root, pad, pin: str, copies: dict[str, FlatNetlist], levels: list[float]) -> dict:
    """F of each copy's pin at each level of the pin, by an operating point and an AC analysis at
    1 MHz, the other pins held as the capacitance run holds them."""
    held = setup(pad, pin).held
    lines = ["Culm small-signal capacitance", ".lib cornerMOSlv.lib mos_tt", ".lib cornerMOShv.lib mos_tt",
             ".lib cornerRES.lib res_typ", ".include diodes.lib",
             f"Vvdd vdd 0 {POINT[0]!r}", f"Viovdd iovdd 0 {POINT[1]!r}", "Vvss vss 0 0", "Viovss iovss 0 0"]
    for name, flat in copies.items():
        body, _ = netlist_lines(flat, sense=False)
        lines += [f".subckt {name} {' '.join(flat.ports)}", *body, f".ends {name}"]
        lines += [f"V{name}_{pin} {name}_{pin} 0 dc 0 ac 1"]
        lines += [f"V{name}_{p} {name}_{p} 0 dc {level * (POINT[1] if pad.pin(p).swing == 'iovdd' else POINT[0])!r}"
                  for p, level in held.items() if p in flat.ports]
        lines.append(f"X{name} {' '.join(p if p in pad.rails else f'{name}_{p}' for p in flat.ports)} {name}")
    lines += [f".option method=gear gmin=1e-22 abstol=1e-15 temp={POINT[2]!r}", ".control", "set numdgt=10"]
    expected = set()
    for i, level in enumerate(levels):
        lines += [f"alter V{name}_{pin} dc = {level!r}" for name in copies] + ["op", "ac lin 1 1e6 1e6"]
        for name in copies:
            lines += [f"let cs_{name}_{i} = -imag(i(V{name}_{pin})) / (2 * pi * 1e6)", f"print cs_{name}_{i}"]
            expected.add(f"cs_{name}_{i}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    values = run_deck("\n".join(lines), tmp_path / pin, ("cs_",), expected, root)
    return {name: [values[f"cs_{name}_{i}"] for i in range(len(levels))] for name in copies}


@pytest.mark.parametrize("pad_name, pin", [(TRISTATE, "c2p"), (TRISTATE, "c2p_en"), (OUTPUT, "c2p")])
def test_stage_against_the_whole_pad(tmp_path, root, pad_name, pin):
    # compare the stage's small-signal capacitance with the whole pad's, away from the level shifter's trip
    pad = load_pad(pad_name)
    flat = pad_netlist(pad, root)
    levels = [0.0, 0.3, 0.9, 1.2]
    print(f"\nngspice: {pad_name} {pin}, whole pad and stage at {levels} V in {tmp_path}")
    got = small_signal(tmp_path, root, pad, pin, {"whole": flat, "stage": edges.input_stage(pad, flat, pin)}, levels)
    for level, whole, stage in zip(levels, got["whole"], got["stage"]):
        print(f"{level} V: whole pad {whole * 1e15:.5f} fF, stage {stage * 1e15:.5f} fF")
        assert stage == pytest.approx(whole, rel=1e-3)


def test_edges_against_the_quasi_static_charge(tmp_path, root):
    # take c2p's edges on its stage, then its small-signal capacitance over the swing in 48 steps
    pad = load_pad(TRISTATE)
    stage = edges.input_stage(pad, pad_netlist(pad, root), "c2p")
    copies = {"c2p_en": edges.input_stage(pad, pad_netlist(pad, root), "c2p_en"), "c2p": stage}
    print(f"\nngspice: {TRISTATE} c2p edges and 49 levels in {tmp_path}")
    got = edges.run_session(pad, copies, "tt", [POINT], tmp_path / "edges", root)[0][0]["c2p"]
    levels = [POINT[0] * i / 48 for i in range(49)]
    table = small_signal(tmp_path, root, pad, "c2p", {"stage": stage}, levels)["stage"]
    quasi_static = quasi_static_charge(levels, table) / POINT[0]

    # compare the edges' mean with the integral
    mean = (got.rise + got.fall) / 2 / POINT[0]
    print(f"c2p: rise {got.rise / POINT[0] * 1e15:.4f} fF, fall {got.fall / POINT[0] * 1e15:.4f} fF, "
          f"quasi-static {quasi_static * 1e15:.4f} fF")
    assert math.isfinite(quasi_static) and mean == pytest.approx(quasi_static, rel=0.02)
