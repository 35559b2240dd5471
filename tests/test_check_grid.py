"""The refined constraint grid of the check-grid study (header_for(..., checks="refined")):
its index, and the templates the Liberty writer picks for it.  No ngspice."""
from __future__ import annotations

import json

import numpy as np

from liberty_cases import CORNER, HANDMADE, load_case
from osprey_latch.cells import load_cell
from osprey_latch.corners import load_corners
from osprey_latch.header import CONSTRAINT_TEMPLATE, MPW_TEMPLATE, REFINE_CHECK, header_for
from osprey_latch.liberty.writer import build_fragment, parse_text

CELL = "sg13g2_dlhq_1"


def test_refined_check_grid_index(kit, header):
    h6 = header_for(kit, checks="refined")
    h4 = header_for(kit, checks="shipped")
    s4, s6 = h4.constraint_slews, h6.constraint_slews
    assert len(s6) == len(s4) + REFINE_CHECK - 1
    assert set(s4) <= set(s6)                                   # every 4x4 point is kept
    assert all(a < b for a, b in zip(s6, s6[1:]))               # strictly increasing
    assert all(len(ix) == len(s6) for ix in h6.constraint.index)
    assert set(h4.mpw_slews) <= set(h6.mpw_slews) and list(h6.mpw_slews) == list(s6)
    assert s6[1] < s4[1] and s6[REFINE_CHECK] == s4[1]         # only the first interval is cut
    # the product's default is the refined grid; "shipped" selects the kit's 4x4 / 4
    assert (header.constraint.name, header.mpw.name) == (h6.constraint.name, h6.mpw.name)
    assert (h4.constraint.name, h4.mpw.name) == (CONSTRAINT_TEMPLATE, MPW_TEMPLATE)
    assert len(h4.constraint_slews) == 4


def test_dense_check_grid_halves_every_later_interval(kit):
    h6 = header_for(kit, checks="refined")
    hd = header_for(kit, checks="dense")
    s6, sd = h6.constraint_slews, hd.constraint_slews
    later = len(s6) - 1 - REFINE_CHECK                          # intervals after the refined first one
    assert len(sd) == len(s6) + later
    assert set(s6) <= set(sd) and list(hd.mpw_slews) == list(sd)
    assert list(sd[:REFINE_CHECK + 1]) == list(s6[:REFINE_CHECK + 1])
    for k in range(later):                                      # geometric midpoints, 4 digits
        a, m, b = sd[REFINE_CHECK + 2 * k: REFINE_CHECK + 2 * k + 3]
        assert m == float(f"{(a * b) ** 0.5:.4g}") and a < m < b
    assert hd.constraint.name == f"CONSTRAINT_{len(sd)}x{len(sd)}_dense"


def _groups(g, name):
    out = list(g.get_groups(name))
    for sub in g.groups:
        out += _groups(sub, name)
    return out


def test_writer_picks_refined_check_template(kit):
    h6 = header_for(kit, checks="refined")
    s = list(h6.constraint_slews)
    n = len(s)
    res = load_case(CELL)
    res.update(json.loads(HANDMADE.read_text())[CELL])
    res["grid"].update(constraint_slews=s, mpw_slews=list(h6.mpw_slews))
    grid = (0.05 + np.add.outer(np.arange(n), np.arange(n)) * 0.01).tolist()
    for c in res["constraints"]:
        for t in ("rise_constraint", "fall_constraint"):
            if c[t] is not None:
                c[t] = grid
    for m in res["mpw"]:
        for t in ("rise_constraint", "fall_constraint"):
            if m[t] is not None:
                m[t] = [0.1 + 0.01 * k for k in range(n)]
    corner = load_corners()[CORNER]
    lib = parse_text(build_fragment(load_cell(CELL, kit), res, h6, corner, 1.0), "fragment")
    templates = {str(t.args[0]).strip('"'): t for t in lib.get_groups("lu_table_template")}
    seen = set()
    for tname in ("rise_constraint", "fall_constraint"):
        for t in _groups(lib, tname):
            name = str(t.args[0]).strip('"')
            seen.add(name)
            assert name in (h6.constraint.name, h6.mpw.name)
            idx = t.get_array("index_1").flatten().tolist()
            assert np.allclose(idx, s)
            assert np.allclose(templates[name].get_array("index_1").flatten().tolist(), s)
            if name == h6.constraint.name:
                assert np.allclose(t.get_array("index_2").flatten().tolist(), s)
                assert np.allclose(templates[name].get_array("index_2").flatten().tolist(), s)
    assert seen == {h6.constraint.name, h6.mpw.name}
    # 4x4 results written with the refined-checks header pick the shipped templates
    res4 = load_case(CELL)
    res4.update(json.loads(HANDMADE.read_text())[CELL])
    lib4 = parse_text(build_fragment(load_cell(CELL, kit), res4, h6, corner, 1.0), "fragment")
    names4 = {str(t.args[0]).strip('"') for tn in ("rise_constraint", "fall_constraint") for t in _groups(lib4, tn)}
    assert names4 == {CONSTRAINT_TEMPLATE, MPW_TEMPLATE}
