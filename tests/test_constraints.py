"""Timing checks by root search with a stated pushout criterion."""
import math
import random
from pathlib import Path

import jinja2
import pytest

from osprey_latch.cells import CellError, _load_file, load_cell
from osprey_latch.measure import constraint as C
from osprey_latch.measure import stimulus as st
from osprey_latch.measure.search import RootSearch, SearchError, solve
from osprey_latch.spice import Job, run_deck, run_one
from osprey_latch.steps import run_steps

CASES = Path(__file__).parent / "cases"
RES = 1e-12


def pushout(s_m, a):
    """A clock-to-output pushout: c = a / (s - s_m), a hard failure below s_m."""
    return lambda s: math.inf if s <= s_m else a / (s - s_m)


def excursion(s0, tau):
    """An output excursion growing towards a flip at s0."""
    return lambda s: math.inf if s <= s0 else min(1.0, 0.5 * math.exp(-(s - s0) / tau))


@pytest.mark.parametrize("kind", ["pushout", "excursion", "pass/fail"])
def test_search_converges_to_known_root(kind):
    rng = random.Random(4)
    x = 0.10
    for _ in range(60):
        if kind == "pushout":
            s_m, a = rng.uniform(-300e-12, 300e-12), rng.uniform(2e-12, 30e-12)
            fn, root, tr = pushout(s_m, a), s_m + a / x, "inverse"
        elif kind == "excursion":
            s0, tau = rng.uniform(-300e-12, 300e-12), rng.uniform(5e-12, 50e-12)
            fn, root, tr = excursion(s0, tau), s0 + tau * math.log(0.5 / x), "log"
        else:
            root = rng.uniform(-300e-12, 300e-12)
            fn, tr = (lambda s, r=root: 0.0 if s >= r else math.inf), "inverse"
        bound = rng.uniform(1e-9, 5e-9)
        seed = rng.choice([None, root + rng.gauss(0, 20e-12)])
        val, rs = solve(fn, -bound, bound, x, RES, k=1, seed=seed,
                        width=None if seed is None else 20e-12, transform=tr)
        # the answer is the passing end of a bracket no wider than the resolution
        assert root - 1e-18 <= val <= root + RES, (kind, root, val)
        assert fn(val) <= x
        assert rs.b_hi - rs.b_lo <= RES
        assert rs.rounds <= 16


def test_search_refuses_a_range_without_a_boundary():
    with pytest.raises(SearchError, match="relaxed bound"):
        solve(lambda s: math.inf, -1e-9, 1e-9, 0.1, RES)          # never passes
    with pytest.raises(SearchError, match="opposite bound"):
        solve(lambda s: 0.0, -1e-9, 1e-9, 0.1, RES)               # passes everywhere
    val, rs = solve(lambda s: 0.0, 31e-12, 1e-9, 0.1, RES, floor_ok=True)
    assert rs.floor_hit and val == pytest.approx(31e-12)          # a pulse width at its floor


def test_bad_check_entry_names_the_cell(tmp_path):
    text = (Path(C.__file__).parents[1] / "cells" / "sg13g2_dfrbp_2.toml").read_text()
    bad = text.replace('types = ["setup_rising", "hold_rising"]', 'types = ["setup_falling"]', 1)
    f = tmp_path / "sg13g2_dfrbp_2.toml"
    f.write_text(bad)
    with pytest.raises(CellError, match=r"sg13g2_dfrbp_2.*setup_falling is not at the rising edge of CLK"):
        _load_file(f)


@pytest.fixture(scope="module")
def found_setup(kit, header, corners, tmp_path_factory):
    """dfrbp_2 D setup_rising, D rising, at the smallest slews, searched on an empty cache."""
    cell = load_cell("sg13g2_dfrbp_2", kit)
    corner = corners["typ_1p20V_25C"]
    key = next(rk for rk, cc in C.check_cases(cell) if cc.ttype == "setup_rising")
    sink = {}
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("OSPREY_CACHE", str(tmp_path_factory.mktemp("cache")))
        mp.setenv("OSPREY_BUILD", str(tmp_path_factory.mktemp("build")))
        steps = C.constraint_steps(cell, header, corner, kit, sink, only={key}, points=[(0, 0)])
        steps = [s for s in steps if s.key[1] == "rise"]
        run_steps(steps, kit, quiet=True)
    return corner, sink[(key, "rise", 0, 0, 0)]


