"""Shipped header tests."""
import os
from pathlib import Path

import pytest

from culm.header import (CellLeakage, HeaderError, infer_leakage_rule, leakage_cells,
                         leakage_unit_watts, misfit, read_header, rules_holding,
                         shipped_liberty)

HERE = Path(__file__).parent
SDFRBPQ = HERE / "fixtures/sdfrbpq_1_slow_1p35V_125C.lib"
CASES = HERE / "cases"


def test_sdfrbpq_1_slow_holds_mean():
    (cell,) = leakage_cells(SDFRBPQ)
    assert (cell.cell_leakage_power, cell.last_place, len(cell.states)) == (5239.25, 0.01, 17)
    assert sum(cell.states) / len(cell.states) == pytest.approx(5239.2447, abs=5e-5)
    assert misfit(cell, "mean") == pytest.approx(0.0053 / 0.01, abs=1e-3)   # units of 0.01 pW
    assert rules_holding(cell) == {"mean"}
    h = read_header(SDFRBPQ)
    assert h.leakage_rule == "mean" and h.units["capacitive_load_unit"] == "1,pf"
    assert (h.nom_voltage, h.nom_temperature) == (1.35, 125.0)


def test_two_units_off_holds_no_rule():
    # 20.02 pW lies two units of 0.01 pW off the mean 20.00, and is neither max 30.00 nor min 10.00
    path = CASES / "leakage_two_units_off.lib"
    (cell,) = leakage_cells(path)
    assert rules_holding(cell) == set()
    with pytest.raises(HeaderError, match="no cell_leakage_power rule"):
        read_header(path)


@pytest.mark.parametrize("clp, holds", [(20.01, {"mean"}), (19.99, {"mean"}),
                                        (20.0101, set()), (20.02, set())])
def test_one_unit_in_last_place_is_the_limit(clp, holds):
    # states 10.00, 20.00, 30.00 pW: mean 20.00, max 30.00, min 10.00; last place 0.01 pW
    assert rules_holding(CellLeakage("c", clp, 0.01, (10.0, 20.0, 30.0))) == holds


def test_equal_states_are_ambiguous():
    cells = [CellLeakage("a", 7.5, 0.1, (7.5, 7.5)), CellLeakage("b", 3.0, 1.0, (3.0, 3.0, 3.0))]
    with pytest.raises(HeaderError, match="ambiguous"):
        infer_leakage_rule(cells)


def test_missing_unit_is_named():
    # every unit but time_unit, and one cell holding the mean rule
    with pytest.raises(HeaderError, match="time_unit"):
        read_header(CASES / "header_missing_unit.lib")


def test_garbled_file_fails():
    # a unit without its ':' and value, and the library group not closed
    with pytest.raises(HeaderError, match="cannot parse"):
        read_header(CASES / "header_garbled.lib")


def edited_fixture(path: Path, old: str, new: str) -> Path:
    """The sdfrbpq_1 fixture with its one `old` replaced by `new`."""
    text = SDFRBPQ.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("token", ["abc", "inf", "4595.69.1", "nan"])
def test_garbled_state_value_fails(tmp_path, token):
    bad = edited_fixture(tmp_path / "bad_value.lib", "value : 4595.69;", f"value : {token};")
    print(f"\nstate value {token!r}")
    with pytest.raises(HeaderError, match=f"{bad.name}.*(not a printed number|cannot parse)"):
        read_header(bad)


def test_malformed_unit_value_fails(tmp_path):
    bad = tmp_path / "bad_unit.lib"
    bad.write_text(SDFRBPQ.read_text().replace('"1pW"', '"1qW"'))
    with pytest.raises(HeaderError, match="leakage_power_unit"):
        read_header(bad)


def test_leakage_unit_watts():
    assert leakage_unit_watts("1pW") == 1e-12 and leakage_unit_watts("1nW") == 1e-9
    assert leakage_unit_watts("10pW") == pytest.approx(1e-11)
    with pytest.raises(HeaderError):
        leakage_unit_watts("1qW")


def test_shipped_typ_header():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        pytest.fail(f"SG13G2 kit absent: PDK_ROOT={root!r} holds no ihp-sg13g2; this check cannot run")
    h = read_header(shipped_liberty("typ_1p20V_25C", Path(root) / "ihp-sg13g2"))
    assert h.units["leakage_power_unit"] == "1pW"
    assert (h.nom_voltage, h.nom_temperature) == (1.2, 25.0)
    (oc,) = h.operating_conditions
    assert (oc.name, oc.voltage) == ("sg13g2_stdcell_typ_1p20V_25C", 1.2)
    assert h.leakage_rule == "mean"


def test_light_unit_reader_agrees_with_the_parse(root):
    from culm.corners import KIT_CORNERS
    from culm.header import read_leakage_unit
    for corner in KIT_CORNERS:
        path = shipped_liberty(corner, root)
        print(f"\n{corner}: leakage_power_unit {read_leakage_unit(path)}")
        assert read_leakage_unit(path) == read_header(path).units["leakage_power_unit"]


@pytest.mark.parametrize("unit", ['"1qW"', '"1pW" ;\n  leakage_power_unit : "1nW"', '""'])
def test_light_unit_reader_refuses(tmp_path, unit):
    from culm.header import read_leakage_unit
    bad = edited_fixture(tmp_path / "bad_unit.lib", 'leakage_power_unit : "1pW"', f"leakage_power_unit : {unit}")
    print(f"\nleakage_power_unit : {unit} must fail")
    with pytest.raises(HeaderError, match="leakage_power_unit .*malformed"):
        read_leakage_unit(bad)
    with pytest.raises(HeaderError, match="cannot be read"):
        read_leakage_unit(tmp_path / "absent.lib")
