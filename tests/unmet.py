"""The one place a test may be expected to fail: a row of UNMET.toml.

``marks(figure_id)`` gives the marks for a test (or a parameter) that asserts
a figure listed in UNMET.toml: a strict expected failure, restricted to a
failed assertion, so the run fails the moment the figure is met (its row must
then go) and any other error still fails.  For a figure not in the list it
gives no mark: the test asserts its bar as every other test does.

``agree(figure_id, **measured)``, called by such a test with what it
measured before it asserts the bar, compares the row's ``values`` with it
and raises :class:`ValuesDiffer` (not an assertion, so the expected-failure
mark does not swallow it) when they differ: a listed value cannot drift from
what CI measures.
"""
from __future__ import annotations

import pytest

from osprey_latch import unmet


class ValuesDiffer(Exception):
    """A row's values differ from what its CI test measures."""


def marks(figure_id: str) -> tuple:
    row = unmet.by_id().get(figure_id)
    if row is None:
        return ()
    return (pytest.mark.xfail(strict=True, raises=AssertionError,
                              reason=f"UNMET.toml {row.id}: {row.measured} (bar: {row.bar})"),)


def agree(figure_id: str, rows=None, **measured) -> None:
    """Raise ValuesDiffer when the row ``figure_id`` lists values other than
    ``measured`` (compared as numbers, relative 1e-9); nothing when the
    figure is not listed."""
    row = unmet.by_id(rows).get(figure_id)
    if row is None:
        return
    if row.values.keys() != measured.keys() or any(
            abs(float(row.values[k]) - float(v)) > 1e-9 * max(1.0, abs(float(v))) for k, v in measured.items()):
        raise ValuesDiffer(f"UNMET.toml {figure_id}: values {row.values} differ from what the test measures: {measured}")
