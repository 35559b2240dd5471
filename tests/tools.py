"""The external tools the tests run, and the one way a test asks for them.

A missing tool fails the test with a message naming it, never passes it by: a
run without ``sta`` must not look green.  ``.ci/run`` installs what it can
and checks the versions; here only presence on PATH is asked.
"""
from __future__ import annotations

import shutil

import pytest

# name on PATH -> what it is (the versions .ci/run checks)
TOOLS = {
    "ngspice": "ngspice 45",
    "sta": "OpenSTA 3.1 (sta)",
    "yosys": "Yosys 0.69",
    "iverilog": "Icarus Verilog 13 (iverilog)",
    "vvp": "Icarus Verilog 13 runtime (vvp)",
    "make": "GNU make",
}


def missing(name: str) -> str:
    """The failure message for a tool that is not on PATH."""
    what = TOOLS.get(name, name)
    return f"{name} not found on PATH: this test needs {what} (see README, 'Two commands on a fresh machine')"


def tool(*names: str) -> str:
    """The path of the first name's executable; fails the calling test, naming
    the tool, when any of ``names`` is not on PATH."""
    paths = []
    for name in names:
        p = shutil.which(name)
        if p is None:
            pytest.fail(missing(name), pytrace=False)
        paths.append(p)
    return paths[0]
