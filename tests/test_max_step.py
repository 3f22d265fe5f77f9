"""Reference maximum step."""
import json
import tomllib
from pathlib import Path

import pytest

from culm.reference import TMAX, TSTOP, max_step, rerun_length

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "max_step.toml"
REL = 1e-4


def point_power(results: dict, when: str, vdd: float, temp: float) -> float:
    """The stored power of one state at one point; a missing or repeated point raises."""
    indexes = [s["index"] for s in results["states"] if s["when"] == when]
    if len(indexes) != 1:
        raise ValueError(f"{len(indexes)} states with when {when!r}")
    found = [p["p"] for p in results["points"]
             if p["state"] == indexes[0] and p["vdd"] == vdd and p["temp"] == temp]
    if len(found) != 1:
        raise ValueError(f"{len(found)} points of {when!r} at {vdd} V, {temp} degC")
    return found[0]


def test_step_of_the_hold_and_its_reruns():
    assert max_step(TSTOP) == TMAX == 1e-3
    assert max_step(rerun_length(TSTOP)) == 1e-3
    assert max_step(1e-6) == pytest.approx(1e-7)


def test_point_agrees_with_the_former_step():
    case = tomllib.loads(CASE.read_text())
    path = ROOT / "build" / "ref" / case["cell"] / f"{case['process']}.json"
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make first")
    results = json.loads(path.read_text())
    power = point_power(results, case["when"], case["vdd"], case["temp"])
    moved = (power - case["power"]) / case["power"]
    print(f"\n{case['cell']} {case['when']} at mos_{case['process']}, {case['vdd']} V, {case['temp']} degC: "
          f"{power!r} W at {TMAX} s against {case['power']!r} W at {case['max_step']} s, {moved:+.2e}")
    assert abs(moved) < REL


def test_point_power_refuses_a_missing_or_repeated_point():
    states = [{"index": 0, "when": "A"}, {"index": 1, "when": "!A"}]
    points = [{"state": 0, "vdd": 1.2, "temp": 25.0, "p": 1e-10},
              {"state": 1, "vdd": 1.2, "temp": 25.0, "p": 2e-10}]
    assert point_power({"states": states, "points": points}, "!A", 1.2, 25.0) == 2e-10
    with pytest.raises(ValueError):
        point_power({"states": states, "points": points}, "B", 1.2, 25.0)
    with pytest.raises(ValueError):
        point_power({"states": states, "points": points}, "A", 1.3, 25.0)
    with pytest.raises(ValueError):
        point_power({"states": states, "points": points + points[:1]}, "A", 1.2, 25.0)
