"""Error histograms, the misses list and the worst-leaking state."""
import csv
import math

import pytest

from culm.qa.direct import QAError
from culm.qa.figures import (MISSES_COLUMNS, Miss, error_bins, histogram_lines, histogram_png,
                             worst_leaking, write_misses)


# test the 1 % bins

def test_bins_hold_each_edge_in_the_bin_above():
    # -0.41 % lies in [-1, 0), 0.0 and 0.99 in [0, 1), 1.0 in [1, 2), -2.0 in [-2, -1)
    counts = error_bins([-0.41, 0.0, 0.99, 1.0, -2.0])
    print(f"\nbins: {counts}")
    assert counts == {-2: 1, -1: 1, 0: 2, 1: 1}


def test_bins_fill_the_gap_between():
    assert error_bins([-3.5, 2.5]) == {-4: 1, -3: 0, -2: 0, -1: 0, 0: 0, 1: 0, 2: 1}


@pytest.mark.parametrize("errors", [[], [0.5, math.nan], [math.inf], ["0.5"], [True]],
                         ids=["empty", "not a number", "infinite", "text", "boolean"])
def test_bins_refuse_garbled_input(errors):
    with pytest.raises(QAError):
        error_bins(errors)


def test_text_histogram_counts_per_process():
    lines = histogram_lines({"tt": [-0.5, -0.2, 0.3], "ss": [1.5]})
    print("\n" + "\n".join(lines))
    assert lines[0].split() == ["bin", "(%)", "tt", "ss", "total"]
    assert lines[1].split()[:5] == ["[-1,", "+0)", "2", "0", "2"]
    assert lines[2].split()[:5] == ["[+0,", "+1)", "1", "0", "1"]
    assert lines[3].split()[:5] == ["[+1,", "+2)", "0", "1", "1"]


def test_png_is_written(tmp_path):
    path = histogram_png(tmp_path / "hist_case.png", "case", {"tt": [-0.5, 0.2], "ff": [0.1]})
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# test the misses list

def miss(direct=100e-12, model=106e-12) -> Miss:
    return Miss("gate", "sg13g2_dfrbp_1", "CLK & D", "IQ = 1", "tt", "", 1.125, -34.0, model, direct)


def test_empty_misses_list_has_its_header(tmp_path):
    path = write_misses(tmp_path / "misses.csv", [])
    assert path.read_text().splitlines() == [",".join(MISSES_COLUMNS)]


def test_misses_row_gives_the_measured_error(tmp_path):
    path = write_misses(tmp_path / "misses.csv", [miss()])
    rows = list(csv.DictReader(path.open()))
    print(f"\n{rows[0]}")
    assert rows[0]["error_percent"] == "+6.000"
    assert rows[0]["error_pW"] == "+6.0000"
    assert rows[0]["bound_pW"] == "5.0000"
    assert rows[0]["temp_C"] == "-34"


@pytest.mark.parametrize("direct, model", [(math.nan, 1e-12), (1e-12, math.inf), (0.0, 1e-12),
                                           ("1e-12", 1e-12)],
                         ids=["direct not a number", "model infinite", "direct zero", "text"])
def test_garbled_miss_fails(tmp_path, direct, model):
    with pytest.raises(QAError):
        write_misses(tmp_path / "misses.csv", [miss(direct, model)])


# test the worst-leaking state

def test_worst_leaking_in_both_orders():
    low, high = (0, "!CLK", 100e-12), (1, "CLK", 300e-12)
    assert worst_leaking([low, high]) == high
    assert worst_leaking([high, low]) == high
    low, high = (0, "!CLK", 300e-12), (1, "CLK", 100e-12)
    assert worst_leaking([low, high]) == low
    assert worst_leaking([high, low]) == low


def test_worst_leaking_tie_takes_the_first_state():
    first, second = (2, "a", 200e-12), (5, "b", 200e-12)
    assert worst_leaking([second, first]) == first
    assert worst_leaking([first, second]) == first


@pytest.mark.parametrize("values", [
    [],
    [(0, "a", math.nan)],
    [(0, "a", 1e-12), (1, "b", -1e-12)],
    [(0, "a", 1e-12), (0, "b", 2e-12)],
    [(0, "a", "1e-12")],
    [("0", "a", 1e-12)],
], ids=["empty", "not a number", "negative", "state twice", "text value", "text index"])
def test_worst_leaking_refuses_garbled_input(values):
    with pytest.raises(QAError):
        worst_leaking(values)
