"""Planted faults (osprey-latch specification, 8.9 and 9.6).  Each fault is planted in a copy of a correct input
and must be caught by a check on the named arc by a value outside the check's
tolerance, while the same check passes on the correct input.

ngspice work is small and cached (build/cache/spice): the SDF faults run on
dfrbp_2 + buf_1 characterised at the three default corners on a 2x2 grid
(osprey_latch.faults.sdfcase), the Liberty faults on the typ_1p20V_25C library
written from tests/cases/results and two off-grid direct runs, faults 5-7 on
a handful of decks."""
from __future__ import annotations

import pytest

from osprey_latch import gates
from osprey_latch.faults import plant
from osprey_latch.faults.sdfcase import small_case
from osprey_latch.faults.suite import (BAR_PCT, fault_flop_length, fault_latch_length, fault_liberty_rise_fall,
                                       fault_liberty_units, fault_sce_polarity, fault_sdf_min_max,
                                       fault_sdf_rise_fall, fault_sdf_timescale, sdf_run)
from osprey_latch.spice import RunStats

STATS = RunStats()


@pytest.fixture(scope="module")
def run(kit, tmp_path_factory):
    work = tmp_path_factory.mktemp("faults_sdf")
    case = small_case(kit, work / "small", STATS)
    return sdf_run(case, work / "sdf")


def _check(r):
    """Every expected catch is outside its tolerance with the correct input inside;
    every arc that must stay inside does (gates.planted_fault)."""
    assert r.caught, "no arc is expected to catch the fault"
    for c in r.catches:
        if c.expect is not None:
            v = gates.planted_fault(c.measured, c.reference, c.tolerance, c.expect, f"{c.fault} {c.arc}")
            assert v.ok, v.detail
    v = gates.fault_suite([(c.arc, c.measured, c.reference, c.tolerance, c.expect)
                           for c in r.catches if c.expect is not None])
    assert v.ok and v.value == 0, v.detail
    assert r.ok, r.problems()


# ----------------------------------------------------------------- the proof itself
def test_iopath_value_proof_passes_on_the_correct_sdf_in_ns_and_ps(run):
    from osprey_latch.sdf.audit import prove_iopaths
    from osprey_latch.sdf.parse import parse_sdf
    from osprey_latch.sdf.writer import ANALYSIS
    for path, res in ((run.sdf_ns, 1e-12), (run.sdf_ps, 1e-15)):
        proofs = prove_iopaths(parse_sdf(path), run.corner_sdfs, ANALYSIS)
        # u_ff: CLK->Q, CLK->Q_N (rise+fall), RESET_B->Q (fall), RESET_B->Q_N (rise) x 3 positions
        assert len(proofs) == 6 * 3
        for p in proofs:
            v = gates.sdf_iopath(p.sdf_seconds, p.sta_seconds, res, p.label(), "s")
            assert v.ok, v.detail
            assert v.bar == pytest.approx(0.5 * res, rel=1e-5)


# ------------------------------------------------------------------------- fault 1
@pytest.mark.one_item("SDF IOPATH value proof",
                      "one number (one corner of one transition of one arc) moved by one written step, up "
                      "and down, in the 1ns SDF: it alone fails, the other corners and arcs pass")
@pytest.mark.parametrize("pos", [0, 1, 2], ids=["fast", "typ", "slow"])
def test_iopath_value_proof_one_corner_of_one_arc_moved(run, pos, tmp_path):
    import re
    from osprey_latch.corners import ROLES
    from osprey_latch.sdf.audit import prove_iopaths
    from osprey_latch.sdf.parse import parse_sdf
    from osprey_latch.sdf.writer import ANALYSIS
    text = run.sdf_ns.read_text()
    line = next(l for l in text.splitlines() if "(IOPATH" in l)
    trip = re.search(r"\((-?\d+\.(\d+)):(-?\d+\.\d+):(-?\d+\.\d+)\)", line)
    vals, decimals = [trip.group(1), trip.group(3), trip.group(4)], len(trip.group(2))
    n = len(prove_iopaths(parse_sdf(run.sdf_ns), run.corner_sdfs, ANALYSIS))
    for step in (+1, -1):
        moved = list(vals)
        moved[pos] = f"{float(vals[pos]) + step * 10.0 ** -decimals:.{decimals}f}"
        new = line.replace(trip.group(0), "(" + ":".join(moved) + ")", 1)
        path = tmp_path / f"one_{step:+d}.sdf"
        path.write_text(text.replace(line, new, 1))
        proofs = prove_iopaths(parse_sdf(path), run.corner_sdfs, ANALYSIS)
        bad = [q for q in proofs if not q.ok]
        assert len(proofs) == n and len(bad) == 1, [q.label() for q in bad]
        assert bad[0].role == ROLES[pos] and bad[0].transition == "rise"
        v = bad[0].verdict()
        assert not v.ok and bad[0].label() in v.detail
        # one step (1 ps) off a value that agreed within half a step: past the bar by at most a step
        assert v.bar < v.value <= 3 * v.bar


