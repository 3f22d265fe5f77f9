"""Yosys mapping tests."""
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from culm.cells import CELLS_DIR, load_cell
from culm.liberty import merge, write_cell_library
from culm.states import enumerate_states
from test_liberty import CORNER, HEADER, made_up_charges

CASES = Path(__file__).parent / "cases"
ORDER = ["sg13g2_dfrbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_sdfbbp_1", "sg13g2_slgcp_1"]
# made-up pW base of each cell: state k is BASE + 10 * (k + 1) pW, so every value in the
# library differs from every other; sg13g2_slgcp_1 holds 10, 20, ..., 120 pW
BASE_PW = {"sg13g2_dfrbp_1": 1000, "sg13g2_dlhq_1": 2000, "sg13g2_dllrq_1": 3000,
           "sg13g2_sdfbbp_1": 4000, "sg13g2_slgcp_1": 0}
AREA = {"sg13g2_dfrbp_1": 50.0, "sg13g2_dlhq_1": 30.0, "sg13g2_dllrq_1": 35.0,
        "sg13g2_sdfbbp_1": 70.0, "sg13g2_slgcp_1": 32.0}   # um^2, made up for the test
ICG = "sg13g2_slgcp_1"
# the attributes that make clockgate take a cell as an ICG
GATING_LINE = re.compile(r"^\s*(clock_gating_integrated_cell|clock_gate_\w+_pin)\s*:.*\n", re.M)
# Yosys warnings that come from the Verilog, not from the library
EXPECTED_WARNINGS = (re.compile(r"Latch inferred for signal `\\level_latch\.\\q'"),
                     re.compile(r"Complex async reset for dff `\\q'"))


def made_up_values_w(cell_name: str) -> dict[int, float]:
    """Made-up W per state index of the cell, all unequal across the library."""
    states = enumerate_states(load_cell(cell_name))
    return {s.index: (BASE_PW[cell_name] + 10 * (s.index + 1)) * 1e-12 for s in states}


def write_library(folder: Path) -> Path:
    """The five cells, each written by write_cell_library, merged into one library."""
    paths = []
    for name in ORDER:
        comment = (f"Test case: made-up leakage_power values for {name} (state k is "
                   f"{BASE_PW[name]} + 10 * (k + 1) pW), not from any simulation.")
        paths.append(write_cell_library(folder / CORNER / f"{name}.lib", HEADER, CORNER, comment,
                                        load_cell(name), made_up_values_w(name), AREA[name],
                                        made_up_charges(load_cell(name))))
    out = folder / f"culm_{CORNER}.lib"
    assert merge(paths, out, ORDER, generator="pytest tests") == ORDER
    return out


def run_yosys(script: str, cwd: Path, what: str) -> tuple[list[str], str]:
    """Run the Yosys script; (cell types of the top module, log). Any failure fails the test."""
    print(f"\nyosys: {what}")
    exe = shutil.which("yosys")
    if exe is None:
        pytest.fail("yosys is not on PATH")
    out = cwd / "out.json"
    proc = subprocess.run([exe, "-p", f"{script}; tee -o stat.txt stat; write_json {out}"],
                          cwd=cwd, capture_output=True, text=True, timeout=120)
    log = proc.stdout + proc.stderr
    (cwd / "yosys.log").write_text(log)
    if proc.returncode != 0:
        pytest.fail(f"yosys exited with {proc.returncode} on {what}:\n{log[-3000:]}")
    modules = json.loads(out.read_text())["modules"]
    tops = [m for m in modules.values() if m.get("attributes", {}).get("top")]
    assert len(tops) == 1, f"{len(tops)} top modules in {out}"
    types = sorted(c["type"] for c in tops[0]["cells"].values())
    print((cwd / "stat.txt").read_text())
    return types, log


def unexpected_warnings(log: str) -> list[str]:
    warnings = [line for line in log.splitlines() if line.startswith("Warning:")]
    for w in warnings:
        print(f"yosys printed: {w}")
    return [w for w in warnings if not any(p.search(w) for p in EXPECTED_WARNINGS)]


def check_gated(types: list[str]) -> None:
    """The gated register maps to sg13g2_slgcp_1 and sg13g2_dfrbp_1 with no `$_` cell left."""
    assert ICG in types, f"no {ICG} in the mapped netlist: {types}"
    assert types.count("sg13g2_dfrbp_1") == 4, types
    left = [t for t in types if t.startswith("$_")]
    assert not left, f"`$_` cells remain: {left}"


