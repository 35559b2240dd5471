"""osprey_latch.compare.checks: off-grid draws, the OpenSTA request and the
parser of its check values, the pass rule.  Fast: no ngspice, no OpenSTA.

The two ``tests/fixtures/sta_checks_dfrbp_2_*.txt`` files are OpenSTA 3.1.0's
output (banner dropped) for :func:`check_tcl` on a one-check view of a
library this project wrote for sg13g2_dfrbp_2 at tt_0p90V_25C (dev build,
osprey-latch characterise + liberty fragment/merge).  Point 0 is the grid
point (constrained 0.51636, related 1.263) / pulse slew 0.51636; point 1 is
(0.3, 0.7) / 0.3.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from osprey_latch.compare import checks as K
from osprey_latch.compare.direct import GRID_GAP, offgrid_points, seed_for
from osprey_latch.compare.sta_query import StaError

FIXTURES = Path(__file__).parent / "fixtures"      # recorded OpenSTA output (tests/fixtures/README.md)
GRID = (0.0186, 0.51636, 1.263, 2.5074)          # the header's CONSTRAINT_4x4 / mpw_CONSTRAINT_4x4 index


def _off(v, grid):
    return all(abs(v - g) / g > GRID_GAP * 0.99 for g in grid)   # 0.99: the draw rounds to 5 decimals


def test_offgrid_pairs_inside_and_off_every_line():
    for name in ("D.CLK.setup_rising.0", "RESET_B.CLK.removal_rising.1"):
        rng = np.random.default_rng(seed_for("tt_0p90V_25C", "sg13g2_dfrbp_2", name, "rise"))
        pts = offgrid_points(rng, GRID, GRID, 50)
        assert len(pts) == 50
        for c, r in pts:
            assert GRID[0] < c < GRID[-1] and GRID[0] < r < GRID[-1]
            assert _off(c, GRID) and _off(r, GRID)
        # both dimensions are spread over the range, not stuck in one interval
        assert min(c for c, _ in pts) < GRID[1] < max(c for c, _ in pts)
        assert min(r for _, r in pts) < GRID[1] < max(r for _, r in pts)


def test_offgrid_slews_inside_off_and_reproducible():
    a = K.offgrid_slews(np.random.default_rng(seed_for("c", "cell", "CLK.mpw.0", "high")), GRID, 40)
    b = K.offgrid_slews(np.random.default_rng(seed_for("c", "cell", "CLK.mpw.0", "high")), GRID, 40)
    c = K.offgrid_slews(np.random.default_rng(seed_for("c", "cell", "CLK.mpw.0", "low")), GRID, 40)
    assert a == b and a != c
    assert all(GRID[0] < s < GRID[-1] and _off(s, GRID) for s in a)


def test_check_tcl_puts_each_slew_on_its_pin():
    tcl = K.check_tcl(Path("/x/one.lib"), "CLK", "D", [(0.3, 0.7)], {"time": "ns", "capacitance": "pF"})
    assert "set_input_transition 0.3 [get_ports {D}]" in tcl          # constrained pin
    assert "set_input_transition 0.7 [get_ports {CLK}]" in tcl        # related pin
    assert "report_dcalc -min -from [get_pins {u1/CLK}] -to [get_pins {u1/D}]" in tcl
    assert "report_dcalc -max -from [get_pins {u1/CLK}] -to [get_pins {u1/D}]" in tcl
    assert "create_clock" not in tcl            # an ideal clock would replace the CLK input transition
    assert tcl.index("set_cmd_units -time ns") < tcl.index("set_input_transition")
    pulse = K.check_tcl(Path("/x/one.lib"), "CLK", "CLK", [(0.3, 0.3)], {"time": "ns", "capacitance": "pF"})
    assert pulse.count("set_input_transition") == 1


def test_check_values_setup_from_real_sta_output():
    text = (FIXTURES / "sta_checks_dfrbp_2_setup.txt").read_text()
    rise = K.check_values(text, "setup_rising", "rise_constraint", 2)
    fall = K.check_values(text, "setup_rising", "fall_constraint", 2)
    # point 0 is a grid point: the written table values (results JSON 0.257086437, 0.061854726)
    assert rise[0] == pytest.approx(0.25708604, abs=1e-8)
    assert fall[0] == pytest.approx(0.06185472, abs=1e-8)
    assert rise[1] == pytest.approx(0.24088071, abs=1e-8)
    assert fall[1] == pytest.approx(0.11880679, abs=1e-8)
    with pytest.raises(StaError, match="no hold check"):          # -min printed no hold: one-check view
        K.check_values(text, "hold_rising", "rise_constraint", 2)
    with pytest.raises(StaError, match="point 2"):
        K.check_values(text, "setup_rising", "rise_constraint", 3)


def test_check_values_pulse_width_from_real_sta_output():
    text = (FIXTURES / "sta_checks_dfrbp_2_mpw.txt").read_text()
    high = K.check_values(text, "min_pulse_width", "rise_constraint", 2)
    low = K.check_values(text, "min_pulse_width", "fall_constraint", 2)
    assert high[0] == pytest.approx(0.86060011, abs=1e-8) and low[0] == pytest.approx(0.86060011, abs=1e-8)
    # at 0.3 the table's first interval: high 0.30865 .. 0.8606, low 0.33362 .. 0.8606 (written values)
    assert high[1] == pytest.approx(0.62068367, abs=1e-8)
    assert low[1] == pytest.approx(0.63153863, abs=1e-8)
    for v, a in ((high[1], 0.3086455265497184), (low[1], 0.33361881024837975)):
        assert v == pytest.approx(a + (0.3 - 0.0186) / (0.51636 - 0.0186) * (0.8606 - a), abs=1e-6)


def test_check_values_refuses_disagreeing_reports():
    text = (FIXTURES / "sta_checks_dfrbp_2_mpw.txt").read_text()
    # the -max block of point 1 made different from its -min block
    i = text.index("@@ 1|max")
    bad = text[:i] + text[i:].replace("Check = 0.62068367", "Check = 0.7", 1)
    with pytest.raises(StaError, match="different"):
        K.check_values(bad, "min_pulse_width", "rise_constraint", 2)


def _row(spice, liberty):
    return K.CheckRow("c", "cell", "D vs CLK setup_rising", "setup_rising", "rise_constraint", 0.3, 0.7,
                      spice, liberty, 1e-9)


def test_rule_near_zero_and_relative():
    assert K.NEAR_ZERO_ABS_PS == pytest.approx(3.9)
    assert K.NEAR_ZERO_LIMIT_NS == pytest.approx(0.078)
    near = _row(0.010, 0.0138)                      # 10 ps, error +3.8 ps
    assert near.near_zero and near.err_ps == pytest.approx(3.8) and near.ok
    assert not _row(0.010, 0.0140).ok               # +4.0 ps
    assert not _row(-0.070, -0.0745).ok             # still near zero (70 ps < 78 ps): -4.5 ps
    far = _row(0.200, 0.2098)                       # +4.9 %
    assert not far.near_zero and far.ok
    assert not _row(0.200, 0.2102).ok               # +5.1 %
    assert not _row(-0.200, -0.189).ok              # -5.5 %


def test_section_flags_failures():
    class S:
        ran, cached = 3, 0
    from osprey_latch.corners import load_corners
    corner = load_corners()["tt_0p90V_25C"]
    md, ok = K.check_section([_row(0.2, 0.201), _row(0.01, 0.0105)], corner, 4, S, 1.0)
    assert ok and "| pass |" in md
    md, ok = K.check_section([_row(0.2, 0.201), _row(0.01, 0.016)], corner, 4, S, 1.0)
    assert not ok and "**over**" in md and "+6.00" in md


def test_section_counts_pessimistic_and_optimistic_misses_apart():
    class S:
        ran, cached = 3, 0
    from osprey_latch.corners import load_corners
    corner = load_corners()["tt_0p90V_25C"]
    rows = [_row(0.01, 0.016),       # +6.0 ps near zero: Liberty larger, pessimistic
            _row(0.2, 0.22),         # +10 %: pessimistic
            _row(0.2, 0.18),         # -10 %: optimistic
            _row(0.2, 0.201)]        # inside the rule: counted in neither
    md, ok = K.check_section(rows, corner, 4, S, 1.0)
    assert not ok
    assert "**2** pessimistic and **1** optimistic" in md
    assert "worst optimistic: cell D vs CLK setup_rising rise -10.00 %" in md
    assert "| 2 / 1 | **over** |" in md


@pytest.mark.one_item("validation, timing-check section",
                      "one of four values just inside / just past the rule, pessimistic and optimistic, ps "
                      "(near zero) and % terms")
@pytest.mark.parametrize("direct,liberty,ok,shown", [
    (0.010, 0.00615, True, "-3.85 ps"),       # near zero, optimistic, just inside 3.9 ps
    (0.010, 0.00605, False, "-3.95 ps"),      # ... just past
    (0.200, 0.1902, True, "-4.90 %"),         # off zero, optimistic, just inside 5 %
    (0.200, 0.1898, False, "-5.10 %"),        # ... just past
    (0.010, 0.01385, True, "+3.85 ps"),       # the pessimistic twins
    (0.010, 0.01395, False, "+3.95 ps"),
    (0.200, 0.2098, True, "+4.90 %"),
    (0.200, 0.2102, False, "+5.10 %"),
])
def test_section_one_value_past_the_rule_while_the_rest_pass(direct, liberty, ok, shown):
    """One value moved to just inside / just past the rule, on either side (pessimistic /
    optimistic) and under either term (ps near zero, % off zero), three others inside."""
    class S:
        ran, cached = 3, 0
    from osprey_latch.corners import load_corners
    corner = load_corners()["tt_0p90V_25C"]
    rest = [_row(0.2, 0.201), _row(0.03, 0.0315), _row(-0.3, -0.306)]      # +0.5 %, +1.5 ps, -2.0 %
    md, got = K.check_section(rest + [_row(direct, liberty)], corner, 4, S, 1.0)
    assert got is ok, md
    assert shown in md
    side = "pessimistic" if liberty > direct else "optimistic"
    if ok:
        assert "**over**" not in md
    else:
        n = (1, 0) if side == "pessimistic" else (0, 1)
        assert f"**{n[0]}** pessimistic and **{n[1]}** optimistic" in md, md
        assert f"| {n[0]} / {n[1]} | **over** |" in md, md
