"""Benchmark figures, measures and a small run."""
import math
import os
import resource
import subprocess
import sys

import numpy as np
import pytest

from culm import bench
from culm.bench import (BenchError, Timing, break_even, cpu_now, errors, fit_slope, format_report, grid,
                        in_fresh_process, least, load_timings, measure_direct, measure_surrogate, pick,
                        save_timings, speedup, summarise)
from culm.grids import FIT_TEMPS
from culm.ngspice import NgspiceError, parse_peak, resident_peak
from culm.reference import run_reference

CELLS = ["cell_a", "cell_b", "cell_c"]
STATES = {"cell_a": 6, "cell_b": 12, "cell_c": 80}


def made_up_timings(direct_counts=(4, 16, 64), dense_counts=(64, 1024)):
    """Direct at 0.1 s a state-point, surrogate at 0.2 ms + 5 us a state-point, sweeps of 20 s."""
    out = [Timing("sweeps", "", 0, 0, 20.0, 21.0, 150 * 2**20,
                  parts={"ngspice": 17.0, "fits": 1.0, "served range": 2.0, "geometries": 8, "chains": 10})]
    for cell in CELLS:
        s = STATES[cell]
        for n in direct_counts:
            out.append(Timing("direct", cell, n, s, 0.1 * s * n, 0.1 * s * n, 18 * 2**20, [1e-10] * (s * n)))
        for n in sorted({*direct_counts, *dense_counts}):
            out.append(Timing("surrogate", cell, n, s, 2e-4 + 5e-6 * s * n, 1.0, 150 * 2**20,
                              [1.01e-10] * (s * n), {"networks": 0.05, "profiled": 0.4},
                              [["solve (surrogate.py:1)", 0.1]]))
    return out


def summary_of(timings, direct_counts=(4, 16, 64), dense_counts=(64, 1024)):
    return summarise("20261223T0000Z-test", "tt", timings, CELLS, direct_counts, dense_counts)


# ---------------------------------------------------------------------------------------------
# Figures

def test_slope_of_made_up_timings():
    print("\nslope of t = 0.3 N^0.75 and of t = 2 N^-0.5 on log scales")
    counts = [4, 16, 64, 1024]
    assert fit_slope(counts, [0.3 * n ** 0.75 for n in counts]) == pytest.approx(0.75, abs=1e-12)
    assert fit_slope(counts, [2 * n ** -0.5 for n in counts]) == pytest.approx(-0.5, abs=1e-12)
    assert fit_slope([6, 12, 80], [0.1 * s for s in (6, 12, 80)]) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("xs, ys", [([4, 4], [1.0, 2.0]), ([4], [1.0]), ([4, 16], [1.0, 0.0]),
                                    ([4, 16], [1.0, -1.0]), ([4, 16], [1.0, math.nan]), ([0, 16], [1.0, 2.0]),
                                    ([4, 16, 64], [1.0, 2.0])])
def test_slope_refuses_garbled_timings(xs, ys):
    print(f"\nslope of {ys} against {xs} must fail")
    with pytest.raises(BenchError):
        fit_slope(xs, ys)


def test_ratio_in_both_orders():
    print("\nratio is direct over surrogate, whichever is slower")
    assert speedup(0.15, 5e-6) == pytest.approx(30000.0)
    assert speedup(5e-6, 0.15) == pytest.approx(1 / 30000.0)
    assert speedup(0.2, 0.1) == pytest.approx(2.0)
    assert speedup(0.1, 0.2) == pytest.approx(0.5)


@pytest.mark.parametrize("direct, surrogate", [(0.0, 1e-6), (0.1, 0.0), (-0.1, 1e-6), (math.nan, 1e-6),
                                               (0.1, math.inf)])
def test_ratio_refuses_a_missing_time(direct, surrogate):
    print(f"\nratio of {direct} and {surrogate} must fail")
    with pytest.raises(BenchError):
        speedup(direct, surrogate)


def test_break_even_against_a_hand_calculation():
    print("\nbreak-even: 30 s of sweeps, 0.15 s direct, 10 us surrogate a state-point")
    # 30 / (0.15 - 0.00001) = 200.0133, so the 201st state-point is the first that pays
    assert break_even(30.0, 0.15, 10e-6) == 201
    assert 30.0 + 201 * 10e-6 < 201 * 0.15
    assert 30.0 + 200 * 10e-6 > 200 * 0.15
    # 20 s against 0.1 s and 0.1 s less 1 ns never pays back in any useful count
    assert break_even(20.0, 0.1, 0.1 - 1e-9) == pytest.approx(2e10, rel=1e-6)
    assert break_even(0.0, 0.1, 1e-6) == 0


