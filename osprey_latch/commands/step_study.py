"""reports/step_study.md: measured delays and transitions with the project's
transient settings against a 1 ps-step reference at the same points."""
from __future__ import annotations

import copy
from pathlib import Path

NAME = "step-study"
HELP = "compare the transient settings used for tables with a 1 ps-step reference"

ARCS = [("sg13g2_inv_1", "A.combinational.any"), ("sg13g2_dfrbp_2", "CLK.rising_edge.any"),
        ("sg13g2_dlhq_1", "D.combinational.any"), ("sg13g2_lgcp_1", "CLK.combinational.any"),
        ("sg13g2_sdfbbp_1", "CLK.rising_edge.nSCE")]
POINTS = [(0, 0), (0, 6), (3, 3), (6, 0), (6, 6)]     # (slew index, load index) on the 7x7 grid
BAR_PCT = 0.5
# Cheaper transient settings measured against the same 1 ps-step references
# (issue 3 asks for speed *and* 0.5 %): (label, .option text added to or
# replacing the table settings, .tran maximum step).  Each one is the current
# deck with one knob moved.
SWEEP = [("trtol 0.5", "reltol=1e-05 trtol=0.5", None),
         ("trtol 1", "reltol=1e-05 trtol=1", None),
         ("reltol 1e-4", "reltol=0.0001 trtol=0.3", None),
         ("reltol 1e-4, gear", "reltol=0.0001 trtol=0.3 method=gear", None),
         ("chgtol 3e-14", "reltol=1e-05 trtol=0.3 chgtol=3e-14", None),
         ("chgtol 1e-13", "reltol=1e-05 trtol=0.3 chgtol=1e-13", None),
         ("max step 1 ns", "reltol=1e-05 trtol=0.3", 1e-9)]


def add_arguments(p):
    p.add_argument("--corners", default="typ_1p20V_25C,ss_0p81V_m40C")
    p.add_argument("--reports", default="reports")
    p.add_argument("--no-sweep", action="store_true", help="skip the cheaper-settings sweep")


def run(args) -> int:
    from ..cells import load_cell
    from ..corners import load_corners
    import dataclasses

    from ..decks import RELTOL, TMAX_S, TRTOL, fmt_g, fmt_time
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
    table_opt = f".option reltol={fmt_g(RELTOL)} trtol={fmt_g(TRTOL)}"
    variants = []                     # (sweep index, deck index, DelayDeck)
    for vi, (label, opt, tmax) in enumerate([] if args.no_sweep else SWEEP):
        for di, x in enumerate(decks):
            dd = copy.copy(x[5])
            text = dd.job.deck
            if table_opt not in text:
                raise RuntimeError(f"{dd.job.name}: deck has no '{table_opt}' line to vary")
            text = text.replace(table_opt, f".option {opt}")
            if tmax is not None:
                old = f" 0 {fmt_time(TMAX_S)}\n"
                if old not in text:
                    raise RuntimeError(f"{dd.job.name}: deck has no '.tran ... {old.strip()}' to vary")
                text = text.replace(old, f" 0 {fmt_time(tmax)}\n")
            dd.job = dataclasses.replace(dd.job, deck=text, name=f"{dd.job.name}/{label}")
            variants.append((vi, di, dd))
    res = run_jobs(jobs + [v[2].job for v in variants], kit, label="step-study")
    worst = {"delay": 0.0, "transition": 0.0}
    refs, cost = [], 0.0
    for k, (corner, cell_name, key, slew, load, ours, ref) in enumerate(decks):
        ours.result, ref.result = res[2 * k]["measures"], res[2 * k + 1]["measures"]
        a, b = decode(ours, h, corner.vdd), decode(ref, h, corner.vdd)
        refs.append(b)
        t_ours, t_ref = res[2 * k]["elapsed"], res[2 * k + 1]["elapsed"]
        cost += t_ours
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
         "transitions are shown too (largest difference "
         f"{max(abs(r[7] - r[8]) for r in rows if 'transition' in r[4]) * h.time_unit * 1e12:.2f} ps).", "",
         ]
    if variants:
        L += ["## Cheaper settings", "",
              "The same decks with one transient knob moved, against the same references; the delay bar "
              "decides. ngspice time is summed over the "
              f"{len(decks)} decks (the table settings' own: {cost:.0f} s), measured with every deck of the study "
              "running side by side on all workers, so differences of a few % are noise.", "",
              "| settings | worst delay % | at | worst transition % | ngspice time vs table settings | delays within bar |",
              "|---|---:|---|---:|---:|---|"]
        n_dec = len(decks)
        for vi, (label, opt, tmax) in enumerate(SWEEP):
            wd, wt, at, t = 0.0, 0.0, "", 0.0
            for j, (vj, di, dd) in enumerate(variants):
                if vj != vi:
                    continue
                r = res[2 * n_dec + j]
                dd.result = r["measures"]
                t += r["elapsed"]
                corner, cell_name, key, slew, load = decks[di][:5]
                for (o, table), vals in decode(dd, h, corner.vdd).items():
                    ref_v = refs[di][(o, table)][0]
                    e = abs(vals[0] - ref_v) / ref_v * 100
                    if "transition" in table:
                        wt = max(wt, e)
                    elif e > wd:
                        wd, at = e, f"{corner.name} {cell_name} {table} {slew:g} ns / {load:g} pF"
            L.append(f"| `{opt}`{'' if tmax is None else f', max step {fmt_time(tmax)}'} | {wd:.3f} | {at} | "
                     f"{wt:.3f} | {t / cost * 100:.0f} % | {'yes' if wd <= BAR_PCT else '**no**'} |")
        L += ["", "## Points", ""]
    L += ["| corner | cell | arc | output | table | slew (ns) | load (pF) | value (ns) | 1 ps ref (ns) | error % | run s | ref run s |",
         "|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|"]
    for r in rows:
        L.append(f"| {r[0]} | {r[1]} | {r[2]} | {r[3]} | {r[4]} | {r[5]:g} | {r[6]:g} | {r[7]:.5f} | "
                 f"{r[8]:.5f} | {r[9]:+.3f} | {r[10]:.2f} | {r[11]:.2f} |")
    out = Path(args.reports)
    out.mkdir(parents=True, exist_ok=True)
    atomic_write(out / "step_study.md", "\n".join(L) + "\n")
    print(out / "step_study.md")
    return 0 if worst["delay"] <= BAR_PCT else 1
