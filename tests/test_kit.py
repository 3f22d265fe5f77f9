"""Kit reading tests."""
import math
from pathlib import Path

import pytest

from culm import kit
from culm.kit import KitError

CASES = Path(__file__).parent / "cases"
PORTS = ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")


@pytest.fixture(scope="module")
def root():
    return kit.kit_root()


def test_pdk_root_unset_fails():
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.kit_root(env={})
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.kit_root(env={"PDK_ROOT": ""})


def test_missing_kit_is_named():
    with pytest.raises(KitError, match="nokit"):
        kit.kit_root("nokit")


def test_missing_kit_file_is_named(tmp_path):
    with pytest.raises(KitError, match="sg13g2_stdcell.spice"):
        kit.netlist_path(tmp_path)
    with pytest.raises(KitError, match="sg13g2_stdcell.lef"):
        kit.lef_path(tmp_path)


def test_confirm_cells(root):
    assert kit.confirm_cells(["sg13g2_dfrbp_1"], root) == ["sg13g2_dfrbp_1"]
    with pytest.raises(KitError, match="sg13g2_nocell_1"):
        kit.confirm_cells(["sg13g2_dfrbp_1", "sg13g2_nocell_1"], root)


def kit_x_lines(netlist, cell):
    """Lines beginning with X between the cell's .subckt and .ends lines, read straight from the file."""
    count, inside = 0, False
    for line in netlist.read_text().splitlines():
        f = line.split()
        if f[:2] == [".subckt", cell]:
            inside = True
        elif inside and line.startswith(".ends"):
            return count
        elif inside and line.startswith("X"):
            count += 1
    raise AssertionError(f"no .subckt {cell} ... .ends in {netlist}")


def test_read_subckt_dfrbp_1(root):
    netlist = kit.netlist_path(root)
    sub = kit.read_subckt("sg13g2_dfrbp_1", netlist)
    assert sub.ports == PORTS
    assert len(sub.devices) == kit_x_lines(netlist, "sg13g2_dfrbp_1") == 34
    (xn11,) = [d for d in sub.devices if d.name == "XN11"]
    assert (xn11.drain, xn11.gate, xn11.source, xn11.bulk, xn11.model) == \
        ("net12", "net2", "VSS", "VSS", "sg13_lv_nmos")
    for got, want in [(xn11.w, 420e-9), (xn11.l, 130e-9), (xn11.ad, 1.428e-13), (xn11.pd, 1.52e-6)]:
        assert math.isclose(got, want, rel_tol=1e-9)
    assert (xn11.ng, xn11.m) == (1, 1)


def test_cell_not_in_netlist_fails(root):
    with pytest.raises(KitError, match="sg13g2_nocell_1"):
        kit.read_subckt("sg13g2_nocell_1", kit.netlist_path(root))


def test_garbled_device_line_names_its_line():
    # XP0 carries w=4x20n, which does not parse
    path = CASES / "kit_bad_netlist.spice"
    line = next(n for n, text in enumerate(path.read_text().splitlines(), 1) if text.startswith("XP0 "))
    with pytest.raises(KitError, match=rf"kit_bad_netlist\.spice:{line}:"):
        kit.read_subckt("kit_bad_inv", path)


@pytest.mark.parametrize("text", ["1.5x", "", "n", "1..2n", "1e-"])
def test_spice_number_garbled(text):
    with pytest.raises(ValueError):
        kit.spice_number(text)


def test_spice_number_suffixes():
    assert kit.spice_number("420.00n") == pytest.approx(420e-9, rel=1e-12)
    assert kit.spice_number("1.12u") == pytest.approx(1.12e-6, rel=1e-12)
    assert kit.spice_number("1.428e-13") == 1.428e-13


def test_cell_area_dfrbp_1(root):
    assert kit.cell_area("sg13g2_dfrbp_1", kit.lef_path(root)) == pytest.approx(13.92 * 3.78, rel=1e-12)


def test_lef_size_cases():
    lef = CASES / "kit_size_cases.lef"
    assert kit.cell_area("kit_goodsize", lef) == pytest.approx(2.88 * 3.78, rel=1e-12)
    # kit_nosize has no SIZE and kit_badsize a SIZE without BY
    with pytest.raises(KitError, match="no SIZE for MACRO kit_nosize"):
        kit.cell_area("kit_nosize", lef)
    line = next(n for n, text in enumerate(lef.read_text().splitlines(), 1) if text.strip() == "SIZE 2.88 3.78 ;")
    with pytest.raises(KitError, match=rf"kit_size_cases\.lef:{line}:"):
        kit.cell_area("kit_badsize", lef)
    with pytest.raises(KitError, match="kit_nomacro"):
        kit.cell_area("kit_nomacro", lef)