def test_break_even_when_direct_is_not_dearer():
    print("\nbreak-even is never when a direct state-point costs no more than a surrogate one")
    assert break_even(20.0, 1e-6, 1e-6) == math.inf
    assert break_even(20.0, 1e-6, 2e-6) == math.inf


@pytest.mark.parametrize("values", [(-1.0, 0.1, 1e-6), (1.0, math.nan, 1e-6), (1.0, 0.1, -1e-6)])
def test_break_even_refuses_garbled_times(values):
    print(f"\nbreak-even of {values} must fail")
    with pytest.raises(BenchError):
        break_even(*values)


def test_least_in_both_orders():
    print("\nthe least of unequal repeats, in both orders")
    assert least([0.3, 0.1, 0.2]) == 0.1
    assert least([0.1, 0.3]) == 0.1
    assert least([0.3, 0.1]) == 0.1
    with pytest.raises(BenchError):
        least([])


def test_errors_are_relative_to_direct():
    print("\nerror of 1.1 and 0.9 pW against 1.0 pW, and refusals")
    assert errors([1.1e-12, 0.9e-12], [1e-12, 1e-12]) == pytest.approx([0.1, -0.1])
    for s, d in (([1e-12], [1e-12, 1e-12]), ([1e-12], [0.0]), ([math.nan], [1e-12]), ([], [])):
        with pytest.raises(BenchError):
            errors(s, d)


def test_time_per_state_point():
    print("\n12 states at 64 points in 7.68 s is 10 ms a state-point")
    t = Timing("direct", "cell_b", 64, 12, 7.68, 8.0, 1, [1e-12] * 768)
    assert t.state_points == 768
    assert t.per_point == pytest.approx(0.01)


# ---------------------------------------------------------------------------------------------
# Grid

def test_grid_lies_at_cell_middles():
    print("\n4 points: 2 supplies by 2 temperatures at the middles of their halves")
    assert grid(4) == [(1.2225, 1.25), (1.5075, 1.25), (1.2225, 83.75), (1.5075, 83.75)]
    assert grid(1) == [(1.365, 42.5)]


@pytest.mark.parametrize("count", [1, 4, 16, 64, 1024, 16384])
def test_grid_avoids_the_fit_temperatures(count):
    print(f"\n{count} points lie inside the ranges and off every fit temperature")
    points = grid(count)
    assert len(points) == len(set(points)) == count
    temps = {t for _, t in points}
    assert all(-40 < t < 125 for t in temps) and all(1.08 < v < 1.65 for v, _ in points)
    assert not any(math.isclose(t, f, abs_tol=1e-6) for t in temps for f in FIT_TEMPS)


@pytest.mark.parametrize("count", [0, 2, 8, -4])
def test_grid_refuses_a_count_that_is_not_square(count):
    print(f"\n{count} points must fail")
    with pytest.raises(BenchError):
        grid(count)


# ---------------------------------------------------------------------------------------------
# Summary

def test_summary_of_made_up_timings():
    print("\nevery figure of a complete set of made-up timings")
    s = summary_of(made_up_timings())
    assert [c.cell for c in s.cells] == CELLS
    b = s.cells[1]
    assert b.slope_direct == pytest.approx(1.0)
    assert b.one_off == pytest.approx(20.05)
    # 20.05 / (0.1 - (2e-4 / 768 + 5e-6)) = 200.51, so 201
    assert b.break_even == 201
    assert b.worst == pytest.approx(0.01) and b.median == pytest.approx(0.01)
    row = next(r for r in s.rows if (r.cell, r.count) == ("cell_b", 16))
    assert row.ratio == pytest.approx(0.1 / (2e-4 / 192 + 5e-6))
    assert s.state_slopes[("direct", 64)] == pytest.approx(1.0)
    assert [r.count for r in s.rows if r.cell == "cell_a"] == [4, 16, 64, 1024]
    assert next(r for r in s.rows if (r.cell, r.count) == ("cell_a", 1024)).direct is None


@pytest.mark.parametrize("method, cell, count", [("direct", "cell_b", 16), ("surrogate", "cell_c", 1024),
                                                 ("surrogate", "cell_a", 4), ("sweeps", "", 0)])
