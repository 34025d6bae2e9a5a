import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="session")
def build_dir(tmp_path_factory):
    """A fresh build of the whole library, independent of `make`."""
    from edgeslice import library
    d = tmp_path_factory.mktemp("build")
    library.build_all(out=d)
    return d


@pytest.fixture(scope="session")
def loop_results(build_dir):
    """The whole verification loop on every cell (parallel)."""
    from edgeslice import loop
    return loop.verify_all(build=build_dir)
