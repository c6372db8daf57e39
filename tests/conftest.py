from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
NETLISTS = CASES / "netlist"


@pytest.fixture(scope="session")
def devices(tmp_path_factory):
    """One device folder for the session, so Magic draws each test device once."""
    return tmp_path_factory.mktemp("devices")
