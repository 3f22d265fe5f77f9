"""Leakage budget, served supply range and vector solve."""
import json

import numpy as np
import pytest

from culm import budget as budget_module
from culm import surrogate
from culm.budget import (Budget, BudgetError, check_served, format_budget, over_limit, parse_power,
                         parse_range, plot_budgets, run_budget, unit_name, write_csv)
from culm.cli import main
from culm.devices import DeviceError, Tables
from culm.reference import run_reference
from culm.states import when_string
from culm.surrogate import SERVED_TEMPS, Lookup, SurrogateError, served_range, solve

NAMED = "!CLK & !D & RESET_B & Q"   # the state of sg13g2_dfrbp_1 checked against ngspice


def made_up(power, supplies=(1.1, 1.2), temps=(25.0, 50.0), cell="sg13g2_dfrbp_1", process="tt"):
    power = np.asarray(power, dtype=float)
    return Budget(cell, process, [f"state{k}" for k in range(power.shape[0])], np.array(supplies),
                  np.array(temps), power)


# ---------------------------------------------------------------------------------------------
# Ranges and limits

def test_range_forms():
    print("\nranges: start:stop:step with the stop included, and one value")
    assert list(parse_range("1.08:1.65:0.01", "supply", "V")) == pytest.approx(
        [1.08 + 0.01 * k for k in range(58)])
    assert list(parse_range("-40:125:5", "temperature", "degC")) == [float(t) for t in range(-40, 126, 5)]
    assert list(parse_range("1.2", "supply", "V")) == [1.2]
    assert len(parse_range("1.1:1.15:0.02", "supply", "V")) == 3


@pytest.mark.parametrize("text", ["", "1.1:", "1.1:1.2", "a:b:c", "1.2:1.1:0.01", "1.1:1.2:0",
                                  "1.1:1.2:-0.01", "nan", "1:2:0.00001", "1.1:1.2:0.01:4"])
def test_garbled_range_fails_with_its_text(text):
    print(f"\nrange {text!r} must fail")
    with pytest.raises(BudgetError, match=f"supply range {text!r}".replace("(", r"\(")):
        parse_range(text, "supply range", "V")


def test_power_forms():
    print("\nlimits in every unit give the same watts")
    assert parse_power("5nW") == pytest.approx(5e-9)
    assert parse_power("5 nW") == parse_power("5000pW") == pytest.approx(parse_power("0.005uW"))
    assert parse_power("1e-9W") == pytest.approx(1e-9)
    assert parse_power("2.5\u00b5W") == pytest.approx(2.5e-6)


@pytest.mark.parametrize("text", ["5", "nW", "5 nw", "5kW", "-5nW", "0pW", "5nW5", "five nW"])
def test_garbled_limit_fails_with_its_text(text):
    print(f"\nlimit {text!r} must fail")
    with pytest.raises(BudgetError, match=f"limit {text!r}"):
        parse_power(text)


def test_unit_names():
    print("\nunit names: 1pW as pW, 10pW as it is")
    assert unit_name("1pW") == "pW" and unit_name("1nW") == "nW" and unit_name("10pW") == "10pW"


# ---------------------------------------------------------------------------------------------
# Worst state, limit, marks and outputs

def test_worst_state_in_both_orders_and_a_tie():
    print("\nworst state: unequal values in both orders, and a tie")
    power = [[[1.0, 3.0], [5.0, 2.0]],
             [[2.0, 1.0], [5.0, 2.0]]]
    index, worst = made_up(power).worst()
    assert index.tolist() == [[1, 0], [0, 0]]
    assert worst.tolist() == [[2.0, 3.0], [5.0, 2.0]]


def test_limit_just_over_and_just_under():
    print("\nlimit: one value just over it and one just under it")
    value = 4.2e-9
    b = made_up([[[value, 1e-12], [1e-12, 1e-12]]])
    assert over_limit([b], value * (1 + 1e-9)) == []
    (row,) = over_limit([b], value * (1 - 1e-9))
    assert (row.when, row.supply, row.temp, row.power) == ("state0", 1.1, 25.0, value)


def test_limit_in_any_unit_is_one_number():
    print("\nlimits from 0.1 to 9.9 nW read as the same watts in pW")
    for k in range(1, 100):
        assert parse_power(f"{k / 10:g}nW") == parse_power(f"{k * 100}pW")


def test_limit_in_nanowatts_and_picowatts_gives_one_list():
    print("\nlimit: 5nW and 5000pW list the same states and points")
    b = made_up([[[4e-9, 6e-9], [5.5e-9, 1e-9]], [[7e-9, 1e-9], [1e-9, 5.01e-9]]])
    nano, pico = over_limit([b], parse_power("5nW")), over_limit([b], parse_power("5000pW"))
    assert nano == pico and len(nano) == 4


