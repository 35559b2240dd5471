"""reports/step_study.md: measured delays and transitions with the project's
transient settings against a 1 ps-step reference at the same points."""
from __future__ import annotations

from pathlib import Path

NAME = "step-study"
HELP = "compare the transient settings used for tables with a 1 ps-step reference"

ARCS = [("sg13g2_inv_1", "A.combinational.any"), ("sg13g2_dfrbp_2", "CLK.rising_edge.any"),
        ("sg13g2_dlhq_1", "D.combinational.any"), ("sg13g2_lgcp_1", "CLK.combinational.any")]
POINTS = [(0, 0), (0, 6), (3, 3), (6, 0), (6, 6)]     # (slew index, load index) on the 7x7 grid
BAR_PCT = 0.5


def add_arguments(p):
    p.add_argument("--corners", default="typ_1p20V_25C,ss_0p81V_m40C")
    p.add_argument("--reports", default="reports")


def run(args) -> int:
    from ..cells import load_cell
    from ..corners import load_corners
    from ..decks import RELTOL, TMAX_S
    from ..header import header_for
    from ..kit import Kit
    from ..measure.delay import decode, make_deck
    from ..spice import atomic_write, run_jobs

    kit = Kit.from_env()
    h = header_for(kit)
    cs = load_corners()
    rows = []
    decks = []
    for cname in args.corners.split(","):
        corner = cs[cname]
        for cell_name, key in ARCS:
            cell = load_cell(cell_name, kit)
            arc = next(a for a in cell.delay_arcs if a.key == key)
            for si, li in POINTS:
                slew, load = h.delay_slews[si], h.delay_loads[li]
                ours = make_deck(cell, arc, h, corner, kit, slew, [load])
                ref = make_deck(cell, arc, h, corner, kit, slew, [load], tmax=1e-12)
                decks.append((corner, cell_name, key, slew, load, ours, ref))
    jobs = [d for x in decks for d in (x[5].job, x[6].job)]
    res = run_jobs(jobs, kit, label="step-study")
    worst = {"delay": 0.0, "transition": 0.0}
    for k, (corner, cell_name, key, slew, load, ours, ref) in enumerate(decks):
        ours.result, ref.result = res[2 * k]["measures"], res[2 * k + 1]["measures"]
        a, b = decode(ours, h, corner.vdd), decode(ref, h, corner.vdd)
        t_ours, t_ref = res[2 * k]["elapsed"], res[2 * k + 1]["elapsed"]
        for (o, table), vals in a.items():
            r = b[(o, table)][0]
            e = (vals[0] - r) / r * 100
            kind = "transition" if "transition" in table else "delay"
            worst[kind] = max(worst[kind], abs(e))
            rows.append((corner.name, cell_name, key, o, table, slew, load, vals[0], r, e, t_ours, t_ref))
    L = ["# Transient step study", "",
         "Made by `osprey-latch step-study`. Each point is run twice with the same deck: with the settings "
         f"used for every table (`.tran 1p <stop> 0 {TMAX_S * 1e12:g}p`, `reltol={RELTOL:g}`: the maximum "
         "step is 100 ps but ngspice's truncation-error control shortens steps wherever a node moves) and with a "
         "1 ps maximum step as the reference.", "",
         f"Worst |error| over {len(rows)} values: delays **{worst['delay']:.3f} %**, transitions "
         f"**{worst['transition']:.3f} %**. Bar (issue 3): delays within {BAR_PCT} % of the reference; "
         "transitions are shown too (the worst is a fraction of a picosecond on a tens-of-ps edge).", "",
         "| corner | cell | arc | output | table | slew (ns) | load (pF) | value (ns) | 1 ps ref (ns) | error % | run s | ref run s |",
         "|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|"]
    for r in rows:
        L.append(f"| {r[0]} | {r[1]} | {r[2]} | {r[3]} | {r[4]} | {r[5]:g} | {r[6]:g} | {r[7]:.5f} | "
                 f"{r[8]:.5f} | {r[9]:+.3f} | {r[10]:.2f} | {r[11]:.2f} |")
    out = Path(args.reports)
    out.mkdir(parents=True, exist_ok=True)
    atomic_write(out / "step_study.md", "\n".join(L) + "\n")
    print(out / "step_study.md")
    return 0 if worst["delay"] <= BAR_PCT else 1
