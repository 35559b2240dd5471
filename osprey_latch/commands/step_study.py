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
from ..gates import step_worst
from ..spec import STEP_DELAY_PCT as BAR_PCT
# Cheaper transient settings measured against the same 1 ps-step references
# (the bars ask for speed *and* 0.5 %): (label, .option text added to or
# replacing the table settings, .tran maximum step).  Each one is the current
# deck with one knob moved.
SWEEP = [("trtol 0.5", "reltol=1e-05 trtol=0.5", None),
         ("trtol 1", "reltol=1e-05 trtol=1", None),
         ("reltol 1e-4", "reltol=0.0001 trtol=0.3", None),
         ("reltol 1e-4, trtol 1", "reltol=0.0001 trtol=1", None),
         ("reltol 1e-4, gear", "reltol=0.0001 trtol=0.3 method=gear", None),
         ("chgtol 3e-14", "reltol=1e-05 trtol=0.3 chgtol=3e-14", None),
         ("chgtol 1e-13", "reltol=1e-05 trtol=0.3 chgtol=1e-13", None),
         ("max step 1 ns", "reltol=1e-05 trtol=0.3", 1e-9)]


CLASSES = ("combinational", "state-holding")
CLASS_KIND = {"combinational": "combinational", "state-holding": "ff"}


def _cls(kind: str) -> str:
    return "combinational" if kind == "combinational" else "state-holding"


def add_arguments(p):
    p.add_argument("--corners", default="typ_1p20V_25C,ss_0p81V_m40C")
    p.add_argument("--reports", default="reports")
    p.add_argument("--no-sweep", action="store_true", help="skip the cheaper-settings sweep")


