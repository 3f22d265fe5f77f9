"""Model terms against their own sweeps."""
import dataclasses

import numpy as np
import pytest

from culm.devices import Fitted, Geometry, Tables, table_key
from culm.grids import unseen_grid
from culm.qa.direct import QAError
from culm.qa.terms import check_terms, worst_fit
from culm.surrogate import element_current, solve

N420 = Geometry("n", "sg13_lv_nmos", 420e-9, 130e-9, 1, 1.428e-13, 1.428e-13, 1.52e-6, 1.52e-6)


def doubled(tables: Tables, key: str) -> Tables:
    """The tables with one entry's current doubled: ln A raised by ln 2."""
    entry = tables.get(key)
    values = entry.table.values.copy()
    values[:, :, 0] += np.log(2.0)
    table = dataclasses.replace(entry.table, values=values)
    return Tables(tables.process, {**tables.entries, key: Fitted(table, entry.residual)}, tables.runs)


def test_terms_hold_and_a_factor_of_two_shows(tt_tables, root, tmp_path):
    grid = unseen_grid()
    print("\nngspice: NMOS 420 nm sweep at 66 degC, half a step off the fit's voltages")
    terms = {t.component: t for t in check_terms("tt", tt_tables, [N420], [], grid.supplies, (66.0,),
                                                 tmp_path / "good")}
    assert sorted(terms) == ["gate", "gidl", "junction", "overlap", "sub", "weak"]
    assert all(abs(terms[c].worst) < 0.02 for c in ("gate", "gidl", "junction", "overlap", "sub"))
    assert terms["sub"].points == len(grid.supplies)

    # a table twice too high reads +100 %, give or take its own error
    bad = doubled(tt_tables, table_key(N420.family, "sub"))
    worse = {t.component: t for t in check_terms("tt", bad, [N420], [], grid.supplies, (66.0,),
                                                 tmp_path / "bad")}
    print(f"sub: {terms['sub'].worst * 100:+.2f} %, doubled table: {worse['sub'].worst * 100:+.2f} %")
    assert worse["sub"].worst == pytest.approx(2 * (1 + terms["sub"].worst) - 1, abs=0.02)


def test_weak_node_sensitivity_by_finite_difference(dfrbp_model, tt_tables):
    # check d ln I / dV at net12, weak in state 2, against a 0.1 mV step
    network = dfrbp_model.networks[2]
    sol = solve(network, tt_tables, [1.2], [25.0])
    (net, volts), = sol.nodes.items()
    touching = [e for e in network.elements if e.component != "weak" and 0 in (e.source, e.sink)]
    total = []
    for shift in (0.0, 1e-4):
        node = volts[0] + shift
        current = 0.0
        for e in touching:
            params, _ = tt_tables.params(e.key, [25.0], e.width)
            v = (node if e.source == 0 else (1.2 if e.source == -2 else 0.0)) - \
                (node if e.sink == 0 else (1.2 if e.sink == -2 else 0.0))
            value, _ = element_current(e, params, np.array([v]), np.array([1.2]), np.array([25.0]))
            current += value[0]
        total.append(current)
    by_hand = (np.log(total[1]) - np.log(total[0])) / 1e-4
    print(f"\n{net}: sensitivity {sol.sensitivity[net][0]:.4f} 1/V, finite difference {by_hand:.4f} 1/V")
    assert sol.sensitivity[net][0] == pytest.approx(by_hand, rel=0.01)


def test_supply_off_the_check_grid_fails(tt_tables, tmp_path):
    # 1.13 V is no point of a sweep that starts half a step off 0 V
    with pytest.raises(QAError, match="unseen supplies"):
        check_terms("tt", tt_tables, [N420], [], (1.13,), (66.0,), tmp_path / "off")


@pytest.mark.parametrize("swept, model", [
    ([1e-12, -1e-12], [1e-12, 1e-12]),
    ([1e-12, 0.0], [1e-12, 1e-12]),
    ([1e-12, 1e-12], [1e-12, np.nan]),
    ([], []),
], ids=["reversed current", "zero current", "model not a number", "no points"])
def test_garbled_term_input_fails(swept, model):
    from culm.qa.terms import _compare

    with pytest.raises(QAError):
        _compare({}, "sub", "case", 25.0, np.array(swept), np.array(model), np.ones(len(swept)))


@pytest.mark.parametrize("error, listed, fails", [
    (0.0101, False, "misses its allotment"),
    (-0.0101, False, "misses its allotment"),
    (0.0099, False, None),
    (-0.0099, False, None),
    (0.0101, True, None),
    (0.0099, True, "stale row"),
], ids=["just past, high", "just past, low", "just inside, high", "just inside, low",
        "past and listed", "inside and listed"])
def test_term_allotment_each_side(error, listed, fails):
    from culm.qa.terms import judge_terms

    key = "figure:term-chain/mos_ss"
    f, lines = judge_terms({"chain": (error, "case point")}, "ss", {key} if listed else set(), "case-run")
    print(f"\n{lines[0]}")
    if fails is None:
        assert f == []
    else:
        assert len(f) == 1 and fails in f[0]


def test_term_allotment_row_and_garbled_figure():
    from culm.qa.terms import judge_terms

    # the row to commit names the term, the process and the error
    f, _ = judge_terms({"sub": (0.02, "case point"), "gate": (0.001, "other")}, "tt", set(), "case-run")
    assert len(f) == 1
    assert "figure:term-sub/mos_tt  misses: worst +2.00 % at case point (run case-run)" in f[0]

    # a figure that is not a number, or an unknown term, fails
    with pytest.raises(QAError, match="not finite"):
        judge_terms({"sub": (float("nan"), "case point")}, "tt", set(), "case-run")
    from culm.pending import PendingError
    with pytest.raises(PendingError):
        judge_terms({"weak": (0.02, "case point")}, "tt", set(), "case-run")


@pytest.mark.parametrize("low, high", [(0.01, 0.05), (0.05, 0.01)])
def test_worst_fit_reads_its_own_term(low, high):
    # give each term unequal residuals, in both orders
    entries = {"n|1.3e-07|1|sub": Fitted(None, np.array([low, low / 2])),
               "n|1.3e-07|1|gidl": Fitted(None, np.array([high])),
               "p|1.3e-07|1|sub": Fitted(None, np.array([low / 3])),
               "chain|n|4.2e-07:1.3e-07:1/4.2e-07:1.3e-07:1": Fitted(None, np.array([0.3]))}
    print(f"\nresiduals sub {low}, gidl {high}, chain 0.3")
    assert worst_fit(entries, "sub") == low
    assert worst_fit(entries, "gidl") == high
    assert worst_fit(entries, "chain") == 0.3
    assert np.isnan(worst_fit(entries, "junction"))