def gated_script(lib: Path) -> str:
    # No abc pass: after clockgate and dfflibmap no combinational cell is left, and the written
    # library holds no combinational cell that abc could map to.
    return (f"read_verilog {CASES / 'gated_register.v'}; synth -top gated_register; "
            f"clockgate -liberty {lib}; dfflibmap -liberty {lib}; opt_clean")


def test_clockgate_selects_slgcp(tmp_path):
    lib = write_library(tmp_path)
    types, log = run_yosys(gated_script(lib), tmp_path, "clockgate on gated_register.v")
    assert f"Selected rising edge ICG \\{ICG} from Liberty file" in log
    check_gated(types)
    assert not unexpected_warnings(log)


def test_dfflibmap_maps_latch_to_dlhq(tmp_path):
    lib = write_library(tmp_path)
    script = (f"read_verilog {CASES / 'level_latch.v'}; synth -top level_latch; "
              f"dfflibmap -liberty {lib}; opt_clean")
    types, log = run_yosys(script, tmp_path, "dfflibmap on level_latch.v")
    assert types == ["sg13g2_dlhq_1"]
    assert "mapped 1 $_DLATCH_P_ cells to \\sg13g2_dlhq_1 cells" in log
    assert not unexpected_warnings(log)


def test_clockgate_selects_no_icg_without_gating_attributes(tmp_path):
    # must fail: strip clock_gating_integrated_cell and the clock_gate_*_pin attributes
    lib = write_library(tmp_path)
    text, n = GATING_LINE.subn("", lib.read_text())
    assert n == 5   # the cell attribute and one per pin of sg13g2_slgcp_1
    plain = tmp_path / "no_gating.lib"
    plain.write_text(text)
    types, log = run_yosys(gated_script(plain), tmp_path,
                           "clockgate on gated_register.v, library without gating attributes")
    assert ICG not in types
    assert "Converted 0 FFs." in log
    with pytest.raises(AssertionError):
        check_gated(types)
    assert "$_MUX_" in types   # dfflibmap leaves the enable as a mux
    assert not unexpected_warnings(log)


def test_dfflibmap_on_set_and_reset(tmp_path):
    # Show that Yosys 0.69's dfflibmap leaves sg13g2_sdfbbp_1 out for a flip-flop with
    # asynchronous set and reset, so that a change in Yosys shows. It lists $_DFFSR_PNP_
    # unmapped and builds it from two flip-flops with reset, a latch with reset and a mux.
    lib = write_library(tmp_path)
    script = (f"read_verilog {CASES / 'set_reset_register.v'}; synth -top set_reset_register; "
              f"dfflibmap -liberty {lib}; opt_clean")
    types, log = run_yosys(script, tmp_path, "dfflibmap on set_reset_register.v")
    assert "sg13g2_sdfbbp_1" not in types
    assert "unmapped dff/dlatch cell: $_DFFSR_PNP_" in log
    assert "Emulating async set + reset with several FFs and a mux" in log
    assert [t for t in types if t.startswith("sg13g2_")] == ["sg13g2_dfrbp_1", "sg13g2_dfrbp_1", "sg13g2_dllrq_1"]
    assert "$_MUX_" in types

    # Drop SCD and SCE and make next_state D: then dfflibmap takes the cell, so the scan
    # multiplexer is what keeps it out.
    text = (CELLS_DIR / "sg13g2_sdfbbp_1.toml").read_text()
    for pin in ("SCD", "SCE"):
        block = f'[[pin]]\nname = "{pin}"\ndirection = "input"\n\n'
        assert block in text
        text = text.replace(block, "")
    text = text.replace('next_state = "(SCE & SCD) | (!SCE & D)"', 'next_state = "D"')
    folder = tmp_path / "plain"
    folder.mkdir()
    (folder / "sg13g2_sdfbbp_1.toml").write_text(text)
    cell = load_cell("sg13g2_sdfbbp_1", folder)
    values = {s.index: (4000 + 10 * (s.index + 1)) * 1e-12 for s in enumerate_states(cell)}
    plain = write_cell_library(folder / "plain.lib", HEADER, CORNER,
                               "Test case: made-up leakage_power values, not from any simulation.",
                               cell, values, AREA["sg13g2_sdfbbp_1"], made_up_charges(cell))
    script = (f"read_verilog {CASES / 'set_reset_register.v'}; synth -top set_reset_register; "
              f"dfflibmap -liberty {plain}; opt_clean")
    types, log = run_yosys(script, folder, "dfflibmap with the cell stripped of its scan pins")
    assert "mapped 1 $_DFFSR_PNN_ cells to \\sg13g2_sdfbbp_1 cells" in log
    assert types.count("sg13g2_sdfbbp_1") == 1
