"""Fit grid and unseen grid."""
import numpy as np
import pytest

from culm.grids import FIT_TEMPS, FIT_VOLTS, POINTS, TEMP_RANGE, GridError, extrapolated, unseen_grid

SUPPLIES = "supplies = [1.125, 1.275, 1.425, 1.575]"
TEMPERATURES = "temperatures = [-34.0, -9.0, 16.0, 41.0, 66.0, 91.0, 116.0]"
EXTRAPOLATED = "extrapolated = [[1.125, -55.0], [1.275, 150.0]]"


def points(tmp_path, old: str, new: str):
    """A copy of qa/points.toml with one line changed."""
    text = POINTS.read_text()
    assert text.count(old) == 1
    path = tmp_path / "points.toml"
    path.write_text(text.replace(old, new))
    return path


# test the fit grid

def test_fit_temperatures():
    steps = np.diff(FIT_TEMPS)
    assert (FIT_TEMPS[0], FIT_TEMPS[-1]) == TEMP_RANGE == (-40.0, 125.0)
    assert len(FIT_TEMPS) == 15
    assert steps[:-1] == pytest.approx([12.5] * 13) and steps[-1] == pytest.approx(2.5)


def test_fit_voltages():
    assert (FIT_VOLTS[0], FIT_VOLTS[-1], len(FIT_VOLTS)) == (0.0, 1.8, 37)
    assert np.diff(FIT_VOLTS) == pytest.approx([0.05] * 36)


@pytest.mark.parametrize("temp, outside", [(-40.01, True), (-40.0, False), (125.0, False), (125.01, True)])
def test_extrapolated_past_each_end(temp, outside):
    assert extrapolated(temp) is outside


# test the unseen grid of qa/points.toml

def test_unseen_grid_off_the_fit_grid():
    grid = unseen_grid()
    volts, temps = np.array(FIT_VOLTS), np.array(FIT_TEMPS)
    supply_gap = min(np.abs(volts - v).min() for v in grid.supplies)
    temp_gap = min(np.abs(temps - t).min() for t in grid.temperatures)
    print(f"\nunseen grid: {len(grid.gated)} gated and {len(grid.reported)} reported points, "
          f"at least {supply_gap * 1e3:.1f} mV and {temp_gap:.1f} degC off the fit grid")
    assert supply_gap > 1e-6 and temp_gap > 1e-6
    assert all(TEMP_RANGE[0] < t < TEMP_RANGE[1] for t in grid.temperatures)


def test_unseen_grid_extrapolated_outside_the_range():
    grid = unseen_grid()
    assert grid.extrapolated
    assert all(extrapolated(t) for _, t in grid.extrapolated)
    assert not any(extrapolated(t) for t in grid.temperatures)


def test_unseen_grid_points():
    grid = unseen_grid()
    assert len(grid.gated) == len(grid.supplies) * len(grid.temperatures)
    assert set(grid.gated) == {(v, t) for v in grid.supplies for t in grid.temperatures}
    assert grid.reported == [(1.125, -55.0), (1.275, 150.0)]
    assert all(v in grid.supplies for v, _ in grid.reported)


# test the limits on a copy

@pytest.mark.parametrize("old, new", [
    (TEMPERATURES, "temperatures = [-40.0, 16.0, 125.0]"),
    (EXTRAPOLATED, "extrapolated = [[1.2, -40.01], [1.2, 125.01]]"),
    (EXTRAPOLATED, "extrapolated = []"),
])
def test_limits_accepted(tmp_path, old, new):
    assert unseen_grid(points(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    (TEMPERATURES, "temperatures = [-40.01, 16.0]"),
    (TEMPERATURES, "temperatures = [16.0, 125.01]"),
    (TEMPERATURES, "temperatures = [16.0, 150.0]"),
    (EXTRAPOLATED, "extrapolated = [[1.2, -39.99], [1.2, 150.0]]"),
    (EXTRAPOLATED, "extrapolated = [[1.2, -55.0], [1.2, 124.99]]"),
    (EXTRAPOLATED, "extrapolated = [[1.2, -40.0], [1.2, 150.0]]"),
    (EXTRAPOLATED, "extrapolated = [[1.2, -55.0], [1.2, 125.0]]"),
])
def test_temperature_on_the_wrong_side_fails(tmp_path, old, new):
    with pytest.raises(GridError, match="lie outside -40.0 to 125.0 degC"):
        unseen_grid(points(tmp_path, old, new))


# test garbled and missing files

@pytest.mark.parametrize("old, new, match", [
    (SUPPLIES, "supplies = [1.125, 1.275", "garbled unseen grid"),
    (SUPPLIES, "", "garbled unseen grid .*KeyError"),
    (EXTRAPOLATED, "", "garbled unseen grid .*KeyError"),
    (EXTRAPOLATED, "extrapolated = [-55.0, 150.0]", "garbled unseen grid .*TypeError"),
    (EXTRAPOLATED, "extrapolated = [[1.2, -55.0, 3.0]]", "is not \\[V, T\\]"),
    (EXTRAPOLATED, "extrapolated = [[1.2, -55.0], [1.2, -55.0]]", "given twice"),
    (TEMPERATURES, 'temperatures = ["warm"]', "garbled unseen grid .*ValueError"),
    (SUPPLIES, "supplies = 1.2", "garbled unseen grid .*TypeError"),
    (SUPPLIES, "supplies = []", "no supplies or no temperatures"),
    (TEMPERATURES, "temperatures = []", "no supplies or no temperatures"),
])
def test_garbled_file_fails(tmp_path, old, new, match):
    with pytest.raises(GridError, match=match):
        unseen_grid(points(tmp_path, old, new))


def test_missing_file_fails(tmp_path):
    with pytest.raises(GridError, match="garbled unseen grid .*FileNotFoundError"):
        unseen_grid(tmp_path / "absent.toml")
