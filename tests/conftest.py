import os
from pathlib import Path

import pytest

from osprey_latch.corners import load_corners
from osprey_latch.header import header_for
from osprey_latch.kit import Kit

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"


@pytest.fixture(scope="session")
def kit():
    return Kit.from_env()


@pytest.fixture(scope="session")
def header(kit):
    return header_for(kit)


@pytest.fixture(scope="session")
def corners():
    return load_corners()


@pytest.fixture(scope="session")
def gb():
    """The CI gate's build (osprey_latch.gate): the fixed sample characterised and
    written afresh, through the run cache (``make test`` builds it first, with
    its progress shown, so this is then all cache hits)."""
    from osprey_latch import gate
    from tools import tool
    tool("ngspice")                 # a missing simulator fails here, named
    return gate.build(quiet=False)


@pytest.fixture
def tmp_cache(tmp_path, monkeypatch):
    """A private, empty run cache and build folder for one test."""
    monkeypatch.setenv("OSPREY_CACHE", str(tmp_path / "cache"))
    monkeypatch.setenv("OSPREY_BUILD", str(tmp_path / "build"))
    return tmp_path / "cache"
