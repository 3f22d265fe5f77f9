"""Pad reference run tests."""
import math

import pytest

from culm import kit
from culm.ngspice import run_deck
from culm.pads.netlist import load_pad, pad_netlist, pad_states, pad_when
from culm.pads.reference import (PadPoint, PadReferenceError, held, hold_agrees, netlist_lines, output_problems,
                                 run_pad_reference, short_problems, sources)
from culm.pads.tables import GMIN
from culm.reference import SETTLE_ABS, SETTLE_REL

PAD = "sg13g2_IOPadIn"
POINT = (1.2, 3.3, 25.0)   # V core, V IO, degC


@pytest.fixture(scope="module")
def root():
    return kit.kit_root()


@pytest.fixture(scope="module")
def pad():
    return load_pad(PAD)


@pytest.fixture(scope="module")
def reference(tmp_path_factory, root):
    run_dir = tmp_path_factory.mktemp("pad_reference")
    print(f"\nngspice: {PAD} at mos_tt, {POINT[0]} V, {POINT[1]} V, {POINT[2]} degC in {run_dir}")
    return run_pad_reference(PAD, "tt", [POINT], run_dir, root=root)


def operating_point_deck(pad, flat, levels: dict) -> str:
    """The pad's flat netlist with every rail and input at its level, and one op printing each
    source's voltage and current."""
    rails = {"core": POINT[0], "io": POINT[1], "ground": 0.0}
    lines, _ = netlist_lines(flat)
    names = sources(pad)
    return "\n".join([
        f"Culm test: {PAD} operating point by hand",
        ".lib cornerMOSlv.lib mos_tt",
        ".lib cornerMOShv.lib mos_tt",
        ".lib cornerRES.lib res_typ",
        ".include diodes.lib",
        *[f"V{r} {r} 0 dc {rails[role]!r}" for r, role in pad.rails.items()],
        *[f"V{pin} {pin} 0 dc {levels[pin]!r}" for pin in pad.inputs],
        *lines,
        f".option method=gear noinit gmin={GMIN!r} abstol={pad.abstol!r}",
        f".temp {POINT[2]!r}",
        ".control",
        "set noaskquit",
        "set num_threads=1",
        "set numdgt=10",
        "op",
        *[f"let hand_v_{source} = v({source})" for source in names],
        *[f"let hand_i_{source} = i(V{source})" for source in names],
        "print " + " ".join(f"hand_v_{source} hand_i_{source}" for source in names),
        "quit",
        ".endc",
        ".end",
    ])


def test_source_split_against_hand_sum(reference, pad, root, tmp_path):
    flat = pad_netlist(pad, root)
    by_state = {entry["state"]: entry for entry in reference["points"]}
    assert reference["misses"] == [] and len(by_state) == 2

    for state in pad_states(pad):
        print(f"\n{PAD} {pad_when(pad, state)}: one op of the flat netlist")

        # run the operating point alone
        levels = {pin: POINT[1] * level for pin, level in state.levels.items()}
        expected = {f"hand_{quantity}_{source}" for source in sources(pad) for quantity in ("v", "i")}
        values = run_deck(operating_point_deck(pad, flat, levels), tmp_path / f"s{state.index}", ("hand_",),
                          expected, root)

        # compare each source's power with V*I
        direct = by_state[state.index]
        for source in sources(pad):
            volts, amps = values[f"hand_v_{source}"], values[f"hand_i_{source}"]
            hand = -volts * amps
            print(f"  {source}: {volts:.6g} V, {amps:.6g} A, hand {hand:.6g} W, "
                  f"reference {direct['sources'][source]:.6g} W")
            assert abs(direct["sources"][source] - hand) <= max(1e-6 * abs(hand), 1e-21)
        assert direct["p_op"] == pytest.approx(sum(direct["sources"].values()), rel=1e-12)


def point(p_op=1e-9, p=1e-9, p_half=1e-9, shorts=None, outputs=None, t_end=1e-2) -> PadPoint:
    return PadPoint(state=0, vdd=1.2, iovdd=3.3, temp=25.0, sources={}, p_op=p_op, p=p, p_half=p_half,
                    tstop=1e-2, outputs=outputs or {}, shorts=shorts or {}, t_end=t_end)


def test_hold_stopped_at_its_bound_is_no_agreement():
    print("\nhold_agrees: a hold that ends short of its stop by one part in 1e8, at its end, and none")
    assert hold_agrees(point(t_end=1e-2))
    assert not hold_agrees(point(t_end=1e-2 * (1 - 1e-8)))
    assert not hold_agrees(point(t_end=4.6e-3))
    assert not hold_agrees(point(t_end=math.nan))
    assert not held(point(t_end=-1)) and held(point(t_end=1e-2))


