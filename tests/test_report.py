"""Report figures against hand calculations."""
import json

import pytest

from culm.reference import ReferenceError, Results
from culm.report import _settle, corner_table, kit_section, session_rows


def _results(tmp_path, points):
    raw = {"run": "20261222T0000Z-test", "cell": "sg13g2_dfrbp_1", "process": "tt",
           "run_dir": "x", "grid": [[1.2, 25.0]], "session_s": 1.0, "points_run": 2,
           "states": [{"index": 0, "when": "A", "label": "a"}, {"index": 1, "when": "B", "label": "b"}],
           "points": points}
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(raw))
    return Results(path)


def _pt(state, p, p_half, tstop=0.01):
    return {"state": state, "vdd": 1.2, "temp": 25.0, "p": p, "p_half": p_half, "tstop": tstop,
            "outputs": {}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_settle_worst_by_hand(tmp_path, order):
    # state 0: 500 pW against 499.9 pW at half time: 0.1 pW, 0.1/500 = 2.0e-4 (0.020 %)
    # state 1: 100 pW against 99.95 pW: 0.05 pW, 5.0e-4 (0.050 %): the worst relative
    pts = [_pt(0, 500e-12, 499.9e-12), _pt(1, 100e-12, 99.95e-12)]
    res = _results(tmp_path, [pts[i] for i in order])
    rel, ab, at = _settle(res)
    assert rel == pytest.approx(5.0e-4, rel=1e-9)
    assert ab == pytest.approx(0.1e-12, rel=1e-9)     # the worst absolute is state 0's
    assert at["state"] == 1


def test_session_row_and_reruns(tmp_path):
    res = _results(tmp_path, [_pt(0, 500e-12, 499.9e-12), _pt(1, 100e-12, 99.95e-12, tstop=0.1)])
    row = session_rows([res])[2]
    print(f"\n{row}")
    assert "| 2 (2 states x 1 (V, T)) | 1.0 s | 0.500 s | 5.00e-02 %, 1.00e-01 pW | 1 |" in row


def test_corner_table_errors_by_hand(tmp_path):
    # A written 510 pW against 500 pW direct: +2.00 %; B left out, direct 100 pW
    res = _results(tmp_path, [_pt(0, 500e-12, 499.9e-12), _pt(1, 100e-12, 99.95e-12)])
    lines = corner_table({"tt": res}, ["typ_1p20V_25C"], {"typ_1p20V_25C": {"A": 510.0}})
    print("\n" + "\n".join(lines))
    assert lines[2] == "| `A` | 510.00 (+2.00 %) |"
    assert lines[3] == "| `B` | left out, direct 100.00 |"


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text('{"run": "x", "cell": "c"}')
    with pytest.raises(ReferenceError, match="garbled"):
        Results(path)
    path.write_text("not json")
    with pytest.raises(ReferenceError, match="garbled"):
        Results(path)


def test_results_of_another_cell_or_process_fail(tmp_path):
    res = _results(tmp_path, [_pt(0, 500e-12, 499.9e-12)])
    Results(res.path, "sg13g2_dfrbp_1", "tt")
    with pytest.raises(ReferenceError, match="cell 'sg13g2_dfrbp_1', expected 'nocell'"):
        Results(res.path, "nocell", "tt")
    with pytest.raises(ReferenceError, match="process 'tt', expected 'ss'"):
        Results(res.path, "sg13g2_dfrbp_1", "ss")


def _summary():
    # give one cell with a cold end and no hot one, and nothing else
    cell = {"reference_run": "r1", "gated": 2, "misses": 0,
            "worst": {"when": "A", "signed": -0.2, "vdd": 1.2, "temp": 25.0},
            "extrapolated": {"cold": {"when": "A", "signed": 1.5, "vdd": 1.125, "temp": -55.0}, "hot": None},
            "weak_node": {"volts": 1e-3, "effect": 0.002}}
    return {"run": "20261222T0000Z-test", "extrapolated_points": [[1.125, -55.0]],
            "cells": {"c/tt": cell}, "terms": {}, "speed": {},
            "speed_total": {"states": 0, "surrogate_s": 0.0, "direct_s": 0.0}}


def test_gate_section_gives_each_end():
    from culm.report import gate_section
    lines = gate_section(_summary())
    row = [line for line in lines if line.startswith("| c | mos_tt |")][0]
    print(f"\n{row}")
    assert "| +1.50 % at 1.125 V, -55 degC | none |" in row
    assert "(1.125 V, -55 degC)" in lines[2]


def test_gate_section_without_extrapolated_points_fails():
    from culm.report import gate_section
    summary = _summary()
    del summary["extrapolated_points"]
    with pytest.raises(ValueError, match="names no extrapolated points"):
        gate_section(summary)


def test_kit_section_table():
    summary = {"run": "case-run", "kit": {
        "typ_1p20V_25C": {"case_cell": {"pairs": 3, "median": 0.0612, "findings": [],
                                        "worst": {"when": "A&B", "rel": -0.1507}},
                          "case_gate": {"pairs": 4, "median": 0.05, "worst": {"when": "C", "rel": 0.02},
                                        "findings": [{"when": "!G&!GCLK", "text": "matches 2 project states"}]}},
        "all": {"pairs": 7, "median": 0.055}}}
    lines = kit_section(summary)
    print("\n" + "\n".join(lines))
    assert "| case_cell | 3 | 6.12 % | -15.07 % at `A&B` | none |" in lines
    assert "| case_gate | 4 | 5.00 % | +2.00 % at `C` | `!G&!GCLK` matches 2 project states |" in lines
    assert "Over all 7 pairs the median |error| is 5.50 %." in lines[2]


def test_kit_section_without_a_comparison_fails():
    with pytest.raises(ValueError, match="no kit comparison"):
        kit_section({"run": "case-run", "kit": {}})
