"""Shared test settings."""

import pytest


# Give the session its own run cache
# Runs that the tests make are then neither taken from nor left in the
# user's cache, where the benches keep theirs.
@pytest.fixture(autouse=True, scope="session")
def run_cache(tmp_path_factory):
    patch = pytest.MonkeyPatch()
    patch.setenv("MAKFRAC_RUN_CACHE", str(tmp_path_factory.mktemp("run-cache")))
    yield
    patch.undo()
