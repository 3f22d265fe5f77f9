"""Kit corner tests."""
from pathlib import Path
from types import SimpleNamespace as NS

import pytest

from culm import kit
from culm.corners import (SKEW_CORNERS, Corner, CornerError, corner_from_header, corner_header,
                          parse_corner, skew_header)
from culm.header import Header, OperatingConditions
from culm.liberty import library_header

SIX = [("typ_1p20V_25C", "tt", 1.2, 25.0), ("slow_1p08V_125C", "ss", 1.08, 125.0),
       ("fast_1p32V_m40C", "ff", 1.32, -40.0), ("typ_1p50V_25C", "tt", 1.5, 25.0),
       ("slow_1p35V_125C", "ss", 1.35, 125.0), ("fast_1p65V_m40C", "ff", 1.65, -40.0)]


def header(name, v, t, path="case_header_built_in_test"):
    return NS(path=Path(path), operating_conditions=[NS(name=name, voltage=v, temperature=t)])


@pytest.mark.parametrize("name, process, vdd, temp", SIX)
def test_parse_kit_corner(name, process, vdd, temp):
    assert parse_corner(name) == Corner(name, process, vdd, temp)


def test_six_corners_are_the_kits():
    shipped = sorted(p.name for p in (kit.kit_root() / "libs.ref/sg13g2_stdcell/lib").glob("*.lib"))
    assert shipped == sorted(f"sg13g2_stdcell_{n}.lib" for n, *_ in SIX)


@pytest.mark.parametrize("name, process", [("sf_1p20V_25C", "sf"), ("fs_1p20V_25C", "fs")])
def test_parse_skew_corner(name, process):
    c = parse_corner(name)
    assert c == Corner(name, process, 1.2, 25.0) and not c.shipped
    assert parse_corner("typ_1p20V_25C").shipped


@pytest.mark.parametrize("name", ["nokit_1p20V_25C", "typ_1p21V_25C", "typ_1p20V_m25C", "tt", "",
                                  "sf_1p50V_25C", "fs_1p20V_125C", "sf"])
def test_non_written_name_raises(name):
    with pytest.raises(CornerError, match="not a written corner"):
        parse_corner(name)


def typical(v=1.2):
    return Header(path=Path("typical_header_built_in_test"), library="case_typ_1p20V_25C",
                  units={"leakage_power_unit": "1pW"}, nom_process=1.0, nom_temperature=25.0,
                  nom_voltage=1.2, operating_conditions=(OperatingConditions("case_typ", 1.0, 25.0, v),),
                  default_operating_conditions="case_typ", leakage_rule="mean")


@pytest.mark.parametrize("name", SKEW_CORNERS)
def test_skew_header_keeps_units_and_names_its_corner(name):
    h = skew_header(name, typical())
    assert (h.units, h.leakage_rule, h.nom_voltage) == ({"leakage_power_unit": "1pW"}, "mean", 1.2)
    assert h.operating_conditions == (OperatingConditions(name, 1.0, 25.0, 1.2),)
    assert (h.library, h.default_operating_conditions) == (f"culm_{name}", name)
    assert h.derived_from == "typical_header_built_in_test"


def test_skew_header_refuses_a_kit_corner_and_a_header_off_the_typical_corner():
    with pytest.raises(CornerError, match="kit corner"):
        skew_header("typ_1p20V_25C", typical())
    with pytest.raises(CornerError, match="says 1.2 V"):
        skew_header("sf_1p20V_25C", typical(v=1.5))


def test_skew_library_header_from_the_kit():
    corner, header = corner_header("fs_1p20V_25C", kit.kit_root())
    assert corner == Corner("fs_1p20V_25C", "fs", 1.2, 25.0)
    text = library_header(header, "fs_1p20V_25C")
    assert "library (culm_fs_1p20V_25C) {" in text
    assert "operating_conditions (fs_1p20V_25C) {" in text and "default_operating_conditions : fs_1p20V_25C;" in text
    assert "those of sg13g2_stdcell_typ_1p20V_25C.lib" in text
    assert 'leakage_power_unit : "1pW";' in text


def test_corner_from_header():
    assert corner_from_header("fast_1p32V_m40C", header("x", 1.32, -40.0)) == \
        Corner("fast_1p32V_m40C", "ff", 1.32, -40.0)
    with pytest.raises(CornerError, match="case_header_built_in_test.*1.2 V, 25.0 degC"):
        corner_from_header("typ_1p50V_25C", header("x", 1.2, 25.0))    # V disagrees
    with pytest.raises(CornerError, match="says 1.2 V, 25.0 degC"):
        corner_from_header("typ_1p20V_25C", header("x", 1.2, 125.0))   # T disagrees
    two = header("x", 1.2, 25.0)
    two.operating_conditions.append(two.operating_conditions[0])
    with pytest.raises(CornerError, match="2 operating_conditions"):
        corner_from_header("typ_1p20V_25C", two)
