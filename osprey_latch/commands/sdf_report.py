"""reports/sdf_audit.md: map the 4-bit counter onto our typ Liberty, write its
(fast:typ:slow) SDF, audit it (counts, OpenSTA read-back, check values from the
Liberty tables) and prove the triplets in Icarus (documented example and the
counter's CLK->Q at -T min / typ / max)."""
from __future__ import annotations

import hashlib
import shutil
import sys
from pathlib import Path

from ..sdf.cmdutil import add_corner_args, clean_errors, rel_path as _rel, resolve_corners

NAME = "sdf-report"
HELP = "counter4 SDF + audit + OpenSTA read-back + check-value proof + Icarus proofs -> reports/sdf_audit.md"


def add_arguments(p):
    add_corner_args(p)
    p.add_argument("--design", default="tests/cases/counter4_areset.v", help="RTL of the counter")
    p.add_argument("--top", default="counter4")
    p.add_argument("--flop", default="sg13g2_dfrbp_2", help="the flop the mapping must use")
    p.add_argument("--reports", default="reports")
    p.add_argument("--samples", default="samples", help="where the example netlist and SDF are copied ('' = no)")
    p.add_argument("--workdir", default=None, help="default build/sdf")


def _sha(p: Path) -> str:
    return hashlib.sha256(Path(p).read_bytes()).hexdigest()[:12]


@clean_errors
def run(args) -> int:
    from ..sdf.audit import annotation_table, audit_counts, count_table, problems_text, prove_checks
    from ..sdf.icarus import SimError
    from ..sdf.netlist import read_netlist
    from ..sdf.opensta import annotate, sta_version
    from ..sdf.parse import parse_sdf
    from ..sdf.proofs import design_edges, doc_example, doc_example_dir, models_for
    from ..sdf.synth import yosys_map
    from ..sdf.timescale import check_timescales, fmt_time
    from ..sdf.writer import ANALYSIS, write_sdf
    from ..spice import atomic_write, project_dir
    from ..verilog import write_models
    from ..cells import load_cells

    corners = resolve_corners(args)
    work = Path(args.workdir) if args.workdir else project_dir() / "sdf"
    work.mkdir(parents=True, exist_ok=True)
    failures = []

    # 1. netlist
    netlist = work / f"{args.top}.v"
    yosys_map(Path(args.design), args.top, corners["typ"].lib, netlist)
    mod = read_netlist(netlist).top(args.top)
    flops = [i for i in mod.instances if i.pins.get("CLK")]
    if not flops or any(i.cell != args.flop for i in flops):
        raise SimError(f"{netlist}: the counter's flops are {sorted({i.cell for i in flops})}, not {args.flop}")
    probe = next((i for i in flops if i.pins.get("Q", "").replace(" ", "") == "q[0]"), flops[0])

    # 2. SDF
    sdf_path = work / f"{args.top}.sdf"
    res = write_sdf(netlist, corners, sdf_path, top=args.top, workdir=work / "corners")
    sdf = parse_sdf(sdf_path)

    # 3. audit
    counts = audit_counts(sdf, netlist, res.views["typ"], args.top)
    an = annotate(corners["typ"].lib, netlist, args.top, sdf_path)
    proofs = prove_checks(sdf, netlist, res.views, {r: res.runs[r].slews for r in res.runs}, ANALYSIS, args.top)
    if not counts.ok or not an.ok or not all(p.ok for p in proofs):
        failures += problems_text(counts, an, proofs) or ["audit failed"]

    # 4. Icarus
    sim = work / "sim"
    doc = doc_example(sim / "doc")
    edges = design_edges(netlist, sdf_path, sim / "counter", instance=probe.name, clock="clk", reset="rst_n",
                         sets={"en": "1'b1"}, top=args.top)
    for what, rows in (("documented example", doc), ("counter", edges)):
        for r in rows:
            if not r.ok:
                failures.append(f"{what} -T {r.mtm}: measured {r.rise_meas:g}/{r.fall_meas:g}, "
                                f"SDF {r.rise_sdf:g}/{r.fall_sdf:g}")

    # 5. timescale refusals (must refuse)
    refusals = []
    bad_models = sim / "refuse" / "models_1ns.v"
    write_models(bad_models, load_cells(["sg13g2_nand2_1"]), "1ns/1ps")
    doc_sdf = parse_sdf(doc_example_dir() / "example.sdf")
    p1 = check_timescales(doc_sdf, [doc_example_dir() / "tb.v", bad_models])
    coarse_tb = sim / "refuse" / "tb_1ns_1ns.v"
    atomic_write(coarse_tb, "`timescale 1ns/1ns\nmodule coarse_tb;\nendmodule\n")
    p2 = check_timescales(sdf, [coarse_tb, netlist, models_for(sdf_path, sim / "counter")])
    for name, probs in (("doc example SDF (TIMESCALE 1ps) with models at `timescale 1ns/1ps", p1),
                        (f"{args.top} SDF with a testbench at `timescale 1ns/1ns", p2)):
        refusals.append((name, probs))
        if not probs:
            failures.append(f"check-timescale accepted: {name}")

    # 6. samples
    if args.samples:
        sd = Path(args.samples)
        sd.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(netlist, sd / f"{args.top}.v")
        shutil.copyfile(sdf_path, sd / f"{args.top}.sdf")

    md = _report(args, corners, res, sdf, netlist, probe, counts, an, proofs, doc, edges, refusals, failures,
                 sta_version(), fmt_time)
    out = Path(args.reports) / "sdf_audit.md"
    atomic_write(out, md)
    print(out)
    if failures:
        print("osprey-latch sdf-report: FAILED\n  " + "\n  ".join(failures), file=sys.stderr)
        return 1
    return 0


