"""reports/user_design.md: the SDF of a user's design at its own constraints.

The project's design (``tests/cases/sensor_front.v``: a clock gate gating a
bank of reset flops, a positive and a negative latch stage, a scan chain,
resets tied off) is mapped by Yosys onto the typ Liberty, its SDF written
from its SDC (``tests/cases/sensor_front.sdc``), audited (counts per kind
with the held pins, OpenSTA read-back, check values from the tables), and
every value compared with what OpenSTA reports for the same instance, arc
and corner; a library given for the wrong corner slot must be refused."""
from __future__ import annotations

import sys
from collections import Counter
from pathlib import Path

from ..sdf.cmdutil import add_corner_args, clean_errors, rel_path as _rel, resolve_corners

NAME = "design-report"
HELP = ("the project's design (clock gate, latches, scan chain, tied resets): SDF from its SDC, audit, "
        "SDF vs OpenSTA at every corner, wrong-corner library refused -> reports/user_design.md")
PROBE_CELLS = ("sg13g2_dfrbp_2", "sg13g2_sdfrbp_1")      # a flop's CLK -> Q shown with and without the SDC


def add_arguments(p):
    add_corner_args(p)
    p.add_argument("--design", default="tests/cases/sensor_front.v", help="RTL of the design")
    p.add_argument("--top", default="sensor_front")
    p.add_argument("--sdc", default="tests/cases/sensor_front.sdc", help="the design's constraints")
    p.add_argument("--reports", default="reports")
    p.add_argument("--samples", default="samples", help="where the mapped netlist and its SDF are copied ('' = no)")
    p.add_argument("--workdir", default=None, help="default build/design")


@clean_errors
def run(args) -> int:
    import shutil
    from ..sdf.design import check_design, wrong_corner_refusals
    from ..sdf.netlist import read_netlist
    from ..sdf.opensta import sta_version
    from ..sdf.parse import parse_sdf
    from ..sdf.synth import yosys_map
    from ..sdf.writer import write_sdf
    from ..spice import atomic_write, project_dir

    corners = resolve_corners(args)
    work = Path(args.workdir) if args.workdir else project_dir() / "design"
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / f"{args.top}.v"
    print(f"design-report: mapping {args.design} onto {corners['typ'].lib}", flush=True)
    yosys_map(Path(args.design), args.top, corners["typ"].lib, netlist)
    sdc = Path(args.sdc)
    print("design-report: SDF from the SDC, audit, OpenSTA at every corner", flush=True)
    dc = check_design(netlist, args.top, corners, work / f"{args.top}.sdf", sdc=sdc)
    print("design-report: the same netlist with the assumed defaults (no SDC)", flush=True)
    plain = write_sdf(netlist, corners, work / f"{args.top}_no_sdc.sdf", top=args.top, log=lambda s: None)
    refusals = wrong_corner_refusals(netlist, args.top, corners, work, sdc=sdc)
    failures = list(dc.problems)
    if not dc.counts.ok:
        failures.append("the count audit failed")
    bad = [p for p in dc.proofs if not p.ok]
    if bad:
        failures.append(f"{len(bad)} check values differ from the Liberty tables")
    v = dc.reference.verdict()
    if not v.ok:
        failures.append(f"SDF against OpenSTA: {v.detail}")
    for slot, lib, msg in refusals:
        if msg is None:
            failures.append(f"the {slot} slot accepted {lib}")
    if args.samples:
        sd = Path(args.samples)
        sd.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(netlist, sd / f"{args.top}.v")
        shutil.copyfile(dc.sdf_path, sd / f"{args.top}.sdf")
    md = _report(args, corners, netlist, dc, parse_sdf(dc.sdf_path), plain, refusals, failures, sta_version(),
                 read_netlist(netlist).top(args.top))
    out = Path(args.reports) / "user_design.md"
    atomic_write(out, md)
    print(out)
    if failures:
        print("osprey-latch design-report: FAILED\n  " + "\n  ".join(failures), file=sys.stderr)
        return 1
    return 0


