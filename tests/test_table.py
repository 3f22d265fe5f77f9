"""Parameter tables on temperature and ln W."""
import math

import numpy as np
import pytest

from culm.grids import FIT_TEMPS
from culm.table import NotCharacterised, ParameterTable, TableError

UM = 1e-6
TEMPS = [-40.0, 0.0, 100.0, 125.0]   # degC, intervals 40, 100 and 25
WIDTHS = [1 * UM, 2 * UM, 8 * UM]    # ln W intervals ln 2 and 2 ln 2

# First parameter on (T, W), made up so that the four corners of every cell differ. The second
# is 1000 minus the first, to see that the parameter axis is kept apart.
FIRST = [[1.0, 2.0, 4.0],      # -40 degC
         [3.0, 5.0, 9.0],      # 0 degC
         [10.0, 16.0, 30.0],   # 100 degC
         [20.0, 27.0, 50.0]]   # 125 degC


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


def test_bilinear_in_the_last_interval_of_both_axes():
    # T = 120 degC lies 20/25 = 0.8 into 100..125; W = 2^1.5 um lies (1.5 - 1)/2 = 0.25 into
    # ln 2 um..ln 8 um. At 100 degC 16 + 0.25 * (30 - 16) = 19.5, at 125 degC
    # 27 + 0.25 * (50 - 27) = 32.75, then 19.5 + 0.8 * (32.75 - 19.5) = 30.1. Swapped fractions
    # would give 31.75, linear in W (fraction 0.138) 28.6.
    out, outside = table().at(120.0, 2 ** 1.5 * UM)
    print(f"\nP at 120 degC, 2.83 um: {out[0, 0]:.6f} (hand 30.1)")
    assert out[0] == pytest.approx(pair(30.1), rel=1e-9)
    assert not outside[0]


def test_bilinear_in_the_inner_intervals():
    # T = 25 degC lies 25/100 = 0.25 into 0..100; W = 2^0.5 um lies 0.5 into 1..2 um.
    # At 0 degC 3 + 0.5 * (5 - 3) = 4, at 100 degC 10 + 0.5 * (16 - 10) = 13,
    # then 4 + 0.25 * (13 - 4) = 6.25. Swapped fractions would give 7.5.
    out, _ = table().at(25.0, 2 ** 0.5 * UM)
    assert out[0] == pytest.approx(pair(6.25), rel=1e-9)

    # T = -30 degC lies 10/40 = 0.25 into -40..0; W = 4 um lies 0.5 into 2..8 um.
    # At -40 degC 2 + 0.5 * (4 - 2) = 3, at 0 degC 5 + 0.5 * (9 - 5) = 7,
    # then 3 + 0.25 * (7 - 3) = 4.
    out, _ = table().at(-30.0, 4 * UM)
    assert out[0] == pytest.approx(pair(4.0), rel=1e-9)


def test_last_interval_of_the_fit_grid():
    # Give P = T on every fit temperature but 125 degC, where P = 200. At 124 degC, 1.5/2.5 = 0.6
    # into 122.5..125: 122.5 + 0.6 * (200 - 122.5) = 169. The interval 110..122.5 would give 124.
    temps = list(FIT_TEMPS)
    first = [[200.0 if t == 125.0 else t] for t in temps]
    out, outside = table(temps, [1 * UM], first).at([122.5, 124.0, 125.0], 1 * UM)
    assert out[:, 0] == pytest.approx([122.5, 169.0, 200.0], rel=1e-12)
    assert not outside.any()


# test the linear extension in T

@pytest.mark.parametrize("temp, expected, flagged", [
    # Column at W = 4 um: -40 degC 3, 0 degC 7, 100 degC 23, 125 degC 38.5 (each 0.5 into 2..8 um).
    (-40.5, 3 + (-0.5 / 40) * (7 - 3), True),       # 3 - 0.05 = 2.95
    (-40.0, 3.0, False),
    (-39.5, 3 + (0.5 / 40) * (7 - 3), False),       # 3.05
    (124.5, 23 + (24.5 / 25) * (38.5 - 23), False),  # 23 + 0.98 * 15.5 = 38.19
    (125.0, 38.5, False),
    (125.5, 23 + (25.5 / 25) * (38.5 - 23), True),   # 23 + 1.02 * 15.5 = 38.81
    (-55.0, 3 + (-15 / 40) * (7 - 3), True),        # 3 - 1.5 = 1.5
    (150.0, 23 + (50 / 25) * (38.5 - 23), True),     # 23 + 2 * 15.5 = 54
])
def test_extension_past_each_end(temp, expected, flagged):
    out, outside = table().at(temp, 4 * UM)
    assert out[0] == pytest.approx(pair(expected), rel=1e-9)
    assert bool(outside[0]) is flagged


def test_several_temperatures_at_once():
    out, outside = table().at([-40.5, 120.0, 125.5], 2 ** 1.5 * UM)
    assert out.shape == (3, 2)
    assert out[1, 0] == pytest.approx(30.1, rel=1e-9)
    assert outside.tolist() == [True, False, True]


def test_non_finite_temperature_refused():
    for temp in (math.nan, math.inf, -math.inf):
        with pytest.raises(TableError, match="not finite"):
            table().at([25.0, temp], 2 * UM)


# test the width limits

@pytest.mark.parametrize("width", [1 * UM, 8 * UM, 1 * UM * (1 + 1e-12), 8 * UM * (1 - 1e-12)])
def test_width_on_each_end_accepted(width):
    out, _ = table().at(0.0, width)
    assert out[0, 0] == pytest.approx(3.0 if width < 2 * UM else 9.0, rel=1e-9)


@pytest.mark.parametrize("width", [1 * UM * (1 - 1e-6), 8 * UM * (1 + 1e-6), 0.5 * UM, 16 * UM,
                                   0.0, -4 * UM])
def test_width_outside_refused(width):
    with pytest.raises(TableError, match="not extrapolated in W"):
        table().at(25.0, width)


def one_width() -> ParameterTable:
    return table(TEMPS, [2 * UM], [[row[0]] for row in FIRST])


def test_one_width_table_accepts_its_width():
    # T = 120 degC, 0.8 into 100..125 on the one column: 10 + 0.8 * (20 - 10) = 18
    out, outside = one_width().at([120.0, 125.5], 2 * UM)
    assert out[0] == pytest.approx(pair(18.0), rel=1e-9)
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