def test_direct_run_inside_passes_outside_fails(kit, header, found_setup):
    corner, r = found_setup
    setup_ps = r["value"] * 1e12
    assert 50 < setup_ps < 300                       # a real, positive setup at the smallest slews
    assert r["runs"] <= 12
    delta = C.RESOLUTION * 1e12 + 0.5                # ps: beyond the bracket the search left
    slew = header.constraint_slews[0]
    ramp_ps = round(header.ramp_time(slew) * 1e12, 3)
    t = jinja2.Template((CASES / "direct_dfrbp_2_setup.sp.j2").read_text(), undefined=jinja2.StrictUndefined)
    deck = t.render(corner_lib=kit.corner_lib, netlist=kit.cell_netlist, process=corner.process,
                    temp=corner.temperature, vdd=corner.vdd, slew_ns=slew, ramp_ps=ramp_ps,
                    relaxed_ps=1500, inside_ps=round(setup_ps + delta, 3), outside_ps=round(setup_ps - delta, 3))
    names = [f"{k}_{n}" for k in ("d", "dn") for n in ("relaxed", "inside", "outside")]
    m = run_one(Job("direct dfrbp_2 setup", deck, expect=("end_relaxed", "end_inside", "end_outside"),
                    allow_failed=tuple(names)), kit)
    vdd = corner.vdd
    assert m["end_relaxed"] > 0.9 * vdd and 100e-12 < m["d_relaxed"] < 400e-12
    assert m["dn_relaxed"] is not None

    def pushout(name):   # the criterion: the worse relative pushout of Q and Q_N
        if m[f"d_{name}"] is None or m[f"dn_{name}"] is None:
            return math.inf
        return max(m[f"d_{name}"] / m["d_relaxed"], m[f"dn_{name}"] / m["dn_relaxed"]) - 1

    # just inside the found setup: Q captures the 1 with at most 10 % pushout on either output
    assert m["end_inside"] > 0.9 * vdd
    assert pushout("inside") <= C.PUSHOUT
    # just outside: pushed out by more than 10 % (or not captured at all)
    assert m["end_outside"] < 0.9 * vdd or pushout("outside") > C.PUSHOUT, m


def test_search_with_a_relaxed_bound_known_from_other_points():
    """A point that reuses another point's reference does not probe the relaxed
    bound first; it still converges, and probes the bound (and fails loudly) if
    nothing below it passes."""
    fn = pushout(40e-12, 8e-12)
    rs = RootSearch(-1e-9, 1e-9, 0.1, RES, k=1, seed=115e-12, width=5e-12, probe_hi=False)
    probes = rs.first_probes()
    assert 1e-9 not in probes and len(probes) == 2
    while not rs.done:
        rs.add([(p, fn(p)) for p in probes])
        probes = rs.propose()
    assert 120e-12 <= rs.result <= 120e-12 + RES
    assert all(s != 1e-9 for s, _ in rs.samples)
    rs = RootSearch(-1e-9, 1e-9, 0.1, RES, k=1, seed=0.0, width=5e-12, probe_hi=False)
    probes = rs.first_probes()
    with pytest.raises(SearchError, match="relaxed bound"):
        for _ in range(40):
            rs.add([(p, math.inf) for p in probes])
            probes = rs.propose()


def test_peak_criterion_counts_a_short_pulse_not_an_overshoot():
    """A passed clock-gate pulse fails by how far it stays short of the rail; an
    overshoot past the rail (measured: lgcp_1 GCLK at 1.007 V with VDD 0.9 V)
    is not a failure."""
    from osprey_latch.measure.constraint import criterion
    reads = [("peak", "m", "GCLK", 1)]
    assert criterion(reads, {"m": 1.006674}, 0.9, None)[0] == 0.0
    assert criterion(reads, {"m": 0.8082729}, 0.9, None)[0] == pytest.approx((0.9 - 0.8082729) / 0.9)
    low = [("peak", "m", "Y", 0)]
    assert criterion(low, {"m": -0.05}, 0.9, None)[0] == 0.0
    assert criterion(low, {"m": 0.18}, 0.9, None)[0] == pytest.approx(0.2)