def test_a_missing_timing_fails(method, cell, count):
    print(f"\nwithout the {method} timing of {cell} at {count} points the summary must fail")
    timings = [t for t in made_up_timings() if (t.method, t.cell, t.count) != (method, cell, count)]
    with pytest.raises(BenchError):
        summary_of(timings)


def test_a_timing_given_twice_fails():
    print("\na timing given twice must fail")
    timings = made_up_timings()
    with pytest.raises(BenchError, match="2 direct timings of cell_a at 4 points"):
        summary_of(timings + [timings[1]])


@pytest.mark.parametrize("garble", ["cpu", "peak", "power", "states"])
def test_a_timing_without_a_figure_fails(garble):
    print(f"\na timing with a garbled {garble} must fail")
    timings = made_up_timings()
    t = next(t for t in timings if (t.method, t.cell, t.count) == ("direct", "cell_a", 16))
    if garble == "cpu":
        t.cpu = math.nan
    elif garble == "peak":
        t.peak = 0
    elif garble == "power":
        t.power = t.power[:-1]
    else:
        t.states = 7
    with pytest.raises(BenchError):
        summary_of(timings)


def test_summary_needs_two_counts_and_two_cells():
    print("\none direct count, one dense count or one cell gives no slope")
    with pytest.raises(BenchError, match="two direct counts"):
        summary_of(made_up_timings((4,)), (4,))
    with pytest.raises(BenchError, match="two dense counts"):
        summary_of(made_up_timings(), dense_counts=(64,))
    with pytest.raises(BenchError):
        summarise("run", "tt", made_up_timings(), ["cell_a"], (4, 16, 64), (64, 1024))


def test_report_and_plot_name_the_run(tmp_path):
    print("\nthe report holds every row and figure and names the run; the plot is written")
    s = summary_of(made_up_timings())
    text = format_report(s, "plot.png")
    assert text.count("20261223T0000Z-test") >= 3
    assert "nan" not in text.lower()
    assert "{" not in text and "square V x T grid over 1.08 to 1.65 V and -40 to 125 degC" in text
    assert "| cell_c | 80 | 64 | 512.00 | 100.0 |" in text
    assert "| cell_a | 6 | 1024 | not run | not run |" in text
    assert "| cell_b | 12 | 1.00 |" in text
    assert "solve (surrogate.py:1) 0.10 s (25 %)" in text
    bench.plot(s, tmp_path / "plot.png")
    assert (tmp_path / "plot.png").stat().st_size > 10000


def test_timings_round_trip_and_garbled_file(tmp_path):
    print("\ntimings saved and read back; a garbled file fails")
    timings = made_up_timings()
    save_timings(timings, tmp_path / "t.json")
    assert load_timings(tmp_path / "t.json") == timings
    (tmp_path / "bad.json").write_text('[{"method": "direct"}]')
    with pytest.raises(BenchError):
        load_timings(tmp_path / "bad.json")
    with pytest.raises(BenchError):
        load_timings(tmp_path / "none.json")


def test_pick_names_the_missing_timing():
    print("\npick names method, cell and count of a timing it lacks")
    with pytest.raises(BenchError, match="0 direct timings of cell_a at 1024 points"):
        pick(made_up_timings(), "direct", "cell_a", 1024)


# ---------------------------------------------------------------------------------------------
# Measures

def allocate(size: int) -> tuple[int, int, int]:
    """Resident memory and its peak before touching `size` bytes, and the peak after."""
    status = open("/proc/self/status").read()
    resident = int(next(line.split()[1] for line in status.splitlines() if line.startswith("VmRSS:"))) * 1024
    before = resident_peak()
    block = np.ones(size // 8)
    after = resident_peak()
    del block
    return resident, before, after


def test_peak_memory_against_a_known_allocation():
    print("\n256 MiB touched in a fresh process raises its peak by 256 MiB")
    size = 256 * 2**20
    resident, before, after = in_fresh_process(allocate, size)
    print(f"resident {resident / 2**20:.1f} MiB, peak {before / 2**20:.1f} then {after / 2**20:.1f} MiB")
    assert size <= after - resident and after - before < size * 1.1


def test_peak_line_in_bytes_and_garbled():
    print("\nVmHWM of 1234 kB is 1263616 bytes; a status without it fails")
    assert parse_peak("Name:\tx\nVmHWM:\t    1234 kB\nVmRSS:\t  10 kB\n") == 1234 * 1024
    with pytest.raises(NgspiceError):
        parse_peak("Name:\tx\nVmRSS:\t  10 kB\n")
    assert resident_peak(2**22 + 12345) is None


def test_child_cpu_against_the_child_own_count():
    print("\nthe CPU counted for a child agrees with the child's own process time")
    code = ("import time\n"
            "while time.process_time() < 0.5:\n    pass\n"
            "print(time.process_time())\n")
    begun = cpu_now()
    out = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True)
    spent = cpu_now() - begun
    own = float(out.stdout)
    print(f"child's own {own:.3f} s, counted {spent:.3f} s")
    assert own * 0.95 <= spent <= own * 1.1 + 0.05


