# ============================================================================
# conftest.py                     Shared fixtures
# ============================================================================

import pytest

from zapsampler import cells, leaves


@pytest.fixture(scope="session")
def leaf_paths(tmp_path_factory):
    """Every leaf of the catalogue, drawn once for the session."""
    folder = tmp_path_factory.mktemp("leaves")
    wanted = [leaf for primitive in cells.primitives().values() for leaf in primitive.leaves()]
    return leaves.make(wanted, folder)
