"""The written pin capacitance against hand-written decks.

The library writes, per input pin and edge, the capacitance that makes the
sum of table delays equal a real stage (combinational pins: stage-matched) or
a real arrival at the pin (flop and latch pins: arrival-matched), averaged
over a driver population (osprey_latch/measure/pincap.py).  Here one
population member, ``inv_1 A`` from the corner's fanout-1 slew, is found
again from scratch for ``nand2_1`` A and ``dfrbp_2`` D at ``tt_0p90V_25C``
with the hand-written decks ``tests/cases/pincap_*.sp.j2`` and scipy's Brent
root finder on direct runs (no spline, no code of osprey_latch.measure), and
compared with the member's value in the CI gate's results.

Tolerance ``TOL`` = 0.8 %: the product confirms each root by a direct run to
0.2 % of the real delay, and these delays move by 0.3-0.8 % per 1 % of
capacitance; measured on 2026-12-17 the four values agree to 0.02, 0.06, 0.1
and 0.3 %.  Each test also shows that the edge swapped (the other edge's
value, 1.7-3.8 % away here) and a factor of 2 fall outside it.
"""
from functools import lru_cache
from pathlib import Path

import jinja2
import pytest
from scipy.optimize import brentq

from osprey_latch import gate
from osprey_latch.results import load, result_path
from osprey_latch.spice import Job, run_one

CASES = Path(__file__).parent / "cases"
TOL = 0.008
REF_SLEW_NS = 0.05578          # the delay grid's third slew: drives the reference inv_1
REF_LOAD_FF = 3.529            # the delay grid's third load, the reference load
MEMBER = "inv_1 A fo1"


def _render(name: str, **kw) -> str:
    t = jinja2.Template((CASES / name).read_text(), undefined=jinja2.StrictUndefined)
    return t.render(**kw)


class Hand:
    """Direct runs of the hand-written decks at one corner (memoised)."""

    def __init__(self, kit, corner):
        self.kit, self.c = kit, corner
        self.base = dict(corner_lib=kit.corner_lib, netlist=kit.cell_netlist, process=corner.process,
                         temp=corner.temperature, vdd=corner.vdd)
        self.driver = lru_cache(maxsize=None)(self._driver)

    def run(self, name: str, deck: str, expect: tuple) -> dict:
        return run_one(Job(f"test pincap {name}", deck, expect=expect), self.kit)

    def _driver(self, ramp_ns: float, cap_ff: float) -> dict:
        """inv_1 into a capacitor: {net falls?: (delay s, 20-80 % slew ns)}."""
        m = self.run("driver", _render("pincap_driver_inv_1.sp.j2", ramp_ns=round(ramp_ns, 6),
                                       cap_ff=round(cap_ff, 4), **self.base),
                     ("d_fall", "f80", "f20", "d_rise", "r20", "r80"))
        return {True: (m["d_fall"], (m["f20"] - m["f80"]) * 1e9), False: (m["d_rise"], (m["r80"] - m["r20"]) * 1e9)}

    def fo1_slew(self) -> float:
        """The corner's fanout-1 slew: inv_1 from a REF_SLEW_NS ramp into the
        reference load, mean of its two output edges (ns)."""
        d = self.driver(REF_SLEW_NS / 0.6, REF_LOAD_FF)
        return (d[True][1] + d[False][1]) / 2

    def receiver(self, slew_ns: float, rise: bool) -> float:
        m = self.run("receiver", _render("pincap_receiver_nand2_1.sp.j2", ramp_ns=round(slew_ns / 0.6, 6),
                                         rise=rise, **self.base), ("d",))
        return m["d"]

    def real(self, deck: str, ramp_ns: float) -> dict:
        m = self.run(deck, _render(deck, ramp_ns=round(ramp_ns, 6), **self.base), ("t_fall", "t_rise"))
        return {True: m["t_fall"], False: m["t_rise"]}


