"""Pad accuracy gate and surrogate tests."""
import math

import numpy as np
import pytest

from culm import grids
from culm.pads.model import evaluate_network
from culm.pads.netlist import Node, PadElement, PadNetwork, PadState
from culm.pads.run import GATE_ABS, GATE_REL, PAD_POINTS, PadRunError, gate_item, io_supplies, unseen_points, worst_item
from culm.pads.tables import IO_RANGE, VSTEP, PadFit, PadTables
from culm.table import ParameterTable

# ln A, B and C of two made-up elements at 0 and 50 degC
DIODE = [(-32.0, 5.5, 9.0), (-30.0, 5.0, 8.5)]
CHANNEL = [(-29.0, 2.0, 4.0), (-27.5, 1.5, 3.5)]


@pytest.mark.parametrize("direct", [2e-9, -2e-9, 20e-12, -20e-12])
def test_gate_item_at_its_limit(direct):
    allowed = max(GATE_REL * abs(direct), GATE_ABS)
    print(f"\ngate_item: {direct:g} W direct, allowed {allowed:g} W")

    # move the model value just inside and just past its allowance
    for sign in (1, -1):
        ok, error = gate_item(direct + sign * 0.999 * allowed, direct)
        assert ok and error == pytest.approx(sign * 0.999 * allowed, rel=1e-6)
        ok, error = gate_item(direct + sign * 1.001 * allowed, direct)
        assert not ok and error == pytest.approx(sign * 1.001 * allowed, rel=1e-6)

    # refuse a value that is no number
    assert gate_item(math.nan, direct)[0] is False
    assert gate_item(direct, math.nan)[0] is False


def item(name: str, direct: float, error: float) -> dict:
    return {"source": name, "direct_w": direct, "error_w": error}


def test_worst_item_by_share_of_allowance():
    # rank by share of allowance, not by watts
    large = item("large", 1e-9, 4e-11)      # 80 % of 50 pW
    small = item("small", 1e-12, -4.5e-12)  # 90 % of 5 pW
    print("\nworst_item: 40 pW of 1 nW against -4.5 pW of 1 pW, both orders")
    assert worst_item([large, small])["source"] == "small"
    assert worst_item([small, large])["source"] == "small"

    # rank an error that is no number worst
    lost = item("lost", 1e-9, math.nan)
    assert worst_item([large, lost, small])["source"] == "lost"
    with pytest.raises(PadRunError, match="no gate item"):
        worst_item([])


def test_unseen_points_lie_off_the_fit_grid():
    points = unseen_points()
    grid = grids.unseen_grid()
    supplies = io_supplies()
    print(f"\nunseen_points: {len(grid.supplies)} core x {len(supplies)} IO x {len(grid.temperatures)} "
          f"temperatures, IO {supplies} V")

    # count the points
    assert (len(grid.supplies), len(supplies), len(grid.temperatures)) == (4, 3, 7)
    assert len(points) == len(set(points)) == 84
    assert {core for core, _, _ in points} == set(grid.supplies)
    assert {temp for _, _, temp in points} == set(grid.temperatures)

    # keep each IO supply inside the fit and off its grid
    for supply in supplies:
        steps = supply / VSTEP
        assert IO_RANGE[0] < supply < IO_RANGE[1]
        assert abs(steps - round(steps)) > 0.1


@pytest.mark.parametrize("garble", [
    'io_supplies = [3.075, "three"]',
    "io_supplies = [3.075,",
    "io_supply = [3.075]",
    "io_supplies = []",
    "io_supplies = 3.3",
])
def test_garbled_pad_points_are_refused(tmp_path, garble):
    print(f"\nio_supplies: {garble}")

    # copy the points with the IO supplies garbled
    path = tmp_path / "pad_points.toml"
    kept = [line for line in PAD_POINTS.read_text().splitlines() if not line.startswith("io_supplies")]
    path.write_text("\n".join(kept + [garble]) + "\n")
    with pytest.raises(PadRunError, match="pad_points.toml"):
        io_supplies(path)


def made_tables() -> PadTables:
    """Two table entries at 0 and 50 degC, each parameter distinct."""
    temps = np.array([0.0, 50.0])
    return PadTables("tt", {
        "diode|reverse|io": PadFit(ParameterTable(temps, np.zeros(1), np.array(DIODE)[:, None, :]), np.zeros(2),
                                   IO_RANGE),
        "channel|sub|io": PadFit(ParameterTable(temps, np.zeros(1), np.array(CHANNEL)[:, None, :]), np.zeros(2),
                                 (1.5, 2.5)),
    }, [])


def test_evaluate_network_by_hand():
    vdd, iovdd, temps = [1.2, 1.5], [3.3, 3.6], [50.0, 0.0]
    print(f"\nevaluate_network: two elements at {vdd} V core, {iovdd} V IO, {temps} degC")
    pad_high, core = Node("pad", "iovdd"), Node("vdd", "vdd")

    # lay out one element to ground and one into the core supply
    elements = (PadElement("reverse", "d1", "diode|reverse", pad_high, Node("ground", "0"), ("iovdd", "0")),
                PadElement("sub", "m1", "channel|sub", pad_high, core, ("iovdd", "vdd")))
    network = PadNetwork("case_pad", PadState(1, (("pad", 1),)), elements, {})
    solved = evaluate_network(network, made_tables(), vdd, iovdd, temps)
    assert set(solved.sources) == {"pad", "vdd"}

    # charge the high end's source and credit the low end's, by hand
    rows = {50.0: 1, 0.0: 0}
    for point, (core_volts, io_volts, temp) in enumerate(zip(vdd, iovdd, temps)):
        print(f"  at {core_volts} V, {io_volts} V, {temp} degC:")
        log_a, exponent, barrier = DIODE[rows[temp]]
        diode = math.exp(log_a + exponent * math.log(io_volts) - barrier / io_volts)
        log_a, exponent, barrier = CHANNEL[rows[temp]]
        across = io_volts - core_volts
        channel = math.exp(log_a + exponent * math.log(across) - barrier / across)
        want = {"pad": io_volts * (diode + channel), "vdd": -core_volts * channel}
        for source, watts in want.items():
            print(f"    {source}: {float(solved.sources[source][point]):.6g} W, by hand {watts:.6g} W")
            assert float(solved.sources[source][point]) == pytest.approx(watts, rel=1e-9)
        assert float(solved.total[point]) == pytest.approx(io_volts * diode + across * channel, rel=1e-9)
        assert [float(current[point]) for current in solved.currents] == pytest.approx([diode, channel], rel=1e-9)
