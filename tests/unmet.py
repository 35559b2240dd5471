"""The one place a test may be expected to fail: a row of UNMET.toml.

``marks(figure_id)`` gives the marks for a test (or a parameter) that asserts
a figure listed in UNMET.toml: a strict expected failure, restricted to a
failed assertion, so the run fails the moment the figure is met (its row must
then go) and any other error still fails.  For a figure not in the list it
gives no mark: the test asserts its bar as every other test does.
"""
from __future__ import annotations

import pytest

from osprey_latch import unmet


def marks(figure_id: str) -> tuple:
    row = unmet.by_id().get(figure_id)
    if row is None:
        return ()
    return (pytest.mark.xfail(strict=True, raises=AssertionError,
                              reason=f"UNMET.toml {row.id}: {row.measured} (bar: {row.bar})"),)
