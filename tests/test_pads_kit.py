"""Pad kit comparison tests."""
import pytest

from culm.header import HeaderError
from culm.pads.kit import compare_io_kit, judge_pad, pair_pad, state_levels
from culm.pads.liberty import (PadLeakage, PadPgPin, PadPin, PadState, io_corner_header, read_io_leakage,
                               shipped_io_liberty, write_io_library)
from culm.qa.direct import QAError
from culm.qa.kit import MEDIAN_LIMIT

CORNER = "typ_1p2V_3p3V_25C"
CELL = "sg13g2_IOPadIn"
PINS = {"pad": ("input", None), "p2c": ("output", "pad")}
SHIPPED_WHEN = {"!pad": "!pad&!p2c", "pad": "pad&p2c"}   # the kit's form of each written state


def shipped(values: dict) -> dict:
    """(kit when, rail) -> W from (written when, rail) -> W, made up for the tests."""
    return {(SHIPPED_WHEN[w], r): v for (w, r), v in values.items()}


def written(errors: dict, p_kit: float = 100e-12) -> dict:
    """(when, rail) -> W, each off p_kit by its relative error, with the rule's groups."""
    out = {key: p_kit * (1 + e) for key, e in errors.items()}
    return out | {(None, r): 0.0 for _, r in errors}


def judged(errors: dict, kit_values: dict | None = None):
    kit = shipped(kit_values or {key: 100e-12 for key in errors})
    pairs, findings, possible = pair_pad(CELL, CORNER, kit, written(errors), PINS)
    return pairs, findings, possible, judge_pad(CELL, CORNER, pairs, findings, possible)


def test_pad_state_levels():
    assert state_levels("!pad", PINS) == {"pad": 0, "p2c": 0}
    assert state_levels("pad", PINS) == {"pad": 1, "p2c": 1}
    with pytest.raises(QAError, match="holds on 2 assignments"):
        state_levels("pad|!pad", PINS)


def test_median_just_past_the_limit_fails():
    keys = [("!pad", "vdd"), ("pad", "vdd"), ("!pad", "iovdd"), ("pad", "iovdd")]
    inside = dict(zip(keys, [MEDIAN_LIMIT - 1e-4, -(MEDIAN_LIMIT - 1e-4), 0.9, 0.1]))
    past = dict(zip(keys, [MEDIAN_LIMIT + 1e-4, -(MEDIAN_LIMIT + 1e-4), 0.9, 0.1]))
    *_, (fails, lines, summary) = judged(inside)
    print("\n" + "\n".join(lines))
    assert fails == [] and summary["pairs"] == summary["possible"] == 4
    *_, (fails, lines, _) = judged(past)
    print("\n".join(lines))
    (fail,) = fails
    assert "median |error| 50.01 %" in fail and "limit 50 %" in fail


def test_iovdd_shipped_zero_passes_on_two_pairs():
    errors = {("!pad", "vdd"): 0.2, ("pad", "vdd"): -0.1, ("!pad", "iovdd"): 0.0, ("pad", "iovdd"): 0.0}
    kit = {("!pad", "vdd"): 100e-12, ("pad", "vdd"): 100e-12, ("!pad", "iovdd"): 0.0, ("pad", "iovdd"): 0.0}
    pairs, findings, possible, (fails, lines, summary) = judged(errors, kit)
    print("\n" + "\n".join(lines))
    assert (len(pairs), possible, fails) == (2, 2, [])
    assert [(f.when, f.text) for f in findings] == [("!pad&!p2c", "shipped 0 on iovdd, not paired"),
                                                    ("pad&p2c", "shipped 0 on iovdd, not paired")]
    assert summary["median"] == pytest.approx(0.15)

    # fail one pair short of the two possible
    (fail,) = judge_pad(CELL, CORNER, pairs[:1], findings, possible)[0]
    assert "1 pair(s) of 2 possible, at least 2 needed" in fail


