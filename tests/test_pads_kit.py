"""Pad kit comparison tests."""
import dataclasses
import shutil
from pathlib import Path

import pytest

from culm.header import HeaderError
from culm.kit import KitError
from culm.liberty import LibertyError
from culm.pads.kit import compare_io_kit, connected_rails, judge_pad, pair_pad
from culm.pads.liberty import (IO_LIB_DIR, PadLeakage, PadPgPin, PadPin, PadState, io_corner_header,
                               read_io_leakage, shipped_io_liberty, write_io_library)
from culm.pads.netlist import flatten, load_pad, pad_netlist, pad_states, pad_when
from culm.qa.direct import QAError
from culm.qa.kit import MEDIAN_LIMIT

CASES = Path(__file__).parent / "cases"
CORNER = "typ_1p2V_3p3V_25C"
CELL = "sg13g2_IOPadIn"
TRI = "sg13g2_IOPadTriOut4mA"
BIDI = "sg13g2_IOPadInOut4mA"
SHIPPED_WHEN = {"!pad": "!pad&!p2c", "pad": "pad&p2c"}   # the kit's form of each written state


@pytest.fixture(scope="module")
def described(root):
    """Each pad's description and netlist, by name."""
    pads = {name: load_pad(name) for name in (CELL, TRI, BIDI)}
    return {name: (pad, pad_netlist(pad, root)) for name, pad in pads.items()}


def shipped(values: dict) -> dict:
    """(kit when, rail) -> W from (written when, rail) -> W, made up for the tests."""
    return {(SHIPPED_WHEN[w], r): v for (w, r), v in values.items()}


def written(errors: dict, p_kit: float = 100e-12) -> dict:
    """(when, rail) -> W, each off p_kit by its relative error, with the rule's groups."""
    out = {key: p_kit * (1 + e) for key, e in errors.items()}
    return out | {(None, r): 0.0 for _, r in errors}


def every_state(name: str, value: float = 100e-12) -> dict:
    """(when, rail) -> W of every state of a pad on both supplies, made up for the tests."""
    pad = load_pad(name)
    return {(pad_when(pad, s), r): value for s in pad_states(pad) for r in ("vdd", "iovdd")}


def judged(described, errors: dict, kit_values: dict | None = None):
    pad, flat = described[CELL]
    kit = shipped(kit_values or {key: 100e-12 for key in errors})
    pairs, findings, possible = pair_pad(pad, flat, CORNER, kit, written(errors))
    return pairs, findings, possible, judge_pad(CELL, CORNER, pairs, findings, possible)


def test_whens_on_one_two_and_no_state(described):
    # pair the three-state pad's when of one state, report its when of two
    print(f"\n{TRI}: a when of one state, one of two states")
    pad, flat = described[TRI]
    kit = {("c2p_en&c2p&pad", "vdd"): 100e-12, ("!c2p_en&!c2p", "vdd"): 200e-12}
    pairs, findings, possible = pair_pad(pad, flat, CORNER, kit, every_state(TRI, 110e-12))
    for line in judge_pad(TRI, CORNER, pairs, findings, possible)[1]:
        print(line)
    (pair,) = pairs
    assert (pair.when, pair.rail, pair.label) == ("c2p_en&c2p&pad", "vdd", "c2p_en & c2p")
    assert pair.rel == pytest.approx(0.10)
    assert [(f.when, f.text) for f in findings] == [
        ("!c2p_en&!c2p", "shipped 200.000 pW on vdd holds on 2 states (!c2p_en & !c2p & !pad; !c2p_en & !c2p & pad)")]
    assert possible == 2

    # pair the bidirectional pad's when of one state, report its when of none
    print(f"{BIDI}: a when of one state, one of no state, since p2c follows pad")
    pad, flat = described[BIDI]
    kit = {("!c2p_en&c2p&pad&p2c", "iovdd"): 100e-12, ("c2p_en&c2p&pad&!p2c", "vdd"): 300e-12}
    pairs, findings, possible = pair_pad(pad, flat, CORNER, kit, every_state(BIDI))
    for line in judge_pad(BIDI, CORNER, pairs, findings, possible)[1]:
        print(line)
    (pair,) = pairs
    assert (pair.when, pair.rail, pair.label) == ("!c2p_en&c2p&pad&p2c", "iovdd", "!c2p_en & c2p & pad")
    assert [(f.when, f.text) for f in findings] == [
        ("c2p_en&c2p&pad&!p2c", "shipped 300.000 pW on vdd holds on no state")]


