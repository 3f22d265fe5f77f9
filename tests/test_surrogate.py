"""Surrogate network and solve against ngspice."""
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from culm import ngspice
from culm.devices import Geometry, Tables, chain_key, table_key
from culm.reference import run_reference
from culm.states import enumerate_states, when_string
from culm.surrogate import (HIGH, LOW, Element, Network, SurrogateError, build_network,
                            element_current, solve)

CASES = Path(__file__).parent / "cases"
N420 = Geometry("n", "sg13_lv_nmos", 420e-9, 130e-9, 1, 1.428e-13, 1.428e-13, 1.52e-6, 1.52e-6)
P420 = Geometry("p", "sg13_lv_pmos", 420e-9, 130e-9, 1, 1.428e-13, 1.428e-13, 1.52e-6, 1.52e-6)
CHECKS = ("stack_n_t25", "stack_p_t25", "stack_n_t125", "stack_p_t125", "single_n_t66")


@pytest.fixture(scope="module")
def direct(root, tmp_path_factory):
    print("\nngspice: two-high stacks at 25 and 125 degC, one off NMOS at 1.425 V, 66 degC")
    return ngspice.run_deck((CASES / "stack_checks.sp").read_text(), tmp_path_factory.mktemp("stacks"),
                            ("stack_", "single_"), set(CHECKS), root)


def current(tables: Tables, component: str, key: str, width: float, volts: float, temp: float) -> float:
    params, _ = tables.params(key, [temp], width)
    element = Element(component, ("case",), key, width, HIGH, LOW)
    value, _ = element_current(element, params, np.array([volts]), np.array([volts]), np.array([temp]))
    return float(value[0])


def terminal(tables: Tables, g: Geometry, volts: float, temp: float) -> float:
    """Overlap, band-to-band and junction current of one terminal off the rail."""
    return sum(current(tables, c, table_key(g.family, c), g.w, volts, temp)
               for c in ("overlap", "gidl", "junction"))


@pytest.mark.parametrize("kind, temp", [("n", 25), ("p", 25), ("n", 125), ("p", 125)])
def test_two_high_stack_within_one_percent(direct, tt_tables, kind, temp):
    # chain element plus the far-end terminal of the far device
    g = N420 if kind == "n" else P420
    chain = current(tt_tables, "chain", chain_key(kind, ((g,), (g,))), g.w, 1.2, temp)
    model = chain + terminal(tt_tables, g, 1.2, temp)
    measured = direct[f"stack_{kind}_t{temp}"]
    print(f"\n{kind} stack at {temp} degC: surrogate {model * 1e12:.4f} pA, ngspice {measured * 1e12:.4f} pA")
    assert model == pytest.approx(measured, rel=0.01)


def test_off_nmos_at_an_unseen_point(direct, tt_tables):
    model = current(tt_tables, "sub", table_key(N420.family, "sub"), N420.w, 1.425, 66.0) \
        + terminal(tt_tables, N420, 1.425, 66.0)
    measured = direct["single_n_t66"]
    print(f"\noff NMOS at 1.425 V, 66 degC: surrogate {model * 1e12:.4f} pA, ngspice {measured * 1e12:.4f} pA")
    assert model == pytest.approx(measured, rel=0.01)


@pytest.fixture(scope="module")
def settled(root, tmp_path_factory, dfrbp_model):
    nets = dfrbp_model.subckt.internal_nets
    print("\nngspice: every state of sg13g2_dfrbp_1 at 1.2 V, 25 degC")
    res = run_reference("sg13g2_dfrbp_1", "tt", [(1.2, 25.0)], tmp_path_factory.mktemp("states"),
                        nodes=nets, root=root)
    return {p["state"]: p for p in res["points"]}


def test_states_and_weak_nodes_against_direct(settled, dfrbp_model, tt_tables):
    worst_power, worst_node = 0.0, 0.0
    for index, network in dfrbp_model.networks.items():
        sol = solve(network, tt_tables, [1.2], [25.0])
        point = settled[index]
        error = sol.power[0] / point["p"] - 1
        worst_power = max(worst_power, abs(error))
        for net, volts in sol.nodes.items():
            worst_node = max(worst_node, abs(volts[0] - point["nodes"][net]))
        assert sol.by_device and not sol.extrapolated[0]
    print(f"\nworst state error {worst_power * 100:.3f} %, worst weak node {worst_node * 1e3:.2f} mV")
    assert worst_power < 0.01 and worst_node < 0.005


def test_each_weak_node_is_an_unknown(dfrbp_model):
    for index, network in dfrbp_model.networks.items():
        weak = {e.sink if e.sink >= 0 else e.source for e in network.elements if e.component == "weak"}
        assert weak == set(range(len(network.unknowns))), index


