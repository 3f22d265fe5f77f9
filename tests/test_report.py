"""Report figures against hand calculations."""
import json

import pytest

from culm.reference import ReferenceError, Results
from culm.report import _settle, cell_section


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


def test_section_values_and_reruns(tmp_path):
    res = _results(tmp_path, [_pt(0, 500e-12, 499.9e-12), _pt(1, 100e-12, 99.95e-12, tstop=0.1)])
    text = "\n".join(cell_section(res, ["typ_1p20V_25C"]))
    assert "| `A` | a | 500.0000 |" in text and "| `B` | b | 100.0000 |" in text
    assert "worst 5.00e-02 %" in text and "points rerun for settling: 1." in text
    assert "1.000 s per point" not in text and "0.500 s per point" in text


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
