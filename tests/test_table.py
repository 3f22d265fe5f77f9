"""Parameter tables on temperature and ln W."""
import math

import numpy as np
import pytest

from culm.grids import FIT_TEMPS
from culm.table import NotCharacterised, ParameterTable, TableError

UM = 1e-6
TEMPS = [-40.0, 0.0, 100.0, 125.0]   # degC, intervals 40, 100 and 25
WIDTHS = [1 * UM, 2 * UM, 8 * UM]    # ln W intervals ln 2 and 2 ln 2

# Make the first parameter a cubic in t = T / 100 degC per width, each with its own coefficients,
# so that the four corners of every cell differ. A not-a-knot spline through four or more points
# of a cubic gives the cubic itself, which the tests compute directly. The second parameter is
# 1000 minus the first, to see that the parameter axis is kept apart.
CUBICS = [(1.0, 2.0, 0.5, 0.25),     # W = 1 um: a + b t + c t^2 + d t^3
          (2.0, 3.0, -1.0, 0.5),     # W = 2 um
          (4.0, 1.0, 2.0, -0.75)]    # W = 8 um


def cubic(j: int, temp: float) -> float:
    a, b, c, d = CUBICS[j]
    t = temp / 100.0
    return a + b * t + c * t ** 2 + d * t ** 3


FIRST = [[cubic(j, temp) for j in range(len(WIDTHS))] for temp in TEMPS]


def table(temps=TEMPS, widths=WIDTHS, first=FIRST) -> ParameterTable:
    first = np.array(first, dtype=float)
    return ParameterTable(np.array(temps, dtype=float), np.log(np.array(widths, dtype=float)),
                          np.stack([first, 1000.0 - first], axis=-1))


def pair(value: float) -> list[float]:
    return [value, 1000.0 - value]


# test interpolation off the grid

def test_grid_nodes_give_their_values():
    t = table()
    for i, temp in enumerate(TEMPS):
        for j, width in enumerate(WIDTHS):
            out, outside = t.at(temp, width)
            assert out.shape == (1, 2)
            assert out[0] == pytest.approx(pair(FIRST[i][j]), abs=1e-12)
            assert not outside[0]


def test_spline_in_the_last_interval_of_both_axes():
    # T = 120 degC, t = 1.2. W = 2^1.5 um lies (1.5 - 1)/2 = 0.25 into ln 2 um..ln 8 um.
    # At 2 um 2 + 3.6 - 1.44 + 0.864 = 5.024, at 8 um 4 + 1.2 + 2.88 - 1.296 = 6.784,
    # then 0.75 * 5.024 + 0.25 * 6.784 = 5.464. Linear in T would give 5.46796875, swapped
    # fractions in W 6.344.
    out, outside = table().at(120.0, 2 ** 1.5 * UM)
    print(f"\nP at 120 degC, 2.83 um: {out[0, 0]:.9f} (expected 5.464)")
    assert out[0] == pytest.approx(pair(5.464), rel=1e-9)
    assert not outside[0]


def test_spline_in_the_inner_intervals():
    # T = 25 degC, t = 0.25. W = 2^0.5 um lies 0.5 into 1..2 um.
    # At 1 um 1 + 0.5 + 0.03125 + 0.00390625 = 1.53515625, at 2 um
    # 2 + 0.75 - 0.0625 + 0.0078125 = 2.6953125, mean 2.115234375.
    out, _ = table().at(25.0, 2 ** 0.5 * UM)
    assert out[0] == pytest.approx(pair(2.115234375), rel=1e-9)

    # T = -30 degC, t = -0.3. W = 4 um lies 0.5 into 2..8 um.
    # At 2 um 2 - 0.9 - 0.09 - 0.0135 = 0.9965, at 8 um 4 - 0.3 + 0.18 + 0.02025 = 3.90025,
    # mean 2.448375.
    out, _ = table().at(-30.0, 4 * UM)
    assert out[0] == pytest.approx(pair(2.448375), rel=1e-9)


def test_last_interval_of_the_fit_grid():
    # Give a cubic on every fit temperature; the last interval, 122.5..125, is 2.5 degC wide.
    # At 124 degC, t = 1.24, the 2 um cubic is 2 + 3.72 - 1.5376 + 0.953312 = 5.135712.
    temps = list(FIT_TEMPS)
    first = [[cubic(1, t)] for t in temps]
    out, outside = table(temps, [1 * UM], first).at([122.5, 124.0, 125.0], 1 * UM)
    assert out[:, 0] == pytest.approx([cubic(1, 122.5), 5.135712, cubic(1, 125.0)], rel=1e-12)
    assert not outside.any()


# test the linear extension in T

