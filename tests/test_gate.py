"""Accuracy gate at unseen points."""
import math

import pytest

from culm.pending import PendingError, miss_row
from culm.qa.direct import QAError
from culm.qa.gate import GateItem, judge_gate, worst_gated, worst_per_state

CELL = "sg13g2_dfrbp_1"
OTHER = "sg13g2_dfrbp_2"
PW = 1e-12
LIBRARIES = ["typ_1p20V_25C", "typ_1p50V_25C"]   # the kit corners written from tt
RUN = "case-run"


def item(p_sur_pw: float, p_ref_pw: float, state: int = 0, vdd: float = 1.125, temp: float = 16.0,
         cell: str = CELL, process: str = "tt") -> GateItem:
    return GateItem(cell, process, state, f"case_when_{state}", "case label", vdd, temp,
                    p_sur_pw * PW, p_ref_pw * PW)


def grid(state: int) -> list[GateItem]:
    # Give one state passing items at two gated points and both extrapolated ones
    return [item(610, 600, state, 1.125, -34.0), item(595, 600, state, 1.575, 116.0),
            item(612, 600, state, 1.125, -55.0), item(588, 600, state, 1.575, 150.0)]


# test the bound on each side of its limits

@pytest.mark.parametrize("p_ref, p_sur, ok", [
    (600, 629.99, True), (600, 630.01, False), (600, 570.01, True), (600, 569.99, False),  # 5 %: 30 pW
    (50, 54.99, True), (50, 55.01, False), (50, 45.01, True), (50, 44.99, False),          # floor 5 pW
    (101, 106.04, True), (101, 106.06, False),   # 5 % of 101 pW is 5.05 pW
    (99, 103.99, True), (99, 104.01, False),     # 5 % of 99 pW is 4.95 pW, so the floor holds
])
def test_item_within_bound(p_ref, p_sur, ok):
    assert item(p_sur, p_ref).ok is ok


def test_item_bound_changes_at_100_pw():
    assert item(0, 100.1).bound == pytest.approx(5.005 * PW, rel=1e-12)
    assert item(0, 99.9).bound == pytest.approx(5 * PW, rel=1e-12)
    assert item(0, 0).bound == pytest.approx(5 * PW, rel=1e-12)


def test_item_signed_error():
    assert item(630, 600).signed == pytest.approx(5.0, rel=1e-9)
    assert item(540, 600).signed == pytest.approx(-10.0, rel=1e-9)
    assert item(10, 0).signed == math.inf


@pytest.mark.parametrize("temp, gated", [(-40.01, False), (-40.0, True), (125.0, True), (125.01, False)])
def test_item_gated_inside_the_fit_range(temp, gated):
    it = item(700, 600, temp=temp)
    assert it.gated is gated
    assert it.point.endswith("(extrapolated)") is not gated
    assert it.text().startswith("miss " if gated else "report ")


def test_item_text():
    # 630.5 pW against 600 pW: +5.08 %, bound 30 pW
    text = item(630.5, 600, state=3, vdd=1.275, temp=41.0).text()
    assert text == (f"miss {CELL}/mos_tt/case_when_3 at 1.275 V, 41 degC: surrogate 630.5000 pW, "
                    "direct 600.0000 pW, error +5.08 %, bound 30.0000 pW")


# test worst_gated

def test_worst_gated_by_ratio_to_bound():
    # 60 pW off 1000 pW is 1.2 bounds; 10 pW off 50 pW is 2 bounds, the smaller error
    big, past = item(1060, 1000, state=1), item(60, 50, state=2)
    assert worst_gated([big, past]) is past and worst_gated([past, big]) is past

    # 90 pW off 1000 pW is 9 % and 1.8 bounds; 8 pW off 20 pW is 40 % but 1.6 bounds
    large, small = item(1090, 1000, state=1), item(28, 20, state=2)
    assert worst_gated([large, small]) is large and worst_gated([small, large]) is large


def test_worst_gated_tie_and_extrapolated():
    tie = [item(620, 600, state=5), item(620, 600, state=4), item(620, 600, state=2, vdd=1.575),
           item(620, 600, state=2, vdd=1.275)]
    got = worst_gated(tie)
    assert (got.state, got.vdd) == (2, 1.575)

    # skip the larger miss at 150 degC
    far = item(900, 600, state=0, temp=150.0)
    assert worst_gated([far, tie[0]]) is tie[0] and worst_gated([tie[0], far]) is tie[0]


def test_worst_gated_refuses():
    with pytest.raises(QAError, match="no gate items"):
        worst_gated([])
    with pytest.raises(QAError, match="no gated item"):
        worst_gated([item(900, 600, temp=-55.0), item(900, 600, temp=150.0)])


@pytest.mark.parametrize("items", [
    [item(610, 600), item(700, 600, state=1, cell=OTHER)],
    [item(610, 600), item(700, 600, state=1, process="ss")],
], ids=["two cells", "two processes"])
def test_worst_gated_refuses_garbled(items):
    with pytest.raises(QAError):
        worst_gated(items)


# test worst_per_state

def test_worst_per_state():
    low0, high0 = item(610, 600, state=0, temp=-34.0), item(640, 600, state=0, temp=116.0)
    low1, high1 = item(590, 600, state=1, temp=-34.0), item(500, 600, state=1, temp=116.0)
    for items in ([low0, high0, low1, high1], [high1, low1, high0, low0]):
        got = worst_per_state(items)
        assert list(got) == [0, 1]
        assert got[0] is high0 and got[1] is high1


def test_worst_per_state_tie():
    first, second = item(620, 600, state=1, temp=-9.0), item(620, 600, state=1, temp=91.0)
    assert worst_per_state([first, second])[1] is first
    assert worst_per_state([second, first])[1] is second