def test_shipped_zero_is_a_finding():
    errors = {("!pad", "vdd"): 0.1, ("pad", "vdd"): 0.1, ("pad", "iovdd"): 0.1}
    kit = {("!pad", "vdd"): 100e-12, ("pad", "vdd"): 0.0, ("pad", "iovdd"): 100e-12}
    pairs, findings, possible, (fails, _, summary) = judged(errors, kit)
    assert [(f.when, f.text) for f in findings] == [("pad&p2c", "shipped 0 on vdd, not paired")]
    assert (len(pairs), possible, fails) == (2, 2, [])
    assert summary["findings"] == [{"when": "pad&p2c", "text": "shipped 0 on vdd, not paired"}]


def test_worst_pair_in_both_orders():
    small, large = (("!pad", "vdd"), 0.05), (("pad", "vdd"), -0.25)
    for order in ([small, large], [large, small]):
        *_, (_, lines, summary) = judged(dict(order))
        print("\n" + lines[-1], end="")
        assert summary["worst"]["when"] == "pad&p2c" and summary["worst"]["rel"] == pytest.approx(-0.25)


def test_no_pair_fails():
    errors = {("!pad", "vdd"): 0.1, ("pad", "vdd"): 0.1}
    pairs, _, possible, (fails, *_) = judged(errors, {key: 0.0 for key in errors})
    assert (pairs, possible) == ([], 0)
    assert fails == [f"iokit comparison {CELL}/{CORNER}: 0 pair(s) of 0 possible, at least 1 needed"]


def pad_cell(values: dict) -> PadLeakage:
    pins = (PadPin("pad", "input", None, True, "pad", "iovdd", "iovss"),
            PadPin("p2c", "output", "pad", False, "core", "vdd", "vss"))
    pg = (PadPgPin("iovdd", "primary_power", "iovdd"), PadPgPin("iovss", "primary_ground", "iovss"),
          PadPgPin("vdd", "primary_power", "vdd"), PadPgPin("vss", "primary_ground", "vss"))
    states = tuple(PadState(w, {r: values[(w, r)] for r in ("vdd", "iovdd")}, 0.0) for w in ("!pad", "pad"))
    return PadLeakage(CELL, 100.0, pins, pg, states)


def test_against_the_kit(root, tmp_path):
    # write each rail at 1.3 times the kit's value, read from the kit in place
    corner, header = io_corner_header(CORNER, root)
    kit = read_io_leakage(shipped_io_liberty(CORNER, root), CELL)
    values = {(w, r): 1.3 * kit[(SHIPPED_WHEN[w], r)] + (1e-12 if kit[(SHIPPED_WHEN[w], r)] == 0 else 0)
              for w in ("!pad", "pad") for r in ("vdd", "iovdd")}
    path = write_io_library(tmp_path / f"culm_io_{CORNER}.lib", header, corner, [pad_cell(values)],
                            "Test case: the kit's values times 1.3.")

    # compare, expecting every nonzero shipped group paired at +30 %
    fails, lines, summary = compare_io_kit([CORNER], [CELL], {(CELL, CORNER): path}, root)
    print("\n" + "\n".join(lines))
    nonzero = sum(1 for (w, _), v in kit.items() if w is not None and v != 0)
    s = summary[CORNER][CELL]
    assert fails == [] and s["pairs"] == s["possible"] == nonzero
    assert s["median"] == pytest.approx(0.30, abs=1e-3)
    assert len(s["findings"]) == sum(1 for (w, _), v in kit.items() if w is not None and v == 0)


def test_missing_shipped_file_fails(tmp_path):
    with pytest.raises(HeaderError, match="shipped IO Liberty file absent"):
        compare_io_kit([CORNER], [CELL], {(CELL, CORNER): tmp_path / "io.lib"}, tmp_path / "nokit")


def test_skew_corner_and_nothing_to_compare_fail(tmp_path):
    with pytest.raises(QAError, match="ships no IO library"):
        compare_io_kit(["sf_1p2V_3p3V_25C"], [CELL], {}, tmp_path / "nokit")
    with pytest.raises(QAError, match="no kit corner or no cell"):
        compare_io_kit([], [CELL], {}, tmp_path / "nokit")