@pytest.fixture(scope="module")
def tt(kit, corners, gb):
    corner = corners[gate.NEW_CORNER]
    return Hand(kit, corner), gb.results, corner


def _member(results_dir, corner, cell, pin) -> dict:
    c = load(result_path(corner.name, cell, results_dir))["capacitance"][pin]
    out = {"entry": c}
    for edge in ("rise", "fall"):
        (x,) = [x for x in c["population"][edge] if x["member"] == MEMBER]
        out[edge] = x["c"]
    return out


def _check(hand_pf: float, product: dict, edge: str) -> None:
    other = "rise" if edge == "fall" else "fall"
    assert product[edge] == pytest.approx(hand_pf, rel=TOL), (edge, product[edge], hand_pf)
    # the checks this comparison must be able to catch
    assert product[other] != pytest.approx(hand_pf, rel=TOL), "a swapped edge would pass: pick another point"
    assert 2 * product[edge] != pytest.approx(hand_pf, rel=TOL)


@pytest.mark.parametrize("net_falls", [True, False], ids=["fall", "rise"])
def test_stage_matched_nand2_1_a(tt, net_falls):
    """inv_1 (fo1 ramp) -> real nand2_1 A -> 3.529 fF, against inv_1 into C
    plus nand2_1 A from a ramp of the slew inv_1 gives into C."""
    hand, results_dir, corner = tt
    ramp = hand.fo1_slew() / 0.6
    T = hand.real("pincap_real_inv_1_nand2_1.sp.j2", ramp)[net_falls]

    def f(cap_ff):
        d, slew = hand.driver(ramp, cap_ff)[net_falls]
        return d + hand.receiver(slew, rise=not net_falls) - T
    c_ff = brentq(f, 0.5, 16.0, xtol=1e-3)
    product = _member(results_dir, corner, "sg13g2_nand2_1", "A")
    assert product["entry"]["method"]["fall" if net_falls else "rise"] == \
        "stage-matched through A.combinational.any (Y)"
    _check(c_ff * 1e-3, product, "fall" if net_falls else "rise")


@pytest.mark.parametrize("net_falls", [True, False], ids=["fall", "rise"])
def test_arrival_matched_dfrbp_2_d(tt, net_falls):
    """inv_1 (fo1 ramp) -> real dfrbp_2 D (CLK low): the net's 50 % time,
    against inv_1 into C."""
    hand, results_dir, corner = tt
    ramp = hand.fo1_slew() / 0.6
    T = hand.real("pincap_real_inv_1_dfrbp_2_d.sp.j2", ramp)[net_falls]
    c_ff = brentq(lambda c: hand.driver(ramp, c)[net_falls][0] - T, 0.5, 16.0, xtol=1e-3)
    product = _member(results_dir, corner, "sg13g2_dfrbp_2", "D")
    assert product["entry"]["method"]["fall" if net_falls else "rise"] == "arrival-matched"
    _check(c_ff * 1e-3, product, "fall" if net_falls else "rise")


def test_written_value_is_the_population_mean(gb, corners):
    """rise/fall_capacitance are the mean over the population (every member,
    through every measured edge and output of the pin's first arc),
    capacitance their mean; every pin edge of the gate's sample has all 16
    members."""
    corner = corners[gate.NEW_CORNER]
    n = 0
    for cell in gate.CELLS:
        for pin, c in load(result_path(corner.name, cell, gb.results))["capacitance"].items():
            for edge in ("rise", "fall"):
                pop = [x["c"] for x in c["population"][edge]]
                assert len({x["member"] for x in c["population"][edge]}) == 16, (cell, pin)
                assert c[f"{edge}_capacitance"] == pytest.approx(sum(pop) / len(pop), rel=1e-12)
            assert c["capacitance"] == pytest.approx((c["rise_capacitance"] + c["fall_capacitance"]) / 2)
            n += 1
    assert n == 22