def pinned() -> tuple[set, set]:
    before = os.sched_getaffinity(0)
    bench.pin_one_core()
    return before, os.sched_getaffinity(0)


def test_one_core():
    print("\nthe bench keeps to the lowest core it may use")
    before, after = in_fresh_process(pinned)
    assert after == {min(before)}


# ---------------------------------------------------------------------------------------------
# A small run

def test_small_run_both_ways(tt_tables, tmp_path):
    print("\nngspice and the surrogate: sg13g2_dfrbp_1, 12 states at one point, in fresh processes")
    path = tmp_path / "tables.npz"
    tt_tables.save(path)
    direct = in_fresh_process(measure_direct, "sg13g2_dfrbp_1", "tt", 1, str(tmp_path / "direct"))
    surrogate = in_fresh_process(measure_surrogate, "sg13g2_dfrbp_1", str(path), 1, 2, True)
    for t in (direct, surrogate):
        print(f"{t.method}: {t.cpu:.4f} s of CPU, {t.wall:.4f} s, peak {t.peak / 2**20:.0f} MiB")
        assert t.states == 12 and t.count == 1 and len(t.power) == 12
        assert 0 < t.cpu and 2**20 < t.peak < 2**30
    assert surrogate.profile and surrogate.parts["networks"] > 0
    assert 0 < direct.parts["python"] < direct.cpu

    # Pair each state's two values. A state order that differs would miss by far more.
    error = errors(surrogate.power, direct.power)
    print(f"errors {np.round(error * 100, 3).tolist()} %")
    assert np.abs(error).max() < 0.01
    assert direct.per_point > 20 * surrogate.per_point


def test_reference_runs_sample_no_peak_unless_asked(tmp_path):
    print("\nngspice: sg13g2_dlhq_1 at one point, with and without its peak memory")
    plain = run_reference("sg13g2_dlhq_1", "tt", [(1.2, 25.0)], tmp_path / "plain")
    sampled = run_reference("sg13g2_dlhq_1", "tt", [(1.2, 25.0)], tmp_path / "sampled", peak=True)
    print(f"peak {sampled['peak_bytes'] / 2**20:.1f} MiB")
    assert plain["peak_bytes"] is None
    assert 2**20 < sampled["peak_bytes"] < 2**30


def test_a_direct_session_past_the_limit_is_refused(tmp_path, monkeypatch):
    print("\na direct session past the point limit is refused before any run")
    monkeypatch.setattr(bench, "MAX_POINTS", 12 * 16 - 1)
    with pytest.raises(BenchError, match="exceed the limit"):
        bench.run_bench("run", tmp_path, ["sg13g2_dlhq_1", "sg13g2_dfrbp_1"], "tt", (4, 16), (64, 1024))
    assert not (tmp_path / "sweeps").exists()


@pytest.mark.parametrize("cells, direct, dense", [(["sg13g2_dlhq_1"], (4, 16), (64, 1024)),
                                                  (["sg13g2_dlhq_1", "sg13g2_dfrbp_1"], (4,), (64, 1024)),
                                                  (["sg13g2_dlhq_1", "sg13g2_dfrbp_1"], (4, 16), (64,)),
                                                  (["sg13g2_dlhq_1", "sg13g2_dfrbp_1"], (4, 16), (64, 1000))])
def test_a_run_without_slopes_or_grid_is_refused(tmp_path, cells, direct, dense):
    print(f"\n{cells}, direct {direct}, dense {dense} must be refused before any run")
    with pytest.raises(BenchError):
        bench.run_bench("run", tmp_path, cells, "tt", direct, dense)
    assert not (tmp_path / "sweeps").exists()


def test_cpu_measure_counts_own_and_children():
    print("\nthe CPU measure adds this process's and its children's")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    assert total <= cpu_now() <= total + 0.05