def _report(args, corners, res, sdf, netlist, probe, counts, an, proofs, doc, edges, refusals, failures,
            sta_ver, fmt_time) -> str:
    from ..corners import ROLES
    from ..sdf.audit import annotation_table, count_table
    from ..sdf.writer import ANALYSIS  # noqa: F401  (the texts below describe it)
    ts = sdf.header.get("TIMESCALE")
    L = ["# SDF audit: (fast:typ:slow) triplets, annotation, proofs", "",
         "Made by `osprey-latch sdf-report`" + (" -- **FAILED**, see the end" if failures else "") + ".", "",
         "## Inputs", "",
         f"- design `{args.design}` (top `{args.top}`) mapped by Yosys onto the typ Liberty -> "
         f"`{args.samples}/{args.top}.v` ({len(read_mod(netlist).instances)} instances)",
         "- Liberty (this project's, from its own ngspice runs):"]
    for r in ROLES:
        c = corners[r]
        L.append(f"  - {r}: `{_rel(c.lib)}` (sha256 {_sha(c.lib)}), {c.corner.describe()}")
    L += [f"- SDF: `{args.samples}/{args.top}.sdf`, TIMESCALE {ts}, {sdf.decimals()} decimals "
          f"(resolution {fmt_time(sdf.resolution_seconds)}); VOLTAGE "
          f"{sdf.header['VOLTAGE'].text}, TEMPERATURE {sdf.header['TEMPERATURE'].text}, "
          f"PROCESS \"{sdf.header['PROCESS']}\"",
          f"- delay calculation: OpenSTA {sta_ver}; triplet MIN = fast corner, {ANALYSIS_TEXT['fast']}; "
          f"TYP = typ corner, {ANALYSIS_TEXT['typ']}; MAX = slow corner, {ANALYSIS_TEXT['slow']}. "
          "Primary inputs driven by sg13g2_buf_1/X, outputs loaded with sg13g2_buf_1/A (both from the same "
          "Liberty).",
          "",
          "## Audit: every IOPATH and check against the Liberty arcs", "",
          "Expected = arcs of each instance's cell in the typ Liberty (edge from the arc, COND = `sdf_cond` "
          "byte for byte); found = entries in the SDF with exactly that key.", ""]
    L += count_table(counts)
    L += ["", f"Missing: {len(counts.missing)}; extra: {len(counts.extra)}; other problems: "
              f"{len(counts.problems)}."]
    if counts.skipped:
        L.append("Liberty checks with no SDF 3.0 construct (not written; OpenSTA write_sdf skips them too): " +
                 "; ".join(f"{k}: {', '.join(v)}" for k, v in counts.skipped.items()))
    L += ["", "## OpenSTA read-back (typ Liberty)", "",
          "`read_sdf`, then `report_annotated_delay -cell` and `report_annotated_check` (setup, hold, "
          "recovery, removal, nochange, width, period, max_skew) with `-report_annotated -report_unannotated`:",
          ""]
    L += annotation_table(an)
    L += ["", f"Unannotated arcs listed: {len(an.unannotated)}; warnings/errors printed: {len(an.warnings)}.", ""]
    ok = sum(p.ok for p in proofs)
    worst = max((abs(p.sdf_value - p.liberty_value) for p in proofs), default=0.0)
    fams = {}
    for p in proofs:
        fams[p.family] = fams.get(p.family, 0) + 1
    L += ["## Timing-check values, proved by parsing (Icarus ignores checks)", ""]
    if proofs:
        L += [f"Every SETUPHOLD / RECREM / WIDTH value of every instance at every triplet position recomputed "
              f"here from that corner's Liberty table (bilinear, numpy) at the instance's OpenSTA slews "
              f"(constrained pin at the position's analysis, reference pin at the other analysis; WIDTH at "
              f"the slew of the edge ending the pulse): **{ok}/{len(proofs)} equal** to the SDF's resolution "
              f"(worst |difference| {worst:.2g} {ts}; half a step is {0.5 * 10 ** -sdf.decimals():g}). "
              "Values per family: " + ", ".join(f"{k} {v}" for k, v in sorted(fams.items())) + ".", ""]
    if not proofs:
        L += ["**The Liberty has no timing-check groups (setup/hold/recovery/removal/min_pulse_width), so "
              "the SDF has no TIMINGCHECK entries and nothing was proved here.**", ""]
    ex = [p for p in proofs if p.instance == probe.name][:6]
    if ex:
        L += [f"Examples ({probe.name}):", "", "| check | value | corner | SDF | Liberty at slews | slews (ns) |",
              "|---|---|---|---:|---:|---|"]
        for p in ex:
            L.append(f"| {p.check} | {p.family} | {p.role} | {p.sdf_value:g} | {p.liberty_value:.5f} | "
                     f"{p.slews[0]:.4f}, {p.slews[1] if p.slews[1] is None else round(p.slews[1], 4)} |")
        L.append("")
    L += ["## Icarus: the documented example", "",
          "`tests/fixtures/sdf_doc_example/`: `(IOPATH A Y (95:112:148) (88:105:139))` (TIMESCALE 1ps) on the "
          "generated `sg13g2_nand2_1` model (`timescale 1ps/1ps), testbench at 1ns/1ps, "
          "`iverilog -gspecify -T <mtm>`:", "",
          "| -T | rise SDF | rise measured (ps) | fall SDF | fall measured (ps) | |", "|---|---:|---:|---:|---:|---|"]
    for r in doc:
        L.append(f"| {r.mtm} | {r.rise_sdf:g} | {r.rise_meas:.3f} | {r.fall_sdf:g} | {r.fall_meas:.3f} | "
                 f"{'equal' if r.ok else '**differs**'} |")
    unit = ts.lstrip("1") if ts.startswith("1") and not ts[1:2].isdigit() else ts
    L += ["", f"## Icarus: the counter, `{probe.name}` ({probe.cell}, drives q[0]) (posedge CLK) -> Q", "",
          f"Generated models (`timescale {models_ts(sdf)}), edge-probe testbench, `-gspecify -T <mtm>`; "
          f"measured from the instance's CLK edge to its Q edge, in {unit}:", "",
          "| -T | rise SDF | rise measured | fall SDF | fall measured | |", "|---|---:|---:|---:|---:|---|"]
    for r in edges:
        L.append(f"| {r.mtm} | {r.rise_sdf:g} | {r.rise_meas:.6g} | {r.fall_sdf:g} | {r.fall_meas:.6g} | "
                 f"{'equal' if r.ok else '**differs**'} |")
    if edges:
        cond_cells = sorted({c.celltype for c in sdf.cells if any(p.cond for p in c.iopaths)})
        L += ["", f"Icarus warned it ignores {edges[0].cond_ignored} COND IOPATH entries (the conditional "
                  f"arcs of {', '.join(cond_cells) or 'no cell'}; Icarus 13 has no COND support, so those "
                  f"model paths keep delay 0 -- the count audit and OpenSTA above are their proof) and "
                  f"{edges[0].checks_ignored} TIMINGCHECK blocks."]
    L += ["", "## Timescale refusals (`osprey-latch check-timescale` / `sim`)", ""]
    for name, probs in refusals:
        L.append(f"- {name}: **{'refused' if probs else 'ACCEPTED'}**")
        cwd = str(Path.cwd().resolve()) + "/"
        L += [f"  - {p.replace(cwd, '')}" for p in probs]
    if failures:
        L += ["", "## FAILURES", ""] + [f"- {f}" for f in failures]
    return "\n".join(L) + "\n"


ANALYSIS_TEXT = {"fast": "OpenSTA min analysis", "typ": "OpenSTA max analysis", "slow": "OpenSTA max analysis"}


def read_mod(netlist):
    from ..sdf.netlist import read_netlist
    return read_netlist(netlist).top()


def models_ts(sdf):
    from ..sdf.timescale import model_timescale_for
    return model_timescale_for(sdf)
