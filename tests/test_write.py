"""culm write over several cells and corners."""
import argparse
from dataclasses import dataclass

import numpy as np
import pytest

from culm import cli
from test_capacitance import made_up_results


@dataclass
class FakeTables:
    process: str
    runs: list


@dataclass
class FakeSolution:
    power: np.ndarray


def test_each_corner_uses_its_own_process(monkeypatch, tmp_path):
    # stand in for the surrogate, recording each call
    loads, written = [], []

    def load_tables(process, models, path, run_dir, root, cache):
        loads.append((process, sorted(models)))
        return FakeTables(process, [{"run": f"sweep-{process}"}])

    def evaluate(model, tables, points):
        # give 100 pW at mos_tt and 300 pW at mos_ss, plus the supply in pW
        base = {"tt": 100e-12, "ss": 300e-12}[tables.process]
        return {0: FakeSolution(np.array([base + points[0][0] * 1e-12]))}

    def write_cell_library(out, header, corner, comment, cell, values, area, charges):
        written.append((corner, cell.name, comment, values, charges))

    monkeypatch.setattr("culm.surrogate.cell_model", lambda cell, root: cell.name)
    monkeypatch.setattr("culm.surrogate.load_tables", load_tables)
    monkeypatch.setattr("culm.surrogate.evaluate", evaluate)
    monkeypatch.setattr("culm.liberty.write_cell_library", write_cell_library)

    # Write made-up capacitance results of both cells at mos_tt and mos_ss, those of mos_ss
    # three times those of mos_tt.
    cells = ["sg13g2_dlhq_1", "sg13g2_dfrbp_1"]
    corners = ["typ_1p20V_25C", "slow_1p08V_125C"]
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    for name in cells:
        for process, scale in (("tt", 1.0), ("ss", 3.0)):
            made_up_results(cli.cap_path(name, process), name, process, scale)

    # write two cells at a typical and a slow corner
    print(f"\nculm write --cell {' '.join(cells)} --corner {' '.join(corners)}")
    args = argparse.Namespace(cell=cells, corner=corners, source="surrogate")
    assert cli.cmd_write(args) == 0

    # load each process's tables once, for both cells
    assert loads == [("tt", ["sg13g2_dfrbp_1", "sg13g2_dlhq_1"]), ("ss", ["sg13g2_dfrbp_1", "sg13g2_dlhq_1"])]
    assert [(c, n) for c, n, _, _, _ in written] == [("typ_1p20V_25C", "sg13g2_dfrbp_1"),
                                                     ("typ_1p20V_25C", "sg13g2_dlhq_1"),
                                                     ("slow_1p08V_125C", "sg13g2_dfrbp_1"),
                                                     ("slow_1p08V_125C", "sg13g2_dlhq_1")]
    for corner, name, comment, values, charges in written:
        process, vdd, base = ("tt", 1.2, 100e-12) if corner == "typ_1p20V_25C" else ("ss", 1.08, 300e-12)
        assert f"mos_{process}" in comment and f"sweep run sweep-{process}" in comment
        assert values == {0: base + vdd * 1e-12}

        # take the charges of the corner's process, with its supply as the swing
        scale = 1.0 if process == "tt" else 3.0
        first = charges.pins["CLK" if name == "sg13g2_dfrbp_1" else "D"]
        want = (2e-15 * scale, 2.5e-15 * scale, vdd)
        assert (first.rise, first.fall, first.swing) == pytest.approx(want, rel=1e-12)
