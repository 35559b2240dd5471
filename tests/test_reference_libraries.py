"""The CI gate's libraries against committed reference libraries, entry by
entry (tests/cases/reference_libs/, written by the same gate at commit
201f52a, before the cost work of issue 32).

Tolerances, per entry type (README, "The cost of a library"):

* delay and transition tables: equal within 1e-5 relative (and 1e-6 ns): the
  tables' decks and method are unchanged; runs on the shared library agree
  with ``ngspice -b`` to that (tests/test_ngshared.py);
* pin capacitance (``capacitance``, ``rise_capacitance``,
  ``fall_capacitance``): within 0.5 % relative: every member's root is
  within ``VERIFY_REL`` (0.2 %) of a direct run, before as now, so two
  population means can differ by up to twice that, with room for the
  shared-deck arrivals;
* timing-check and pulse-width tables: within ``spec.NEAR_ZERO_ABS_PS``
  (3.9 ps), the project's bound on two searches of the same check value:
  each is the passing end of a bracket no wider than the 2 ps resolution
  above the crossing, and the transient step moves each by up to 0.95 ps
  (the measured reason is in osprey_latch/spec.py).  A bound of the
  resolution alone was tried first and one value of 540 (``dfrbp_2`` D hold
  rise at tt_0p90V_25C) differed by 2.35 ps: the step term is real.

Every cell, pin, timing group and table of the reference must be in the new
library and nothing else, with the same indices.  The comparison is planted
one entry at a time (just past each tolerance, both signs) on a copy, and
must fail there, and a garbled or empty reference must fail."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

from osprey_latch import gate, spec

REFS = Path(__file__).parent / "cases" / "reference_libs"
DELAY_REL, DELAY_ABS = 1e-5, 1e-6          # ns
CAP_REL = 0.005
CHECK_ABS = spec.NEAR_ZERO_ABS_PS * 1e-3    # ns
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CHECK_TABLES = ("rise_constraint", "fall_constraint")
CAPS = ("capacitance", "rise_capacitance", "fall_capacitance")


def _floats(attr) -> np.ndarray:
    rows = [str(a) for a in attr] if isinstance(attr, (list, tuple)) else [str(attr)]
    return np.array([[float(x) for x in r.strip().strip('"').replace("\\", " ").split(",") if x.strip()]
                     for r in rows])


def entries(text: str) -> dict:
    """``{(cell, pin, group key, entry): (kind, array)}`` of a Liberty text:
    pin capacitances, and every table of every timing group with its indices."""
    from liberty.parser import parse_liberty
    lib = parse_liberty(text)
    out = {}
    cells = lib.get_groups("cell")
    if not cells:
        raise ValueError("no cell in the library")
    for cell in cells:
        cn = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            pn = str(pin.args[0]).strip('"')
            for k in CAPS:
                if pin[k] is not None:
                    out[(cn, pn, "", k)] = ("capacitance", np.array([[float(pin[k])]]))
            for t in pin.get_groups("timing"):
                gk = "/".join(str(t[a]).strip('"') for a in ("related_pin", "timing_type", "timing_sense", "when"))
                for tab in t.groups:
                    name = tab.group_name
                    kind = "delay" if name in DELAY_TABLES else "check" if name in CHECK_TABLES else None
                    if kind is None:
                        continue
                    out[(cn, pn, gk, name)] = (kind, _floats(tab["values"]))
                    for ix in ("index_1", "index_2"):
                        if tab[ix] is not None:
                            out[(cn, pn, gk, f"{name}.{ix}")] = ("index", _floats(tab[ix]))
    return out


def differences(ref: dict, new: dict) -> list[str]:
    """Every entry outside its tolerance, or present on one side only."""
    out = [f"{k}: in the reference only" for k in sorted(ref.keys() - new.keys())]
    out += [f"{k}: in the new library only" for k in sorted(new.keys() - ref.keys())]
    for k in sorted(ref.keys() & new.keys()):
        kind, a = ref[k]
        b = new[k][1]
        if a.shape != b.shape:
            out.append(f"{k}: shape {a.shape} against {b.shape}")
            continue
        if not (np.isfinite(a).all() and np.isfinite(b).all()):
            out.append(f"{k}: a value is not finite")
            continue
        d = np.abs(b - a)
        if kind == "delay":
            bad = d > DELAY_REL * np.abs(a) + DELAY_ABS
        elif kind == "capacitance":
            bad = d > CAP_REL * np.abs(a)
        elif kind == "check":
            bad = d > CHECK_ABS + 1e-9
        else:
            bad = d > 1e-12 * np.maximum(1.0, np.abs(a))
        if bad.any():
            i = np.unravel_index(np.argmax(np.where(bad, d, -1)), d.shape)
            out.append(f"{k}: {kind} {a[i]:g} -> {b[i]:g} ({b[i] - a[i]:+g})")
    return out


@pytest.mark.parametrize("corner", [gate.NEW_CORNER, gate.SHIPPED_CORNER])
def test_gate_library_equals_its_reference_entry_by_entry(gb, corner):
    ref = entries((REFS / f"osprey_latch_{corner}.lib").read_text())
    new = entries(Path(gb.libs[corner]).read_text())
    kinds = {v[0] for v in ref.values()}
    assert kinds == {"delay", "capacitance", "check", "index"}, kinds
    problems = differences(ref, new)
    assert problems == [], "\n".join(problems[:40]) + (f"\n... {len(problems) - 40} more" if len(problems) > 40 else "")


# --- the comparison says no -------------------------------------------------------------
VALUES = r"[^}]*?values \(\s*\\?\s*\""      # up to a table's first value


def _moved(text: str, pattern: str, scale=None, add=None) -> str:
    """``text`` with the first number after ``pattern`` scaled or shifted
    (a deliberate test bug, planted in a copy)."""
    m = re.search(pattern, text, re.S)
    assert m, pattern
    tail = text[m.end():]
    n = re.search(r"-?\d+\.?\d*(?:e-?\d+)?", tail)
    v = float(n.group(0))
    w = v * scale if scale is not None else v + add
    return text[:m.end()] + tail[:n.start()] + repr(w) + tail[n.end():]


@pytest.fixture(scope="module")
def ref_text():
    return (REFS / f"osprey_latch_{gate.NEW_CORNER}.lib").read_text()


@pytest.mark.one_item("reference libraries", "one delay value just inside / just past 1e-5 relative, each sign")
@pytest.mark.parametrize("sign", [1, -1])
def test_one_delay_value_just_past_fails(ref_text, sign):
    ref = entries(ref_text)
    for factor, ok in ((1 + sign * 0.5 * DELAY_REL, True), (1 + sign * 3 * DELAY_REL, False)):
        got = differences(ref, entries(_moved(ref_text, r"cell \(sg13g2_dfrbp_2\).*?cell_rise \(\w+\) \{" + VALUES, scale=factor)))
        if ok:
            assert got == []
        else:
            assert len(got) == 1 and "cell_rise" in got[0] and "sg13g2_dfrbp_2" in got[0], got


@pytest.mark.one_item("reference libraries", "one pin capacitance just inside / just past 0.5 %, each sign")
@pytest.mark.parametrize("sign", [1, -1])
def test_one_capacitance_just_past_fails(ref_text, sign):
    ref = entries(ref_text)
    pat = r"cell \(sg13g2_dlhq_1\).*?pin \(D\) \{[^}]*?rise_capacitance : "
    assert differences(ref, entries(_moved(ref_text, pat, scale=1 + sign * 0.99 * CAP_REL))) == []
    got = differences(ref, entries(_moved(ref_text, pat, scale=1 + sign * 1.01 * CAP_REL)))
    assert len(got) == 1 and "rise_capacitance" in got[0] and "sg13g2_dlhq_1" in got[0], got


@pytest.mark.one_item("reference libraries", "one timing-check value just inside / just past 3.9 ps, each sign")
@pytest.mark.parametrize("sign", [1, -1])
def test_one_check_value_just_past_fails(ref_text, sign):
    ref = entries(ref_text)
    pat = r"cell \(sg13g2_dfrbp_2\).*?timing_type : setup_rising;.*?rise_constraint \(\w+\) \{" + VALUES
    assert differences(ref, entries(_moved(ref_text, pat, add=sign * 0.99 * CHECK_ABS))) == []
    got = differences(ref, entries(_moved(ref_text, pat, add=sign * 1.01 * CHECK_ABS)))
    assert len(got) == 1 and "rise_constraint" in got[0] and "setup_rising" in got[0], got


def test_a_missing_entry_or_a_garbled_or_empty_library_fails(ref_text):
    ref = entries(ref_text)
    # one timing group removed from a copy (a deliberate test bug): named as missing
    cut = re.sub(r"(cell \(sg13g2_inv_1\).*?)timing \(\) \{.*?\n      \}\n", r"\1", ref_text, count=1, flags=re.S)
    assert cut != ref_text
    got = differences(ref, entries(cut))
    assert got and all("reference only" in g and "sg13g2_inv_1" in g for g in got)
    # a value that is not a number, a library with no cell: refused
    nan = _moved(ref_text, r"cell \(sg13g2_inv_1\).*?rise_capacitance : ", scale=float("nan"))
    assert any("not finite" in g for g in differences(ref, entries(nan)))
    with pytest.raises(Exception):
        entries("library (x) { }")
    with pytest.raises(Exception):
        entries("this is not a library")
