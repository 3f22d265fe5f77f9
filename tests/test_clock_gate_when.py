"""Clock gate when strings in OpenSTA."""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from culm.cells import load_cell
from culm.states import enumerate_states, when_string
from test_mapping import ICG, made_up_values_w, write_library

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "sta" / "clock_gate_when.tcl"
NETLIST = Path(__file__).parent / "cases" / "clock_gate_when.v"
STORED_1, STORED_0 = 5, 4   # state indices with CLK & !GATE & !SCE and GCLK at 1, at 0
REL = 1e-3


def sta_leakage(lib: Path, gclk_duty: int) -> tuple[float, str]:
    """(Total Leakage in W, log) of OpenSTA on the netlist; any failure fails the test."""
    print(f"\nsta: {SCRIPT.name} on {lib.name} with GCLK duty {gclk_duty}")
    exe = shutil.which("sta")
    if exe is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    env = {"CULM_LIB": str(lib), "CULM_NETLIST": str(NETLIST), "CULM_GCLK_DUTY": str(gclk_duty)}
    proc = subprocess.run([exe, "-no_init", "-exit", str(SCRIPT)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env={**os.environ, **env})
    log = proc.stdout + proc.stderr
    if proc.returncode != 0:
        pytest.fail(f"sta exited with {proc.returncode}:\n{log[-3000:]}")
    found = re.findall(r"^leakage = (\S+)$", log, re.M)
    if len(found) != 1:
        pytest.fail(f"no leakage line in the sta output:\n{log[-3000:]}")
    try:
        leak = float(found[0])
    except ValueError:
        pytest.fail(f"leakage {found[0]!r} is not a number")
    print(f"sta: leakage = {leak!r} W")
    return leak, log


def check_state(lib: Path, gclk_duty: int, state: int, values_w: dict[int, float]) -> float:
    """OpenSTA's leakage with GCLK at gclk_duty is the value of `state`; else AssertionError."""
    leak, log = sta_leakage(lib, gclk_duty)
    warnings = [line for line in log.splitlines() if "Warning" in line]
    assert not warnings, f"OpenSTA warned: {warnings}"
    if not math.isclose(leak, values_w[state], rel_tol=REL):
        nearest = min(values_w, key=lambda k: abs(values_w[k] - leak))
        raise AssertionError(f"mismatch: GCLK duty {gclk_duty}: OpenSTA leakage {leak!r} W, "
                             f"state {state} holds {values_w[state]!r} W "
                             f"(nearest: state {nearest}, {values_w[nearest]!r} W)")
    return leak


def swap_gclk(text: str) -> str:
    """The library text with GCLK and !GCLK swapped in the when strings of sg13g2_slgcp_1."""
    head, rest = text.split(f"  cell ({ICG}) {{", 1)
    group, tail = rest.split("\n  }\n", 1)
    group, n = re.subn(r'& (!?)GCLK";', lambda m: '& GCLK";' if m.group(1) else '& !GCLK";', group)
    assert n == 8
    return head + f"  cell ({ICG}) {{" + group + "\n  }\n" + tail


@pytest.fixture
def values_w():
    return made_up_values_w(ICG)


def test_when_strings_of_the_checked_states(values_w):
    cell = load_cell(ICG)
    whens = {s.index: when_string(cell, s) for s in enumerate_states(cell)}
    assert whens[STORED_1] == "CLK & !GATE & !SCE & GCLK"
    assert whens[STORED_0] == "CLK & !GATE & !SCE & !GCLK"
    # state k holds 10 * (k + 1) pW, so a swap of states 4 and 5 moves the result by 10 pW
    assert values_w[STORED_1] == pytest.approx(60e-12) and values_w[STORED_0] == pytest.approx(50e-12)


def test_gclk_high_selects_stored_enable_1(tmp_path, values_w):
    lib = write_library(tmp_path)
    leak = check_state(lib, 1, STORED_1, values_w)
    assert not math.isclose(leak, values_w[STORED_0], rel_tol=REL)


def test_gclk_low_selects_stored_enable_0(tmp_path, values_w):
    lib = write_library(tmp_path)
    leak = check_state(lib, 0, STORED_0, values_w)
    assert not math.isclose(leak, values_w[STORED_1], rel_tol=REL)


def test_swapped_gclk_sense_is_caught(tmp_path, values_w):
    # must fail: the same library with GCLK and !GCLK swapped in the slgcp_1 when strings
    swapped = tmp_path / "swapped.lib"
    swapped.write_text(swap_gclk(write_library(tmp_path).read_text()))
    assert 'when : "CLK & !GATE & !SCE & !GCLK";\n      value : 60.0000;' in swapped.read_text()
    with pytest.raises(AssertionError, match="mismatch.*nearest: state 4"):
        check_state(swapped, 1, STORED_1, values_w)