# Column at W = 4 um, mean of the 2 and 8 um cubics: -40 degC 2.288, 0 degC 3, 100 degC 5.375,
# 125 degC 6.037109375.
@pytest.mark.parametrize("temp, expected, flagged", [
    (-40.5, 2.288 + (-0.5 / 40) * (3 - 2.288), True),               # 2.2791
    (-40.0, 2.288, False),
    (-39.5, (cubic(1, -39.5) + cubic(2, -39.5)) / 2, False),        # spline, inside
    (124.5, (cubic(1, 124.5) + cubic(2, 124.5)) / 2, False),        # spline, inside
    (125.0, 6.037109375, False),
    (125.5, 5.375 + (25.5 / 25) * (6.037109375 - 5.375), True),     # 6.0503515625
    (-55.0, 2.288 + (-15 / 40) * (3 - 2.288), True),                # 2.021
    (150.0, 5.375 + (50 / 25) * (6.037109375 - 5.375), True),       # 6.69921875
])
def test_extension_past_each_end(temp, expected, flagged):
    out, outside = table().at(temp, 4 * UM)
    assert out[0] == pytest.approx(pair(expected), rel=1e-9)
    assert bool(outside[0]) is flagged


def test_several_temperatures_at_once():
    out, outside = table().at([-40.5, 120.0, 125.5], 2 ** 1.5 * UM)
    assert out.shape == (3, 2)
    assert out[1, 0] == pytest.approx(5.464, rel=1e-9)
    assert outside.tolist() == [True, False, True]


def test_non_finite_temperature_refused():
    for temp in (math.nan, math.inf, -math.inf):
        with pytest.raises(TableError, match="not finite"):
            table().at([25.0, temp], 2 * UM)


# test the width limits

@pytest.mark.parametrize("width", [1 * UM, 8 * UM, 1 * UM * (1 + 1e-12), 8 * UM * (1 - 1e-12)])
def test_width_on_each_end_accepted(width):
    out, _ = table().at(0.0, width)
    assert out[0, 0] == pytest.approx(1.0 if width < 2 * UM else 4.0, rel=1e-9)


@pytest.mark.parametrize("width", [1 * UM * (1 - 1e-6), 8 * UM * (1 + 1e-6), 0.5 * UM, 16 * UM,
                                   0.0, -4 * UM])
def test_width_outside_refused(width):
    with pytest.raises(TableError, match="not extrapolated in W"):
        table().at(25.0, width)


def one_width() -> ParameterTable:
    return table(TEMPS, [2 * UM], [[row[0]] for row in FIRST])


def test_one_width_table_accepts_its_width():
    # T = 120 degC on the one column, the 1 um cubic: 1 + 2.4 + 0.72 + 0.432 = 4.552
    out, outside = one_width().at([120.0, 125.5], 2 * UM)
    assert out[0] == pytest.approx(pair(4.552), rel=1e-9)
    assert outside.tolist() == [False, True]


@pytest.mark.parametrize("width", [2 * UM * (1 - 1e-6), 2 * UM * (1 + 1e-6), 1 * UM, 0.0, -2 * UM])
def test_one_width_table_refuses_any_other(width):
    with pytest.raises(TableError, match="is not the one width"):
        one_width().at(120.0, width)


# test tables that are refused

@pytest.mark.parametrize("temps, widths, first, match", [
    ([-40.0, 0.0, 0.0, 125.0], WIDTHS, FIRST, "temperatures .* are not ascending"),
    ([-40.0, 100.0, 0.0, 125.0], WIDTHS, FIRST, "temperatures .* are not ascending"),
    ([-40.0, math.nan, 100.0, 125.0], WIDTHS, FIRST, "temperatures .* are not ascending"),
    ([25.0], WIDTHS, [FIRST[0]], "two or more"),
    (TEMPS, [8 * UM, 2 * UM, 1 * UM], FIRST, "log widths .* are not ascending"),
    (TEMPS, [1 * UM, 2 * UM, 2 * UM], FIRST, "log widths .* are not ascending"),
    (TEMPS, [], [[] for _ in TEMPS], "log widths .* are not ascending"),
    (TEMPS, WIDTHS, [row[:2] for row in FIRST], "do not fit 4 T x 3 W"),
    (TEMPS, WIDTHS, [FIRST[0], FIRST[1], FIRST[2], [20.0, math.nan, 50.0]], "not finite"),
    (TEMPS, WIDTHS, [FIRST[0], [3.0, math.inf, 9.0], FIRST[2], FIRST[3]], "not finite"),
], ids=["equal temperatures", "descending temperatures", "temperature not a number",
        "one temperature", "descending widths", "equal widths", "no width", "values short in W",
        "values not a number", "values infinite"])
def test_bad_table_refused(temps, widths, first, match):
    with pytest.raises(TableError, match=match):
        table(temps, widths, first)


def test_transposed_values_refused():
    # Give values on (W, T) rather than (T, W)
    values = np.stack([np.array(FIRST).T] * 2, axis=-1)
    with pytest.raises(TableError, match="do not fit 4 T x 3 W"):
        ParameterTable(np.array(TEMPS), np.log(np.array(WIDTHS)), values)


# test a key that was never characterised

def test_not_characterised():
    from culm.devices import Tables

    assert issubclass(NotCharacterised, TableError)
    with pytest.raises(NotCharacterised, match="mos_tt: case_key is not characterised"):
        Tables("tt").params("case_key", 25.0, 2 * UM)