def test_extrapolated_marks():
    print("\n-41 and 126 degC are extrapolated, -40 and 125 degC are not")
    b = made_up(np.full((1, 4, 1), 1e-9), supplies=(1.2,), temps=(-41.0, -40.0, 125.0, 126.0))
    assert b.extrapolated.tolist() == [True, False, False, True]
    text = format_budget(b, "pW", 1e-12)
    assert "-41* " in text and "126* " in text and "-40  " in text and "125  " in text
    assert [row.extrapolated for row in over_limit([b], 1e-10)] == [True, False, False, True]


def test_csv_rows_and_marks(tmp_path):
    print("\nCSV: one row per state and point, in the library unit, marked")
    b = made_up(np.array([[[1e-9, 2e-9]], [[3e-9, 4e-9]]]), supplies=(1.1, 1.2), temps=(126.0,))
    path = tmp_path / "budget.csv"
    assert write_csv([b], path, "pW", 1e-12) == 4
    lines = path.read_text().splitlines()
    assert lines[0] == "cell,process,when,supply_V,temperature_degC,leakage_pW,extrapolated"
    assert lines[1] == "sg13g2_dfrbp_1,tt,state0,1.1,126,1000,yes"
    assert lines[4] == "sg13g2_dfrbp_1,tt,state1,1.2,126,4000,yes"


def test_table_names_the_worst_states_and_the_greatest():
    print("\ntable: each value tagged with its state, and the greatest named")
    b = made_up([[[1e-9, 3e-9], [5e-9, 2e-9]], [[2e-9, 1e-9], [4e-9, 6e-9]]])
    text = format_budget(b, "pW", 1e-12)
    print(text)
    assert "a: state0" in text and "b: state1" in text
    assert "greatest: 6000 pW at 1.2 V, 50 degC, state1" in text


def test_table_shows_both_ends_of_a_long_grid():
    print("\ntable of 34 temperatures by 58 supplies, both ends shown")
    supplies = np.round(1.08 + 0.01 * np.arange(58), 3)
    temps = np.arange(-40.0, 126.0, 5.0)
    b = made_up(np.ones((1, len(temps), len(supplies))) * 1e-9, tuple(supplies), tuple(temps))
    text = format_budget(b, "pW", 1e-12)
    assert "12 of 34 temperatures and 8 of 58 supplies shown" in text
    assert "1.080" in text and "1.650" in text and "\n      -40 " in text and "\n      125 " in text


def test_plot_writes_a_png(tmp_path):
    print("\nplot: heat maps of two cells at two process corners")
    budgets = [made_up(np.exp(np.random.default_rng(k).normal(size=(2, 3, 4))) * 1e-9,
                       supplies=(1.1, 1.2, 1.3, 1.4), temps=(-45.0, 25.0, 130.0), cell=cell, process=p)
               for k, (cell, p) in enumerate([(c, p) for c in ("a", "b") for p in ("tt", "ss")])]
    path = tmp_path / "budget.png"
    plot_budgets(budgets, path, "pW", 1e-12)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ---------------------------------------------------------------------------------------------
# Served range

class Served:
    """Tables with a served range only."""
    process = "tt"
    served = {"lowest": 1.044, "highest": 1.651, "temps": list(SERVED_TEMPS), "cells": ["sg13g2_dfrbp_1"]}

    def supply_range(self):
        return self.served["lowest"], self.served["highest"]


@pytest.mark.parametrize("supply, temp, refused", [
    (1.043, 25.0, True), (1.044, 25.0, False), (1.045, 25.0, False), (1.651, 25.0, False),
    (1.652, 25.0, True), (1.2, -55.0, False), (1.2, -55.1, True), (1.2, 150.0, False), (1.2, 150.1, True)])
def test_refusal_just_past_each_end(supply, temp, refused):
    print(f"\n{supply} V, {temp} degC: {'refused' if refused else 'served'}")
    if refused:
        with pytest.raises(BudgetError, match="the surrogate serves 1.044 to 1.651 V over -55 to 150 degC"
                           if temp in (25.0,) else "the surrogate serves -55 to 150 degC"):
            check_served(Served(), np.array([supply]), np.array([temp]), ["sg13g2_dfrbp_1"])
    else:
        check_served(Served(), np.array([supply]), np.array([temp]), ["sg13g2_dfrbp_1"])


