"""Pad device sweep, fit and table tests."""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from culm import kit
from culm.devices import FIT_RANGE
from culm.ngspice import run_deck
from culm.pads.model import evaluate_network
from culm.pads.netlist import FlatDevice, PadNetwork, build_pad_network, load_pad, pad_netlist, pad_states
from culm.pads.run import ALLOTMENT
from culm.pads.tables import (ABSTOL, GMIN, IO_RANGE, VSTEP, PadFit, PadTableError, PadTables, fit_over,
                              fit_pad_tables, fit_span, forward, run_pad_sweeps)
from culm.table import ParameterTable

PAD = "sg13g2_IOPadIn"
SWEEP_TEMPS = [12.5, 25.0, 37.5, 50.0]   # degC, a few of the fit grid's temperatures
CHECK_VOLTS = 3.33                     # V, off the 50 mV grid
CHECK_TEMP = 31.0                      # degC, between fit temperatures


@pytest.fixture(scope="module")
def root():
    return kit.kit_root()


@pytest.fixture(scope="module")
def flat(root):
    return pad_netlist(load_pad(PAD), root)


def esd_diode(flat, model: str) -> FlatDevice:
    """The first ESD diode of a model, on the pad pin itself."""
    return next(device for device in flat.devices if device.model == model and "pad" in device.nodes)


def test_fit_span_recovers_known_parameters():
    known = np.array([-30.5, 4.75, 8.25])   # ln A, B, C
    print(f"\nfit_span: I = A V^B exp(-C/V) over {IO_RANGE} V from ln A {known[0]}, B {known[1]}, C {known[2]}")

    # make currents from known parameters
    volts = np.arange(IO_RANGE[0] - 0.2, IO_RANGE[1] + 0.2 + 1e-9, VSTEP)
    current = np.exp(known[0] + known[1] * np.log(volts) - known[2] / volts)

    # fit them back
    found, residual = fit_span(volts, current, IO_RANGE, "synthetic")
    print(f"  recovered {found}, worst residual {np.abs(residual).max():.2e}")
    assert found == pytest.approx(known, rel=1e-7)
    assert np.abs(residual).max() < 1e-9


def test_fit_over_recovers_known_parameters():
    known = np.array([-27.5, 3.25, 6.5, 0.75, 1.5])   # ln A, B, C, D, E
    print(f"\nfit_over: gate and source voltages from ln A, B, C, D, E {known}")

    # make currents from known parameters
    gate, source = np.meshgrid(np.arange(2.5, 4.0 + 1e-9, VSTEP), np.arange(0.8, 1.8 + 1e-9, VSTEP))
    gate, source = gate.ravel(), source.ravel()
    current = np.exp(known[0] + known[1] * np.log(gate) - (known[2] - known[4] * source) / gate
                     + known[3] * np.log(source))

    # fit them back
    found, residual = fit_over(gate, source, current, "synthetic")
    print(f"  recovered {found}, worst residual {np.abs(residual).max():.2e}")
    assert found == pytest.approx(known, rel=1e-7)
    assert np.abs(residual).max() < 1e-9


def test_zero_inside_the_fit_range_is_refused():
    volts = np.arange(0.0, 4.0 + 1e-9, VSTEP)
    current = 1e-15 * volts
    print("\nfit_span and fit_over: a zero inside the fit range")

    # zero one point inside the span
    inside = current.copy()
    inside[np.argmin(np.abs(volts - 3.3))] = 0.0
    with pytest.raises(PadTableError, match="zero inside the fit range"):
        fit_span(volts, inside, IO_RANGE, "synthetic")

    # zero one point outside it
    outside = current.copy()
    outside[np.argmin(np.abs(volts - 1.0))] = 0.0
    fit_span(volts, outside, IO_RANGE, "synthetic")

    # zero one point of a two-voltage sweep
    gate, source = np.full(4, 3.3), np.array([0.9, 1.0, 1.1, 1.2])
    with pytest.raises(PadTableError, match="zero inside the fit range"):
        fit_over(gate, source, np.array([1e-15, 0.0, 1e-15, 1e-15]), "synthetic")


