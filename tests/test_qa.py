"""Library-against-direct QA tests."""
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from culm import kit
from culm.cells import load_cell
from culm.corners import corner_from_header
from culm.header import read_header, shipped_liberty
from culm.liberty import LibertyError, merge, write_cell_library
from culm.qa.direct import BOUND_ABS, Item, QAError, bound, check_cell, within, worst
from culm.qa.run import judge_cell, run_qa
from culm.reference import save_results
from culm.states import enumerate_states, when_string
from test_liberty import made_up_charges

CASES = Path(__file__).parent / "cases"
CELL = "sg13g2_dfrbp_1"
CORNER = "typ_1p20V_25C"
PW = 1e-12
AREA = 50.0   # um^2, made up for the test
ROW = f"culm:liberty:{CELL}/{CORNER}/present  misses: worst "
PAIR = ("!CLK & !D & RESET_B & !Q", "!CLK & !D & RESET_B & Q")   # states 1 and 2, the q_swap pair


@pytest.fixture(scope="module")
def header():
    return read_header(shipped_liberty(CORNER, kit.kit_root()))


def direct() -> dict[int, float]:
    # Read W per State.index as copied from the file's run (build/ref/sg13g2_dfrbp_1/tt.json),
    # so that no test reads build/.
    raw = tomllib.loads((CASES / "qa_dfrbp_1_tt.toml").read_text())
    assert raw["unit"] == "W"
    return {int(k): float(v) for k, v in raw["values"].items()}


def write(path: Path, header, values: dict[int, float]) -> Path:
    cell = load_cell(CELL)
    return write_cell_library(path, header, CORNER, "Test case: values of tests/cases/qa_dfrbp_1_tt.toml.",
                              cell, values, AREA, made_up_charges(cell))


def item(p_lib_pw: float, p_ref_pw: float, state: int = 0, when: str = "case_when") -> Item:
    return Item(CELL, CORNER, state, when, "case label", p_lib_pw * PW, p_ref_pw * PW)


def drop_group(text: str, when: str) -> str:
    out, n = re.subn(r'    leakage_power \(\) \{\n      when : "' + re.escape(when) + r'";\n.*?    \}\n',
                     "", text, flags=re.S)
    assert n == 1
    return out


# test bound, within and Item

@pytest.mark.parametrize("p_ref, p_lib, ok", [
    (600, 629.99, True), (600, 630.01, False), (600, 570.01, True), (600, 569.99, False),  # 5 %: 30 pW
    (50, 54.99, True), (50, 55.01, False), (50, 45.01, True), (50, 44.99, False),          # floor 5 pW
])
def test_within_bound(p_ref, p_lib, ok):
    assert within(p_lib * PW, p_ref * PW) is ok
    assert item(p_lib, p_ref).ok is ok


def test_bound_values_and_non_finite():
    assert bound(600 * PW) == pytest.approx(30 * PW, rel=1e-12)
    assert bound(50 * PW) == bound(0.0) == BOUND_ABS == 5e-12
    assert within(BOUND_ABS, 0.0)   # on the bound is inside
    for p_lib, p_ref in [(math.nan, 600 * PW), (600 * PW, math.inf), (-math.inf, 600 * PW)]:
        with pytest.raises(QAError, match="non-finite"):
            within(p_lib, p_ref)


def test_hand_calculation():
    # q_swap pair at tt, 1.2 V, 25 degC: Liberty 481.8893 pW, direct (P_ref) 610.5836 pW.
    # error = 610.5836 - 481.8893 = 128.6943 pW; 128.6943 / 610.5836 = 0.210773 -> 21.08 %;
    # bound = 0.05 * 610.5836 = 30.5292 pW -> miss. Taking P_lib as P_ref would give 26.71 %,
    # bound 24.0945 pW.
    it = item(481.8893, 610.5836)
    assert it.error == pytest.approx(128.6943 * PW, rel=1e-6)
    assert it.rel == pytest.approx(21.0773, abs=1e-4)
    assert it.bound == pytest.approx(30.52918 * PW, rel=1e-6)
    assert not it.ok
    assert "error 128.6943 pW (21.08 %), bound 30.5292 pW" in it.text()
    # the bound is on P_ref: 30.5 pW off 600 pW misses (bound 30 pW); off 630.5 pW it passes
    # (bound 31.525 pW)
    assert not item(630.5, 600).ok and item(600, 630.5).ok


