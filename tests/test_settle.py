"""Latch settle tests."""
import pytest

from culm.cells import load_cell
from culm.reference import (TSTOP, ReferenceError, rerun_length, run_reference, settled,
                            state_problems)
from culm.states import enumerate_states, when_string

CELL = "sg13g2_dllrq_1"
WHEN = "!D & !GATE_N & !RESET_B"   # slowest latch state to settle at ss, 1.08 V, -40 degC
PROCESS = "ss"
POINT = (1.08, -40.0)
# Start at 5 us, since the last rerun at 500 us still ends 0.52 % off its half-time power.
SHORT_TSTOP = 5e-6


@pytest.fixture(scope="module")
def cell():
    return load_cell(CELL)


@pytest.fixture(scope="module")
def index(cell):
    # find the state by its when string
    found = [s.index for s in enumerate_states(cell) if when_string(cell, s) == WHEN]
    assert len(found) == 1, f"{CELL}: {len(found)} states match {WHEN}"
    return found[0]


def test_slowest_latch_state_settles(cell, index, tmp_path):
    # run the state with the default transient
    print(f"\nngspice: {CELL} state {index} ({WHEN}) at {PROCESS}, {POINT[0]} V, {POINT[1]} degC, "
          f"{TSTOP} s")
    res = run_reference(CELL, PROCESS, [POINT], tmp_path / "default", state_indexes=[index])
    (pt,) = res["points"]
    relative = abs(pt["p"] - pt["p_half"]) / abs(pt["p"])
    print(f"after {pt['tstop']} s: {pt['p']!r} W against {pt['p_half']!r} W at half time, "
          f"relative difference {relative:.3g}; outputs {pt['outputs']}")

    # check the point and its outputs
    assert res["states"][0]["when"] == WHEN
    assert (pt["vdd"], pt["temp"]) == POINT
    assert settled(pt["p"], pt["p_half"])
    assert pt["tstop"] == TSTOP
    assert state_problems(cell, enumerate_states(cell)[index], pt["vdd"], pt["outputs"]) == []


def test_short_transient_fails_to_settle(index, tmp_path):
    # run the state with a short transient and both reruns
    run_dir = tmp_path / "short"
    print(f"\nngspice: {CELL} state {index} ({WHEN}) at {PROCESS}, {POINT[0]} V, {POINT[1]} degC, "
          f"{SHORT_TSTOP} s and its reruns")
    with pytest.raises(ReferenceError, match="not settled") as caught:
        run_reference(CELL, PROCESS, [POINT], run_dir, state_indexes=[index], tstop=SHORT_TSTOP)
    print(f"raised: {caught.value}")

    # check that both reruns ran
    assert "not settled after 0.0005 s" in str(caught.value)
    assert sorted(d.name.split("_")[0] for d in run_dir.iterdir() if d.is_dir()) == ["settle1", "settle2"]


def test_rerun_length_is_rounded():
    assert rerun_length(1e-6) == 1e-05 and rerun_length(5e-6) == 5e-05
    assert rerun_length(TSTOP) == 0.1 and rerun_length(rerun_length(TSTOP)) == 1.0
