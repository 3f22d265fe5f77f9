"""Reference run and ngspice tests."""
import math
import re
from pathlib import Path

import pytest

from culm import kit, ngspice, reference
from culm.cells import load_cell
from culm.kit import KitError
from culm.ngspice import NgspiceError
from culm.reference import (SETTLE_ABS, SETTLE_REL, ReferenceError, render_deck, run_reference,
                            settled, state_problems)
from culm.states import enumerate_states

CASES = Path(__file__).parent / "cases"
CELL = "sg13g2_dfrbp_1"
S5 = 5   # !CLK & D & RESET_B & Q


@pytest.fixture(scope="module")
def root():
    return kit.kit_root()


@pytest.fixture(scope="module")
def cell():
    return load_cell(CELL)


@pytest.fixture(scope="module")
def ref5(tmp_path_factory):
    """State 5 at tt, 1.2 V, 25 degC, gmin 1e-15; max_points at the count (1) runs."""
    run_dir = tmp_path_factory.mktemp("option_temp")
    print(f"\nngspice: state {S5} at tt, 1.2 V, 25 degC (option temp)")
    res = run_reference(CELL, "tt", [(1.2, 25.0)], run_dir, max_points=1, state_indexes=[S5])
    (pt,) = res["points"]
    assert res["states"] == [{"index": S5, "when": "!CLK & D & RESET_B & Q",
                              "label": "!CLK & D & RESET_B & IQ"}]
    assert (pt["state"], pt["vdd"], pt["temp"]) == (S5, 1.2, 25.0)
    assert pt["outputs"]["Q"] == pytest.approx(1.2, abs=0.01) and abs(pt["outputs"]["Q_N"]) < 0.01
    return pt, run_dir


def rel(a, b):
    return abs(a - b) / abs(b)


def analysis_temps(run_dir):
    return re.findall(r"Doing analysis at TEMP = (\S+)", (run_dir / "ngspice.log").read_text())


def test_option_temp_equals_dot_temp(ref5, cell, root, tmp_path):
    pt, opt_dir = ref5
    subckt = kit.read_subckt(CELL, kit.netlist_path(root))
    state = enumerate_states(cell)[S5]
    loop, names = render_deck(cell, subckt, [state], "tt", [(1.2, 25.0)])
    dot, dot_names = render_deck(cell, subckt, [state], "tt", [(1.2, 25.0)],
                                 template=CASES / "ref_dottemp.sp")
    assert dot_names == names
    code = lambda text: [s for s in text.splitlines() if not s.startswith("*")]
    assert sorted(set(code(loop)) ^ set(code(dot))) == ["  option temp = $&tc", ".temp 25"]
    print("\nngspice: the same point with .temp")
    values = ngspice.run_deck(dot, tmp_path / "dot_temp", ("p_", "ph_", "vo_", "pt_", "pv_"), dot_names, root)
    p_dot = values["p_s0_k0"]
    assert analysis_temps(opt_dir) == analysis_temps(tmp_path / "dot_temp") == ["25.000000"]
    print(f"\noption temp: {pt['p']!r} W; .temp: {p_dot!r} W; relative difference {rel(p_dot, pt['p']):.3g}")
    assert p_dot == pytest.approx(pt["p"], rel=1e-6)


def test_temperature_reaches_the_result(ref5, tmp_path):
    # Run at 27 degC, ngspice's default temperature, where a temperature that never reached the
    # analysis would run. The 2 degC step moves the result far past the 1e-6 comparison above.
    pt, _ = ref5
    print(f"\nngspice: state {S5} at tt, 1.2 V, 27 degC")
    (p27,) = run_reference(CELL, "tt", [(1.2, 27.0)], tmp_path / "t27", state_indexes=[S5])["points"]
    assert rel(p27["p"], pt["p"]) > 1e-3


def test_gmin_1e15_against_1e16(ref5, tmp_path):
    pt, _ = ref5
    print(f"\nngspice: state {S5} at tt, 1.2 V, 25 degC, gmin 1e-16")
    (p16,) = run_reference(CELL, "tt", [(1.2, 25.0)], tmp_path / "gmin16", gmin=1e-16,
                           state_indexes=[S5])["points"]
    assert "gmin=1e-16" in (tmp_path / "gmin16" / "deck.sp").read_text()
    print(f"\ngmin 1e-15: {pt['p']!r} W; gmin 1e-16: {p16['p']!r} W; relative difference "
          f"{rel(pt['p'], p16['p']):.3g}")
    assert rel(pt["p"], p16["p"]) <= 1e-3


def both_orders(a, b):
    return {settled(a, b), settled(b, a)}


