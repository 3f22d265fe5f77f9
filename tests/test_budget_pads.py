"""Pad leakage budget over core supply, IO supply and temperature."""
import csv
import dataclasses

import numpy as np
import pytest

from culm.budget import BudgetError, PadBudget, check_pad_served, pad_served, run_pad_budget, write_pad_csv
from culm.cli import main
from culm.pads import run as pad_run
from culm.pads.model import evaluate_pad, pad_model
from culm.pads.netlist import load_pad, pad_netlist
from culm.pads.tables import IO_RANGE, PadTables, characterise_pads

PAD = "sg13g2_IOPadIn"


@pytest.fixture(scope="module")
def model(root):
    return pad_model(PAD, root)


@pytest.fixture(scope="module")
def tables(root, tmp_path_factory):
    """Pad device tables of sg13g2_IOPadIn at mos_tt, swept once and saved."""
    folder = tmp_path_factory.mktemp("pad-devices")
    print(f"\nngspice: pad device sweeps of {PAD} at mos_tt in {folder}")
    made = characterise_pads("tt", list(pad_netlist(load_pad(PAD), root).devices), folder / "run", root=root)
    made.save(folder / "tt.npz")
    return PadTables.load(folder / "tt.npz")


@pytest.fixture
def tables_at(monkeypatch, tables, tmp_path):
    """Point the command at the swept tables."""
    path = tmp_path / "tt.npz"
    tables.save(path)
    monkeypatch.setattr(pad_run, "tables_path", lambda build, process: path)
    return path


# ---------------------------------------------------------------------------------------------
# Served range

def test_served_range_comes_from_the_tables(model, tables):
    served = pad_served(model, tables)
    print(f"\n{served.where} serves {served.core} V core, {served.io} V IO, {served.temps} degC")
    assert served.io == IO_RANGE
    assert served.temps == (float(min(tables.runs[0]["temps"])), float(max(tables.runs[0]["temps"])))


@pytest.mark.parametrize("axis, end, step, refused", [
    ("io", 0, -0.001, True), ("io", 0, 0.0, False), ("io", 1, 0.0, False), ("io", 1, 0.001, True),
    ("core", 0, -0.001, True), ("core", 1, 0.001, True), ("temp", 0, -0.1, True), ("temp", 1, 0.1, True)])
def test_point_just_outside_refused_and_just_inside_served(monkeypatch, model, tables, axis, end, step, refused):
    served = pad_served(model, tables)
    span = {"io": served.io, "core": served.core, "temp": served.temps}[axis]
    value = round(span[end] + step, 6)
    point = {"core": 1.2, "io": 3.3, "temp": 25.0, axis: value}
    grid = (np.array([point["core"]]), np.array([point["io"]]), np.array([point["temp"]]))
    print(f"\n{axis} at {value:g}: {'refused' if refused else 'served'}")
    if not refused:
        (b,) = run_pad_budget([model], {"tt": tables}, *grid)
        assert np.all(np.isfinite(b.power["total"])) and np.all(b.power["total"] > 0)
        return

    # refuse before any solve, naming the axis, the value and the served range
    name, unit = {"io": ("IO supply", "V"), "core": ("core supply", "V"), "temp": ("temperature", "degC")}[axis]
    monkeypatch.setattr("culm.pads.model.evaluate_pad", lambda *a, **k: pytest.fail("solved before refusing"))
    with pytest.raises(BudgetError, match=f"{name} {value:g} {unit} is not served; the pad tables serve "
                                          f"{span[0]:g} to {span[1]:g} {unit}"):
        run_pad_budget([model], {"tt": tables}, *grid)


def test_io_supply_apart_from_core_supply_refused(model, tables):
    print("\nan element across IO and core supply served 1.5 to 2.5 V apart: 3.6 V over 0.9 V refused")
    served = dataclasses.replace(pad_served(model, tables), apart=(1.5, 2.5))
    with pytest.raises(BudgetError, match="IO supply 3.6 V over core supply 0.9 V is not served; "
                                          "the pad tables serve 1.5 to 2.5 V between them"):
        check_pad_served(served, np.array([1.2, 0.9]), np.array([3.3, 3.6]), np.array([25.0]))
    check_pad_served(served, np.array([1.2]), np.array([3.3, 3.6]), np.array([25.0]))


# ---------------------------------------------------------------------------------------------
# Worst state

def made_up(vdd, iovdd):
    """Two states at one point, the total their sum."""
    vdd, iovdd = (np.asarray(x, dtype=float).reshape(2, 1, 1, 1) for x in (vdd, iovdd))
    one = np.ones(1)
    return PadBudget(PAD, "tt", ["!pad", "pad"], ("vdd", "iovdd"), ("vdd", "iovdd", "pad"), one, one, one,
                     {"vdd": vdd, "iovdd": iovdd, "pad": np.zeros((2, 1, 1, 1)), "total": vdd + iovdd})


@pytest.mark.parametrize("rail", ["vdd", "iovdd", "total"])
def test_worst_state_in_both_orders_per_rail(rail):
    print(f"\nworst state on {rail}: state A worse, then state B worse")
    low, high = 1e-12, 5e-12
    for values, want in (((high, low), 0), ((low, high), 1)):
        other = (0.1e-12, 0.1e-12)
        b = made_up(values, other) if rail != "iovdd" else made_up(other, values)
        index, worst = b.worst(rail)
        assert int(index[0, 0, 0]) == want
        assert worst[0, 0, 0] == pytest.approx(high + (0.1e-12 if rail == "total" else 0.0))


