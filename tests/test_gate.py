"""The CI gate on the fixed sample (osprey_latch.gate).

From a clean clone with nothing cached this characterises the sample with
ngspice, writes its Liberty afresh, and asserts the specification's bars:

* OpenSTA reads every written library with no Warning/Error line; Yosys reads
  it and maps the 4-bit counter onto it with ``sg13g2_dfrbp_2`` as the flop;
* re-characterised ``typ_1p20V_25C`` against the kit's shipped tables: median
  |error| <= 25 % per arc type (delays, transitions, capacitance) and per
  check type (values not near zero);
* the new corner's library, as OpenSTA computes it, against direct ngspice
  runs at seeded off-grid points: worst |error| <= 5 % (delays and
  transitions); whole timed paths <= 10 %.

Each bar is decided by its gate in osprey_latch/gates.py (bars from spec.py;
tests/test_gates.py runs every gate just inside and just past its limit).
The SDF written afresh and the planted faults are in tests/test_faults.py and
tests/test_sdf_*.py, which run in the same ``make test``.
"""
from __future__ import annotations

import pytest

from osprey_latch import gate, gates
from osprey_latch.cells import load_cell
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
    from osprey_latch.compare.shipped import compare_cell, gate_errors
    corner = gb.corners[gate.SHIPPED_CORNER]
    shipped = kit.shipped_lib(corner.name)
    points = []
    for cell in cells:
        res = load(result_path(corner.name, cell.name, gb.results))
        p, _ = compare_cell(res, cell.kind, cell.spice_pins, shipped, _measure_at(cell, corner, kit, []))
        points += p
    errors = gate_errors(points)
    # the sample covers every arc type
    assert {"combinational/transparent", "edge", "clear/preset", "clock-gate", "transition",
            "capacitance"} <= set(errors)
    v = gates.median_arc_types(errors)
    assert v.ok, v.detail


def test_shipped_corner_checks_median_per_check_type(gb, kit):
    from osprey_latch.compare.constraints import compare_cell, gate_values
    corner = gb.corners[gate.SHIPPED_CORNER]
    shipped = kit.shipped_lib(corner.name)
    points = []
    for name in gate.SEQ:
        cell = load_cell(name, kit)
        res = load(result_path(corner.name, name, gb.results))
        p, _ = compare_cell(res, cell.spice_pins, shipped)
        points += p
    values = gate_values(points)
    assert {"setup", "hold", "recovery", "removal", "mpw"} <= set(values)
    v = gates.median_check_types(values)          # values near zero left out inside the gate
    assert v.ok, v.detail


def test_offgrid_delays_and_transitions_within_5_percent(gb, kit, cells):
    from osprey_latch.commands.validate import gate_errors
    from osprey_latch.compare.direct import validate_delays
    from osprey_latch.header import header_for
    corner = gb.corners[gate.NEW_CORNER]
    rows = validate_delays(cells, corner, kit, header_for(kit), gb.libs[gate.NEW_CORNER],
                           n_points=gate.OFFGRID_POINTS, label="gate validate", stats=gb.stats)
    arcs = {(r.cell, r.arc, r.output) for r in rows}
    assert len(arcs) == sum(len(a.outputs) for c in cells for a in c.delay_arcs)
    by_kind = {kind: gate_errors(rows, kind) for kind in gates.DELAY_KINDS}
    assert sum(map(len, by_kind.values())) == len(rows) and all(by_kind.values())
    for kind, errors in by_kind.items():          # delays and transitions, each against the bar
        v = gates.offgrid_worst(kind, errors)
        assert v.ok, v.detail


def test_whole_paths_within_10_percent(gb, kit):
    from osprey_latch.compare.paths import PATHS, validate_paths
    from osprey_latch.header import header_for
    corner = gb.corners[gate.NEW_CORNER]
    md, ok = validate_paths(corner, kit, header_for(kit), gb.libs[gate.NEW_CORNER])
    rows = [l for l in md.splitlines() if l.startswith("| ") and not l.startswith("| path")]
    assert len(rows) == 2 * 2 * len(PATHS)          # two clock slews, rise and fall end edge
    errors = []
    for l in rows:
        cells = [c.strip() for c in l.strip(" |").split("|")]
        errors.append((f"{cells[0]} @ {cells[1]} ns {cells[2]}", float(cells[-1])))
    v = gates.paths_worst(errors)
    assert v.ok, v.detail + "\n" + md
    assert ok == v.ok


def test_long_chain_within_3_percent_at_tt(gb, kit):
    """One long mixed chain (dfrbp_2 -> 20 gates, fanout 1-3 ->
    dlhq_1 D) as one transistor-level netlist against OpenSTA from the
    gate's library at tt_0p90V_25C: every clock slew and end edge within 3 %."""
    from osprey_latch.compare import chains
    from osprey_latch.header import header_for
    corner = gb.corners[gate.NEW_CORNER]
    p = chains.CI_CHAIN
    on, extra = chains.gate_count(p)
    assert 15 <= on <= 30 and extra > 0
    assert {c for _, c, _ in p.instances} <= set(gate.CELLS)
    rows = chains.measure([p], corner, kit, header_for(kit), gb.libs[gate.NEW_CORNER])
    assert {(r["slew"], r["edge"]) for r in rows} == {(s, e) for s in chains.PATH_CLOCK_SLEWS_NS
                                                      for e in ("rise", "fall")}
    # a chain of 20 gates at tt takes ~3 ns; OpenSTA's arrival is a real number, not a stub
    assert all(2.0 < r["spice"] < 6.0 and r["sta"] > 0 for r in rows), rows
    v = gates.chains_worst([(f"{r['chain']} @ {r['slew']:g} ns {r['edge']}", r["error"]) for r in rows])
    assert v.ok, v.detail + "\n" + chains.section(rows, corner)[0]
    assert chains.verdicts(rows, corner) == (v, None)     # the report decides alike; tt is not the slow corner