def _report(args, corners, netlist, dc, sdf, plain, refusals, failures, sta_ver, mod) -> str:
    from ..corners import ROLES
    from ..sdf.audit import annotation_table, count_table, sta_held_counts
    from ..sdf.audit import POSITIONS
    from ..sdf.timescale import fmt_time
    res = dc.write
    cells = Counter(i.cell for i in mod.instances)
    L = ["# The SDF of a user's design at its own constraints", "",
         "Made by `osprey-latch design-report`" + (" -- **FAILED**, see the end" if failures else "") + ".", "",
         "## Inputs", "",
         f"- design `{args.design}` (top `{args.top}`) mapped by Yosys onto the typ Liberty -> "
         f"`{args.samples or _rel(netlist.parent)}/{args.top}.v`: {len(mod.instances)} instances, "
         + ", ".join(f"{n} {c}" for c, n in sorted(cells.items())),
         f"- constraints: `{args.sdc}` (clock, ideal clock transition, input delays and transitions, output "
         "delays and loads, `set_case_analysis 0` on the scan enable), read at every corner",
         "- Liberty (this project's, from its own ngspice runs), each checked against its slot's corner first:"]
    for r in ROLES:
        L.append(f"  - {r}: `{_rel(corners[r].lib)}`, {corners[r].corner.describe()}")
    L += [f"- SDF: `{args.samples or _rel(dc.sdf_path.parent)}/{args.top}.sdf`, TIMESCALE "
          f"{sdf.header.get('TIMESCALE')}, {sdf.decimals()} decimals (one step = "
          f"{fmt_time(sdf.resolution_seconds)}); OpenSTA {sta_ver}", ""]
    held_pins = sorted((i, p, v) for i, pins in res.constants.items() for p, v in pins.items())
    L += ["## Pins held constant", "",
          f"OpenSTA holds {len(held_pins)} instance pins constant (netlist ties and the SDC's case analysis, "
          "propagated): "
          + ", ".join(f"{p}={v} on {n}" for (p, v), n in sorted(Counter((p, v) for _, p, v in held_pins).items()))
          + ". The arcs and checks that need one of them to switch are not written:", "",
          "| reason | kind | entries left out |", "|---|---|---:|"]
    for (why, kind), n in sorted(Counter((h.reason, h.kind) for h in res.held).items()):
        L.append(f"| {why} | {kind} | {n} |")
    L += ["", "## Audit: every IOPATH and check against the Liberty arcs, held pins counted apart", ""]
    L += count_table(dc.counts)
    L += ["", f"Missing: {len(dc.counts.missing)}; extra: {len(dc.counts.extra)}; other problems: "
              f"{len(dc.counts.problems)}.", "",
          "## OpenSTA read-back (typ Liberty)", "",
          "`read_sdf`, then `report_annotated_delay -cell` and `report_annotated_check`. OpenSTA counts graph "
          "arcs, not SDF entries (one width arc per pin for both pulse levels; one setup and one hold arc per "
          "Liberty check group for its rise and fall entries); the arcs it lists unannotated must be exactly "
          "those the held pins leave out:", ""]
    L += annotation_table(dc.annotation, sta_held_counts(dc.held_keys))
    L += ["", f"Warnings/errors printed: {len(dc.annotation.warnings)}; unannotated arcs listed "
              f"{len(dc.annotation.unannotated)}, all explained by a held pin: "
              f"{'yes' if not dc.unexplained else '**no**'}.", ""]
    ok = sum(p.ok for p in dc.proofs)
    L += ["## Timing-check values recomputed from the Liberty tables", "",
          f"Every check value at every triplet position against the corner's table at the instance's OpenSTA "
          f"slews: **{ok}/{len(dc.proofs)} equal** to the SDF's resolution.", ""]
    ref = dc.reference
    L += ["## The SDF against OpenSTA at every corner", "",
          "One multi-corner OpenSTA session (`define_corners fast typ slow`, each corner's Liberty, the same "
          "SDC) asked `report_dcalc` for every pin pair of every instance at the analysis of each triplet "
          "position (MIN: fast corner, min; TYP: typ, max; MAX: slow, max); each SDF value against the value "
          "reported, difference in steps of the SDF's resolution (bar: half a step plus OpenSTA's 6-decimal "
          "rounding):", "",
          "| corner (position) | instances | entries | values compared | worst difference (steps) |",
          "|---|---:|---:|---:|---:|"]
    for r, (ni, ne, nv, worst) in ref.by_role().items():
        L.append(f"| {corners[r].corner.name} ({POSITIONS[r]}) | {ni} | {ne} | {nv} | {worst:.3f} |")
    kinds = Counter((c.entry.split(" ")[0] if not c.entry.startswith("COND") else "IOPATH", c.what)
                    for c in ref.compared)
    L += ["", "Values compared per kind, over the three positions: " + ", ".join(f"{k} {w} {n}" for (k, w), n in sorted(kinds.items()))
          + ".", "",
          f"Verdict: {'**all equal**' if ref.ok else '**differ**'} ({ref.verdict().detail})."]
    if ref.not_reported:
        L += ["", "Not reported by `report_dcalc` (OpenSTA reports a setup arc only in max analysis and a hold "
                  "arc only in min analysis), proved by the table recomputation above instead: "
              + ", ".join(f"{k} {w} at {p}: {n}" for (k, w, p), n in sorted(ref.not_reported.items())) + "."]
    # what the SDC changes
    L += ["", "## What the constraints change", "",
          "The same netlist written without an SDC takes the stated defaults (every input, the clock "
          "included, driven by `sg13g2_buf_1`; every output loaded with its input pin). A flop's clock to "
          "output, MIN:TYP:MAX, ns:", "",
          "| instance | arc | with the SDC | assumed defaults |", "|---|---|---|---|"]
    from ..sdf.parse import parse_sdf
    ent, ent0 = sdf.by_instance(), parse_sdf(plain.path).by_instance()
    for cellname in PROBE_CELLS:
        inst = next((i for i in mod.instances if i.cell == cellname), None)
        if inst is None:
            continue
        a = next((p for p in ent[inst.name].iopaths if p.src.name == "CLK" and p.dst == "Q"), None)
        b = next((p for p in ent0[inst.name].iopaths if p.src.name == "CLK" and p.dst == "Q"
                  and p.cond == (a.cond if a else None)), None)
        if a and b:
            L.append(f"| {inst.name} ({cellname}) | {'COND ' + a.cond + ' ' if a.cond else ''}(posedge CLK) Q rise "
                     f"| {a.values[0].text} | {b.values[0].text} |")
    L += ["", "Assumed without an SDC, as the SDF header and the log state: " + "; ".join(plain.assumed) + ".", "",
          "## A library given for the wrong corner slot", ""]
    for slot, lib, msg in refusals:
        L.append(f"- {slot} slot given `{Path(lib).name}`: " + (f"**refused**: {msg.replace(str(Path(lib).parent) + '/', '')}"
                                                                if msg else "**ACCEPTED**"))
    v = ref.verdict()
    L += ["", "## Figures", "",
          f"SDF against OpenSTA: worst {v.value:.3f} steps over {len(ref.compared)} values (bar {v.bar:.3f} steps); "
          f"audit: missing {len(dc.counts.missing)}, extra {len(dc.counts.extra)}, other "
          f"{len(dc.counts.problems)}, unannotated not explained by a held pin {dc.unexplained}; wrong-corner "
          f"libraries refused {sum(m is not None for _, _, m in refusals)} of {len(refusals)}."]
    if failures:
        L += ["", "## FAILURES", ""] + [f"- {f}" for f in failures]
    return "\n".join(L) + "\n"
