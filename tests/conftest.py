"""Shared test fixtures."""
import pytest

from culm import kit
from culm.cells import load_cell
from culm.surrogate import cell_model, load_tables


@pytest.fixture(scope="session")
def root():
    return kit.kit_root()


@pytest.fixture(scope="session")
def dfrbp_model(root):
    return cell_model(load_cell("sg13g2_dfrbp_1"), root)


@pytest.fixture(scope="session")
def tt_tables(dfrbp_model, root, tmp_path_factory):
    """Device tables of every geometry and chain of sg13g2_dfrbp_1 at mos_tt, swept once."""
    folder = tmp_path_factory.mktemp("devices")
    print(f"\nngspice: device sweeps of sg13g2_dfrbp_1 at mos_tt in {folder}")
    return load_tables("tt", [dfrbp_model], folder / "tt.npz", folder / "run", root)
