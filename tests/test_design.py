"""Design check tests."""
import json
import re
from pathlib import Path

import pytest

from culm import kit
from culm.cells import load_cell
from culm.design import (CORNERS, LIMIT, TIED, VECTORS, DesignError, Instance, Netlist, Outcome, Row,
                         check_activities, error, events, held_states, instance_leakage, instance_sum,
                         judge, read_netlist, read_vectors, render_deck, simulate, tied_key, total_leakage,
                         within, worst)
from culm.grids import CELLS
from culm.ngspice import NgspiceError, parse_results

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
PORTS = ("clk", "rst_n", "din")


@pytest.fixture(scope="module")
def cells():
    return {name: load_cell(name) for name in CELLS}


def two_stages(cells, d1="s0"):
    """A made-up netlist: s0 takes din on clk, s1 takes d1 through Q_N on clk, both cleared by rst_n."""
    s0 = Instance("s0_reg", "sg13g2_dfrbp_1", {"CLK": "clk", "D": "din", "RESET_B": "rst_n", "Q": "s0",
                                                "Q_N": "s0_n"})
    s1 = Instance("s1_reg", "sg13g2_dfrbp_1", {"CLK": "clk", "D": d1, "RESET_B": "rst_n", "Q": "s1",
                                                "Q_N": None})
    return Netlist("case", PORTS, ("s1",), (s0, s1), Path("case.json"))


# ---------------------------------------------------------------------------------------------
# comparison arithmetic

@pytest.mark.parametrize("p_sta, ok", [
    (110.0001e-12, False), (109.9999e-12, True),     # above, just past and just inside
    (89.9999e-12, False), (90.0001e-12, True),       # below
    (100e-12, True),
])
def test_limit_each_side(p_sta, ok):
    print(f"\nOpenSTA {p_sta * 1e12:.4f} pW against ngspice 100 pW: error {error(p_sta, 100e-12) * 100:+.4f} %")
    assert LIMIT == 0.10
    assert within(p_sta, 100e-12) is ok


@pytest.mark.parametrize("p_sta, p_spice", [(float("nan"), 1e-12), (1e-12, 0.0), (1e-12, -1e-12),
                                            (float("inf"), 1e-12)])
def test_error_refuses_a_garbled_total(p_sta, p_spice):
    with pytest.raises(DesignError, match="not a positive number"):
        error(p_sta, p_spice)


def outcome(design, corner, vector, p_sta, p_spice=100e-12):
    return Outcome(design, corner, vector, p_sta, p_spice, 0.01, 0, {}, "case-run", ())


def test_worst_in_both_orders_and_a_tie():
    a = outcome(TIED, "typ_1p20V_25C", "ones", 95e-12)       # -5 %
    b = outcome(TIED, "typ_1p20V_25C", "cleared", 88e-12)    # -12 %
    c = outcome(TIED, "typ_1p20V_25C", "clock_high", 112e-12)  # +12 %, tied with b
    assert worst([a, b]) is b and worst([b, a]) is b
    assert worst([b, c]) is b and worst([c, b]) is c
    with pytest.raises(DesignError, match="no outcome"):
        worst([])


def test_judge_design_and_tied_rows():
    design = [outcome("shift_register", "typ_1p20V_25C", "ones", 101e-12)]
    tied_miss = [outcome(TIED, "typ_1p20V_25C", "ones", 95e-12), outcome(TIED, "typ_1p20V_25C", "cleared", 88e-12)]
    tied_pass = [outcome(TIED, "typ_1p20V_25C", "ones", 95e-12)]
    key = tied_key("typ_1p20V_25C")

    # a listed miss passes, an unlisted one fails with the row to commit
    lines, failures = judge(design + tied_miss, {key}, "case-run")
    assert not failures and f"listed miss {key}: worst -12.00 % on vector cleared" in lines
    lines, failures = judge(design + tied_miss, set(), "case-run")
    assert len(failures) == 1 and f"{key}  misses: worst -12.00 % on vector cleared" in failures[0]

    # a listed row that now passes is stale, and a row of a corner not run fails
    assert judge(design + tied_pass, set(), "case-run")[1] == []
    assert "stale row" in judge(design + tied_pass, {key}, "case-run")[1][0]
    assert "checked no tied design" in judge(design + tied_pass, {tied_key("slow_1p35V_125C")}, "r")[1][0]

    # a miss of the design fails whatever is listed
    missed = [outcome("shift_register", "typ_1p20V_25C", "ones", 111e-12)]
    assert judge(missed + tied_pass, {key}, "case-run")[1][0].startswith("shift_register/typ_1p20V_25C/ones")


