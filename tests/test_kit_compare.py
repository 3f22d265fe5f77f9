"""Kit comparison tests."""
import itertools
import re
from pathlib import Path

import pytest

from culm import kit, logic
from culm.cells import load_cell
from culm.header import shipped_liberty
from culm.liberty import LibertyError, read_shipped_leakage
from culm.qa.direct import QAError
from culm.qa.kit import (MEDIAN_LIMIT, MIN_PAIRS, Pair, compare_kit, judge_kit, median_error, pair_states,
                         worst_pair)
from culm.states import enumerate_states

SAMPLE = Path(__file__).parent.parent / "liberty" / "culm_typ_1p20V_25C.lib"
CORNER = "typ_1p20V_25C"


def pair(rel, when="A", p_kit=100e-12):
    return Pair("case_cell", CORNER, when, 0, "case state", p_kit, p_kit * (1 + rel))


# evaluate each operator as the kit writes it, on every assignment of A, B and C
@pytest.mark.parametrize("when, truth", [
    ("A&B", lambda a, b, c: a and b),
    ("A*B", lambda a, b, c: a and b),
    ("!A", lambda a, b, c: not a),
    ("A|B", lambda a, b, c: a or b),
    ("A+B", lambda a, b, c: a or b),
    ("A'", lambda a, b, c: not a),
    ("(A|B)&C", lambda a, b, c: (a or b) and c),
    ("!A&B*C'+(A|!B)", lambda a, b, c: (not a and b and not c) or (a or not b)),
])
def test_when_operators(when, truth):
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert logic.evaluate(when, {"A": a, "B": b, "C": c}) == int(bool(truth(a, b, c))), (when, a, b, c)


@pytest.mark.parametrize("when", ["A&&B", "A&(B", "A#B", "A&B)", "&"])
def test_garbled_when_fails_with_its_text(when):
    with pytest.raises(logic.LogicError, match=re.escape(repr(when))):
        logic.evaluate(when, {"A": 1, "B": 0})


def test_pairs_and_findings_on_a_latch():
    # pair one when per state, and report the rest as findings
    cell = load_cell("sg13g2_dlhq_1")
    states = enumerate_states(cell)
    written = {s.index: (100 + s.index) * 1e-12 for s in states}
    shipped = [("!D&!GATE&!Q", 200.0), ("D*GATE", 300.0), ("!GATE&!Q", 400.0), ("CLK&D", 500.0),
               (None, 600.0), ("D&(GATE", 700.0), ("D&GATE&!Q", 800.0)]
    pairs, findings = pair_states(cell, states, CORNER, shipped, 1e-12, written)
    print("\n" + "\n".join(f"{f.when}: {f.text}" for f in findings))

    # check the two pairs and their states
    by_when = {p.when: p for p in pairs}
    assert sorted(by_when) == ["!D&!GATE&!Q", "D*GATE"]
    hold = by_when["!D&!GATE&!Q"]
    assert "!GATE" in hold.label and "!IQ" in hold.label and hold.p_kit == pytest.approx(200e-12)
    assert hold.p_project == written[hold.state]
    assert "IQ=1 forced" in by_when["D*GATE"].label

    # check each finding names its when and reason
    said = {f.when: f.text for f in findings}
    assert said["!GATE&!Q"].startswith("matches 2 project states")
    assert said["D&GATE&!Q"] == "matches 0 project states"
    assert "CLK has no value" in said["CLK&D"]
    assert "'D&(GATE'" in said["D&(GATE"]
    assert said[None] == "a leakage_power group without when"


def test_median_odd_and_even():
    assert median_error([pair(0.1), pair(-0.3), pair(0.2)]) == pytest.approx(0.2)
    assert median_error([pair(0.1), pair(-0.4), pair(0.2), pair(0.02)]) == pytest.approx(0.15)
    with pytest.raises(QAError, match="no pairs"):
        median_error([])


def test_worst_pair_in_both_orders():
    small, large = pair(0.05, "small"), pair(-0.25, "large")
    assert worst_pair([small, large]).when == "large"
    assert worst_pair([large, small]).when == "large"
    tie_a, tie_b = pair(0.25, "first"), pair(-0.25, "second")
    assert worst_pair([tie_a, tie_b]).when == "first"
    assert worst_pair([tie_b, tie_a]).when == "second"


def test_pair_count_just_under_the_least_fails():
    fails, lines, _ = judge_kit("case_cell", CORNER, [pair(0.1)] * (MIN_PAIRS - 1), [])
    assert fails == [f"kit comparison case_cell/{CORNER}: {MIN_PAIRS - 1} pair(s), at least {MIN_PAIRS} needed"]
    fails, _, summary = judge_kit("case_cell", CORNER, [pair(0.1)] * MIN_PAIRS, [])
    assert fails == [] and summary["pairs"] == MIN_PAIRS