def test_refusal_of_a_cell_outside_the_range():
    print("\na cell the served range does not cover is refused")
    with pytest.raises(BudgetError, match="does not cover sg13g2_dlhq_1"):
        check_served(Served(), np.array([1.2]), np.array([25.0]), ["sg13g2_dlhq_1"])


class Fake:
    """A solution that is unserved where a rule says so."""

    def __init__(self, unserved):
        self.unserved = unserved


def fake_search(monkeypatch, dfrbp_model, tt_tables, rule):
    monkeypatch.setattr(surrogate, "solve", lambda net, tables, vv, tt, lookup, strict, **_: Fake(rule(vv, tt)))
    return served_range([dfrbp_model], tt_tables)


def test_search_refines_each_end_to_a_millivolt(monkeypatch, dfrbp_model, tt_tables):
    print("\nsearch: unserved below 1.0437 V at -55 degC and above 1.6512 V at 150 degC")
    found = fake_search(monkeypatch, dfrbp_model, tt_tables,
                        lambda v, t: ((v < 1.0437) & (t == -55.0)) | ((v > 1.6512) & (t == 150.0)))
    assert (found["lowest"], found["highest"]) == (1.044, 1.651)
    assert found["temps"] == [-55.0, 150.0] and found["cells"] == ["sg13g2_dfrbp_1"]


def test_search_refuses_a_gap_and_an_empty_range(monkeypatch, dfrbp_model, tt_tables):
    print("\nsearch: a gap at 1.3 V, and no supply served, both fail")
    with pytest.raises(SurrogateError, match="not one range; 1.300 V"):
        fake_search(monkeypatch, dfrbp_model, tt_tables, lambda v, t: np.isclose(v, 1.3))
    with pytest.raises(SurrogateError, match="no supply from"):
        fake_search(monkeypatch, dfrbp_model, tt_tables, lambda v, t: np.ones(len(v), dtype=bool))


def test_served_ends_solve_and_just_past_them_fail(dfrbp_model, tt_tables):
    lowest, highest = tt_tables.supply_range()
    print(f"\nmos_tt tables of sg13g2_dfrbp_1 serve {lowest} to {highest} V")
    temps = np.arange(SERVED_TEMPS[0], SERVED_TEMPS[1] + 1, 5.0)
    for supply in (lowest, highest):
        for net in dfrbp_model.networks.values():
            solve(net, tt_tables, np.full(len(temps), supply), temps)

    # a millivolt past either end, some state leaves its fit
    for supply in (round(lowest - 0.001, 6), round(highest + 0.001, 6)):
        failed = 0
        for net in dfrbp_model.networks.values():
            try:
                solve(net, tt_tables, np.full(len(temps), supply), temps)
            except SurrogateError as exc:
                failed += 1
                message = str(exc)
        print(f"{supply} V: {failed} state(s) fail, e.g. {message}")
        assert failed


def test_budget_refuses_before_any_solve(monkeypatch, dfrbp_model, tt_tables):
    # serve 1.2 V at mos_tt and refuse it at a second corner, named after it
    class Slow(Served):
        process = "ss"
        served = {**Served.served, "lowest": 1.3}
    print("\nsupplies past either end at mos_tt, and 1.2 V at a second corner that does not serve it")
    lowest, highest = tt_tables.supply_range()
    monkeypatch.setattr(budget_module, "solve", lambda *a, **k: pytest.fail("solved before refusing"))
    for supply in (lowest - 0.001, highest + 0.001):
        with pytest.raises(BudgetError, match=f"serves {lowest:.3f} to {highest:.3f} V"):
            run_budget([dfrbp_model], {"tt": tt_tables}, np.array([1.2, supply]), np.array([25.0]))
    with pytest.raises(BudgetError, match="mos_ss: supply 1.2 V is not served; the surrogate serves 1.300"):
        run_budget([dfrbp_model], {"tt": tt_tables, "ss": Slow()}, np.array([1.2]), np.array([25.0]))


def test_budget_solves_just_inside(dfrbp_model, tt_tables):
    lowest, highest = tt_tables.supply_range()
    (b,) = run_budget([dfrbp_model], {"tt": tt_tables}, np.array([lowest, highest]),
                      np.array([-41.0, -40.0, 125.0, 126.0]))
    print(f"\n{lowest} and {highest} V solved, worst {b.worst()[1].max() * 1e12:.1f} pW")
    assert np.all(np.isfinite(b.power)) and np.all(b.power > 0)
    assert b.extrapolated.tolist() == [True, False, False, True]