def test_fault1_min_max_swap_caught_on_every_arc_where_fast_differs_from_slow(run):
    r = fault_sdf_min_max(run)
    assert len(r.differ) == 6                     # every value of the flop differs between ff and ss
    assert r.caught_keys == r.differ
    _check(r)
    # caught by far: the fast and slow corners differ by hundreds of ps on this flop
    assert min(c.measured for c in r.caught) > 100.0


# ------------------------------------------------------------------------- fault 2
def test_fault2_sdf_rise_fall_swap_caught_on_clk_q_only(run):
    r = fault_sdf_rise_fall(run)
    caught = {c.arc.split(" @")[0] for c in r.catches if c.caught}
    assert caught == {"u_ff (dfrbp_2) IOPATH (posedge CLK) Q rise", "u_ff (dfrbp_2) IOPATH (posedge CLK) Q fall"}
    _check(r)


def test_fault2_liberty_rise_fall_swap_fails_the_direct_comparison(kit, tmp_path):
    r = fault_liberty_rise_fall(kit, tmp_path, RunStats())
    _check(r)
    pre = [c for c in r.catches if c.fault == "2 (precondition)"]
    assert len(pre) == 2 and all(gates.planted_fault(c.measured, None, BAR_PCT).ok for c in pre)  # rise, fall > 5 % apart
    lib = [c for c in r.catches if c.fault == "2 (Liberty)"]
    caught = {c.arc.split(" @")[0] for c in lib if c.expect}
    # caught on the delays and on the transitions, at both points; Q_N must stay inside
    assert caught == {f"dfrbp_2 CLK->Q {t}" for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    assert len([c for c in lib if c.expect]) == 8 and len([c for c in lib if c.expect is False]) == 8
    for c in lib:
        v = gates.planted_fault(c.measured, c.reference, BAR_PCT, c.expect, c.arc)
        assert v.ok, v.detail
    transitions = [c for c in lib if c.expect and "transition" in c.arc]
    assert len(transitions) == 4 and all(c.caught for c in transitions)


# ------------------------------------------------------------------------- fault 3
def test_fault3_timescale_1ns_over_ps_is_caught_by_values_and_in_icarus(run):
    r = fault_sdf_timescale(run)
    _check(r)
    ic = [c for c in r.catches if c.fault == "3 (Icarus)"]
    assert len(ic) == 6                                   # rise/fall x -T min/typ/max
    for c in ic:
        assert c.reference < 1e-3                         # correct SDF: Icarus equals the Liberty value
        assert c.measured > 1e5                           # faulted: off by ~1000 x a few hundred ps
    proof = [c for c in r.catches if c.fault == "3 (value proof)"]
    assert len(proof) == 6 and all(c.measured > 1e5 for c in proof)


# ------------------------------------------------------------------------- fault 4
def test_fault4_liberty_unit_off_by_1000_is_caught_on_clk_q(kit, tmp_path):
    r = fault_liberty_units(kit, tmp_path, RunStats())
    _check(r)
    kinds = {c.fault for c in r.catches}
    assert kinds == {"4 (time_unit 1ns -> 1ps)", "4 (capacitive_load_unit pf -> ff)"}
    cap = [c for c in r.catches if "capacitive" in c.fault]
    assert all(c.measured > 1e4 for c in cap)            # load read 1000x further out: hundreds of times slower


# ------------------------------------------------------------------------- fault 5
def test_fault5_wrong_sce_polarity_is_refused_by_the_level_checks(kit, tmp_path):
    r = fault_sce_polarity(kit, tmp_path, RunStats())
    _check(r)
    assert len(r.caught) == 2                             # both CLK arcs (data D and data SCD)
    for c in r.caught:
        assert c.measured > 0.9 * 1.2                     # the output sits at the other rail
        assert c.reference < 0.01


# ---------------------------------------------------------------------- faults 6, 7
def _by(r, arc_part, table):
    return [c for c in r.catches if arc_part in c.arc and f") {table} @" in c.arc]


def test_fault6_latch_q_pull_down_doubled_caught_on_q_fall_only(kit):
    r = fault_latch_length(kit, RunStats())
    _check(r)
    for arc in ("D->Q", "GATE->Q"):
        assert all(gates.planted_fault(c.measured, None, BAR_PCT, True).ok for c in _by(r, arc, "cell_fall"))
        assert all(gates.planted_fault(c.measured, None, BAR_PCT, False).ok for c in _by(r, arc, "cell_rise"))
        assert len(_by(r, arc, "cell_fall")) == 2


def test_fault7_flop_q_pull_down_doubled_caught_on_q_fall_arcs(kit):
    r = fault_flop_length(kit, RunStats())
    _check(r)
    assert {c.arc.split(" @")[0] for c in r.caught} == {"dfrbp_2 CLK->Q (rising_edge) cell_fall",
                                                        "dfrbp_2 RESET_B->Q (clear) cell_fall"}
    q_n = [c for c in r.catches if "->Q_N" in c.arc and "cell_" in c.arc]
    assert q_n and all(c.measured < 1.0 for c in q_n)     # Q_N has its own driver: unchanged


# --------------------------------------------------------------- planting refuses no-ops
def test_planting_refuses_to_plant_nothing():
    with pytest.raises(ValueError):
        plant.sdf_swap_min_max("(DELAYFILE\n)\n")
    with pytest.raises(ValueError):
        plant.sdf_set_timescale(" (TIMESCALE 1ns)\n", "1ns")
    with pytest.raises(ValueError):
        plant.liberty_set_unit('  time_unit : "1ns";\n', "time_unit", "1ns")
    with pytest.raises(ValueError):
        plant.description_flip_pin('cell = "x"\n', "SCE")
    sdf = (' (CELL\n  (CELLTYPE "c")\n  (INSTANCE u)\n  (DELAY\n   (ABSOLUTE\n'
           '    (IOPATH (posedge CLK) Q (1:2:3) (1:2:3))\n   )\n  )\n )\n')
    with pytest.raises(ValueError, match="equal"):
        plant.sdf_swap_rise_fall(sdf, "u", "CLK", "Q")


def test_lengthened_copy_changes_one_line_and_leaves_the_kit_alone(kit, tmp_path):
    from osprey_latch.faults.netlist import lengthen
    before = kit.cell_netlist.read_bytes()
    f = lengthen(kit, "sg13g2_dlhq_1", "XN8", base=tmp_path)
    assert kit.cell_netlist.read_bytes() == before
    a, b = before.decode().splitlines(), f.path.read_text().splitlines()
    diff = [(x, y) for x, y in zip(a, b) if x != y]
    assert len(a) == len(b) and len(diff) == 1
    assert diff[0][0].startswith("XN8 Q qint_b VSS VSS") and "l=130.00n" in diff[0][0] and "l=260.00n" in diff[0][1]
    assert f.new_l == pytest.approx(2 * f.old_l)


def test_faults_command_is_registered():
    from osprey_latch.cli import COMMANDS
    assert "osprey_latch.commands.faults" in COMMANDS


@pytest.mark.one_item("planted-fault suite",
                      "one arc of a fault not caught (faulted 4.9 % inside 5 %), or one arc it must leave alone "
                      "moved outside (5.1 %), or one correct input outside (5.1 %), the other arcs right")
@pytest.mark.parametrize("arc, measured, reference, problem", [
    ("CLK->Q fall", 4.9, 0.7, "not caught"),
    ("CLK->Q fall", 5.1, 0.7, None),
    ("CLK->Q rise", 5.1, 0.8, "moved outside the tolerance"),
    ("CLK->Q rise", 4.9, 0.8, None),
    ("CLK->Q_N rise", 9.0, 5.1, "the correct input is already outside the tolerance"),
    ("CLK->Q_N rise", 9.0, 4.9, None),
])
def test_one_arc_of_a_fault_decides_the_fault(arc, measured, reference, problem):
    from osprey_latch.faults.suite import Catch, FaultResult
    right = {"CLK->Q fall": (14.5, 0.7, True), "CLK->Q_N rise": (9.0, 1.2, True), "CLK->Q rise": (0.9, 0.8, False)}
    r = FaultResult(6, "a planted fault", "direct comparison")
    for a, (m, ref, exp) in right.items():
        if a == arc:
            m, ref = measured, reference
        r.catches.append(Catch("6", a, m, BAR_PCT, "%", ref, exp))
    r.catches.append(Catch("6", "Q_N shown only", 50.0, BAR_PCT, "%", None, None))    # shown, never decides
    assert BAR_PCT == 5.0
    assert r.ok is (problem is None), r.problems()
    if problem is None:
        assert r.problems() == []
    else:
        (p,) = r.problems()
        assert f"fault 6 {arc}: {problem}" in p, p
