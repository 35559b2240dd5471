"""Issue 8: the CI gate on the fixed sample (osprey_latch.gate).

From a clean clone with nothing cached this characterises the sample with
ngspice, writes its Liberty afresh, and asserts the mission's bars:

* OpenSTA reads every written library with no Warning/Error line; Yosys reads
  it and maps the 4-bit counter onto it with ``sg13g2_dfrbp_2`` as the flop;
* re-characterised ``typ_1p20V_25C`` against the kit's shipped tables: median
  |error| <= 25 % per arc type (delays, transitions, capacitance) and per
  check type (values not near zero);
* the new corner's library, as OpenSTA computes it, against direct ngspice
  runs at seeded off-grid points: worst |error| <= 5 % (delays and
  transitions); whole timed paths <= 10 %.

The SDF written afresh and the planted faults are in tests/test_faults.py and
tests/test_sdf_*.py, which run in the same ``make test``.
"""
from __future__ import annotations

import pytest

from osprey_latch import gate
from osprey_latch.cells import load_cell
from osprey_latch.spec import MEDIAN_PLAIN_PCT as BAR_MEDIAN_PCT
from osprey_latch.spec import MEDIAN_PLAIN_PCT as BAR_CHECK_MEDIAN_PCT
from osprey_latch.spec import OFFGRID_WORST_PCT as BAR_DELAY_PCT
from osprey_latch.spec import PATH_WORST_PCT as BAR_PATH_PCT
from osprey_latch.results import load, result_path


@pytest.fixture(scope="module")
def cells(kit):
    return [load_cell(n, kit) for n in gate.CELLS]


@pytest.mark.parametrize("corner", [gate.NEW_CORNER, gate.SHIPPED_CORNER])
def test_sta_and_yosys_read_the_written_library(gb, corner):
    from osprey_latch.liberty.check import run_sta, yosys_read
    lib = gb.libs[corner]
    sta = run_sta([lib])
    assert sta.rc == 0 and sta.problems == [], sta.output[-2000:]
    yr = yosys_read(lib)
    assert yr.rc == 0 and yr.problems == [], yr.output[-2000:]


def test_counter_maps_onto_the_written_library_with_dfrbp_2(gb, tmp_path):
    from osprey_latch.liberty.check import COUNTER, run_sta, yosys_map
    lib = gb.libs[gate.NEW_CORNER]
    m = yosys_map(lib, COUNTER, "counter4")
    assert m.run.problems == [] and m.unmapped == [], m.run.output[-2000:]
    assert {c: n for c, n in m.cells.items() if "df" in c or "dl" in c} == {"sg13g2_dfrbp_2": 4}
    assert set(m.cells) <= set(gate.CELLS)
    v = tmp_path / "counter4.v"
    v.write_text(m.netlist)
    linked = run_sta([lib], v, "counter4")
    assert linked.rc == 0 and linked.problems == [], linked.output[-2000:]


def test_shipped_corner_median_per_arc_type(gb, kit, cells):
    from osprey_latch.commands.compare import _measure_at
    from osprey_latch.compare.shipped import compare_cell, summarise
    corner = gb.corners[gate.SHIPPED_CORNER]
    shipped = kit.shipped_lib(corner.name)
    points = []
    for cell in cells:
        res = load(result_path(corner.name, cell.name, gb.results))
        p, _ = compare_cell(res, cell.kind, cell.spice_pins, shipped, _measure_at(cell, corner, kit, []))
        points += p
    rows = {r["category"]: r for r in summarise(points)}
    # the sample covers every arc type but the clear/preset-free ones it lacks: name them
    assert {"combinational/transparent", "edge", "clear/preset", "clock-gate", "transition",
            "capacitance"} <= set(rows)
    for cat, r in rows.items():
        assert r["median_abs"] <= BAR_MEDIAN_PCT, (cat, r)


def test_shipped_corner_checks_median_per_check_type(gb, kit):
    from osprey_latch.compare.constraints import compare_cell, summarise
    corner = gb.corners[gate.SHIPPED_CORNER]
    shipped = kit.shipped_lib(corner.name)
    points = []
    for name in gate.SEQ:
        cell = load_cell(name, kit)
        res = load(result_path(corner.name, name, gb.results))
        p, _ = compare_cell(res, cell.spice_pins, shipped)
        points += p
    rows = {r["category"]: r for r in summarise(points)}
    assert {"setup", "hold", "recovery", "removal", "mpw"} <= set(rows)
    for cat, r in rows.items():
        if "median_abs" in r:
            assert r["median_abs"] <= BAR_CHECK_MEDIAN_PCT, (cat, r)


def test_offgrid_delays_and_transitions_within_5_percent(gb, kit, cells):
    from osprey_latch.compare.direct import validate_delays
    from osprey_latch.header import header_for
    corner = gb.corners[gate.NEW_CORNER]
    rows = validate_delays(cells, corner, kit, header_for(kit), gb.libs[gate.NEW_CORNER],
                           n_points=gate.OFFGRID_POINTS, label="gate validate", stats=gb.stats)
    arcs = {(r.cell, r.arc, r.output) for r in rows}
    assert len(arcs) == sum(len(a.outputs) for c in cells for a in c.delay_arcs)
    worst = max(rows, key=lambda r: abs(r.err_pct))
    assert abs(worst.err_pct) <= BAR_DELAY_PCT, worst


def test_whole_paths_within_10_percent(gb, kit):
    from osprey_latch.compare.paths import PATHS, validate_paths
    from osprey_latch.header import header_for
    corner = gb.corners[gate.NEW_CORNER]
    md, ok = validate_paths(corner, kit, header_for(kit), gb.libs[gate.NEW_CORNER])
    rows = [l for l in md.splitlines() if l.startswith("| ") and not l.startswith("| path")]
    assert len(rows) == 2 * 2 * len(PATHS)          # two clock slews, rise and fall end edge
    errs = [abs(float(l.rstrip(" |").rsplit("|", 1)[1])) for l in rows]
    assert max(errs) <= BAR_PATH_PCT, md
    assert ok