# ---------------------------------------------------------------------------------------------
# report_power and the ngspice log

REPORT = """report_power begin
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           0.000000e+00 0.000000e+00 7.274934e-09 7.274934e-09 100.0%
Combinational        0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.000000e-12 2.000000e-12 7.274934e-09 7.277934e-09 100.0%
                             0.0%         0.0%       100.0%
report_power end
report_power instances begin
     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 0.000000e+00 0.000000e+00 7.315957e-10 7.315957e-10 u_s7
 0.000000e+00 0.000000e+00 3.287842e-10 3.287842e-10 la_reg
report_power instances end
"""


def test_report_power_total_and_instances():
    assert total_leakage(REPORT, "case") == 7.274934e-09
    assert instance_leakage(REPORT, "case") == {"u_s7": 7.315957e-10, "la_reg": 3.287842e-10}


@pytest.mark.parametrize("text, match", [
    (REPORT.replace("Total      ", "Totals     "), "0 Total rows"),
    (REPORT.replace("report_power end\n", ""), "no single report_power section"),
    (REPORT.replace("Power (Watts)", "Power (mW)"), "no power in Watts"),
    (REPORT.replace("1.000000e-12 2.000000e-12 7.274934e-09", "1.000000e-12 2.000000e-12 0.000000e+00"),
     "not a positive number"),
    (REPORT.replace("report_power end", "Total  0 0 1e-9 1e-9 100.0%\nreport_power end"), "2 Total rows"),
    ("", "no single report_power section"),
])
def test_report_power_garbled_fails(text, match):
    with pytest.raises(DesignError, match=match):
        total_leakage(text, "case")


def test_instance_reported_twice_fails():
    text = REPORT.replace("la_reg\n", "la_reg\n 0 0 1e-10 1e-10 la_reg\n")
    with pytest.raises(DesignError, match="la_reg reported twice"):
        instance_leakage(text, "case")


def start_levels():
    return {"clk": 0, "rst_n": 0, "din": 0}


def test_ngspice_log_with_a_missing_point_fails(cells, root):
    net = two_stages(cells)
    changes = [(1e-9, "rst_n", 1), (2e-9, "din", 1), (6e-9, "clk", 1), (8e-9, "clk", 0)]
    subckts = {"sg13g2_dfrbp_1": kit.read_subckt("sg13g2_dfrbp_1", kit.netlist_path(root))}
    flat = render_deck("case", net, cells, subckts, "typ_1p20V_25C", "case", start_levels(), changes)

    # print every result once, then drop one instance pin's voltage
    log = "\n".join(f"{name} = 1.0e-12" for name in sorted(flat.expected))
    assert set(parse_results(log, ("p_", "ph_", "pv_", "pi_", "vp_"), flat.expected, Path("case"))) == flat.expected
    dropped = "\n".join(line for line in log.splitlines() if not line.startswith("vp_1_2 "))
    with pytest.raises(NgspiceError, match="1 expected results missing, first vp_1_2"):
        parse_results(dropped, ("p_", "ph_", "pv_", "pi_", "vp_"), flat.expected, Path("case"))


def test_deck_places_each_instance_on_its_own_source(cells, root):
    net = two_stages(cells)
    subckt = kit.read_subckt("sg13g2_dfrbp_1", kit.netlist_path(root))
    flat = render_deck("case", net, cells, {"sg13g2_dfrbp_1": subckt}, "slow_1p35V_125C", "case",
                       start_levels(), [(1e-9, "rst_n", 1)])
    print("\n" + flat.text)

    # one X line a subcircuit, in its .subckt port order, no m=
    xs = [line.split() for line in flat.text.splitlines() if line.startswith("X")]
    assert [x[-1] for x in xs] == ["sg13g2_dfrbp_1", "sg13g2_dfrbp_1"]
    assert subckt.ports == ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")
    assert xs[0][1:-1] == ["a0_0", "a0_1", "a0_2", "a0_3", "a0_4", "vdd0", "0"]
    assert "m=" not in flat.text.lower()
    assert ".lib cornerMOSlv.lib mos_ss" in flat.text and ".temp 125.0" in flat.text
    assert "VD0 vdd0 0 dc 1.35" in flat.text and "VD1 vdd1 0 dc 1.35" in flat.text

    # put each pin behind its ammeter, an open output on a node of its own
    assert "VA0_3 net_din a0_3 dc 0" in flat.text and "VA1_1 open1_1 a1_1 dc 0" in flat.text
    assert "VA1_3 net_s0 a1_3 dc 0" in flat.text
    assert flat.pins == (("Q", "Q_N", "CLK", "D", "RESET_B"),) * 2