def test_internal_nets_of_a_flop(kit):
    nets = C.internal_nets(kit.cell_netlist, "sg13g2_dfrbp_2")
    assert len(nets) >= 8
    assert not {"clk", "d", "reset_b", "q", "q_n", "vdd", "vss"} & set(nets)


def test_preloaded_probe_equals_the_prefixed_one(kit, header, corners, tmp_cache):
    """A probe started from a state deck's .ic values gives the delays of the
    same probe that runs the state-loading clock pulse itself."""
    import dataclasses
    cell = load_cell("sg13g2_dfrbp_2", kit)
    corner = corners["typ_1p20V_25C"]
    rkey, cc = next((k, c) for k, c in C.check_cases(cell) if c.ttype == "setup_rising" and c.rise)
    g = C.geometry(header, corner, header.constraint_slews[1], header.constraint_slews[1])
    sc = C.check_scenario(cc, g, 150e-12)
    assert sc.ready is not None
    state = C.state_job(cell, corner, kit, header, sc)
    nodes = st.state_nodes(state.deck, run_one(state, kit))
    assert len(nodes) == len(C.internal_nets(kit.cell_netlist, cell.name)) + len(cell.outputs)
    pre = C.preload(sc, nodes)
    assert pre.t_end < sc.t_end - 1e-9          # the prefix is gone from the probe
    got = {}
    for name, s in (("prefixed", dataclasses.replace(sc, ready=None)), ("preloaded", pre)):
        deck, reads = C.build_probe_deck(name, cell, corner, kit, header, [s])
        job = Job(name, C.render(deck), expect=tuple(deck.measure_names()))
        m = run_one(job, kit)
        got[name] = [m[r[1]] for r in reads[0] if r[0] == "delay"]
        # the .ic state holds on the shared library as in ngspice -b
        alone = run_deck(job, kit)["measures"]
        assert [alone[r[1]] for r in reads[0] if r[0] == "delay"] == pytest.approx(got[name], rel=1e-5)
    assert len(got["prefixed"]) == 2
    for a, b in zip(got["prefixed"], got["preloaded"]):
        assert b == pytest.approx(a, abs=0.1e-12)    # measured: within 0.02 ps


def test_centred_first_probes_close_a_bracket_in_one_deck():
    """An interior point's seed and seed -+ 0.95 res in the first deck: a root
    within 0.95 res either side is bracketed within the resolution at once,
    on the side the root is, whichever side that is; a root farther off still
    converges."""
    fn = pushout(40e-12, 8e-12)                   # root at 120 ps (see above)
    w = C.INNER_SPACING * RES
    for seed in (120e-12 - 0.9 * w, 120e-12 + 0.9 * w, 120e-12 - 0.1 * w):
        rs = RootSearch(-1e-9, 1e-9, 0.1, RES, k=1, seed=seed, width=w, probe_hi=False, centre=True)
        probes = rs.first_probes()
        assert probes == [seed - w, seed, seed + w]
        rs.add([(p, fn(p)) for p in probes])
        assert rs.done and rs.rounds == 1 and 120e-12 <= rs.result <= 120e-12 + RES
    rs = RootSearch(-1e-9, 1e-9, 0.1, RES, k=1, seed=100e-12, width=w, probe_hi=False, centre=True)
    probes = rs.first_probes()
    while not rs.done:
        rs.add([(p, fn(p)) for p in probes])
        probes = rs.propose()
    assert rs.rounds > 1 and 120e-12 <= rs.result <= 120e-12 + RES
    # with the relaxed bound probed first it stays first
    rs = RootSearch(-1e-9, 1e-9, 0.1, RES, k=1, seed=0.0, width=w, centre=True)
    assert rs.first_probes() == [1e-9, -w, 0.0, w]
