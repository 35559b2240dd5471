"""The pin-capacitance root (osprey_latch/measure/pincap.py) without ngspice:
a root confirmed within VERIFY_REL is accepted, one that is not is moved by
Newton steps and refused after MAX_REFINE of them, naming the pin and driver;
no capacitor in the grid is an error, never a default."""
import numpy as np
import pytest
from scipy.interpolate import CubicSpline

from osprey_latch.cells import load_cell
from osprey_latch.measure import pincap
from osprey_latch.measure.pincap import C_GRID, MAX_REFINE, MEMBERS, VERIFY_REL, PinCapError, PinCapStep


@pytest.fixture
def step(kit, header, corners):
    s = PinCapStep(load_cell("sg13g2_dfrbp_2", kit), header, corners["tt_0p90V_25C"], kit, {})
    s.fanout_slew = {1: 0.03, 4: 0.09}
    # a driver whose delay grows 20 ps per fF from 30 ps (arrival-matched: no receiver)
    d = [30e-12 + 20e-12 * c * 1e15 for c in C_GRID]
    s.splines = {(m, r): (CubicSpline(C_GRID, d), CubicSpline(C_GRID, np.full(len(C_GRID), 0.05)))
                 for m in MEMBERS for r in (True, False)}
    for x in s.searches:
        x.stage = None                     # every search arrival-matched: no arc spline needed
        x.T = 30e-12 + 20e-12 * 2.5        # the real pin: 2.5 fF
    return s


def test_root_found_and_accepted(step):
    step._solve_all()
    assert all(x.c == pytest.approx(2.5e-15, rel=1e-6) for x in step.searches)
    assert step._judge([(x, x.T * (1 + 0.5 * VERIFY_REL)) for x in step.searches]) == []
    cu = step.h.cap_unit
    assert step.sink["D"]["rise_capacitance"] == pytest.approx(2.5e-15 / cu, rel=1e-6)
    assert step.sink["D"]["method"] == {"rise": "arrival-matched", "fall": "arrival-matched"}


def test_just_past_the_confirmation_bar_takes_a_newton_step(step):
    step._solve_all()
    s0 = step.searches[0]
    others = [(x, x.T) for x in step.searches[1:]]
    nxt = step._judge([(s0, s0.T * (1 + 1.01 * VERIFY_REL))] + others)
    assert nxt == [step] and not s0.done and s0.tries == 1
    # the Newton step on the 20 ps/fF slope moves the root by the residual / slope
    assert s0.c == pytest.approx(2.5e-15 - 1.01 * VERIFY_REL * s0.T / 20e-12 * 1e-15, rel=1e-6)


def test_refused_after_max_refine(step):
    step._solve_all()
    s0 = step.searches[0]
    rest = [(x, x.T) for x in step.searches[1:]]
    step._judge([(s0, s0.T * 1.01)] + rest)
    with pytest.raises(PinCapError, match=r"sg13g2_dfrbp_2 pin CLK \(rise\).*driver inv_1 A fo1.*Newton"):
        for _ in range(MAX_REFINE):
            step._judge([(s0, s0.T * 1.01)])


def test_no_capacitor_in_the_grid_is_an_error(step):
    for x in step.searches:
        x.T = 30e-12 + 20e-12 * 40        # 40 fF: beyond the grid's 16 fF
    with pytest.raises(PinCapError, match="no capacitor in 0.5..16 fF"):
        step._solve_all()


def test_population_is_fixed():
    """Four drive-1 drivers at two corner slews, the measured cell on one and
    four reference loads, in this order (results keep the labels;
    tests/test_pincap.py reads the member 'inv_1 A fo1')."""
    want = []
    for d in ("inv_1 A", "nand2_1 A", "nor2_1 B", "buf_1 A"):
        for fo in ("fo1", "fo4"):
            want += [f"{d} {fo}", f"{d} {fo} load4"]
    assert [m.label for m in MEMBERS] == want
    assert pincap.REF_LOAD_PF == 0.003529 and pincap.REF_SLEW_NS == 0.05578


def _errors(step, rel_of_T):
    """Every curve's interpolation error set to ``rel_of_T`` of the real delay (slew error none)."""
    T = step.searches[0].T
    step.curve_error = {k: (rel_of_T * T, 0.0) for k in step.splines}


def test_root_within_its_spline_bound_is_accepted_without_a_confirmation(step):
    step._solve_all()
    _errors(step, 0.5 * VERIFY_REL)
    assert step._accept_bounded() == []                    # written, no run asked for
    assert all(x.done and x.bound == pytest.approx(0.5 * VERIFY_REL) for x in step.searches)
    pop = step.sink["D"]["population"]["rise"]
    assert all(p["bound"] == pytest.approx(0.5 * VERIFY_REL) and p["confirmed"] == [] for p in pop)


def test_one_curve_just_past_its_bound_is_confirmed_by_direct_runs_the_rest_accepted(step):
    step._solve_all()
    _errors(step, 0.5 * VERIFY_REL)
    bad = (MEMBERS[0], True)
    step.curve_error[bad] = (1.01 * VERIFY_REL * step.searches[0].T, 0.0)
    assert step._accept_bounded() == [step] and step.phase == "confirm-driver"
    waiting = [x for x in step.searches if not x.done]
    assert waiting and all((x.member, x.net_rise) == bad for x in waiting)
    assert step.sink == {}                                  # nothing written before every root is accepted
    jobs = step.jobs()                                      # one direct driver run per waiting root
    assert len(jobs) == len(waiting) and all(j.purpose == "capacitance: confirmations (driver)" for j in jobs)


def test_bound_adds_the_arc_curve_and_the_slew_error_through_the_arcs_slope(step):
    """A stage-matched root: driver delay error + arc error + |dR/dln s| x relative slew error."""
    from osprey_latch.measure.pincap import StageArc
    x = step.searches[0]
    x.stage = StageArc(x.pin, "CLK.rising_edge.any", 0, True, "Q", True)
    key = (x.stage.arc, x.member.load, "Q", "cell_rise")
    lns = np.log(np.geomspace(0.01, 1.0, 9))
    step.rsplines = {key: CubicSpline(lns, 100e-12 + 10e-12 * lns)}     # dR/dln s = 10 ps
    step.arc_error = {key: 0.3e-12}
    step.curve_error = {(x.member, x.net_rise): (0.2e-12, 0.01)}       # 1 % slew error
    x.c = 2.5e-15
    assert step.bound(x) == pytest.approx(0.2e-12 + 0.3e-12 + 10e-12 * 0.01)
