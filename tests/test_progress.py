"""Progress of long ngspice sessions."""
import pytest

from culm.ngspice import NgspiceError, Progress


def test_progress_at_each_tenth_and_the_end():
    progress = Progress("case", "p_", 25)
    shown = [progress.line(f"p_s{k} = 1e-12\n") for k in range(25)]
    lines = [s for s in shown if s]
    print("\n" + "\n".join(lines))
    assert lines[0] == "case: 3 of 25 points done"
    assert lines[-1] == "case: 25 of 25 points done"
    assert len(lines) == 10


def test_other_lines_count_nothing():
    progress = Progress("case", "p_", 2)
    assert progress.line("ph_s0 = 1e-12") is None
    assert progress.line("pt_k0 = 25") is None
    assert progress.done == 0
    assert progress.line("  p_s0 = 1e-12") == "case: 1 of 2 points done"
    assert progress.line("p_s1 = 1e-12") == "case: 2 of 2 points done"


def test_several_points_a_line():
    progress = Progress("sweeps", "sweeps_t", 30, 15)
    assert progress.line("sweeps_t0 = -40") == "sweeps: 15 of 30 points done"
    assert progress.line("sweeps_t1 = -27.5") == "sweeps: 30 of 30 points done"


def test_one_point_past_the_count_fails():
    progress = Progress("case", "p_", 2)
    progress.line("p_a = 1")
    progress.line("p_b = 1")
    with pytest.raises(NgspiceError, match="3 points done, more than the 2"):
        progress.line("p_c = 1")


@pytest.mark.parametrize("total, per_line", [(0, 1), (-5, 1), (10, 0)])
def test_garbled_count_fails(total, per_line):
    with pytest.raises(NgspiceError):
        Progress("case", "p_", total, per_line)