def test_instance_sum_against_the_total():
    values = {"p_total": 100e-12, "pi_0": 60e-12, "pi_1": 40.09e-12}
    instance_sum(values, 2, "case")
    values["pi_1"] = 40.11e-12
    with pytest.raises(DesignError, match="add up to"):
        instance_sum(values, 2, "case")


# ---------------------------------------------------------------------------------------------
# netlist, vectors and logic

def write_json(tmp_path, cells_json, ports=None):
    ports = ports or {"clk": {"direction": "input", "bits": [2]}, "din": {"direction": "input", "bits": [3]},
                      "q": {"direction": "output", "bits": [4]}}
    path = tmp_path / "case.json"
    path.write_text(json.dumps({"modules": {"case": {"ports": ports, "cells": cells_json,
                                                     "netnames": {"q": {"bits": [4]}, "$auto$x": {"bits": [5]}}}}}))
    return path


def dff(connections):
    return {"type": "sg13g2_dfrbp_1", "connections": connections}


def test_read_netlist(cells, tmp_path):
    path = write_json(tmp_path, {"u0": dff({"CLK": [2], "D": [3], "RESET_B": ["1"], "Q": [4], "Q_N": [5]})})
    net = read_netlist(path, "case", cells)
    (u0,) = net.instances
    assert net.inputs == ("clk", "din") and net.outputs == ("q",)
    assert u0.pins == {"CLK": "clk", "D": "din", "RESET_B": "1", "Q": "q", "Q_N": "n5"}
    assert net.tied() == [("u0", "RESET_B", "1")]


@pytest.mark.parametrize("cells_json, match", [
    ({"u0": {"type": "sg13g2_inv_1", "connections": {}}}, "no cell description"),
    ({"u0": dff({"CLK": [2], "D": [3], "Q": [4]})}, "leaves input RESET_B open"),
    ({"u0": dff({"CLK": [2], "D": [3], "RESET_B": [2], "Q": [4], "X": [5]})}, "connects X"),
    ({"u0": dff({"CLK": [2], "D": [9], "RESET_B": [2], "Q": [4]})}, "net n9 at u0 D has no driver"),
    ({"u0": dff({"CLK": [2], "D": [3], "RESET_B": ["x"], "Q": [4]})}, "RESET_B is connected to"),
    ({"u0": dff({"CLK": [2], "D": [3], "RESET_B": [2], "Q": [4]}),
      "u1": dff({"CLK": [2], "D": [3], "RESET_B": [2], "Q": [4]})}, "net q is driven by u0 Q and by u1 Q"),
])
def test_bad_netlist_fails(cells, tmp_path, cells_json, match):
    with pytest.raises(DesignError, match=match):
        read_netlist(write_json(tmp_path, cells_json), "case", cells)


def test_missing_netlist_fails(cells, tmp_path):
    with pytest.raises(DesignError, match="no readable module case"):
        read_netlist(tmp_path / "absent.json", "case", cells)
    path = write_json(tmp_path, {})
    with pytest.raises(DesignError, match="no readable module top"):
        read_netlist(path, "top", cells)


VECTOR_HEAD = """clock = "clk"
data = "din"
enable = "en"
period_ns = 10
[start]
clk = 0
rst_n = 0
din = 0
en = 0
[run]
clk = 0
rst_n = 1
din = 0
en = 0
"""


def vector_file(tmp_path, body):
    path = tmp_path / "vectors.toml"
    path.write_text(VECTOR_HEAD + body)
    return path


def test_events_in_time_order(tmp_path):
    body = '[[vector]]\nname = "case"\ndata = "10"\nenable = "11"\nhold = { clk = 1, rst_n = 1, din = 1, en = 0 }\n'
    stim = read_vectors(vector_file(tmp_path, body), ("clk", "rst_n", "din", "en"))
    got = [(round(t * 1e9, 6), p, v) for t, p, v in events(stim, stim.vectors[0])]
    print(f"\n{got}")
    assert got == [(1.0, "rst_n", 1),
                   (2.0, "din", 1), (2.0, "en", 1), (7.0, "clk", 1), (9.5, "clk", 0),
                   (12.0, "din", 0), (17.0, "clk", 1), (19.5, "clk", 0),
                   (22.0, "clk", 1), (23.0, "en", 0), (24.0, "din", 1)]