def test_median_just_past_the_limit_fails():
    inside = [pair(MEDIAN_LIMIT - 1e-4), pair(-(MEDIAN_LIMIT - 1e-4)), pair(0.9)]
    past = [pair(MEDIAN_LIMIT + 1e-4), pair(-(MEDIAN_LIMIT + 1e-4)), pair(0.1)]
    assert judge_kit("case_cell", CORNER, inside, [])[0] == []
    (fail,) = judge_kit("case_cell", CORNER, past, [])[0]
    assert "median |error| 50.01 %" in fail and "limit 50 %" in fail


def test_non_positive_shipped_value_fails():
    with pytest.raises(QAError, match="not positive"):
        pair(0.1, p_kit=0.0).rel


def cell_text(path: Path, cell: str) -> str:
    # cut the cell's group up to its first pin
    text = path.read_text()
    body = text[text.index(f"cell ({cell})"):]
    return body[:body.index(" pin (")]


def test_hand_check_against_the_shipped_table():
    # read both values as text, apart from the comparison's own reader
    root = kit.kit_root()
    cell = "sg13g2_dfrbp_1"
    (shipped,) = re.findall(r'value : ([0-9.]+);\s*when : "!CLK&!D&RESET_B&Q&!Q_N";',
                            cell_text(shipped_liberty(CORNER, root), cell))
    written = {w: float(v) for w, v in re.findall(r'when : "([^"]+)";\s*value : ([0-9.]+);', cell_text(SAMPLE, cell))}
    shipped, high, low = float(shipped), written["!CLK & !D & RESET_B & Q"], written["!CLK & !D & RESET_B & !Q"]
    print(f"\nshipped {shipped} pW; written with Q {high} pW, with !Q {low} pW")

    # compare with the pair the comparison makes
    _, lines, summary = compare_kit([CORNER], [load_cell(cell)], {(cell, CORNER): SAMPLE}, root)
    (line,) = [l for l in lines if "!CLK&!D&RESET_B&Q&!Q_N:" in l]
    print(line)
    assert f"shipped {shipped:.3f} pW, written {high:.3f} pW ({(high / shipped - 1) * 100:+.2f} %)" in line
    assert summary[CORNER][cell]["pairs"] == 12

    # check the state with Q lies nearer the shipped value than the swapped one
    assert abs(high / shipped - 1) < 0.20 < abs(low / shipped - 1)


KIT_HEAD = 'library (case_kit) {\n  leakage_power_unit : "1pW";\n'


@pytest.mark.parametrize("body, says", [
    ("", "no cell sg13g2_dlhq_1"),
    ("  cell (sg13g2_dlhq_1) {\n  }\n  cell (sg13g2_dlhq_1) {\n  }\n", "cell sg13g2_dlhq_1 twice"),
    ("  cell (sg13g2_dlhq_1) {\n    leakage_power () {\n      when : \"D\";\n    }\n  }\n", "no value"),
    ("  cell (sg13g2_dlhq_1) {\n    leakage_power () {\n      when : \"D\";\n      when : \"!D\";\n"
     "      value : 1;\n    }\n  }\n", "when 2 times"),
    ("  cell (sg13g2_dlhq_1) {\n    leakage_power () {\n      when : \"D\";\n      value : x;\n    }\n  }\n",
     "not a finite number"),
])
def test_shipped_reader_refuses(tmp_path, body, says):
    path = tmp_path / "case_kit.lib"
    path.write_text(KIT_HEAD + body + "}\n")
    with pytest.raises(LibertyError, match=says):
        read_shipped_leakage(path, ["sg13g2_dlhq_1"])


def test_shipped_reader_keeps_order_and_a_missing_when(tmp_path):
    path = tmp_path / "case_kit.lib"
    path.write_text(KIT_HEAD + "  cell (sg13g2_dlhq_1) {\n    leakage_power () {\n      value : 2;\n    }\n"
                    "    leakage_power () {\n      when : \"D*GATE\";\n      value : 1.5;\n    }\n  }\n}\n")
    assert read_shipped_leakage(path, ["sg13g2_dlhq_1"]) == ("1pW", {"sg13g2_dlhq_1": [(None, 2.0), ("D*GATE", 1.5)]})


def test_compare_refuses_a_skew_corner_and_nothing_to_compare():
    cell = load_cell("sg13g2_dfrbp_1")
    with pytest.raises(QAError, match="ships no library"):
        compare_kit(["sf_1p20V_25C"], [cell], {}, kit.kit_root())
    with pytest.raises(QAError, match="no kit corner or no cell"):
        compare_kit([], [cell], {}, kit.kit_root())
