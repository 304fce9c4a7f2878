import pytest

from designs.cyclic_adc.memory_cell import memory_cell
from slicetile.cli import build


@pytest.fixture(scope="session")
def memory_cell_top():
    """One memory cell for the whole session; tests only read it."""
    return memory_cell("sky130")


@pytest.fixture(scope="session")
def memory_cell_views(tmp_path_factory):
    """The memory cell's views as the command line writes them, by file name."""
    out = tmp_path_factory.mktemp("memory_cell_views")
    return {path.name: path for path in build("sky130", ["memory_cell"], out)}