@pytest.mark.parametrize("body, match", [
    ('[[vector]]\nname = "a"\ndata = "10"\nhold = { clk = 0, rst_n = 1, din = 0 }\n', "missing en"),
    ('[[vector]]\nname = "a"\ndata = "10"\nhold = { clk = 0, rst_n = 1, din = 0, en = 0, x = 1 }\n',
     "not a port x"),
    ('[[vector]]\nname = "a"\ndata = "1x"\nhold = { clk = 0, rst_n = 1, din = 0, en = 0 }\n', "data '1x'"),
    ('[[vector]]\nname = "a"\ndata = "10"\nenable = "1"\nhold = { clk = 0, rst_n = 1, din = 0, en = 0 }\n',
     "1 enable levels for 2 data bits"),
    ('[[vector]]\nname = "a"\ndata = "10"\nhold = { clk = 2, rst_n = 1, din = 0, en = 0 }\n', "clk = 2"),
    ('[[vector]]\nname = "a"\ndata = "1"\nhold = { clk = 0, rst_n = 1, din = 0, en = 0 }\n'
     '[[vector]]\nname = "a"\ndata = "1"\nhold = { clk = 0, rst_n = 1, din = 0, en = 0 }\n', "name 'a'"),
    ('', "not a readable vector file"),
    ('[[vector]]\nname = "a"\ndata = "10"\nhold = { clk = 0, rst_n = 1, din = 0, en = 0 \n', "not a readable"),
])
def test_bad_vectors_fail(tmp_path, body, match):
    with pytest.raises(DesignError, match=match):
        read_vectors(vector_file(tmp_path, body), ("clk", "rst_n", "din", "en"))


@pytest.mark.parametrize("period, match", [("0.0799", "too short"), ("0.0801", None)])
def test_period_just_past_four_edges(tmp_path, period, match):
    # each quarter of the period must hold a 20 ps edge
    body = '[[vector]]\nname = "a"\ndata = "1"\nhold = { clk = 0, rst_n = 1, din = 0, en = 0 }\n'
    path = vector_file(tmp_path, body)
    path.write_text(path.read_text().replace("period_ns = 10", f"period_ns = {period}"))
    if match is None:
        assert read_vectors(path, ("clk", "rst_n", "din", "en")).period == pytest.approx(float(period) * 1e-9)
        return
    with pytest.raises(DesignError, match=match):
        read_vectors(path, ("clk", "rst_n", "din", "en"))


def test_level_that_is_not_an_integer_fails(tmp_path):
    body = '[[vector]]\nname = "a"\ndata = "1"\nhold = { clk = 1.0, rst_n = 1, din = 0, en = 0 }\n'
    with pytest.raises(DesignError, match="clk = 1.0 is not 0 or 1"):
        read_vectors(vector_file(tmp_path, body), ("clk", "rst_n", "din", "en"))


def test_chain_through_q_n(cells):
    net = two_stages(cells, d1="s0_n")
    changes = [(1e-9, "rst_n", 1), (2e-9, "din", 1), (6e-9, "clk", 1), (8e-9, "clk", 0),
               (12e-9, "din", 0), (16e-9, "clk", 1), (18e-9, "clk", 0)]
    placed = held_states(net, cells, simulate(net, cells, start_levels(), changes), "case")
    assert [(p.instance.name, p.state.iq, p.when) for p in placed] == [
        ("s0_reg", 0, "!CLK & !D & RESET_B & !Q"),
        ("s1_reg", 0, "!CLK & D & RESET_B & !Q")]


def test_clear_at_the_hold(cells):
    net = two_stages(cells)
    changes = [(1e-9, "rst_n", 1), (2e-9, "din", 1), (6e-9, "clk", 1), (8e-9, "clk", 0), (10e-9, "rst_n", 0)]
    placed = held_states(net, cells, simulate(net, cells, start_levels(), changes), "case")
    assert [p.when for p in placed] == ["!CLK & D & !RESET_B", "!CLK & !D & !RESET_B"]


def test_unknown_bit_fails(cells):
    # the clear never acts and the clock never rises, so no bit is known
    net = two_stages(cells)
    start = {"clk": 0, "rst_n": 1, "din": 0}
    with pytest.raises(DesignError, match="s0_reg holds an unknown bit"):
        held_states(net, cells, simulate(net, cells, start, [(2e-9, "din", 1)]), "case")