def test_served_range_kept_with_the_tables(tmp_path, tt_tables):
    print("\nthe served range is saved with the tables; a garbled one fails")
    path = tmp_path / "tt.npz"
    tt_tables.save(path)
    assert Tables.load(path).served == tt_tables.served
    with np.load(path) as data:
        arrays = dict(data)
    meta = json.loads(str(arrays["meta"]))
    meta["served"]["lowest"] = meta["served"]["highest"] + 0.1
    arrays["meta"] = np.array(json.dumps(meta))
    np.savez(path, **arrays)
    with pytest.raises(DeviceError, match="garbled device tables"):
        Tables.load(path)
    with pytest.raises(DeviceError, match="no served supply range"):
        Tables("tt").supply_range()


def test_tables_kept_or_found_again(monkeypatch, tmp_path, root, dfrbp_model, tt_tables):
    print("\nload_tables keeps current tables, and finds the range again under a new rule")
    path = tmp_path / "tt.npz"
    tt_tables.save(path)
    monkeypatch.setattr(surrogate, "characterise", lambda *a, **k: pytest.fail("characterised again"))
    kept = surrogate.load_tables("tt", [dfrbp_model], path, tmp_path / "run", root)
    assert kept.served == tt_tables.served

    # a new rule finds the range again, without a sweep, since no entry is missing
    monkeypatch.setattr(surrogate, "characterise", lambda process, g, f, run_dir, tables, **k: tables)
    monkeypatch.setattr(surrogate, "SERVED_TEMP_STEP", 15.0)
    found = surrogate.load_tables("tt", [dfrbp_model], path, tmp_path / "run", root)
    assert found.served["rule"]["temp_step"] == 15.0 and Tables.load(path).served == found.served


# ---------------------------------------------------------------------------------------------
# Vector solve

def test_lookup_rows_follow_their_temperatures(dfrbp_model, tt_tables):
    print("\nlook-up: repeated and unordered temperatures, each row its own")
    key = next(k for k in tt_tables.entries if k.endswith("|sub"))
    width = float(np.exp(tt_tables.entries[key].table.log_widths[0]))
    temps = np.array([77.0, -3.0, 77.0, 125.5, -3.0])
    lookup = Lookup(tt_tables, np.full(5, 1.2), temps)
    params, outside = lookup.params(key, width)
    for k, t in enumerate(temps):
        want, out = tt_tables.params(key, [t], width)
        assert np.array_equal(params[k], want[0]) and outside[k] == out[0]
    with pytest.raises(SurrogateError, match="other tables or other points"):
        solve(dfrbp_model.networks[0], tt_tables, np.full(5, 1.3), temps, lookup)


@pytest.mark.parametrize("cell", ["sg13g2_dfrbp_1", "sg13g2_sdfbbp_1"])
def test_vector_solve_against_element_sums(root, tt_tables, cell, tmp_path):
    # Take each element's current one at a time at the solved nodes, and sum KCL and power from them.
    from culm.cells import load_cell
    from culm.surrogate import HIGH, LOW, cell_model, element_current, load_tables
    model = cell_model(load_cell(cell), root)
    tables = tt_tables if cell == "sg13g2_dfrbp_1" else load_tables(
        "tt", [model], tmp_path / "tt.npz", tmp_path / "run", root)
    vv, tt = np.array([1.1, 1.35, 1.6, 1.25]), np.array([-20.0, 45.0, 110.0, 125.0])
    print(f"\n{cell}: {len(model.networks)} states at {len(vv)} points, element by element")
    for net in model.networks.values():
        sol = solve(net, tables, vv, tt)
        nodes = [sol.nodes[name] for name, _ in net.unknowns]
        balance = [np.zeros(len(vv)) for _ in nodes]
        scale = [np.zeros(len(vv)) for _ in nodes]
        power, sunk = np.zeros(len(vv)), np.zeros(len(vv))

        def potential(label):
            return {LOW: np.zeros(len(vv)), HIGH: vv}.get(label) if label < 0 else nodes[label]
        for e in net.elements:
            params, _ = tables.params(e.key, tt, e.width)
            current, _ = element_current(e, params, potential(e.source) - potential(e.sink), vv, tt)
            for end, sense in ((e.sink, 1.0), (e.source, -1.0)):
                if end >= 0:
                    balance[end] += sense * current
                    scale[end] += current
            power += vv * current if e.source == HIGH else 0.0
            sunk += vv * current if e.sink == LOW else 0.0
        for b, s in zip(balance, scale):
            assert np.all(np.abs(b) <= 1e-6 * s)
        assert np.allclose(sol.power, power, rtol=1e-12, atol=0)
        assert np.allclose(sum(sol.by_device.values()), sunk, rtol=1e-12, atol=0)


