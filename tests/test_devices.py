"""Device sweeps, fits and tables."""
import dataclasses
import math

import numpy as np
import pytest

from culm.devices import (FIT_RANGE, DeviceError, Geometry, Tables, chain_key, chain_label, characterise,
                          check_families, fit_power, fit_weak, physical, read_columns, render_sweeps,
                          run_sweeps, table_key)
from culm.table import NotCharacterised

N420 = Geometry("n", "sg13_lv_nmos", 420e-9, 130e-9, 1, 1.428e-13, 1.428e-13, 1.52e-6, 1.52e-6)
P420 = Geometry("p", "sg13_lv_pmos", 420e-9, 130e-9, 1, 1.428e-13, 1.428e-13, 1.52e-6, 1.52e-6)
P1120 = Geometry("p", "sg13_lv_pmos", 1.12e-6, 130e-9, 1, 3.808e-13, 3.808e-13, 2.92e-6, 2.92e-6)


@pytest.fixture(scope="module")
def swept(root, tmp_path_factory):
    """One session of an NMOS and a PMOS at 22.5 degC, a fit temperature."""
    print("\nngspice: sweeps of one NMOS and one PMOS at 22.5 degC")
    return run_sweeps("tt", [N420, P420], [], [22.5], tmp_path_factory.mktemp("swept"), root)


def test_hand_check_against_two_sweep_points(swept, tt_tables):
    # work I(1.2 V) out from the sweep points at 1.15 and 1.25 V:
    # B = ln(I(1.25) / I(1.15)) / ln(1.25 / 1.15), I(1.2) = I(1.15) * (1.2 / 1.15)^B
    off = swept["sweeps"][0]["off"]
    v = off["vsweep"]
    current = physical("sub", off["o0_sub"])
    i1, i2 = current[np.isclose(v, 1.15)][0], current[np.isclose(v, 1.25)][0]
    b = math.log(i2 / i1) / math.log(1.25 / 1.15)
    hand = i1 * (1.2 / 1.15) ** b
    params, _ = tt_tables.params(table_key(N420.family, "sub"), [22.5], N420.w)
    log_a, b_fit, c_fit = params[0]
    table = math.exp(log_a + b_fit * math.log(1.2) - c_fit / 1.2)
    print(f"\nNMOS sub at 1.2 V, 22.5 degC: two-point {hand:.5e} A, table {table:.5e} A, two-point B {b:.3f}")
    assert table == pytest.approx(hand, rel=0.005)
    assert table == pytest.approx(current[np.isclose(v, 1.2)][0], rel=0.005)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_every_component_leaks_forward(swept, kind):
    k = 0 if kind == "n" else 1
    sweep = swept["sweeps"][0]
    v = sweep["off"]["vsweep"]
    inside = (np.abs(v) >= FIT_RANGE[0]) & (np.abs(v) <= FIT_RANGE[1])
    for component in ("sub", "overlap", "gidl", "junction"):
        assert np.all(physical(component, sweep["off"][f"o{k}_{component}"])[inside] > 0), component
    assert np.all(physical("gate", sweep["gate"][f"g{k}_gate"])[inside] > 0)
    weak = sweep["weak"]
    mid = (weak["xsweep"] > 0.1) & (weak["xsweep"] < 0.3)
    assert np.all(physical("weak", weak[f"w{k}_weak"])[mid] > 0)


def test_fit_recovers_a_known_law():
    v = np.arange(0.0, 1.81, 0.05)
    current = 3e-12 * v ** 1.7 * np.exp(-0.4 / np.maximum(v, 1e-9))
    (log_a, b, c), residual = fit_power(v, current, "case")
    assert (math.exp(log_a), b, c) == pytest.approx((3e-12, 1.7, 0.4), rel=1e-6)
    assert np.abs(residual).max() < 1e-9


@pytest.mark.parametrize("bad", [0.0, -1e-13, float("nan")])
def test_fit_refuses_a_garbled_current(bad):
    v = np.arange(0.0, 1.81, 0.05)
    current = 1e-12 * v
    current[np.isclose(v, 1.2)] = bad
    with pytest.raises(DeviceError, match="case"):
        fit_power(v, current, "case")


def test_weak_fit_recovers_a_known_law():
    x, supply = np.meshgrid(np.arange(0.0, 0.61, 0.01), np.arange(1.0, 1.81, 0.05))
    x, supply = x.ravel(), supply.ravel()
    thermal = 8.617333262e-5 * (25.0 + 273.15)
    current = np.exp(-27.0 + 33.0 * x - 2.5 * supply) * -np.expm1(-np.maximum(x, 1e-9) / thermal)
    current[x == 0] = 1e-30
    (log_i0, slope, body), residual = fit_weak(x, supply, current, 25.0, "case")
    assert (log_i0, slope, body) == pytest.approx((-27.0, 33.0, -2.5), rel=1e-6)


def test_read_columns_refuses(tmp_path):
    path = tmp_path / "off_0.dat"
    good = " v-sweep vsweep o0_sub\n 0.0 0.0 1e-15\n 0.05 0.05 2e-15\n"
    path.write_text(good)
    assert list(read_columns(path, ["vsweep", "o0_sub"], 2)["o0_sub"]) == [1e-15, 2e-15]
    cases = {"columns": good.replace("o0_sub", "o0_gate"), "row": good.replace("2e-15", "2x-15"),
             "count": good + " 0.1 0.1 3e-15\n", "nan": good.replace("2e-15", "nan"), "empty": ""}
    for name, text in cases.items():
        path.write_text(text)
        with pytest.raises(DeviceError):
            read_columns(path, ["vsweep", "o0_sub"], 2)
        print(f"\nread_columns refuses the {name} case")
    with pytest.raises(DeviceError, match="missing"):
        read_columns(tmp_path / "absent.dat", ["vsweep"], 2)


