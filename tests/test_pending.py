import pytest

from culm.corners import KIT_CORNERS, CornerError, libraries_of_process
from culm.pending import (PENDING, PendingError, Row, accuracy_rows, left_out, miss_key,
                          miss_row, read_rows)

CELL = "sg13g2_dfrbp_1"


def rows_of(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return read_rows(path)


def test_read_rows(tmp_path):
    rows = rows_of(tmp_path, "# comment\n\n   # indented comment\n"
                             "culm-plan:a  not built yet: a\nculm-plan:b\t\tlater release: b\n")
    assert rows == [Row("culm-plan:a", "not built yet: a", 4), Row("culm-plan:b", "later release: b", 5)]


@pytest.mark.parametrize("text, match", [
    ("# c\nculm-plan:a  reason\nculm-plan:b\n", r"pending:3: a row needs a key and a reason"),
    ("culm-plan:a  reason\nculm-plan:b   \n", r"pending:2: a row needs a key and a reason"),
    ("culm-plan:a  reason\nculm-plan:a  again\n", r"pending:2: culm-plan:a is listed twice"),
    ("culm-plan:a b  reason\n", r"pending:1: key holds a space"),
])
def test_bad_rows_fail(tmp_path, text, match):
    with pytest.raises(PendingError, match=match):
        rows_of(tmp_path, text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(PendingError, match="no pending list"):
        read_rows(tmp_path / "absent")


def test_left_out_and_miss_row(tmp_path):
    row = miss_row(CELL, "typ_1p20V_25C", "21.08 %", "!CLK & !D & RESET_B & Q", 1.2, 25.0, "case-run")
    assert row == (f"culm:liberty:{CELL}/typ_1p20V_25C/present  misses: worst 21.08 % at "
                   "!CLK & !D & RESET_B & Q, 1.2 V, 25 degC (run case-run)")
    rows = rows_of(tmp_path, f"{row}\nculm:liberty:{CELL}/fast_1p32V_m40C/absent  x\n"
                             f"culm-plan:liberty:{CELL}/slow_1p08V_125C/present  not built yet\n")
    assert rows[0].key == miss_key(CELL, "typ_1p20V_25C")
    assert left_out(rows) == {(CELL, "typ_1p20V_25C")}


def test_library_is_a_kit_corner(tmp_path):
    # second review, case 2: a process corner in place of the written library's corner name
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


@pytest.mark.parametrize("key, reason, flagged", [
    ("culm:reference", "x", True),
    ("culm:reference:tt", "not built yet", True),
    ("culm:references", "x", False),
    ("culm:liberty:goals:kit_median", "not built yet", True),
    ("culm:liberty:goals:kit_mean", "x", False),
    ("culm-plan:part5:accuracy-gate", "not built yet: unseen grid", False),
    ("culm-plan:part5:accuracy-gate", "not built: unseen grid", True),
    ("culm-plan:part5:accuracy-gate", "built; misses 3 points", True),
    ("culm:qa:kit-comparison", "later release: x", False),
    ("culm:qa:kit-comparison", "misses 12 %", True),
    ("culm-plan:part6:design-check", "Not built yet", True),
    ("culm-plan:part5:histograms", "built; misses", False),
    ("culm:liberty:design-check", "misses 12 %", False),
])
def test_accuracy_rows(key, reason, flagged):
    row = Row(key, reason, 7)
    assert accuracy_rows([row]) == ([row] if flagged else [])


def test_committed_pending():
    rows = read_rows(PENDING)
    assert rows and not [r for r in rows if r.key.startswith("culm:liberty")]
    assert accuracy_rows(rows) == [] and left_out(rows) == set()