def test_rail_no_element_touches_is_a_finding():
    # pair on iovdd, report the value on vdd, which the case's netlist leaves open
    flat = flatten("case_open_rail", CASES / "pad_open_rail.spi")
    pad = dataclasses.replace(load_pad(CELL), name="case_open_rail")
    print(f"\n{pad.name}: pg pins the netlist touches {sorted(connected_rails(pad, flat))}")
    assert connected_rails(pad, flat) == {"iovdd", "iovss", "vss"}
    kit = {("!pad&!p2c", "vdd"): 300e-12, ("!pad&!p2c", "iovdd"): 100e-12, ("pad&p2c", "iovdd"): 100e-12}
    errors = {("!pad", "vdd"): 0.0, ("!pad", "iovdd"): 0.1, ("pad", "vdd"): 0.0, ("pad", "iovdd"): -0.1}
    pairs, findings, possible = pair_pad(pad, flat, CORNER, kit, written(errors))
    for line in judge_pad(pad.name, CORNER, pairs, findings, possible)[1]:
        print(line)
    assert [(p.when, p.rail) for p in pairs] == [("!pad&!p2c", "iovdd"), ("pad&p2c", "iovdd")]
    assert [(f.when, f.text) for f in findings] == [
        ("!pad&!p2c", "shipped 300.000 pW on vdd, which no element of the netlist touches, not paired")]
    assert possible == 2


def test_no_possible_pair_is_not_compared(described):
    # report a pad whose shipped values are all 0 as not compared, without failing
    print("\nno possible pair: every shipped value 0")
    errors = {("!pad", "vdd"): 0.1, ("pad", "vdd"): 0.1}
    pairs, _, possible, (fails, lines, summary) = judged(described, errors, {key: 0.0 for key in errors})
    print("\n".join(lines))
    assert (pairs, possible, fails) == ([], 0, [])
    assert summary["status"] == "not compared" and summary["median"] is None
    assert lines[-1] == f"iokit {CELL}/{CORNER}: not compared, 0 pair(s) of 0 possible, 2 finding(s)"

    # report a pad whose shipped whens hold on no state as not compared
    print("no pair: every shipped when holds on no state")
    pad, flat = described[BIDI]
    kit = {("c2p_en&c2p&pad&!p2c", "vdd"): 100e-12, ("c2p_en&!c2p&!pad&p2c", "iovdd"): 100e-12}
    pairs, findings, possible = pair_pad(pad, flat, CORNER, kit, every_state(BIDI))
    fails, lines, summary = judge_pad(BIDI, CORNER, pairs, findings, possible)
    print("\n".join(lines))
    assert (pairs, possible, fails, summary["status"]) == ([], 2, [], "not compared")


def test_median_just_past_the_limit_fails(described):
    print("\nmedian just inside and just past the limit")
    keys = [("!pad", "vdd"), ("pad", "vdd"), ("!pad", "iovdd"), ("pad", "iovdd")]
    inside = dict(zip(keys, [MEDIAN_LIMIT - 1e-4, -(MEDIAN_LIMIT - 1e-4), 0.9, 0.1]))
    past = dict(zip(keys, [MEDIAN_LIMIT + 1e-4, -(MEDIAN_LIMIT + 1e-4), 0.9, 0.1]))
    *_, (fails, lines, summary) = judged(described, inside)
    print("\n".join(lines))
    assert fails == [] and summary["pairs"] == summary["possible"] == 4 and summary["status"] == "passed"
    *_, (fails, lines, summary) = judged(described, past)
    print("\n".join(lines))
    (fail,) = fails
    assert "median |error| 50.01 %" in fail and "limit 50 %" in fail and summary["status"] == "failed"


def test_iovdd_shipped_zero_passes_on_two_pairs(described):
    print("\nshipped 0 on iovdd: two pairs of two possible")
    errors = {("!pad", "vdd"): 0.2, ("pad", "vdd"): -0.1, ("!pad", "iovdd"): 0.0, ("pad", "iovdd"): 0.0}
    kit = {("!pad", "vdd"): 100e-12, ("pad", "vdd"): 100e-12, ("!pad", "iovdd"): 0.0, ("pad", "iovdd"): 0.0}
    pairs, findings, possible, (fails, lines, summary) = judged(described, errors, kit)
    print("\n".join(lines))
    assert (len(pairs), possible, fails) == (2, 2, [])
    assert [(f.when, f.text) for f in findings] == [("!pad&!p2c", "shipped 0 on iovdd, not paired"),
                                                    ("pad&p2c", "shipped 0 on iovdd, not paired")]
    assert summary["median"] == pytest.approx(0.15)

    # fail one pair short of the two possible
    (fail,) = judge_pad(CELL, CORNER, pairs[:1], findings, possible)[0]
    print(f"FAIL {fail}")
    assert "1 pair(s) of 2 possible, at least 2 needed" in fail


def test_shipped_zero_is_a_finding(described):
    print("\nshipped 0 on vdd of one state")
    errors = {("!pad", "vdd"): 0.1, ("pad", "vdd"): 0.1, ("pad", "iovdd"): 0.1}
    kit = {("!pad", "vdd"): 100e-12, ("pad", "vdd"): 0.0, ("pad", "iovdd"): 100e-12}
    pairs, findings, possible, (fails, lines, summary) = judged(described, errors, kit)
    print("\n".join(lines))
    assert [(f.when, f.text) for f in findings] == [("pad&p2c", "shipped 0 on vdd, not paired")]
    assert (len(pairs), possible, fails) == (2, 2, [])
    assert summary["findings"] == [{"when": "pad&p2c", "text": "shipped 0 on vdd, not paired"}]


