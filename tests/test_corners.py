"""Kit corner tests."""
from pathlib import Path
from types import SimpleNamespace as NS

import pytest

from culm import kit
from culm.corners import Corner, CornerError, corner_from_header, parse_corner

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


@pytest.mark.parametrize("name", ["nokit_1p20V_25C", "typ_1p21V_25C", "typ_1p20V_m25C", "tt", ""])
def test_non_kit_name_raises(name):
    with pytest.raises(CornerError, match="not a kit corner"):
        parse_corner(name)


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