def test_a_family_follows_its_width():
    check_families([N420, P420, P1120])
    other = dataclasses.replace(N420, ad=2e-13)
    with pytest.raises(DeviceError, match="differ in diffusion"):
        check_families([N420, other])


def test_length_not_in_the_table_is_characterised(tt_tables, root, tmp_path):
    long = dataclasses.replace(P1120, l=260e-9)
    with pytest.raises(NotCharacterised, match=long.family):
        tt_tables.params(table_key(long.family, "sub"), [25.0], long.w)

    # sweep the new length on demand, never guess it
    grown = characterise("tt", [long], [], tmp_path / "demand", tt_tables, root=root)
    assert grown is not tt_tables and table_key(long.family, "sub") in grown.entries
    short, _ = grown.params(table_key(P1120.family, "sub"), [25.0], P1120.w)
    doubled, _ = grown.params(table_key(long.family, "sub"), [25.0], long.w)
    current = [math.exp(p[0] + p[1] * math.log(1.2) - p[2] / 1.2) for p in (short[0], doubled[0])]
    print(f"\nPMOS 1.12 um off at 1.2 V, 25 degC: L 130 nm {current[0]:.4e} A, L 260 nm {current[1]:.4e} A")
    assert current[1] < current[0] / 2


def test_tables_save_and_load(tt_tables, tmp_path):
    path = tmp_path / "tt.npz"
    tt_tables.save(path)
    again = Tables.load(path)
    assert sorted(again.entries) == sorted(tt_tables.entries) and again.process == "tt"
    key = table_key(N420.family, "gate")
    assert np.array_equal(again.get(key).table.values, tt_tables.get(key).table.values)
    path.write_bytes(b"not a table")
    with pytest.raises(DeviceError, match="garbled"):
        Tables.load(path)
    with pytest.raises(DeviceError, match="no device tables"):
        Tables.load(tmp_path / "absent.npz")


@pytest.mark.parametrize("kind, component", [("n", "gidl"), ("p", "gidl"), ("p", "sub")])
def test_talk_form_against_the_added_factor(swept, kind, component):
    # fit ln I = ln A + B ln V by least squares over 1.0 to 1.8 V, then with the factor e^(-C/V)
    k = 0 if kind == "n" else 1
    off = swept["sweeps"][0]["off"]
    v = np.abs(off["vsweep"])
    current = physical(component, off[f"o{k}_{component}"])
    inside = (v >= 1.0 - 1e-9) & (v <= 1.8 + 1e-9)
    x, y = np.log(v[inside]), np.log(current[inside])
    slope, intercept = np.polyfit(x, y, 1)
    talk = np.abs(np.exp(intercept + slope * x - y) - 1).max()
    _, residual = fit_power(v, current, "case")
    print(f"\n{kind} {component} at 22.5 degC over 1.0 to 1.8 V: A V^B worst {talk * 100:.1f} %, "
          f"A V^B e^(-C/V) worst {np.abs(residual).max() * 100:.2f} % over the fit range")
    assert np.abs(residual).max() < 0.01
    assert talk > (0.2 if component == "gidl" else 0.02)


def test_chain_with_a_parallel_link_in_the_deck():
    # place two NMOS in parallel at the far end, one at the rail end
    text, _ = render_sweeps("tt", [], [((N420, N420), (N420,))], [25.0])
    lines = [line for line in text.splitlines() if line.startswith("XC0_")]
    print("\n" + "\n".join(lines))
    assert [line.split()[:5] for line in lines] == [["XC0_0_0", "d", "0", "c0_1", "0"],
                                                    ["XC0_0_1", "d", "0", "c0_1", "0"],
                                                    ["XC0_1_0", "c0_1", "0", "0", "0"]]
    assert "let c0_chain = @n.xc0_0_0.nsg13_lv_nmos[ids] + @n.xc0_0_1.nsg13_lv_nmos[ids]" in text
    assert chain_key("n", ((N420, N420), (N420,))) == "chain|n|4.2e-07:1.3e-07:1+4.2e-07:1.3e-07:1/4.2e-07:1.3e-07:1"
    assert chain_label("n", ((N420, N420), (N420,))) == "NMOS chain of 3 devices in 2 links"
    assert chain_label("p", ((P420,), (P420,))) == "PMOS chain of 2"


@pytest.mark.parametrize("chain, match", [(((N420, P420), (N420,)), "mixes device types"),
                                          (((), (N420,)), "empty link")])
def test_bad_chain_refused(chain, match):
    with pytest.raises(DeviceError, match=match):
        render_sweeps("tt", [], [chain], [25.0])


def test_empty_chain_refused():
    with pytest.raises(DeviceError, match="empty link"):
        render_sweeps("tt", [], [()], [25.0])


@pytest.mark.parametrize("process", ["sf", "fs"])
def test_skew_process_reaches_the_sweep_deck(process):
    text, _ = render_sweeps(process, [N420], [], [25.0])
    assert text.splitlines()[0] == f"Culm device sweeps at mos_{process}"
    assert f".lib cornerMOSlv.lib mos_{process}" in text


def test_unknown_process_refused_by_the_sweep_deck():
    with pytest.raises(DeviceError, match="'nokit' is not one of tt, ss, ff, sf, fs"):
        render_sweeps("nokit", [N420], [], [25.0])
