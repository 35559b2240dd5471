"""Long mixed chains between state elements: one transistor-level netlist
against OpenSTA's arrival from the written Liberty.

Each chain is launched by a flop or a latch, runs through 16 to 25 gates of
the library (inverting and non-inverting, fanout 1 to 3: the extra
receivers are real gate inputs whose outputs drive nothing), and ends at the
D pin of a capturing flop or latch.  The netlist, the clock stimulus, the
measurement and the OpenSTA script are those of the short paths
(:mod:`osprey_latch.compare.paths`): ngspice runs the whole chain as one
circuit (the kit's transistor netlists, no wiring parasitics); OpenSTA reads
the written Liberty and the same netlist as Verilog and reports the arrival
at the capture pin from the clock port's 50 % crossing.  Error = (OpenSTA -
ngspice) / ngspice.

Bars (spec.CHAIN_WORST_PCT, spec.CHAIN_SLOW_OPTIMISTIC_PCT): every chain within
3 % at every corner, and at the slow corner (role ``slow``) none more than
1 % optimistic (OpenSTA early), where setup is signed off.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import boolean
from ..cells import load_cell
from ..corners import Corner
from ..gates import Verdict, chains_slow_optimistic, chains_worst
from ..header import HeaderFacts
from ..kit import Kit
from ..spec import CHAIN_SLOW_OPTIMISTIC_PCT, CHAIN_WORST_PCT, PATH_CLOCK_SLEWS_NS
from .paths import POR, TIE0, TIE1, PathSpec, arrivals

# the non-controlling value of a side input, where a cell has one
_SIDE = {"sg13g2_nand2_1": 1, "sg13g2_and2_1": 1, "sg13g2_nor2_1": 0, "sg13g2_or2_1": 0}


def _out(cell: str) -> str:
    (o,) = load_cell(cell).outputs
    return o


def _ties(cell: str, pin: str, given: dict) -> dict:
    """Side inputs of a chain gate: ``given`` (pin -> 0/1), else the
    non-controlling value of a NAND/AND (1) or NOR/OR (0)."""
    c = load_cell(cell)
    levels = {}
    for q in c.inputs:
        if q == pin:
            continue
        if q in given:
            levels[q] = given[q]
        elif cell in _SIDE:
            levels[q] = _SIDE[cell]
        else:
            raise ValueError(f"chain gate {cell} pin {pin}: side input {q} needs a given value")
    fn = boolean.parse(c.function_of(_out(cell)))
    if fn.eval({**levels, pin: 0}) == fn.eval({**levels, pin: 1}):
        raise ValueError(f"chain gate {cell}: with {levels} the output does not follow {pin}")
    return {q: TIE1 if v else TIE0 for q, v in levels.items()}


@dataclass(frozen=True)
class Stage:
    cell: str                  # short name, e.g. "nand2_1"
    pin: str                   # the input on the chain
    side: tuple = ()           # ((pin, 0/1), ...) where not the NAND/NOR default
    fanout: tuple = ()         # extra receivers on this gate's output: ((cell, pin), ...)


def S(cell: str, pin: str = "A", fanout: tuple = (), **side) -> Stage:
    return Stage(cell, pin, tuple(sorted(side.items())), tuple(fanout))


def build(name: str, description: str, launch: tuple, stages: list[Stage], capture: tuple) -> PathSpec:
    """``launch`` (inst, cell, conns) drives net ``n1``; each stage drives
    the next net; ``capture`` (inst, cell, conns) takes the last net on its D."""
    inst = [launch]
    net = "n1"
    for k, st in enumerate(stages):
        cell = f"sg13g2_{st.cell}"
        out = f"n{k + 2}"
        conns = {_out(cell): out, st.pin: net, **_ties(cell, st.pin, dict(st.side))}
        inst.append((f"g{k + 1}", cell, conns))
        for j, (rc, rp) in enumerate(st.fanout):
            rcell = f"sg13g2_{rc}"
            inst.append((f"f{k + 1}_{j}", rcell,
                         {_out(rcell): f"fo{k + 1}_{j}", rp: out, **_ties(rcell, rp, {})}))
        net = out
    ci, cc, cconns = capture
    inst.append((ci, cc, {**cconns, "D": net}))
    return PathSpec(name, description, tuple(inst), f"{ci}/D", net)


FO2 = (("inv_1", "A"),)
FO3 = (("nand2_1", "B"), ("inv_1", "A"))

# The CI chain: cells of the CI gate's sample only (osprey_latch/gate.py).
CI_CHAIN = build(
    "dfrbp_chain20_dlhq",
    "dfrbp_2 CLK->Q, 20 mixed gates (inv, buf, nand2, nor2, and2, o21ai, xor2, xnor2; fanout 1-3), "
    "into dlhq_1 D (latch on the same clock)",
    ("uff", "sg13g2_dfrbp_2", {"CLK": "clk", "D": "d", "RESET_B": TIE1, "Q": "n1", "Q_N": "nqn"}),
    [S("inv_1"), S("nand2_1", "A"), S("nor2_1", "B", fanout=FO2), S("buf_1"), S("xor2_1", "A", B=0),
     S("and2_1", "A"), S("o21ai_1", "A1", A2=0, B1=1, fanout=FO3), S("inv_1"), S("xnor2_1", "B", A=1),
     S("nand2_1", "B"), S("nor2_1", "A"), S("buf_1", fanout=FO2), S("inv_1"), S("and2_1", "B"),
     S("o21ai_1", "B1", A1=1, A2=0), S("xor2_1", "B", A=1, fanout=FO3), S("inv_1"), S("nand2_1", "A"),
     S("nor2_1", "B"), S("xnor2_1", "A", B=0)],
    ("ucap", "sg13g2_dlhq_1", {"GATE": "clk", "Q": "nlq"}))

MAIN_CHAINS = (
    CI_CHAIN,
    build(
        "dlhq_chain18_sdfrbp",
        "dlhq_1 GATE->Q (latch launch), 18 mixed gates (inv, buf, nand2, nor2, or2, a21oi, o21ai, xor2, "
        "xnor2; fanout 1-3), into sdfrbp_1 D (scan off)",
        ("ulat", "sg13g2_dlhq_1", {"D": "d", "GATE": "clk", "Q": "n1"}),
        [S("buf_1"), S("nor2_1", "A", fanout=FO3), S("inv_1"), S("or2_1", "B"), S("a21oi_1", "A1", A2=1, B1=0),
         S("nand2_1", "B", fanout=FO2), S("xnor2_1", "A", B=1), S("inv_1", fanout=FO3), S("o21ai_1", "A2", A1=0, B1=1),
         S("or2_1", "A"), S("xor2_1", "A", B=0), S("a21oi_1", "B1", A1=0, A2=0, fanout=FO2), S("buf_1"),
         S("nand2_1", "A"), S("inv_1", fanout=FO2), S("nor2_1", "B"), S("and2_1", "A"), S("inv_1")],
        ("ucap", "sg13g2_sdfrbp_1", {"CLK": "clk", "RESET_B": POR, "SCD": TIE0, "SCE": TIE0, "Q": "cq",
                                     "Q_N": "cqn"})),
    build(
        "sdfbbp_chain25_dfrbp",
        "sdfbbp_1 CLK->Q (scan off, set/reset off), 25 mixed gates (every combinational cell of the "
        "library; fanout 1-3), into dfrbp_2 D",
        ("ulaunch", "sg13g2_sdfbbp_1", {"CLK": "clk", "D": "d", "RESET_B": TIE1, "SET_B": TIE1, "SCD": TIE0,
                                        "SCE": TIE0, "Q": "n1", "Q_N": "lqn"}),
        [S("inv_1", fanout=FO2), S("and2_1", "B"), S("nor2_1", "A"), S("xor2_1", "B", A=0, fanout=FO3),
         S("nand2_1", "A"), S("a21oi_1", "A2", A1=1, B1=0), S("buf_1", fanout=FO3), S("o21ai_1", "B1", A1=1, A2=0),
         S("or2_1", "A"), S("inv_1"), S("xnor2_1", "B", A=0, fanout=FO2), S("nor2_1", "B"), S("nand2_1", "B"),
         S("and2_1", "A", fanout=FO2), S("inv_1"), S("a21oi_1", "A1", A2=1, B1=0), S("buf_1"),
         S("o21ai_1", "A1", A2=0, B1=1, fanout=FO3), S("xor2_1", "A", B=1), S("or2_1", "B"), S("inv_1"),
         S("nand2_1", "A", fanout=FO2), S("nor2_1", "A"), S("xnor2_1", "A", B=1), S("buf_1")],
        ("ucap", "sg13g2_dfrbp_2", {"CLK": "clk", "RESET_B": TIE1, "Q": "cq", "Q_N": "cqn"})),
)


def gate_count(p: PathSpec) -> tuple[int, int]:
    """(gates on the chain, extra receivers)."""
    on = sum(1 for i, _, _ in p.instances if i.startswith("g"))
    return on, sum(1 for i, _, _ in p.instances if i.startswith("f"))


def measure(chains, corner: Corner, kit: Kit, h: HeaderFacts, lib, slews=PATH_CLOCK_SLEWS_NS) -> list[dict]:
    """One row per (chain, clock slew, end edge): ngspice and OpenSTA arrivals (ns) and the error (%)."""
    return [{"chain": r.pop("path"), **r} for r in arrivals(chains, corner, kit, h, lib, slews, label="chains")]


def verdicts(rows: list[dict], corner: Corner) -> tuple[Verdict, Verdict | None]:
    """Every chain within CHAIN_WORST_PCT; at the slow corner also the optimism bar (else None)."""
    errors = [(f"{r['chain']} @ {r['slew']:g} ns {r['edge']}", r["error"]) for r in rows]
    v = chains_worst(errors)
    o = chains_slow_optimistic(errors) if corner.role == "slow" else None
    return v, o


def section(rows: list[dict], corner: Corner) -> tuple[str, Verdict, Verdict | None]:
    """The corner's table and verdict lines, and the verdicts (:func:`verdicts`)."""
    v, o = verdicts(rows, corner)
    L = [f"### {corner.name}", "",
         "| chain | clock slew (ns) | end edge | ngspice (ns) | OpenSTA (ns) | error % |",
         "|---|---:|---|---:|---:|---:|"]
    for r in rows:
        L.append(f"| {r['chain']} | {r['slew']:g} | {r['edge']} | {r['spice']:.4f} | {r['sta']:.4f} | "
                 f"{r['error']:+.2f} |")
    L += ["", f"Worst |error| over long chains at {corner.name}: **{v.value:.2f} %** — "
              f"{'within' if v.ok else '**over**'} the {CHAIN_WORST_PCT:g} % bar ({v.detail})."]
    if o is not None:
        L.append(f"Most optimistic at the slow corner {corner.name}: **{o.value:.2f} %** — "
                 f"{'within' if o.ok else '**over**'} the {CHAIN_SLOW_OPTIMISTIC_PCT:g} % bar ({o.detail}).")
    L.append("")
    return "\n".join(L), v, o
