"""Kit and Culm libraries in one OpenSTA session."""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from culm import kit
from culm.header import leakage_unit_watts, shipped_liberty
from culm.liberty import read_leakage, read_unit

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "sta" / "mixed_libraries.tcl"
NETLIST = Path(__file__).parent / "cases" / "mixed_libraries.v"
CORNER = "typ_1p20V_25C"
CELL = "sg13g2_dfrbp_1"
STATE = "!CLK & D & RESET_B & Q"
REL = 1e-5      # report_power prints six digits
DIFFERS = 0.01  # the least relative difference the other order must show
HOLDS = ("state", "clock")


def parse_power(log: str) -> tuple[float, float]:
    """(internal, leakage) in W from the script's output; a missing or garbled line raises."""
    values = []
    for name in ("internal", "leakage"):
        found = re.findall(rf"^{name} = (\S+)$", log, re.M)
        if len(found) != 1:
            raise ValueError(f"{len(found)} lines '{name} = ...' in the sta output")
        value = float(found[0])
        if not math.isfinite(value):
            raise ValueError(f"{name} {found[0]!r} is not finite")
        values.append(value)
    return values[0], values[1]


def sta_power(libs: list[Path], hold: str) -> tuple[float, float, list[str]]:
    """(internal, leakage) of instance u1 in W and the warning numbers, libraries read in order.

    hold "state" holds every pin of u1, "clock" only CLK and RESET_B.
    """
    print(f"\nsta: {SCRIPT.name} reading {', '.join(p.name for p in libs)}, holding the {hold}")
    exe = shutil.which("sta")
    if exe is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    env = {"CULM_LIBS": " ".join(str(p) for p in libs), "CULM_NETLIST": str(NETLIST), "CULM_HOLD": hold}
    proc = subprocess.run([exe, "-no_init", "-exit", str(SCRIPT)], cwd=ROOT, capture_output=True,
                          text=True, timeout=120, env={**os.environ, **env})
    log = proc.stdout + proc.stderr
    if proc.returncode != 0:
        pytest.fail(f"sta exited with {proc.returncode}:\n{log[-3000:]}")
    try:
        internal, leakage = parse_power(log)
    except ValueError as e:
        pytest.fail(f"{e}:\n{log[-3000:]}")
    warnings = re.findall(r"^Warning (\d+):", log, re.M)
    print(f"sta: internal {internal!r} W, leakage {leakage!r} W, {len(warnings)} warnings")
    return internal, leakage, warnings


@pytest.fixture(scope="module")
def libraries():
    culm = ROOT / "build" / "lib" / f"culm_{CORNER}.lib"
    if not culm.is_file():
        pytest.fail(f"{culm} is not built; run make first")
    return shipped_liberty(CORNER, kit.kit_root()), culm


@pytest.fixture(scope="module")
def alone(libraries):
    shipped, culm = libraries
    return {(name, hold): sta_power([lib], hold) for name, lib in (("kit", shipped), ("culm", culm))
            for hold in HOLDS}


def test_parse_refuses_a_missing_or_garbled_line():
    assert parse_power("internal = 0.0\nleakage = 5.2e-10\n") == (0.0, 5.2e-10)
    with pytest.raises(ValueError):
        parse_power("internal = 0.0\n")
    with pytest.raises(ValueError):
        parse_power("internal = 0.0\nleakage = 5.2e-10\nleakage = 5.2e-10\n")
    with pytest.raises(ValueError):
        parse_power("internal = 0.0\nleakage = nan\n")
    with pytest.raises(ValueError):
        parse_power("internal = 0.0\nleakage = five\n")


def test_culm_alone_is_the_written_state(libraries, alone):
    # check that the instance holds the state, and that kit and Culm differ there
    _, culm = libraries
    written = read_leakage(culm, CELL)[STATE] * leakage_unit_watts(read_unit(culm))
    _, leakage, _ = alone["culm", "state"]
    assert leakage == pytest.approx(written, rel=REL)
    _, kit_leakage, _ = alone["kit", "state"]
    assert abs(kit_leakage - leakage) > DIFFERS * leakage


@pytest.mark.parametrize("hold", HOLDS)
def test_kit_first_gives_culm_leakage(libraries, alone, hold):
    shipped, culm = libraries
    internal, leakage, warnings = sta_power([shipped, culm], hold)
    _, culm_leakage, _ = alone["culm", hold]
    assert leakage == pytest.approx(culm_leakage, rel=REL)

    # Culm writes no internal power, and the warnings are the two the README explains
    assert internal == 0.0
    assert set(warnings) == {"1110", "1111"}


def test_culm_first_gives_the_kit_leakage_of_a_held_state(libraries, alone):
    shipped, culm = libraries
    _, leakage, _ = sta_power([culm, shipped], "state")
    _, culm_leakage, _ = alone["culm", "state"]
    _, kit_leakage, _ = alone["kit", "state"]
    assert abs(leakage - culm_leakage) > DIFFERS * culm_leakage
    assert leakage == pytest.approx(kit_leakage, rel=REL)


def test_culm_first_gives_neither_with_data_free(libraries, alone):
    shipped, culm = libraries
    internal, leakage, _ = sta_power([culm, shipped], "clock")
    _, culm_leakage, _ = alone["culm", "clock"]
    kit_internal, kit_leakage, _ = alone["kit", "clock"]
    assert abs(leakage - culm_leakage) > DIFFERS * culm_leakage
    assert abs(leakage - kit_leakage) > DIFFERS * kit_leakage
    assert internal == pytest.approx(kit_internal, rel=REL)