def test_gate_on_a_weak_node_fails(dfrbp_model):
    # add a device gated by net12, which is weak in state !CLK & !D & RESET_B & Q
    sub = dfrbp_model.subckt
    extra = dataclasses.replace(sub.devices[0], name="XCASE", drain="VSS", gate="net12", source="VSS")
    broken = dataclasses.replace(sub, devices=sub.devices + (extra,))
    geometries = {**dfrbp_model.geometries, "XCASE": N420}
    state = enumerate_states(dfrbp_model.cell)[2]
    assert when_string(dfrbp_model.cell, state) == "!CLK & !D & RESET_B & Q"
    with pytest.raises(SurrogateError, match="gate net12 of XCASE is weak"):
        build_network(dfrbp_model.cell, broken, state, geometries)


def test_solve_refuses(dfrbp_model, tt_tables):
    network = dfrbp_model.networks[2]
    with pytest.raises(SurrogateError, match="differ in length"):
        solve(network, tt_tables, [1.2, 1.3], [25.0])

    # a supply outside the fitted range is refused, not extended
    with pytest.raises(SurrogateError, match="outside"):
        solve(network, tt_tables, [2.0], [25.0])

    # a weak node with no path to drain it cannot settle inside the rails
    lone = Network(network.cell, network.state,
                   tuple(e for e in network.elements if e.component == "weak"), network.unknowns)
    with pytest.raises(SurrogateError):
        solve(lone, tt_tables, [1.2], [25.0])


def test_extrapolated_points_are_flagged(dfrbp_model, tt_tables):
    sol = solve(dfrbp_model.networks[0], tt_tables, [1.2, 1.2, 1.2], [-40.0, 125.0, 125.5])
    assert list(sol.extrapolated) == [False, False, True]
    assert np.all(np.isfinite(sol.power)) and math.isclose(sum(v[1] for v in sol.by_device.values()),
                                                           sol.power[1], rel_tol=1e-6)


def test_unlike_source_diffusion_off_the_rail_refused(dfrbp_model):
    # give XN0, whose source net10 lies off the rail, a source diffusion unlike its drain's
    geometries = dict(dfrbp_model.geometries)
    geometries["XN0"] = dataclasses.replace(geometries["XN0"], as_=2 * geometries["XN0"].as_)
    state = next(iter(dfrbp_model.networks.values())).state
    with pytest.raises(SurrogateError, match="XN0 has its source off the rail"):
        build_network(dfrbp_model.cell, dfrbp_model.subckt, state, geometries)


def test_bridged_channel_left_out(root):
    # With RESET_B and SET_B low, XN20 is on from pre_q to the weak net11 and bridges the off XN18
    from culm import kit
    from culm.cells import load_cell
    from culm.surrogate import device_list
    cell = load_cell("sg13g2_sdfbbp_1")
    subckt = kit.read_subckt(cell.name, kit.netlist_path(root))
    geometries = device_list(subckt)
    (state,) = [s for s in enumerate_states(cell)
                if when_string(cell, s) == "!CLK & !D & !RESET_B & !SCD & !SCE & !SET_B"]
    network = build_network(cell, subckt, state, geometries)
    xn18 = sorted(e.component for e in network.elements if e.devices == ("XN18",))
    print(f"\nXN18 elements: {xn18}")
    assert "sub" not in xn18 and {"overlap", "gidl", "junction"} <= set(xn18)
    assert [e.component for e in network.elements if e.devices == ("XN20",)].count("weak") == 1


def test_unbridged_channel_off_the_rail_refused(root):
    # add an off NMOS from pre_q to the weak net12 that no on device bridges
    from culm import kit
    from culm.cells import load_cell
    from culm.surrogate import device_list
    cell = load_cell("sg13g2_sdfbbp_1")
    subckt = kit.read_subckt(cell.name, kit.netlist_path(root))
    (xn18,) = [d for d in subckt.devices if d.name == "XN18"]
    extra = dataclasses.replace(xn18, name="XCASE", drain="pre_q", gate="VSS", source="net12")
    broken = dataclasses.replace(subckt, devices=subckt.devices + (extra,))
    geometries = {**device_list(subckt), "XCASE": device_list(subckt)["XN18"]}
    (state,) = [s for s in enumerate_states(cell)
                if when_string(cell, s) == "!CLK & !D & !RESET_B & !SCD & !SCE & !SET_B"]
    with pytest.raises(SurrogateError, match="XCASE is off between two nodes off its rail"):
        build_network(cell, broken, state, geometries)