def test_settled_relative_limit():
    p = 1000e-12
    assert SETTLE_REL * p > SETTLE_ABS
    assert both_orders(p, p * (1 - 0.999 * SETTLE_REL)) == {True}
    assert both_orders(p, p * (1 - 1.001 * SETTLE_REL)) == {False}
    assert both_orders(p, p * (1 + 0.999 * SETTLE_REL / (1 + SETTLE_REL))) == {True}
    assert both_orders(p, p * (1 + 1.001 * SETTLE_REL / (1 - SETTLE_REL))) == {False}


def test_settled_absolute_limit():
    p = 1e-12
    assert SETTLE_REL * (p + SETTLE_ABS) < SETTLE_ABS
    assert both_orders(p, p + 0.999 * SETTLE_ABS) == {True}
    assert both_orders(p, p + 1.001 * SETTLE_ABS) == {False}
    assert both_orders(0.0, 0.999 * SETTLE_ABS) == {True}
    assert both_orders(0.0, -1.001 * SETTLE_ABS) == {False}


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_settled_garbled_value_fails(bad):
    assert both_orders(586e-12, bad) == {False}


def test_settled_missing_value_fails():
    with pytest.raises(TypeError):
        settled(None, 586e-12)


def test_state_problems_10_percent(cell):
    state = enumerate_states(cell)[S5]   # Q = 1, Q_N = 0
    v = 1.2
    assert state_problems(cell, state, v, {"Q": v * 0.91, "Q_N": v * 0.09}) == []
    assert state_problems(cell, state, v, {"Q": v * 1.09, "Q_N": -v * 0.09}) == []
    assert [b.split()[0] for b in state_problems(cell, state, v, {"Q": v * 0.89, "Q_N": v * 0.11})] == ["Q", "Q_N"]
    assert [b.split()[0] for b in state_problems(cell, state, v, {"Q": v, "Q_N": -v * 0.11})] == ["Q_N"]


def test_state_problems_garbled_or_missing_output_fails(cell):
    state = enumerate_states(cell)[S5]
    assert [b.split()[0] for b in state_problems(cell, state, 1.2, {"Q": math.nan, "Q_N": 0.0})] == ["Q"]
    with pytest.raises(KeyError, match="Q_N"):
        state_problems(cell, state, 1.2, {"Q": 1.2})


def test_parse_results():
    where = Path("run")
    text = "Circuit: x\np_s0_v0_t0 = 5.861048e-10\nph_s0_v0_t0 = -0.0000000000e+00\nm_half = 1\n"
    assert ngspice.parse_results(text, ("p_", "ph_"), {"p_s0_v0_t0", "ph_s0_v0_t0"}, where) == \
        {"p_s0_v0_t0": 5.861048e-10, "ph_s0_v0_t0": 0.0}


@pytest.mark.parametrize("text, match", [
    ("p_s0_v0_t0 = 1.2.3e-10\n", "line 1 does not parse"),
    ("p_s0_v0_t0 = \n", "does not parse"),
    ("p_s0_v0_t0 = 1e-10 W\n", "does not parse"),
    ("p_s0_v0_t0 = 1e-10\np_s0_v0_t0 = 1e-10\n", "printed twice"),
    ("ph_s0_v0_t0 = 1e-10\n", "missing, first p_s0_v0_t0"),
    ("", "missing"),
    ("p_s0_v0_t0 = 1e-10\np_s1_v0_t0 = 1e-10\n", "unexpected result p_s1_v0_t0"),
])
def test_parse_results_fails(text, match):
    expected = {"p_s0_v0_t0"} | ({"ph_s0_v0_t0"} if text.startswith("ph_") else set())
    with pytest.raises(NgspiceError, match=match):
        ngspice.parse_results(text, ("p_", "ph_"), expected, Path("run"))


@pytest.mark.parametrize("deck, match", [("ref_no_model.sp", "unknown subckt"),
                                         ("ref_syntax_error.sp", "not a valid resistor")])
def test_ngspice_error_fails(deck, match, root, tmp_path):
    print(f"\nngspice: {deck}")
    with pytest.raises(NgspiceError, match=match):
        ngspice.run_deck((CASES / deck).read_text(), tmp_path / "run", ("r_",), {"r_vdd"}, root)
    assert (tmp_path / "run" / "ngspice.log").is_file()