# ---------------------------------------------------------------------------------------------
# CSV

def read_rows(path):
    with path.open() as f:
        return list(csv.DictReader(f))


def test_csv_row_against_its_solve(model, tables, tmp_path):
    supplies, io_supplies, temps = np.array([1.1, 1.37]), np.array([3.0, 3.45]), np.array([-17.0, 88.0])
    budgets = run_pad_budget([model], {"tt": tables}, supplies, io_supplies, temps)
    path = tmp_path / "pads.csv"
    assert write_pad_csv(budgets, path, "pW", 1e-12) == 8 * len(model.networks)
    row = next(r for r in read_rows(path) if r["when"] == "pad" and r["vdd_V"] == "1.37"
               and r["iovdd_V"] == "3.45" and r["temperature_degC"] == "88")
    index = next(i for i, net in model.networks.items() if net.state.levels == {"pad": 1})
    sol = evaluate_pad(model, tables, [1.37], [3.45], [88.0])[index]
    print(f"\nCSV row {row}\nsolve {sol.sources}")
    for source in ("vdd", "iovdd", "pad"):
        want = float(sol.sources.get(source, np.zeros(1))[0]) / 1e-12
        assert float(row[f"{source}_pW"]) == pytest.approx(want, rel=1e-5, abs=1e-9)
    assert float(row["total_pW"]) == pytest.approx(float(sol.total[0]) / 1e-12, rel=1e-5)


def test_csv_leaves_a_source_not_driven_empty(tmp_path):
    print("\nCSV: a pin the state does not drive is an empty cell, a driven pin at 0 V reads 0")
    b = made_up((2e-12, 3e-12), (1e-12, 1e-12))
    b.power["pad"][1] = np.nan
    path = tmp_path / "pads.csv"
    write_pad_csv([b], path, "pW", 1e-12)
    rows = read_rows(path)
    print(rows)
    assert [r["pad_pW"] for r in rows] == ["0", ""]
    assert [(r["vdd_pW"], r["iovdd_pW"], r["total_pW"]) for r in rows] == [("2", "1", "3"), ("3", "1", "4")]


def test_power_from_a_pin_not_driven_refused(model, tables):
    # take pad out of the driven pins of the state pad, keeping its network as it is
    index = next(i for i, net in model.networks.items() if net.state.levels == {"pad": 1})
    net = model.networks[index]
    loose = dataclasses.replace(model, networks={**model.networks, index: dataclasses.replace(
        net, state=dataclasses.replace(net.state, inputs=()))})
    print("\na state whose solve charges power to a pin it does not drive is refused")
    with pytest.raises(BudgetError, match="pad delivers power in a state that does not drive it"):
        run_pad_budget([loose], {"tt": tables}, np.array([1.2]), np.array([3.3]), np.array([25.0]))


# ---------------------------------------------------------------------------------------------
# The command

def test_command_writes_table_csv_and_plot(capsys, tables_at, tmp_path):
    print("\nculm budget --pads at three IO supplies: table per rail, CSV and plot")
    args = ["budget", "--pads", PAD, "--process", "tt", "--vdd", "1.2:1.3:0.1", "--iovdd", "3.0:3.6:0.3",
            "--temp", "-40:125:165", "--csv", str(tmp_path / "b.csv"), "--plot", str(tmp_path / "b.png")]
    assert main(args) == 0
    out = capsys.readouterr().out
    assert "\n  vdd\n" in out and "\n  iovdd\n" in out and "\n  total\n" in out
    assert "greatest iovdd:" in out and f"wrote {tmp_path / 'b.csv'}: 24 rows" in out
    assert (tmp_path / "b.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("args, text", [
    (["--iovdd", "3.0:x:0.05"], "IO supply range '3.0:x:0.05'"),
    (["--iovdd", "3.75"], "IO supply 3.75 V is not served; the pad tables serve 2.9 to 3.7 V"),
    (["--pads", "sg13g2_IOPadNone"], "sg13g2_IOPadNone")])
def test_command_fails_on_garbled_arguments(capsys, tables_at, args, text):
    print(f"\nculm budget --pads {PAD} {' '.join(args)} must fail")
    assert main(["budget", "--pads", PAD, "--process", "tt", "--vdd", "1.2", "--temp", "25", *args]) == 2
    assert text in capsys.readouterr().err


def test_command_fails_without_tables_or_on_garbled_ones(capsys, monkeypatch, tmp_path):
    path = tmp_path / "tt.npz"
    monkeypatch.setattr(pad_run, "tables_path", lambda build, process: path)
    print(f"\nculm budget --pads with no {path}, then with a garbled one")
    assert main(["budget", "--pads", PAD, "--process", "tt"]) == 2
    assert f"no pad device tables {path}" in capsys.readouterr().err
    path.write_bytes(b"not a zip")
    assert main(["budget", "--pads", PAD, "--process", "tt"]) == 2
    assert "garbled pad device tables" in capsys.readouterr().err


def test_command_refuses_io_supplies_without_pads(capsys):
    print("\nculm budget --iovdd without --pads must fail")
    assert main(["budget", "sg13g2_dfrbp_1", "--process", "tt", "--iovdd", "3.3"]) == 2
    assert "no pad is given" in capsys.readouterr().err