def run(args) -> int:
    from ..cells import load_cell
    from ..corners import load_corners
    import dataclasses

    from ..decks import RELTOL, TMAX_S, TRTOL, delay_tolerances, fmt_g, fmt_time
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
                # ours: the cell class's table settings; tight: reltol/trtol of
                # the combinational class (the base of the sweep); ref: tight at 1 ps
                ours = make_deck(cell, arc, h, corner, kit, slew, [load])
                tight = make_deck(cell, arc, h, corner, kit, slew, [load], tol=(RELTOL, TRTOL))
                ref = make_deck(cell, arc, h, corner, kit, slew, [load], tmax=1e-12, tol=(RELTOL, TRTOL))
                decks.append((corner, cell_name, key, slew, load, ours, ref, tight, cell.kind))
    jobs = [d for x in decks for d in (x[5].job, x[6].job)]
    table_opt = f".option reltol={fmt_g(RELTOL)} trtol={fmt_g(TRTOL)}"
    variants = []                     # (sweep index, deck index, DelayDeck)
    for vi, (label, opt, tmax) in enumerate([] if args.no_sweep else SWEEP):
        for di, x in enumerate(decks):
            dd = copy.copy(x[7])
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
    res = run_jobs(jobs + [v[2].job for v in variants] + [x[7].job for x in decks], kit, label="step-study")
    worst = {"delay": 0.0, "transition": 0.0}
    refs, cost = [], 0.0
    cls_worst: dict = {}              # class -> [worst delay %, worst transition %, ngspice s]
    for k, (corner, cell_name, key, slew, load, ours, ref, _, kind_) in enumerate(decks):
        ours.result, ref.result = res[2 * k]["measures"], res[2 * k + 1]["measures"]
        a, b = decode(ours, h, corner.vdd), decode(ref, h, corner.vdd)
        refs.append(b)
        t_ours, t_ref = res[2 * k]["elapsed"], res[2 * k + 1]["elapsed"]
        cost += t_ours
        cw = cls_worst.setdefault(_cls(kind_), [0.0, 0.0, 0.0])
        cw[2] += t_ours
        for (o, table), vals in a.items():
            r = b[(o, table)][0]
            e = (vals[0] - r) / r * 100
            kind = "transition" if "transition" in table else "delay"
            worst[kind] = max(worst[kind], abs(e))
            cw[kind == "transition"] = max(cw[kind == "transition"], abs(e))
            rows.append((corner.name, cell_name, key, o, table, slew, load, vals[0], r, e, t_ours, t_ref))
    n_dec = len(decks)
    tight_res = res[2 * n_dec + len(variants):]
    tight_cost: dict = {}             # class -> ngspice s of the tight settings
    for k, x in enumerate(decks):
        tight_cost[_cls(x[8])] = tight_cost.get(_cls(x[8]), 0.0) + tight_res[k]["elapsed"]
    L = ["# Transient step study", "",
         "Made by `osprey-latch step-study`. Each point is run with the transient settings its cell's tables "
         f"use (`.tran 1p <stop> 0 {TMAX_S * 1e12:g}p`: the maximum step is 100 ps but ngspice's "
         "truncation-error control shortens steps wherever a node moves) and against a reference with a 1 ps "
         f"maximum step and the tight tolerances (`reltol={RELTOL:g} trtol={TRTOL:g}`).", "",
         "| cell class | table settings | worst delay % | worst transition % |",
         "|---|---|---:|---:|"]
    for c in CLASSES:
        if c in cls_worst:
            rel, trt = delay_tolerances(CLASS_KIND[c])
            cw = cls_worst[c]
            L.append(f"| {c} | `reltol={rel:g} trtol={trt:g}` | {cw[0]:.3f} | {cw[1]:.3f} |")
    L += ["",
          f"Worst |error| over {len(rows)} values: delays **{worst['delay']:.3f} %**, transitions "
          f"**{worst['transition']:.3f} %**. Bar: delays within {BAR_PCT} % of the reference; "
          "transitions are shown too (largest difference "
          f"{max(abs(r[7] - r[8]) for r in rows if 'transition' in r[4]) * h.time_unit * 1e12:.2f} ps).", "",
          "Why two classes: reltol bounds the time error of an edge roughly in absolute terms, so the shortest "
          "delays set the bar. An inverter at light load switches in 18 ps; the state-holding cells' shortest "
          "table delay is several times longer (clock-gate CLK->GCLK ~60 ps, CLK->Q ~190 ps), so looser "
          "tolerances keep them inside the same relative bar. What each setting costs is in the sweep below "
          "(every deck of a setting run side by side in one call).", ""]
    if variants:
        L += ["## Cheaper settings", "",
              "The same decks with the tight settings and one transient knob moved, against the same references; "
              "the delay bar decides, per cell class. ngspice time is summed per class and compared with the "
              "tight settings' own, measured with every deck of the study running side by side on all workers, "
              "so differences of a few % are noise.", "",
              "| settings | class | worst delay % | at | worst transition % | ngspice time vs tight | delays within bar |",
              "|---|---|---:|---|---:|---:|---|"]
        for vi, (label, opt, tmax) in enumerate(SWEEP):
            per: dict = {}            # class -> [wd, wt, at, t]
            for j, (vj, di, dd) in enumerate(variants):
                if vj != vi:
                    continue
                r = res[2 * n_dec + j]
                dd.result = r["measures"]
                corner, cell_name, key, slew, load = decks[di][:5]
                w = per.setdefault(_cls(decks[di][8]), [0.0, 0.0, "", 0.0])
                w[3] += r["elapsed"]
                for (o, table), vals in decode(dd, h, corner.vdd).items():
                    ref_v = refs[di][(o, table)][0]
                    e = abs(vals[0] - ref_v) / ref_v * 100
                    if "transition" in table:
                        w[1] = max(w[1], e)
                    elif e > w[0]:
                        w[0], w[2] = e, f"{corner.name} {cell_name} {table} {slew:g} ns / {load:g} pF"
            for c in CLASSES:
                if c in per:
                    wd, wt, at, t = per[c]
                    L.append(f"| `{opt}`{'' if tmax is None else f', max step {fmt_time(tmax)}'} | {c} | "
                             f"{wd:.3f} | {at} | {wt:.3f} | {t / tight_cost[c] * 100:.0f} % | "
                             f"{'yes' if step_worst([(at, wd)]).ok else '**no**'} |")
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
    verdict = step_worst([(f"{r[0]} {r[1]} {r[2]} {r[3]} {r[4]} {r[5]:g} ns / {r[6]:g} pF", r[9])
                          for r in rows if "transition" not in r[4]])
    print(verdict)
    return 0 if verdict.ok else 1