def test_worst_pair_in_both_orders(described):
    pad, flat = described[TRI]
    small = (("c2p_en&!c2p&!pad", "iovdd"), ("c2p_en & !c2p", 0.05))
    large = (("c2p_en&c2p&pad", "vdd"), ("c2p_en & c2p", -0.25))
    values = every_state(TRI)
    for (_, rail), (state, error) in (small, large):
        values[(state, rail)] = 100e-12 * (1 + error)
    print(f"\n{TRI}: worst of +5 % and -25 % in both orders")
    for order in ([small, large], [large, small]):
        kit = {key: 100e-12 for key, _ in order}
        pairs, findings, possible = pair_pad(pad, flat, CORNER, kit, values)
        _, lines, summary = judge_pad(TRI, CORNER, pairs, findings, possible)
        print(lines[-1])
        assert summary["worst"]["when"] == "c2p_en&c2p&pad" and summary["worst"]["rail"] == "vdd"
        assert summary["worst"]["rel"] == pytest.approx(-0.25)


def test_written_states_must_be_the_pads(described):
    print(f"\n{TRI}: a written library of the input pad's states")
    pad, flat = described[TRI]
    with pytest.raises(QAError, match="are not the pad's states"):
        pair_pad(pad, flat, CORNER, {("c2p_en&c2p&pad", "vdd"): 100e-12}, written({("pad", "vdd"): 0.0}))


def pad_cell(values: dict) -> PadLeakage:
    pins = (PadPin("pad", "input", None, True, "pad", "iovdd", "iovss", capacitance_pf=0.2),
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
    assert fails == [] and s["pairs"] == s["possible"] == nonzero and s["status"] == "passed"
    assert s["median"] == pytest.approx(0.30, abs=1e-3)
    assert len(s["findings"]) == sum(1 for (w, _), v in kit.items() if w is not None and v == 0)


def test_three_state_pad_against_the_kit(root):
    # compare the hand-written library, whose enabled states are off the kit by +20, +10, -30 and +5 %
    path = CASES / "io_triout4ma_typ.lib"
    fails, lines, summary = compare_io_kit([CORNER], [TRI], {(TRI, CORNER): path}, root)
    print("\n" + "\n".join(lines))
    s = summary[CORNER][TRI]
    assert fails == [] and s["status"] == "passed"
    assert (s["pairs"], s["possible"]) == (4, 8)
    assert s["median"] == pytest.approx(0.15, abs=1e-4)
    assert (s["worst"]["when"], s["worst"]["rail"]) == ("c2p_en&!c2p&!pad", "iovdd")
    assert s["worst"]["rel"] == pytest.approx(-0.30, abs=1e-4)

    # report the disabled whens, each holding on the pad low and high
    assert sorted((f["when"], "holds on 2 states" in f["text"]) for f in s["findings"]) == [
        ("!c2p_en&!c2p", True), ("!c2p_en&!c2p", True), ("!c2p_en&c2p", True), ("!c2p_en&c2p", True)]


def test_missing_shipped_file_fails(tmp_path):
    print("\nno shipped IO Liberty file")
    with pytest.raises(HeaderError, match="shipped IO Liberty file absent"):
        compare_io_kit([CORNER], [CELL], {(CELL, CORNER): tmp_path / "io.lib"}, tmp_path / "nokit")


def test_garbled_shipped_file_fails(root, tmp_path):
    # cut the shipped file in half, as an interrupted copy leaves it
    text = shipped_io_liberty(CORNER, root).read_text()
    folder = tmp_path / "kit" / IO_LIB_DIR
    folder.mkdir(parents=True)
    (folder / f"sg13g2_io_{CORNER}.lib").write_text(text[:len(text) // 2])
    print(f"\nshipped IO Liberty file cut to {len(text) // 2} of {len(text)} characters")
    with pytest.raises(LibertyError, match="cannot parse") as caught:
        compare_io_kit([CORNER], [CELL], {(CELL, CORNER): tmp_path / "io.lib"}, tmp_path / "kit")
    print(str(caught.value)[:200])


def test_missing_kit_netlist_fails(root, tmp_path):
    # keep the shipped file and leave out the IO netlist
    folder = tmp_path / "kit" / IO_LIB_DIR
    folder.mkdir(parents=True)
    shutil.copy(shipped_io_liberty(CORNER, root), folder)
    print("\nshipped IO Liberty file without the kit's IO netlist")
    with pytest.raises(KitError, match="kit file missing: .*sg13g2_io.spi"):
        compare_io_kit([CORNER], [CELL], {(CELL, CORNER): tmp_path / "io.lib"}, tmp_path / "kit")


def test_skew_corner_and_nothing_to_compare_fail(tmp_path):
    print("\na skew corner, and no corner")
    with pytest.raises(QAError, match="ships no IO library"):
        compare_io_kit(["sf_1p2V_3p3V_25C"], [CELL], {}, tmp_path / "nokit")
    with pytest.raises(QAError, match="no kit corner or no cell"):
        compare_io_kit([], [CELL], {}, tmp_path / "nokit")