SWEEP_VOLTS = np.arange(0.0, 4.0 + 1e-9, VSTEP)
DIODE = FlatDevice("d", "diode", "dantenna", ("a", "c"), 10e-6, 1e-6)


def diode_sweep(raw: np.ndarray) -> dict:
    """A sweep run of one diode family at two temperatures, each holding the same currents."""
    return {"temps": [0.0, 50.0], "sweeps": [{"diode": {"vsweep": SWEEP_VOLTS, "x0_reverse": raw}}] * 2}


def test_sign_change_is_refused():
    print("\nforward and fit_pad_tables: a swept current that changes sign")

    # read one sign as magnitudes
    assert forward(np.array([-1e-15, -2e-15, 0.0]), "synthetic") == pytest.approx([1e-15, 2e-15, 0.0])
    with pytest.raises(PadTableError, match="changes sign"):
        forward(np.array([-1e-15, 2e-15]), "synthetic")

    # turn one point round inside the fit range
    raw = -1e-15 * SWEEP_VOLTS
    raw[np.argmin(np.abs(SWEEP_VOLTS - 3.3))] *= -1
    with pytest.raises(PadTableError, match="changes sign"):
        fit_pad_tables("tt", [DIODE], diode_sweep(raw))


def test_zeros_in_a_sweep():
    print("\nfit_pad_tables: exact zeros in a diode sweep")

    # refuse zeros beside currents above the floor
    raw = -1e-15 * SWEEP_VOLTS
    raw[np.argmin(np.abs(SWEEP_VOLTS - 3.3))] = 0.0
    with pytest.raises(PadTableError, match="zeros beside currents"):
        fit_pad_tables("tt", [DIODE], diode_sweep(raw))

    # keep zeros beside currents below the floor as a zero entry
    raw = np.where(SWEEP_VOLTS > 3.0, 0.0, -1e-18)
    (entry,) = fit_pad_tables("tt", [DIODE], diode_sweep(raw)).values()
    assert entry.table is None and entry.span == IO_RANGE


def made_tables() -> PadTables:
    """A table entry, a two-voltage table entry and a zero entry."""
    temps = np.array([0.0, 25.0, 50.0])
    return PadTables("ss", {
        "a|reverse|io": PadFit(ParameterTable(temps, np.zeros(1), np.arange(9.0).reshape(3, 1, 3) - 30),
                               np.array([1e-4, 2e-4, 3e-4]), IO_RANGE),
        "b|sub_over|io": PadFit(ParameterTable(temps, np.zeros(1), np.arange(15.0).reshape(3, 1, 5) / 7),
                                np.array([4e-4, 5e-4, 6e-4]), IO_RANGE, FIT_RANGE),
        "c|gate|io": PadFit(None, np.zeros(3), IO_RANGE),
    }, [{"run": "made-up", "session_s": 1.5}])


def test_tables_round_trip(tmp_path):
    tables = made_tables()
    path = tmp_path / "ss.npz"
    print(f"\nPadTables: save and load {path}")
    tables.save(path)
    again = PadTables.load(path)

    # compare every entry
    assert (again.process, again.runs, set(again.entries)) == (tables.process, tables.runs, set(tables.entries))
    for key, fit in tables.entries.items():
        back = again.get(key)
        print(f"  {key}: span {back.span}, second {back.second}, {'zero' if back.table is None else 'table'}")
        assert (back.span, back.second) == (fit.span, fit.second)
        assert np.array_equal(back.residual, fit.residual)
        if fit.table is None:
            assert back.table is None
            continue
        assert np.array_equal(back.table.temps, fit.table.temps)
        assert np.array_equal(back.table.values, fit.table.values)