def test_warm_start_reads_as_a_cold_start(monkeypatch, dfrbp_model, tt_tables):
    # Eight supplies per temperature take the warm start. Five of them lie between its three
    # first-solve levels, in both intervals, and the temperatures lie off the fit grid.
    supplies = np.array([1.081, 1.1, 1.2345, 1.3, 1.4, 1.5, 1.6499, 1.65])
    temps = np.array([-37.0, 3.3, 61.0, 118.0])
    grid_supply, grid_temps = (a.ravel() for a in np.meshgrid(supplies, temps))
    print(f"\nwarm against cold start on {len(grid_supply)} points")
    first_solves = []
    inner = surrogate.solve

    def counting(*args, **kwargs):
        if kwargs.get("warm") is False and kwargs.get("strict") is False:
            first_solves.append(len(args[2]))
        return inner(*args, **kwargs)
    monkeypatch.setattr(surrogate, "solve", counting)
    lookup = Lookup(tt_tables, grid_supply, grid_temps)
    for net in dfrbp_model.networks.values():
        before = len(first_solves)
        warm = surrogate.solve(net, tt_tables, grid_supply, grid_temps, lookup)
        assert len(first_solves) == before + (1 if net.unknowns else 0)
        cold = surrogate.solve(net, tt_tables, grid_supply, grid_temps, lookup, warm=False)
        assert len(set(np.round(warm.power, 20))) == len(grid_supply)
        assert np.allclose(warm.power, cold.power, rtol=1e-9, atol=0)
        for name in warm.nodes:
            assert np.allclose(warm.nodes[name], cold.nodes[name], rtol=0, atol=1e-9)
    print(f"{len(first_solves)} first solves of {set(first_solves)} points")
    assert first_solves and set(first_solves) == {3 * len(temps)}


# ---------------------------------------------------------------------------------------------
# Against ngspice, and the command

@pytest.mark.parametrize("supply, temp", [(1.333, 77.0), (1.08, -40.0), (1.65, 125.0)])
def test_budget_against_direct(root, dfrbp_model, tt_tables, tmp_path, supply, temp):
    # one point on no grid, and the two far corners of the default budget
    (state,) = [s for s in (n.state for n in dfrbp_model.networks.values())
                if when_string(dfrbp_model.cell, s) == NAMED]
    print(f"\nngspice: sg13g2_dfrbp_1 {NAMED} at mos_tt, {supply} V, {temp} degC")
    direct = run_reference("sg13g2_dfrbp_1", "tt", [(supply, temp)], tmp_path / "direct",
                           state_indexes=[state.index], root=root)
    measured = direct["points"][0]["p"]
    (b,) = run_budget([dfrbp_model], {"tt": tt_tables}, np.array([supply]), np.array([temp]))
    model = float(b.power[b.whens.index(NAMED), 0, 0])
    print(f"budget {model * 1e12:.3f} pW, ngspice {measured * 1e12:.3f} pW, "
          f"{(model / measured - 1) * 100:+.3f} %")
    assert abs(model - measured) <= max(0.05 * measured, 5e-12)


def test_command_refuses_an_unbuilt_cell_and_a_made_up_process(capsys):
    print("\nculm budget: sg13g2_dlhr_1 has no description; nokit is no process corner")
    assert main(["budget", "sg13g2_dlhr_1", "--process", "tt"]) == 2
    assert "cell sg13g2_dlhr_1 is not built" in capsys.readouterr().err
    assert main(["budget", "sg13g2_dfrbp_1", "--process", "nokit"]) == 2
    assert "'nokit' is not one of tt, ss, ff, sf, fs" in capsys.readouterr().err


def test_command_takes_a_negative_range(capsys):
    print("\nculm budget --temp -41:126:167 reads the range, not an option")
    assert main(["budget", "sg13g2_dfrbp_1", "--process", "tt", "--vdd", "1.2", "--temp", "-41:126:167"]) == 0
    out = capsys.readouterr().out
    assert "\n      -41* " in out and "\n      126* " in out


@pytest.mark.parametrize("args, text", [(["--limit", "5 parsecs"], "limit '5 parsecs'"),
                                        (["--temp", "-40:x:5"], "temperature range '-40:x:5'"),
                                        (["--vdd", "1.2:1.1:0.01"], "supply range '1.2:1.1:0.01'"),
                                        (["--temp", "cold"], "temperature range 'cold'")])
def test_command_fails_on_garbled_arguments(capsys, args, text):
    print(f"\nculm budget {' '.join(args)} must fail")
    assert main(["budget", "sg13g2_dfrbp_1", "--process", "tt", *args]) == 2
    assert text in capsys.readouterr().err