def test_data_moving_on_its_edge_fails(cells):
    net = two_stages(cells)
    changes = [(1e-9, "rst_n", 1), (6e-9, "clk", 1), (6e-9, "din", 1)]
    with pytest.raises(DesignError, match="s0_reg takes D on its clock edge while net din moves"):
        simulate(net, cells, start_levels(), changes)


def test_gated_clock_race_fails(cells):
    # s1 on the clock gate's output takes s0, which moves on the ungated clock in the same step
    s0 = Instance("s0_reg", "sg13g2_dfrbp_1", {"CLK": "clk", "D": "din", "RESET_B": "rst_n", "Q": "s0",
                                                "Q_N": None})
    icg = Instance("icg", "sg13g2_slgcp_1", {"CLK": "clk", "GATE": "rst_n", "SCE": "0", "GCLK": "gclk"})
    s1 = Instance("s1_reg", "sg13g2_dfrbp_1", {"CLK": "gclk", "D": "s0", "RESET_B": "rst_n", "Q": "s1",
                                                "Q_N": None})
    net = Netlist("case", PORTS, ("s1",), (icg, s0, s1), Path("case.json"))
    changes = [(1e-9, "rst_n", 1), (2e-9, "din", 1), (6e-9, "clk", 1)]
    with pytest.raises(DesignError, match="s1_reg takes D on its clock edge while net s0 moves"):
        simulate(net, cells, start_levels(), changes)


# ---------------------------------------------------------------------------------------------
# OpenSTA's pin levels

def activity_text(placed, override=None):
    lines = []
    for p in placed:
        for pin, level in p.levels.items():
            key = f"{p.instance.name}/{pin}"
            lines.append(f"activity {key} 0.00000e+00 {(override or {}).get(key, f'{level}.000')} propagated")
    return "\n".join(lines)


def test_activities(cells):
    net = two_stages(cells)
    changes = [(1e-9, "rst_n", 1), (2e-9, "din", 1), (6e-9, "clk", 1), (8e-9, "clk", 0)]
    placed = held_states(net, cells, simulate(net, cells, start_levels(), changes), "case")
    text = "annotate s1_reg/Q duty 0 propagated 1.000\n" + activity_text(placed)
    assert check_activities(text, placed, cells, "case") == (1, {})

    # a tied pin is given with its duty, not judged
    text = activity_text(placed, {"s0_reg/RESET_B": "0.500"})
    assert check_activities(text, placed, cells, "case", {"s0_reg/RESET_B"}) == (0, {"s0_reg/RESET_B": 0.5})

    # a pin at duty 0.5, a missing pin and a garbled line fail
    with pytest.raises(DesignError, match="s0_reg/RESET_B at duty 0.5"):
        check_activities(activity_text(placed, {"s0_reg/RESET_B": "0.500"}), placed, cells, "case")
    with pytest.raises(DesignError, match="no activity for s1_reg/Q_N"):
        check_activities(activity_text(placed).replace("activity s1_reg/Q_N", "x"), placed, cells, "case")
    with pytest.raises(DesignError, match="does not parse"):
        check_activities(activity_text(placed) + "\nactivity s1_reg/Q 0 one propagated", placed, cells, "case")


# ---------------------------------------------------------------------------------------------
# the built design

def built(name):
    path = BUILD / "design" / f"{name}.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make design first")
    return path


def connections(name):
    return json.loads(built(name).read_text())["modules"]["shift_register"]


def test_mapping(cells):
    module = connections("shift_register")
    types = sorted(c["type"] for c in module["cells"].values())
    print(f"\nmapped cells: {types}")
    assert not [t for t in types if t.startswith("$")]
    tied = [(n, p) for n, c in module["cells"].items() for p, bits in c["connections"].items()
            if any(b in ("0", "1", "x", "z") for b in bits)]
    assert tied == []
    for cell in CELLS:
        assert cell in types

    # the clock gate's test pin sits on the scan_en port
    (icg,) = [c for c in module["cells"].values() if c["type"] == "sg13g2_slgcp_1"]
    assert icg["connections"]["SCE"] == module["ports"]["scan_en"]["bits"]


