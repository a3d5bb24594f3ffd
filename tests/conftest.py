import json
import shutil
from pathlib import Path

import pytest

from dampix import gmid, render, sizing, spec as specification

CASES = Path(__file__).parent / "cases"
HAND_SIZING = CASES / "hand_sizing.json"

# A coarse grid that sweeps in seconds, for tests of the sizing and of what reads the tables.
# The engine's own grid is finer; tests of the tables' accuracy build that one.
SMALL_GRID = {
    "widths": (0.3, 1.0, 4.0, 10.0),
    "lengths_above": (0.6, 1.0, 3.0, 10.0),
    "vsb": (0.0, 0.5, 1.5, 2.5),
    "vds": (0.01, 0.1, 0.3, 0.6, 1.0, 2.0, 3.0),
}


@pytest.fixture(scope="session")
def small_tables_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    gmid.build(folder, **SMALL_GRID)
    return folder


@pytest.fixture(scope="session")
def small_tables(small_tables_folder):
    tables = gmid.Tables(small_tables_folder)
    tables.corners = render.corners()
    return tables


@pytest.fixture(scope="session")
def small_sizing(small_tables, tmp_path_factory):
    """The default specification sized on the coarse tables, written as build/sizing.json."""
    sized = sizing.size(specification.load(), small_tables)
    build = tmp_path_factory.mktemp("sized")
    (build / "sizing.json").write_text(json.dumps(sized))
    return build / "sizing.json"


@pytest.fixture
def hand_build(tmp_path):
    """A build folder with the hand-sized stage as its sizing."""
    shutil.copy(HAND_SIZING, tmp_path / "sizing.json")
    return tmp_path