def test_floating_node_fails(root, tmp_path):
    print("\nngspice: ref_floating_node.sp")
    run_dir = tmp_path / "run"
    with pytest.raises(NgspiceError) as caught:
        ngspice.run_deck((CASES / "ref_floating_node.sp").read_text(), run_dir, ("r_",), {"r_vdd"}, root)
    said = str(caught.value)
    print(said)
    assert said.startswith(f"{run_dir}: ngspice convergence failure (ngspice.log line ")
    assert said.endswith("Warning: singular matrix:  check node nf")

    # find the named line in the log, and the fallback after it
    n = int(re.search(r"ngspice.log line (\d+)", said).group(1))
    log = (run_dir / "ngspice.log").read_text().splitlines()
    assert log[n - 1].strip() == "Warning: singular matrix:  check node nf"
    assert "Note: Transient op started" in log[n:]


@pytest.mark.parametrize("line", ["Warning: singular matrix:  check node c0_1",
                                  "Warning: Dynamic gmin stepping failed",
                                  "Warning: True gmin stepping failed",
                                  "Warning: source stepping failed",
                                  "Note: Transient op started"])
def test_convergence_failure_in_log_fails(line):
    log = f"Circuit: case\nr_vdd = 1e-3\n--- stderr ---\nNote: Starting dynamic gmin stepping\n{line}\n"
    with pytest.raises(NgspiceError, match=re.escape(f"run: ngspice convergence failure (ngspice.log line 5): {line}")):
        ngspice.check_log(log, Path("run"))


def test_completed_gmin_stepping_passes():
    log = ("Circuit: case\nr_vdd = 1e-3\n--- stderr ---\nNote: Starting dynamic gmin stepping\n"
           "Note: Dynamic gmin stepping completed\n")
    ngspice.check_log(log, Path("run"))


def test_point_limit_fails_before_ngspice(tmp_path):
    run_dir = tmp_path / "limit"
    with pytest.raises(ReferenceError, match="24 points exceed the limit of 23"):
        run_reference(CELL, "tt", [(1.08, 25.0), (1.2, 25.0)], run_dir, max_points=23)
    assert not run_dir.exists()


@pytest.mark.parametrize("index", [12, -1])
def test_state_index_out_of_range_fails(index, tmp_path):
    with pytest.raises(ReferenceError, match=f"no state {index}"):
        run_reference(CELL, "tt", [(1.2, 25.0)], tmp_path / "idx", state_indexes=[0, index])


@pytest.mark.parametrize("corner", ["tx", "TT", "typ", ""])
def test_unknown_corner_fails(corner, tmp_path):
    with pytest.raises(ReferenceError, match="process corner"):
        run_reference(CELL, corner, [(1.2, 25.0)], tmp_path / "corner", state_indexes=[S5])
    assert not (tmp_path / "corner").exists()


def test_cell_not_in_kit_fails(tmp_path):
    with pytest.raises(KitError, match="sg13g2_nocell_1"):
        run_reference("sg13g2_nocell_1", "tt", [(1.2, 25.0)], tmp_path / "nocell")


def test_run_env_names_the_kit_and_one_thread(root, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    env = ngspice.run_env(root)
    assert (env["PDK"], env["PDK_ROOT"], env["OMP_NUM_THREADS"]) == ("ihp-sg13g2", str(root.parent), "1")


@pytest.mark.parametrize("process", ["sf", "fs"])
def test_skew_process_reaches_the_state_deck(cell, root, process):
    subckt = kit.read_subckt(CELL, kit.netlist_path(root))
    text, _ = render_deck(cell, subckt, enumerate_states(cell)[:1], process, [(1.2, 25.0)])
    assert text.splitlines()[0] == f"Culm leakage states of {CELL} at mos_{process}"
    assert f".lib cornerMOSlv.lib mos_{process}" in text


def test_unknown_process_refused_by_the_state_deck(cell, root):
    subckt = kit.read_subckt(CELL, kit.netlist_path(root))
    with pytest.raises(ReferenceError, match="'nokit' is not one of tt, ss, ff, sf, fs"):
        render_deck(cell, subckt, enumerate_states(cell)[:1], "nokit", [(1.2, 25.0)])


def test_template_fields_filled_or_refused(tmp_path):
    from culm.ngspice import fill_template
    print("\na deck template with every field given, and one with a field left")
    template = tmp_path / "case.sp"
    template.write_text("Case deck\nV1 a 0 dc @VOLTS@\n.save @n.x1.m1[ids]\n.tran @STEP@ 1n\n.end\n")
    text = fill_template(template, {"VOLTS": "1.2", "STEP": "1p"}, ReferenceError)
    assert "dc 1.2" in text and ".tran 1p 1n" in text and "@n.x1.m1[ids]" in text
    with pytest.raises(ReferenceError, match="case.sp: field @STEP@ is left unfilled"):
        fill_template(template, {"VOLTS": "1.2"}, ReferenceError)