def test_worst():
    # 80 pW off 1000 pW is 1.6 bounds; 10 pW off 50 pW is 2 bounds (smaller error, greater ratio)
    big, past = item(1080, 1000, state=1), item(60, 50, state=2)
    assert worst([big, past]) is past and worst([past, big]) is past
    tie = [item(620, 600, state=5), item(610, 600, state=4), item(620, 600, state=2)]
    assert worst(tie).state == 2
    with pytest.raises(QAError, match="no items"):
        worst([])


# test check_cell on written Liberty files

def test_check_cell_all_pass_and_one_miss(tmp_path, header):
    cell, ref = load_cell(CELL), direct()
    states = enumerate_states(cell)
    items = check_cell(cell, states, CORNER, write(tmp_path / "a.lib", header, ref), ref)
    assert len(items) == 12 and all(i.ok for i in items)
    assert [i.when for i in items] == [when_string(cell, s) for s in states]
    moved = ref | {5: ref[5] * 1.06}
    items = check_cell(cell, states, CORNER, write(tmp_path / "b.lib", header, moved), ref)
    assert [i.name for i in items if not i.ok] == [f"{CELL}/{CORNER}/!CLK & D & RESET_B & Q"]


def test_check_cell_maps_when_by_value_not_order(tmp_path, header):
    # the q_swap fault: the pair's whens swapped in the file; each state is matched by its levels
    cell, ref = load_cell(CELL), direct()
    path = write(tmp_path / "a.lib", header, ref)
    text = path.read_text().replace(f'"{PAIR[0]}"', '"case_swap"')
    path.write_text(text.replace(f'"{PAIR[1]}"', f'"{PAIR[0]}"').replace('"case_swap"', f'"{PAIR[1]}"'))
    items = check_cell(cell, enumerate_states(cell), CORNER, path, ref)
    miss = {i.when: i for i in items if not i.ok}
    assert set(miss) == set(PAIR)
    assert (miss[PAIR[1]].p_lib / PW, miss[PAIR[1]].p_ref / PW) == pytest.approx((481.8893, 610.5836), abs=1e-4)
    assert miss[PAIR[1]].rel == pytest.approx(21.08, abs=0.005)
    assert miss[PAIR[0]].rel == pytest.approx(26.71, abs=0.005)