@pytest.mark.parametrize("garble", ["text", "truncated", "empty", "no_meta"])
def test_garbled_tables_are_refused(tmp_path, garble):
    path = tmp_path / "tt.npz"
    made_tables().save(path)
    print(f"\nPadTables.load: a garbled file ({garble.replace('_', ' ')})")

    # garble the saved file
    if garble == "text":
        path.write_text("not a table\n")
    elif garble == "truncated":
        path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    elif garble == "empty":
        path.write_bytes(b"")
    else:
        np.savez(path, r0=np.zeros(3))
    with pytest.raises(PadTableError, match="garbled pad device tables"):
        PadTables.load(path)


def diode_deck(diode: FlatDevice, volts: float, temp: float, gmin: float) -> str:
    """One diode reverse biased by a source at its cathode, anode on ground."""
    return "\n".join([
        f"Culm test: {diode.model} reverse biased",
        ".include diodes.lib",
        f"Vr c 0 {volts!r}",
        f"XD 0 c {diode.model} w={diode.w!r} l={diode.l!r}",
        f".option gmin={gmin!r} abstol={ABSTOL!r}",
        f".temp {temp!r}",
        ".control",
        "set noaskquit",
        "set num_threads=1",
        "set numdgt=10",
        "op",
        "let diode_current = -i(vr)",
        "print diode_current",
        "quit",
        ".endc",
        ".end",
    ])


def direct_current(diode: FlatDevice, volts: float, temp: float, gmin: float, run_dir: Path, root: Path) -> float:
    """The diode's reverse current in A, from its own run, which must report the temperature asked."""
    values = run_deck(diode_deck(diode, volts, temp, gmin), run_dir, ("diode_",), {"diode_current"}, root)
    assert re.findall(r"Doing analysis at TEMP = (\S+)", (run_dir / "ngspice.log").read_text()) \
        == [f"{temp:.6f}"]
    return values["diode_current"]


def test_diode_table_against_direct_run(tmp_path, flat, root):
    diode = esd_diode(flat, "dantenna")
    print(f"\n{diode.model} W {diode.w * 1e6:.4g} um L {diode.l * 1e6:.4g} um: fit at {SWEEP_TEMPS} degC")

    # fit the diode's tables
    data = run_pad_sweeps("tt", [diode], SWEEP_TEMPS, tmp_path / "sweeps", root)
    tables = PadTables("tt", fit_pad_tables("tt", [diode], data), [])

    # evaluate its element with the pad high
    high = pad_states(load_pad(PAD))[1]
    network = build_pad_network(load_pad(PAD), flat, high)
    element = next(e for e in network.elements if e.device == diode.name)
    alone = PadNetwork(network.pad, high, (element,), network.nodes)
    solved = evaluate_network(alone, tables, [1.2], [CHECK_VOLTS], [CHECK_TEMP])
    model = float(solved.sources["pad"][0]) / CHECK_VOLTS

    # compare with the diode simulated alone
    direct = direct_current(diode, CHECK_VOLTS, CHECK_TEMP, GMIN, tmp_path / "direct", root)
    error = model / direct - 1
    print(f"  at {CHECK_VOLTS} V, {CHECK_TEMP} degC: table {model:.6g} A, direct {direct:.6g} A, "
          f"error {error * 100:+.4f} % (allotment {ALLOTMENT * 100:g} %)")
    assert direct > 0 and math.isfinite(model)
    assert abs(error) <= ALLOTMENT

    # catch a table off by a factor of 2
    assert abs(2 * model / direct - 1) > ALLOTMENT


def test_gmin_is_far_below_the_diode(tmp_path, flat, root):
    diode = esd_diode(flat, "dpantenna")
    print(f"\n{diode.model} at 3.3 V, 25 degC: gmin {GMIN:g} S against {GMIN / 10:g} S")

    # run the diode at both gmin values
    at_gmin = direct_current(diode, 3.3, 25.0, GMIN, tmp_path / "gmin", root)
    at_tenth = direct_current(diode, 3.3, 25.0, GMIN / 10, tmp_path / "tenth", root)
    change = at_gmin / at_tenth - 1
    print(f"  {at_gmin:.6g} A against {at_tenth:.6g} A, change {change * 100:+.4f} %")
    assert at_tenth > 0
    assert abs(change) < 1e-3