def test_worst_per_state_refuses_empty():
    with pytest.raises(QAError):
        worst_per_state([])


@pytest.mark.parametrize("items", [
    [item(610, 600), item(700, 600, state=1, cell=OTHER)],
    [item(610, 600), item(700, 600, state=1, process="ss")],
], ids=["two cells", "two processes"])
def test_worst_per_state_refuses_garbled(items):
    with pytest.raises(QAError):
        worst_per_state(items)


# test judge_gate

def misses() -> list[GateItem]:
    # Give state 1 two misses. +8 % off 600 pW is 1.6 bounds and +20 % is 4 bounds.
    return grid(0) + [item(610, 600, 1, 1.125, -34.0), item(648, 600, 1, 1.275, 41.0),
                      item(720, 600, 1, 1.575, 116.0), item(600, 600, 1, 1.575, 150.0)]


def test_unlisted_miss_fails_for_each_library():
    fails, lines = judge_gate(misses(), LIBRARIES, set(), RUN)
    print("\n" + "\n".join(fails))
    assert len(fails) == 2
    for library, fail in zip(LIBRARIES, fails):
        row = (f"culm:liberty:{CELL}/{library}/present  misses: worst +20.00 % at case_when_1, "
               f"1.575 V, 116 degC (run {RUN})")
        assert row == miss_row(CELL, library, "+20.00 %", "case_when_1", 1.575, 116.0, RUN)
        assert fail == (f"{CELL}/mos_tt: 2 gated item(s) miss and no row lists {library}; "
                        f"row to commit:\n  {row}")
    assert f"worst {CELL}/mos_tt/case_when_0: +1.67 % at 1.125 V, -34 degC" in lines
    assert f"worst {CELL}/mos_tt/case_when_1: +20.00 % at 1.575 V, 116 degC" in lines


def test_listed_miss_passes():
    listed = {(CELL, k) for k in LIBRARIES}
    fails, lines = judge_gate(misses(), LIBRARIES, listed, RUN)
    assert fails == []
    assert f"listed miss {CELL}/mos_tt/case_when_1 at 1.575 V, 116 degC: surrogate 720.0000 pW, " \
           "direct 600.0000 pW, error +20.00 %, bound 30.0000 pW" in lines


@pytest.mark.parametrize("listed, missing", [
    ({(CELL, "typ_1p20V_25C")}, "typ_1p50V_25C"),
    ({(CELL, "typ_1p50V_25C")}, "typ_1p20V_25C"),
    ({(OTHER, "typ_1p20V_25C"), (OTHER, "typ_1p50V_25C"), (CELL, "typ_1p50V_25C")}, "typ_1p20V_25C"),
])
def test_miss_listed_for_one_library_fails_for_the_other(listed, missing):
    fails, _ = judge_gate(misses(), LIBRARIES, listed, RUN)
    assert len(fails) == 1
    assert f"no row lists {missing}; row to commit:\n  culm:liberty:{CELL}/{missing}/present" in fails[0]


def test_miss_listed_for_another_cell_fails():
    listed = {(OTHER, k) for k in LIBRARIES}
    fails, _ = judge_gate(misses(), LIBRARIES, listed, RUN)
    assert len(fails) == 2


def test_stale_row_fails_for_each_listed_library():
    items = grid(0) + grid(1)
    fails, _ = judge_gate(items, LIBRARIES, {(CELL, k) for k in LIBRARIES}, RUN)
    assert fails == [f"{CELL}/{k}: listed in signoff/pending but every state passes the whole unseen "
                     f"grid at mos_tt: stale row, remove it" for k in LIBRARIES]
    fails, _ = judge_gate(items, LIBRARIES, {(CELL, "typ_1p50V_25C")}, RUN)
    assert len(fails) == 1 and fails[0].startswith(f"{CELL}/typ_1p50V_25C: listed")
    assert judge_gate(items, LIBRARIES, set(), RUN)[0] == []


def test_extrapolated_miss_gates_nothing():
    # miss by 50 % at 150 degC and -55 degC only
    items = grid(0) + grid(1)[:2] + [item(900, 600, 1, 1.125, 150.0), item(300, 600, 1, 1.575, -55.0)]
    fails, lines = judge_gate(items, LIBRARIES, set(), RUN)
    assert fails == []
    assert f"report {CELL}/mos_tt/case_when_1 at 1.125 V, 150 degC (extrapolated): surrogate " \
           "900.0000 pW, direct 600.0000 pW, error +50.00 %, bound 30.0000 pW" in lines
    assert not any(line.startswith("miss ") for line in lines)


@pytest.mark.parametrize("temp, failures", [(-40.01, 0), (-40.0, 2), (125.0, 2), (125.01, 0)])
def test_miss_at_each_end_of_the_fit_range(temp, failures):
    items = grid(0) + [item(700, 600, 1, 1.425, temp), item(600, 600, 1, 1.425, 66.0)]
    fails, _ = judge_gate(items, LIBRARIES, set(), RUN)
    assert len(fails) == failures


@pytest.mark.parametrize("items, match", [
    ([], "no gate items"),
    (grid(0) + [item(610, 600, 1, cell=OTHER)], "more than one cell or process"),
    (grid(0) + [item(610, 600, 1, process="ss")], "more than one cell or process"),
], ids=["empty", "two cells", "two processes"])
def test_judge_gate_refuses(items, match):
    with pytest.raises(QAError, match=match):
        judge_gate(items, LIBRARIES, set(), RUN)


def test_miss_row_for_a_wrong_kit_name_fails():
    with pytest.raises(PendingError, match="nokit"):
        judge_gate(misses(), ["nokit"], set(), RUN)
