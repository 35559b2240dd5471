"""reports/corners.md: which temperature is slowest and fastest at each low
supply (temperature inversion), and whether the corner file's default slow
and fast corners follow it."""
from __future__ import annotations

from pathlib import Path

NAME = "corner-temperature"
HELP = "measure delay vs temperature at the low supplies; check the default corner temperatures"

SUPPLIES = [("mos_ss", 0.81, "slow"), ("mos_tt", 0.90, "typ"), ("mos_ff", 0.99, "fast"), ("mos_tt", 1.20, "reference")]
TEMPS = [-40.0, 25.0, 125.0]
EXTRA_TEMPS = [-55.0]          # outside the models' range: shown, flagged extrapolated, never chosen
ARCS = [("sg13g2_dfrbp_2", "CLK.rising_edge.any", "Q"), ("sg13g2_dlhq_1", "D.combinational.any", "Q"),
        ("sg13g2_lgcp_1", "CLK.combinational.any", "GCLK")]
POINTS = [(2, 2), (5, 5)]      # (slew index, load index): a light and a heavy point of the 7x7 grid


def _rel(path) -> str:
    from pathlib import Path
    try:
        return str(Path(path).resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def add_arguments(p):
    p.add_argument("--reports", default="reports")
    p.add_argument("--corner-file", default=None)


def run(args) -> int:
    import numpy as np
    from ..cells import load_cell
    from ..corners import Corner, load_corners
    from ..header import header_for
    from ..kit import Kit
    from ..measure.delay import decode, make_deck
    from ..gates import corner_temperatures
    from ..spice import atomic_write, run_jobs

    kit = Kit.from_env()
    h = header_for(kit)
    cs = load_corners(args.corner_file)
    items = []
    for proc, vdd, role in SUPPLIES:
        for temp in TEMPS + EXTRA_TEMPS:
            corner = Corner(f"{proc[4:]}_{vdd:.2f}V_{temp:g}C".replace(".", "p").replace("-", "m"), proc, vdd, temp,
                            role if role != "reference" else "typ")
            for cell_name, key, out in ARCS:
                cell = load_cell(cell_name, kit)
                arc = next(a for a in cell.delay_arcs if a.key == key)
                for si, li in POINTS:
                    dd = make_deck(cell, arc, h, corner, kit, h.delay_slews[si], [h.delay_loads[li]])
                    items.append((proc, vdd, role, temp, corner, cell_name, out, si, li, dd))
    res = run_jobs([x[-1].job for x in items], kit, label="corner-temperature")
    delay = {}
    for x, r in zip(items, res):
        proc, vdd, role, temp, corner, cell_name, out, si, li, dd = x
        dd.result = r["measures"]
        v = decode(dd, h, vdd)
        delay[(proc, vdd, temp, cell_name, si)] = (v[(out, "cell_rise")][0] + v[(out, "cell_fall")][0]) / 2

    L = ["# Corner temperatures at low supply", "",
         "Made by `osprey-latch corner-temperature`. Mean of rise and fall delay (ns) of three arcs, at two points "
         "of the 7x7 grid (light: slew "
         f"{h.delay_slews[POINTS[0][0]]:g} ns / load {h.delay_loads[POINTS[0][1]]:g} pF; heavy: slew "
         f"{h.delay_slews[POINTS[1][0]]:g} ns / load {h.delay_loads[POINTS[1][1]]:g} pF), at -40, 25 and 125 C. "
         "-55 C is outside the models' -40..125 C range: shown as **extrapolated**, never chosen.", ""]
    verdict = {}
    for proc, vdd, role in SUPPLIES:
        L += [f"## {proc}, {vdd:g} V ({role})", "",
              "| arc | point | " + " | ".join(f"{t:g} C" for t in TEMPS) + " | -55 C (extrapolated) | slowest | fastest |",
              "|---|---|" + "---:|" * (len(TEMPS) + 1) + "---|---|"]
        slow_votes, fast_votes = {}, {}
        for cell_name, key, out in ARCS:
            for k, (si, li) in enumerate(POINTS):
                vals = [delay[(proc, vdd, t, cell_name, si)] for t in TEMPS]
                ext = delay[(proc, vdd, EXTRA_TEMPS[0], cell_name, si)]
                ts, tf = TEMPS[int(np.argmax(vals))], TEMPS[int(np.argmin(vals))]
                slow_votes[ts] = slow_votes.get(ts, 0) + 1
                fast_votes[tf] = fast_votes.get(tf, 0) + 1
                L.append(f"| {cell_name} {key.split('.')[0]}->{out} | {'light' if k == 0 else 'heavy'} | " +
                         " | ".join(f"{v:.4f}" for v in vals) + f" | {ext:.4f} | {ts:g} C | {tf:g} C |")
        slowest = max(slow_votes, key=slow_votes.get)
        fastest = max(fast_votes, key=fast_votes.get)
        verdict[(proc, vdd)] = (slowest, fastest, slow_votes, fast_votes)
        L += ["", f"Slowest temperature: **{slowest:g} C** ({slow_votes[slowest]}/{sum(slow_votes.values())} "
                  f"arc-points); fastest: **{fastest:g} C** ({fast_votes[fastest]}/{sum(fast_votes.values())}).", ""]

    # check the corner file's defaults against the measurement
    by_role = cs.by_role(list(cs.default))
    L += ["## Default corners", "", f"Corner file `{_rel(cs.path)}`, default set {', '.join(cs.default)}.", ""]
    stated = []
    for role, want_idx in (("slow", 0), ("fast", 1)):
        c = by_role[role]
        v = verdict.get((c.process, c.vdd))
        if v is None:
            L.append(f"- {role}: {c.name} — its supply/process was not measured here")
            continue
        want = v[want_idx]
        good = corner_temperatures([(f"{role} {c.name}", c.temperature, want)]).ok
        stated.append((f"{role} {c.name}", c.temperature, want))
        L.append(f"- {role} corner `{c.name}` at {c.temperature:g} C: measurement says the {role}est temperature "
                 f"at {c.process} {c.vdd:g} V is {want:g} C — **{'confirmed' if good else 'contradicted'}**")
    out = Path(args.reports)
    out.mkdir(parents=True, exist_ok=True)
    atomic_write(out / "corners.md", "\n".join(L) + "\n")
    print(out / "corners.md")
    if not stated:              # neither default corner's supply measured here: nothing to contradict
        return 0
    ok = corner_temperatures(stated)
    print(ok)
    return 0 if ok.ok else 1