def test_tied_mapping_keeps_the_ties(cells):
    net = read_netlist(built(TIED), "shift_register", cells)
    tied = net.tied()
    print(f"\ntied pins: {tied}")
    assert ("clock_gate_0", "SCE", "0") in tied and ("u_s7", "SCE", "0") in tied
    assert sum(1 for _, pin, level in tied if (pin, level) == ("RESET_B", "1")) == 10


def test_vectors_hold_the_patterns(cells):
    net = read_netlist(built("shift_register"), "shift_register", cells)
    stim = read_vectors(VECTORS, net.inputs)
    held = {}
    for v in stim.vectors:
        placed = held_states(net, cells, simulate(net, cells, stim.start, events(stim, v)), v.name)
        held[v.name] = {p.instance.name: p.state.iq for p in placed}
    print(f"\n{held}")
    assert len(stim.vectors) >= 3
    assert set(held["ones"].values()) == {1}
    chain = ["s0_reg", "s1_reg", "s2_reg", "u_s3", "u_s4", "s5_reg", "s6_reg", "u_s7"]
    assert [held["alternating"][i] for i in chain] == [1, 0, 1, 0, 1, 0, 1, 0]


def test_one_instance_against_its_library_value(cells, root):
    # u_s4 (sg13g2_dfrbp_2) holds 1 in vector ones, and its D is u_s3's Q_N, which is 0
    from culm.design import Design, check_vector
    from culm.header import leakage_unit_watts
    from culm.liberty import read_leakage, read_unit
    corner = "typ_1p20V_25C"
    lib = BUILD / "lib" / f"culm_{corner}.lib"
    net = read_netlist(built("shift_register"), "shift_register", cells)
    stim = read_vectors(VECTORS, net.inputs)
    (ones,) = [v for v in stim.vectors if v.name == "ones"]
    subckts = {n: kit.read_subckt(n, kit.netlist_path(root)) for n in CELLS}
    print(f"\nngspice: the design in vector ones at {corner}")
    out = check_vector(Design("shift_register", "shift_register", net, BUILD / "design" / "shift_register.v"),
                       cells, subckts, stim, ones, corner, lib, BUILD / "runs" / "test-design-ones",
                       BUILD / "cache" / "ngspice", root)
    (row,) = [r for r in out.rows if r.instance == "u_s4"]
    assert row.when == "!CLK & !D & RESET_B & Q"

    # read the library value in its own unit, apart from the design check's reader
    value = read_leakage(lib, "sg13g2_dfrbp_2")["!CLK & !D & RESET_B & Q"] * leakage_unit_watts(read_unit(lib))
    print(f"u_s4: ngspice {row.spice * 1e12:.4f} pW, library {value * 1e12:.4f} pW, OpenSTA {row.sta * 1e12:.4f} pW")
    assert row.library == value and row.sta == pytest.approx(value, rel=1e-6)
    assert abs(row.spice - value) <= max(0.05 * value, 5e-12)


def test_pin_levels_within_a_tenth_of_the_supply(cells):
    from culm.design import Flat, spice_levels
    net = two_stages(cells)
    changes = [(1e-9, "rst_n", 1), (2e-9, "din", 1), (6e-9, "clk", 1), (8e-9, "clk", 0)]
    placed = held_states(net, cells, simulate(net, cells, start_levels(), changes), "case")
    pins = (("Q", "Q_N", "CLK", "D", "RESET_B"),) * 2
    flat = Flat("", set(), pins)
    values = {f"vp_{k}_{j}": placed[k].levels[pin] * 1.2 for k in range(2) for j, pin in enumerate(pins[k])}
    spice_levels(flat, values, placed, 1.2, "case")

    # Q of s0_reg holds 1: 0.1199 V below the supply passes, 0.1201 V fails, as does NaN
    values["vp_0_0"] = 1.2 - 0.1199
    spice_levels(flat, values, placed, 1.2, "case")
    for v in (1.2 - 0.1201, float("nan")):
        values["vp_0_0"] = v
        with pytest.raises(DesignError, match="state not reached .*s0_reg/Q = "):
            spice_levels(flat, values, placed, 1.2, "case")


def test_logic_that_does_not_settle_fails(cells, monkeypatch):
    # the start takes two zero-delay steps: the clear acts, then each output takes its level
    import culm.design
    monkeypatch.setattr(culm.design, "MAX_DELTAS", 1)
    net = two_stages(cells)
    with pytest.raises(DesignError, match="does not settle in 1 steps"):
        simulate(net, cells, start_levels(), [(1e-9, "rst_n", 1), (2e-9, "din", 1), (6e-9, "clk", 1)])