def test_check_cell_refuses(tmp_path, header):
    cell, ref = load_cell(CELL), direct()
    states = enumerate_states(cell)
    text = write(tmp_path / "a.lib", header, ref).read_text()
    cases = {"garbled": (text[: len(text) // 2], LibertyError, "cannot parse"),
             "lacking": (drop_group(text, PAIR[1]), QAError, "IQ matches 0 leakage_power groups"),
             "two": (drop_group(text, PAIR[1]).replace(f'"{PAIR[0]}"', '"!CLK & !D & RESET_B"'),
                     QAError, "'!CLK & !D & RESET_B' matches 2 states")}
    for name, (body, exc, match) in cases.items():
        (tmp_path / f"{name}.lib").write_text(body)
        with pytest.raises(exc, match=match):
            check_cell(cell, states, CORNER, tmp_path / f"{name}.lib", ref)
    with pytest.raises(LibertyError, match="cannot be read"):
        check_cell(cell, states, CORNER, tmp_path / "absent.lib", ref)
    with pytest.raises(QAError, match="no direct run for state CLK & !D & RESET_B & !IQ"):
        check_cell(cell, states, CORNER, tmp_path / "a.lib", {k: v for k, v in ref.items() if k != 7})


# test judge_cell

def test_judge_cell():
    passing = [item(600, 600, 1, PAIR[0]), item(610, 600, 2, PAIR[1])]
    missing = [item(600, 600, 1, PAIR[0]), item(481.8893, 610.5836, 2, PAIR[1])]
    fails, lines = judge_cell(missing, False, "case-run", 1.2, 25.0)
    assert len(fails) == 1
    assert f"{ROW}21.08 % at {PAIR[1]}, 1.2 V, 25 degC (run case-run)" in fails[0]
    fails, lines = judge_cell(missing, True, "case-run", 1.2, 25.0)
    assert fails == [] and lines[1].startswith(f"listed miss {CELL}/{CORNER}/{PAIR[1]}")
    fails, _ = judge_cell(passing, True, "case-run", 1.2, 25.0)
    assert len(fails) == 1 and "stale row" in fails[0]
    assert judge_cell(passing, False, "case-run", 1.2, 25.0)[0] == []


def test_judge_cell_zero_reference():
    fails, _ = judge_cell([item(10, 0)], False, "case-run", 1.2, 25.0)
    assert f"{ROW}inf % at case_when" in fails[0]


# test run_qa end to end

def results(ref: dict[int, float], cell: str = CELL) -> dict:
    states = enumerate_states(load_cell(CELL))
    points = [{"state": i, "vdd": v, "temp": 25.0, "p": p * (1.0 if v == 1.2 else 0.5), "p_half": p,
               "tstop": 1e-2, "outputs": {}} for v in (1.08, 1.2) for i, p in ref.items()]
    return {"cell": cell, "process": "tt", "run_dir": "case", "grid": [[1.08, 25.0], [1.2, 25.0]],
            "session_s": 0.0, "points_run": len(points),
            "states": [{"index": s.index, "when": when_string(load_cell(CELL), s), "label": s.label}
                       for s in states], "points": points}


@pytest.mark.parametrize("listed, left, miss, rc, says", [
    (False, False, False, 0, None),
    (True, False, True, 1, f"FAIL {CELL}/{CORNER}: listed in signoff/pending but present in"),
    (False, True, False, 1, f"FAIL {CELL}/{CORNER}: not listed, yet absent from"),
    (True, True, True, 0, f"listed miss {CELL}/{CORNER}/!CLK & D & RESET_B & Q"),
    (True, True, False, 1, "stale row"),
    (False, False, True, 1, ROW + "6.00 % at !CLK & D & RESET_B & Q, 1.2 V, 25 degC (run case-run)"),
])
def test_run_qa(tmp_path, header, monkeypatch, capsys, listed, left, miss, rc, says):
    monkeypatch.setattr("culm.qa.run.corner_header", lambda name, root: (corner_from_header(name, header), header))

    # build the libraries and the reference results
    build, ref = tmp_path / "build", direct()
    lib = ref | {5: ref[5] * 1.06} if miss else ref
    per = write(build / "lib" / CORNER / f"{CELL}.lib", header, lib)
    merge([per], build / "lib" / f"culm_{CORNER}.lib", [CELL], {CELL} if left else set(), generator="test")
    save_results(results(ref), build / "ref" / CELL / "tt.json", "case-ref-run")

    # write the pending list
    pending = tmp_path / "pending"
    pending.write_text("# case\n" + (f"culm:liberty:{CELL}/{CORNER}/present  misses: case\n" if listed else ""))

    # run and read the verdict
    assert run_qa([CORNER], [CELL], build, "case-run", pending, parts=("library",)) == rc
    out = capsys.readouterr().out
    verdict = "culm qa: PASS" if rc == 0 else "culm qa: FAIL"
    assert out.rstrip().endswith(verdict) and (says is None or says in out)
    assert "reference run case-ref-run, mos_tt, 1.2 V, 25 degC" in out
    report = (build / "qa" / "case-run" / "report.md").read_text()
    assert report.startswith("# culm qa, run case-run") and report.rstrip().endswith(verdict)


@pytest.mark.parametrize("damage, says", [
    (lambda p: p.unlink(), "no reference results"),
    (lambda p: save_results(results(direct(), "sg13g2_dfrbp_2"), p, "case-ref-run"), "results of cell 'sg13g2_dfrbp_2', expected 'sg13g2_dfrbp_1'"),
])
def test_run_qa_reference_refused(tmp_path, header, monkeypatch, capsys, damage, says):
    monkeypatch.setattr("culm.qa.run.corner_header", lambda name, root: (corner_from_header(name, header), header))

    # build the libraries, then damage the reference results
    build, ref = tmp_path / "build", direct()
    per = write(build / "lib" / CORNER / f"{CELL}.lib", header, ref)
    merge([per], build / "lib" / f"culm_{CORNER}.lib", [CELL], generator="test")
    path = build / "ref" / CELL / "tt.json"
    save_results(results(ref), path, "case-ref-run")
    damage(path)

    # run and read the verdict
    (tmp_path / "pending").write_text("# case\n")
    assert run_qa([CORNER], [CELL], build, "case-run", tmp_path / "pending", parts=("library",)) == 1
    out = capsys.readouterr().out
    assert says in out and out.rstrip().endswith("culm qa: FAIL")
    assert (build / "qa" / "case-run" / "report.md").read_text().rstrip().endswith("culm qa: FAIL")


class _NodeRun:
    """Settled net voltages of one point, as Results gives them."""

    path = "case.json"

    def __init__(self, volts):
        self.volts = volts

    def nodes(self, state, vdd, temp):
        return self.volts


class _NodeSolution:
    def __init__(self, nodes, sensitivity):
        self.nodes = {n: np.array([v]) for n, v in nodes.items()}
        self.sensitivity = {n: np.array([s]) for n, s in sensitivity.items()}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_weak_node_worst_by_effect_in_both_orders(order):
    from culm.qa.run import _node_error

    # net a: +2 mV at 1/V gives +0.2 %; net b: -1 mV at 5/V gives -0.5 %, the worst effect
    settled = {"a": 0.200, "b": 1.030}
    solved = {"a": 0.202, "b": 1.029}
    sensitivity = {"a": 1.0, "b": 5.0}
    sol = _NodeSolution({n: solved[n] for n in order}, {n: sensitivity[n] for n in order})
    volts, where, effect = _node_error(_NodeRun(settled), 3, 1.2, 25.0, sol, 0)
    print(f"\nworst weak node {where}: {volts * 1e3:+.2f} mV, {effect * 100:+.2f} %")
    assert where.startswith("b,")
    assert volts == pytest.approx(-1e-3) and effect == pytest.approx(-5e-3)


def test_weak_node_missing_from_the_run_fails():
    from culm.qa.run import _node_error

    sol = _NodeSolution({"a": 0.2}, {"a": 1.0})
    with pytest.raises(QAError, match="no voltage of a"):
        _node_error(_NodeRun({"b": 0.2}), 3, 1.2, 25.0, sol, 0)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_cell_summary_worst_extrapolated_at_each_end(order):
    # give -55 degC +2 % and -3 %, 150 degC +5 % and +4 %, and one gated item
    from culm.qa.gate import GateItem
    from culm.qa.run import _cell_summary

    def item(vdd, temp, sur):
        return GateItem("c", "tt", 0, "A", "a", vdd, temp, sur * 1e-12, 100e-12)
    ends = [item(1.125, -55.0, 102.0), item(1.275, -55.0, 97.0), item(1.125, 150.0, 105.0),
            item(1.275, 150.0, 104.0)]
    items = [item(1.2, 25.0, 100.5)] + [ends[i] for i in order]
    summary = _cell_summary(items, (0.0, "", 0.0), "run")
    cold, hot = summary["extrapolated"]["cold"], summary["extrapolated"]["hot"]
    print(f"\ncold {cold}, hot {hot}")
    assert (cold["vdd"], cold["temp"], round(cold["signed"], 6)) == (1.275, -55.0, -3.0)
    assert (hot["vdd"], hot["temp"], round(hot["signed"], 6)) == (1.125, 150.0, 5.0)
    assert summary["gated"] == 1 and round(summary["worst"]["signed"], 6) == 0.5


@pytest.mark.parametrize("scale, rc, says", [
    (1.0, 0, f"kit {CELL}/{CORNER}: 12 pairs, median |error| "),
    (1.7, 1, f"FAIL kit comparison {CELL}/{CORNER}: median |error| "),
])
def test_run_qa_kit_comparison(tmp_path, header, capsys, scale, rc, says):
    # write the library at the direct values, or 1.7 times them, and compare with the kit
    build = tmp_path / "build"
    per = write(build / "lib" / CORNER / f"{CELL}.lib", header, {i: p * scale for i, p in direct().items()})
    merge([per], build / "lib" / f"culm_{CORNER}.lib", [CELL], generator="test")
    (tmp_path / "pending").write_text("# case\n")
    assert run_qa([CORNER, "sf_1p20V_25C"], [CELL], build, "case-run", tmp_path / "pending", parts=("kit",)) == rc
    out = capsys.readouterr().out
    print(out)
    assert says in out and "kit comparison over 12 pairs" in out
