"""Pending list keys and rows."""
import pytest

from culm.corners import KIT_CORNERS, WRITTEN_CORNERS, CornerError, libraries_of_process
from culm.pending import (GATES, PARTS, PENDING, PendingError, Row, check_key, gate_rows,
                          left_out, miss_key, miss_row, read_rows, release_cells)

CELL = "sg13g2_dfrbp_1"
CELLS = (CELL, "sg13g2_dfrbp_2")


def rows_of(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return read_rows(path)


def row(key, reason="not built yet: case"):
    return Row(key, reason, 7)


def test_read_rows(tmp_path):
    rows = rows_of(tmp_path, "# comment\n\n   # indented comment\n"
                             "part:budget  not built yet: a\npart:benchmark\t\tlater release: b\n")
    assert rows == [Row("part:budget", "not built yet: a", 4), Row("part:benchmark", "later release: b", 5)]


@pytest.mark.parametrize("text, match", [
    ("# c\npart:budget  reason\npart:benchmark\n", r"pending:3: a row needs a key and a reason"),
    ("part:budget  reason\npart:benchmark   \n", r"pending:2: a row needs a key and a reason"),
    ("part:budget  reason\npart:budget  again\n", r"pending:2: part:budget is listed twice"),
    ("part:budget b  reason\n", r"pending:1: key holds a space"),
])
def test_garbled_rows_fail(tmp_path, text, match):
    with pytest.raises(PendingError, match=match):
        rows_of(tmp_path, text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(PendingError, match="no pending list"):
        read_rows(tmp_path / "absent")


@pytest.mark.parametrize("key, kind", [
    (f"culm:liberty:{CELL}/typ_1p20V_25C/present", "cell"),
    ("culm:liberty:sg13g2_dfrbp_2/*/present", "cell"),
    ("culm:liberty:slow_1p08V_125C/present", "corner"),
    ("part:ageing-derate", "part"),
    ("figure:tied-pins/typ_1p20V_25C", "figure"),
    ("figure:term-reverse/mos_tt", "figure"),
])
def test_known_keys_pass(key, kind):
    print(f"\n{key}: {kind}")
    assert check_key(row(key, "misses: case" if kind == "figure" else "not built yet: case"), CELLS) == kind


@pytest.mark.parametrize("key", [
    "part:budjet",                            # misspelt part
    "plan:surrogate",                         # unknown project
    "culm-plan:part2:device-sweeps",          # the old keys
    "part:surrogate",                         # built, so no longer a part to list
    "part:kit-comparison",                    # built
    "part:process-sf",                        # built
    "part:budget",                            # built
    "part:pin-capacitance",                   # built
    "part:design-check",                      # built
    "part:tied-pins",                         # built
    "part:benchmark",                         # built
    "part:hv-devices",                        # built for the input pad
    "culm_io:timing",                         # not a signoff check of kind models
    "culm_pads:logic",                        # no such configuration
    "figure:tied-pins/tt",                    # a process corner, not a written library
    "figure:tied-pins/nokit_1p20V_25C",
    "part:",
    "culm:liberty:sg13g2_nocell_1/*/present",
    "culm:liberty:sg13g2_dfrbp_1/tt/present",  # a process corner, not a written library
    "culm:liberty:nokit_1p20V_25C/present",
    "culm:liberty:sg13g2_dfrbp_1/typ_1p20V_25C/absent",
    "culm:timing",                             # not a signoff check of kind models
])
def test_unknown_key_fails(key):
    with pytest.raises(PendingError, match=r"line 7"):
        check_key(row(key), CELLS)


@pytest.mark.parametrize("key", [f"gate:{g}" for g in GATES]
                         + ["culm:reference", "culm:reference:typ_1p20V_25C", "culm:goals:kit_median",
                            "culm_io:reference", "culm_io:goals:kit_median",
                            "culm:goals:kit_median_error_typ_1p20V_25C_constraints_pct"])
def test_each_gate_key_fails(key):
    for reason in ("not built yet: case", "tool: case", "misses 12 %"):
        assert check_key(row(key, reason), CELLS) == "gate"
        assert gate_rows([row("part:ageing-derate"), row(key, reason)], CELLS) == [row(key, reason)]


def test_part_row_must_be_unbuilt():
    assert check_key(row("part:ageing-derate", "later release: case"), CELLS) == "part"
    with pytest.raises(PendingError, match="part row's reason"):
        check_key(row("part:ageing-derate", "built; misses 3 points"), CELLS)
    with pytest.raises(PendingError, match="part row's reason"):
        check_key(row("part:ageing-derate", "Not built yet"), CELLS)


def test_tied_pins_row_gives_its_figure():
    assert check_key(row("figure:tied-pins/slow_1p35V_125C", "misses: worst -12 %"), CELLS) == "figure"
    with pytest.raises(PendingError, match="figure row's reason"):
        check_key(row("figure:tied-pins/slow_1p35V_125C", "not built yet: case"), CELLS)


def test_signoff_item_needs_tool_reason():
    assert check_key(row("culm:arcs:x", "tool: signoff crashes on x"), CELLS) == "tool"
    assert check_key(row("culm_io:logic", "tool: signoff's transient does not finish"), CELLS) == "tool"
    with pytest.raises(PendingError, match="'tool:'"):
        check_key(row("culm:arcs:x", "misses 7 %"), CELLS)


def test_every_part_and_gate_name_is_distinct():
    assert not set(PARTS) & set(GATES)
    for name in PARTS:
        assert check_key(row(f"part:{name}"), CELLS) == "part"


def test_left_out_and_miss_row(tmp_path):
    text = miss_row(CELL, "typ_1p20V_25C", "21.08 %", "!CLK & !D & RESET_B & Q", 1.2, 25.0, "case-run")
    assert text == (f"culm:liberty:{CELL}/typ_1p20V_25C/present  misses: worst 21.08 % at "
                    "!CLK & !D & RESET_B & Q, 1.2 V, 25 degC (run case-run)")
    rows = rows_of(tmp_path, f"{text}\nculm:liberty:{CELL}/fast_1p32V_m40C/absent  x\n"
                             "culm:liberty:sg13g2_dfrbp_2/*/present  not built yet\n"
                             "culm:liberty:slow_1p08V_125C/present  not built yet\n")
    assert rows[0].key == miss_key(CELL, "typ_1p20V_25C")
    assert left_out(rows) == {(CELL, "typ_1p20V_25C")} | {("sg13g2_dfrbp_2", k) for k in WRITTEN_CORNERS}


def test_library_is_a_kit_corner(tmp_path):
    with pytest.raises(PendingError, match="corner name"):
        miss_key(CELL, "tt")
    with pytest.raises(PendingError, match="line 1"):
        left_out(rows_of(tmp_path, f"culm:liberty:{CELL}/tt/present  misses\n"))


def test_libraries_of_process():
    assert libraries_of_process("tt", list(KIT_CORNERS)) == ["typ_1p20V_25C", "typ_1p50V_25C"]
    assert libraries_of_process("ff", list(reversed(KIT_CORNERS))) == ["fast_1p65V_m40C", "fast_1p32V_m40C"]
    assert libraries_of_process("sf", list(KIT_CORNERS)) == []
    with pytest.raises(CornerError, match="nokit_1p20V_25C"):
        libraries_of_process("tt", ["typ_1p20V_25C", "nokit_1p20V_25C"])
    with pytest.raises(CornerError, match="not a process corner"):
        libraries_of_process("typ", list(KIT_CORNERS))


def test_release_cells(tmp_path):
    assert CELL in release_cells() and len(release_cells()) == 6
    path = tmp_path / "limits.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(PendingError, match="no release cells"):
        release_cells(path)
    path.write_text("[library]\ncells = [1, 2]\n")
    with pytest.raises(PendingError, match="not a list of names"):
        release_cells(path)
    with pytest.raises(PendingError, match="no release cells"):
        release_cells(tmp_path / "absent.toml")


def test_committed_pending():
    rows = read_rows(PENDING)
    cells = release_cells()
    print(f"\n{len(rows)} rows in {PENDING}")
    assert rows and gate_rows(rows, cells) == []
    assert (CELL, "typ_1p20V_25C") not in left_out(rows)


def test_figure_rows():
    from culm.pending import figure_key, listed_figures

    # a known term at a process corner, with a measured miss
    good = row("figure:term-chain/mos_ss", "misses: worst -72.38 % at case point (run case-run)")
    assert check_key(good, CELLS) == "figure"
    assert figure_key("chain", "ss") == good.key
    assert listed_figures([good, row("part:budget")]) == {good.key}

    # refuse an unknown term, a kit corner in place of a process, and a reason without a measure
    for key, reason, match in (("figure:term-weak/mos_ss", "misses: x", "not a model term"),
                               ("figure:term-chain/mos_typ", "misses: x", "not a process corner"),
                               ("figure:term-chain/mos_ss", "not built yet: x", "figure row's reason")):
        with pytest.raises(PendingError, match=match):
            check_key(row(key, reason), CELLS)
    with pytest.raises(PendingError):
        figure_key("chain", "typ_1p20V_25C")


def test_pad_left_out_of_an_io_corner():
    from culm.pending import Row, check_key
    print("\na pad left out of an IO corner's library: its key and its reason")
    key = "culm_io:liberty:sg13g2_IOPadOut4mA/typ_1p2V_3p3V_25C/present"
    assert check_key(Row(key, "left out: misses the kit comparison", 1), ()) == "cell"
    with pytest.raises(PendingError, match="starts with 'left out:'"):
        check_key(Row(key, "misses the kit comparison", 1), ())
    with pytest.raises(PendingError, match="not an IO corner"):
        check_key(Row("culm_io:liberty:sg13g2_IOPadOut4mA/typ_1p20V_25C/present", "left out: case", 1), ())
