"""Characterised values against a direct run; rise/fall pairing."""
from dataclasses import replace
from pathlib import Path

import jinja2
import numpy as np
import pytest

from osprey_latch.cells import OutputArc, load_cell
from osprey_latch.measure.delay import MeasureError, characterise_arcs
from osprey_latch.spice import Job, run_one

CASES = Path(__file__).parent / "cases"
TOL = 0.005      # within 0.5 % of a direct ngspice run of the same point


def direct_clk_q(kit, corner, slew_ns, load_pf):
    t = jinja2.Template((CASES / "direct_dfrbp_2_clk_q.sp.j2").read_text(), undefined=jinja2.StrictUndefined)
    deck = t.render(corner_lib=kit.corner_lib, netlist=kit.cell_netlist, process=corner.process,
                    temp=corner.temperature, vdd=corner.vdd, slew_ns=slew_ns, load_pf=load_pf,
                    ramp=round(slew_ns / 0.6, 6))
    m = run_one(Job("direct dfrbp_2", deck, expect=("q_rise", "q_fall")), kit)
    return m["q_rise"] * 1e9, m["q_fall"] * 1e9


@pytest.fixture(scope="module")
def dfrbp_row(kit, header, corners, tmp_path_factory):
    """One slew row (7 loads) of dfrbp_2 CLK->Q at typ_1p20V_25C, characterised."""
    cell = load_cell("sg13g2_dfrbp_2", kit)
    arc = cell.delay_arcs[0]
    corner = corners["typ_1p20V_25C"]
    slew = header.delay_slews[1]
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("OSPREY_CACHE", str(tmp_path_factory.mktemp("cache")))
        tables = characterise_arcs(cell, [arc], header, corner, kit, slews=[slew], quiet=True)[arc.key]
    return corner, slew, tables


def test_characterised_equals_direct_run(kit, header, dfrbp_row):
    corner, slew, tables = dfrbp_row
    j = 3
    load = header.delay_loads[j]
    rise, fall = direct_clk_q(kit, corner, slew, load)
    assert tables[("Q", "cell_rise")][0, j] == pytest.approx(rise, rel=TOL)
    assert tables[("Q", "cell_fall")][0, j] == pytest.approx(fall, rel=TOL)


def test_swapped_rise_fall_would_be_caught(kit, header, dfrbp_row):
    """At this point rise and fall differ by far more than the tolerance, so a
    swapped pairing fails the comparison with the direct run."""
    corner, slew, tables = dfrbp_row
    j = 3
    rise, fall = direct_clk_q(kit, corner, slew, header.delay_loads[j])
    assert abs(rise - fall) / fall > 4 * TOL
    swapped_rise = tables[("Q", "cell_fall")][0, j]
    assert swapped_rise != pytest.approx(rise, rel=TOL)


def test_wrong_sense_is_refused(kit, header, corners, tmp_cache):
    """An inverter arc described as positive_unate makes the level checks fail:
    the output is not where the claimed direction says before/after the edge."""
    cell = load_cell("sg13g2_inv_1", kit)
    arc = cell.delay_arcs[0]
    wrong = replace(arc, outputs=(OutputArc("Y", "combinational", "positive_unate", ("cell_rise", "cell_fall")),))
    with pytest.raises(MeasureError, match="not settled"):
        characterise_arcs(cell, [wrong], header, corners["typ_1p20V_25C"], kit,
                          slews=[header.delay_slews[0]], loads=[header.delay_loads[0]], quiet=True)


def test_measured_edge_starts_from_a_settled_rail(kit, header, corners):
    """o21ai_1 B1->Y rise at ss_0p81V_m40C, slew 0.915 ns, 0.196 pF: with
    the first phase length the output still sits ~9 % of VDD off its rail when
    the measured edge starts (the delay came out 11 % short); the start check
    refuses that deck and the re-run with longer phases gives the settled
    value (3.0106 ns measured with phases 4x and 8x as long)."""
    from osprey_latch.measure.delay import NotSettled, decode, make_deck
    from osprey_latch.spice import run_jobs
    cell = load_cell("sg13g2_o21ai_1", kit)
    arc = next(a for a in cell.delay_arcs if a.key == "B1.combinational.nA1_A2")
    corner = corners["ss_0p81V_m40C"]
    dd = make_deck(cell, arc, header, corner, kit, 0.91522, [0.196])
    dd.result = run_jobs([dd.job], kit, quiet=True)[0]["measures"]
    with pytest.raises(NotSettled, match="before edge 1"):
        decode(dd, header, corner.vdd)
    tab = characterise_arcs(cell, [arc], header, corner, kit, slews=[0.91522], loads=[0.196],
                            quiet=True)[arc.key]
    assert tab[("Y", "cell_rise")][0, 0] == pytest.approx(3.0106, rel=0.002)


def test_preloaded_deck_equals_the_prefixed_one(kit, header, corners, tmp_cache):
    """A delay deck started from its state deck's .ic values measures what the
    deck that runs the state-loading clock pulse itself measures."""
    from osprey_latch.measure.delay import decode, make_deck, state_job
    cell = load_cell("sg13g2_dfrbp_2", kit)
    corner = corners["typ_1p20V_25C"]
    out = {}
    for arc in cell.delay_arcs:                       # CLK rising_edge and RESET_B clear
        assert state_job(cell, arc, header, corner, kit) is not None
        for keep in (True, False):
            dd = make_deck(cell, arc, header, corner, kit, header.delay_slews[3], [header.delay_loads[4]],
                           keep_prefix=keep)
            assert (".ic v(" in dd.job.deck) is not keep
            dd.result = run_one(dd.job, kit)
            out[(arc.key, keep)] = decode(dd, header, corner.vdd)
        for key, (v,) in out[(arc.key, True)].items():
            (w,) = out[(arc.key, False)][key]
            if "transition" not in key[1]:
                assert w == pytest.approx(v, rel=0.001), (arc.key, key)    # measured: within 0.06 %
            else:
                assert w == pytest.approx(v, rel=0.02), (arc.key, key)     # measured: within 1.1 %