def hold(total: float, field: str, value: float) -> PadPoint:
    """A point at one total, one of its three values moved."""
    values = {"p": total, "p_half": total, "p_op": total}
    values[field] = value
    return point(**values)


@pytest.mark.parametrize("total", [1e-9, 1e-12])
def test_hold_agrees_at_the_settle_limit(total):
    allowed = max(SETTLE_REL * total, SETTLE_ABS)
    print(f"\nhold_agrees: {total:g} W, allowed {allowed:g} W at half time and at the operating point")

    # move the half-time value, then the operating point
    for field in ("p_half", "p_op"):
        for sign in (1, -1):
            assert hold_agrees(hold(total, field, total + sign * 0.99 * allowed))
            assert not hold_agrees(hold(total, field, total + sign * 1.01 * allowed))

    # refuse a value that is no number
    for field in ("p", "p_half", "p_op"):
        assert not hold_agrees(hold(total, field, math.nan))


@pytest.mark.parametrize("total", [1e-9, 1e-12])
def test_short_problems_at_the_settle_limit(total):
    allowed = max(SETTLE_REL * total, SETTLE_ABS)
    print(f"\nshort_problems: a resistor losing about {allowed:g} W of {total:g} W")

    # take a drop just inside and just past the limit
    volts = 1e-3
    assert short_problems(point(p_op=total, shorts={"r": (volts, 0.99 * allowed / volts)})) == []
    assert short_problems(point(p_op=total, shorts={"r": (-volts, -0.99 * allowed / volts)})) == []
    (text,) = short_problems(point(p_op=total, shorts={"r": (volts, 1.01 * allowed / volts)}))
    assert text.startswith("r drops")

    # refuse a drop that is no number
    assert short_problems(point(p_op=total, shorts={"r": (math.nan, 1e-12)}))
    assert short_problems(point(p_op=math.nan, shorts={"r": (0.0, 0.0)}))


def test_output_problems_at_ten_percent(pad):
    low, high = pad_states(pad)
    swing = point().vdd
    print(f"\noutput_problems: p2c 9 % and 11 % of {swing} V off its level, both ways")

    # move the output either way from each level
    for state, level in ((low, 0.0), (high, swing)):
        for sign in (1, -1):
            assert output_problems(pad, state, point(outputs={"p2c": level + sign * 0.09 * swing})) == []
            (text,) = output_problems(pad, state, point(outputs={"p2c": level + sign * 0.11 * swing}))
            assert text.startswith("p2c = ")

        # refuse a value that is no number
        assert output_problems(pad, state, point(outputs={"p2c": math.nan}))


def test_point_given_twice_is_refused(tmp_path, root):
    print(f"\nrun_pad_reference: {POINT} given twice")
    with pytest.raises(PadReferenceError, match="a point is given twice"):
        run_pad_reference(PAD, "tt", [POINT, (1.2, 3.3, 25)], tmp_path, root=root)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("process", ["typ", "mos_tt", "TT", ""])
def test_unknown_process_is_refused(tmp_path, root, process):
    print(f"\nrun_pad_reference: process corner {process!r}")
    with pytest.raises(PadReferenceError, match="is not one of tt, ss, ff, sf, fs"):
        run_pad_reference(PAD, process, [POINT], tmp_path, root=root)
    assert not any(tmp_path.iterdir())


def test_range_warning_rule():
    from culm.pads.reference import range_warnings
    print("\nrange_warnings: the rppd resistor's vmax warnings are counted, any other warning refused")
    log = "\n".join(["Doing analysis at TEMP = 25.000000",
                     "OSDI(debug) n.xxleveldown_xsecondprot_xr.nr1: WARNING: V(i1,c) voltage is greater than "
                     "specified by vmax",
                     "OSDI(debug) n.xxleveldown_xsecondprot_xr.nr1: WARNING: V(i2,c) voltage is greater than "
                     "specified by vmax",
                     "p_s0_k0 = 1e-9"])
    assert range_warnings(log, "case") == 2
    assert range_warnings("p_s0_k0 = 1e-9", "case") == 0
    for other in ("OSDI(debug) n.x1.nr1: WARNING: V(i1,c) voltage is less than specified by vmin",
                  "Warning: singular matrix", "warning: something else"):
        with pytest.raises(PadReferenceError, match="warning the reader does not accept"):
            range_warnings(log + "\n" + other, "case")
