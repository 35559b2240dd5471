"""Audit an SDF against the Liberty arcs of its netlist, in Python and in OpenSTA."""
from __future__ import annotations

import sys
from pathlib import Path

from ..sdf.cmdutil import add_corner_args, clean_errors, resolve_corners

NAME = "sdf-audit"
HELP = ("count every IOPATH and check in an SDF against the Liberty arcs of each instance, read it back in "
        "OpenSTA (all delays and checks annotated, no warning) and prove the check values; fails otherwise")


def add_arguments(p):
    p.add_argument("--sdf", required=True)
    p.add_argument("--netlist", required=True)
    p.add_argument("--top", default=None)
    add_corner_args(p)
    p.add_argument("--driver", default="sg13g2_buf_1/X", help="as given to write-sdf")
    p.add_argument("--load", default="sg13g2_buf_1/A", help="as given to write-sdf")
    p.add_argument("--no-prove-checks", action="store_true",
                   help="skip recomputing the check values from the three Liberty files")


@clean_errors
def run(args) -> int:
    from ..sdf.audit import annotation_table, audit_counts, count_table, problems_text, prove_checks
    from ..sdf.libview import load_libview
    from ..sdf.netlist import read_netlist
    from ..sdf.opensta import annotate, corner_sdf
    from ..sdf.parse import parse_sdf
    from ..sdf.writer import ANALYSIS
    import tempfile
    corners = resolve_corners(args)
    sdf = parse_sdf(args.sdf)
    netlist = Path(args.netlist)
    top = read_netlist(netlist).top(args.top).name
    typ = load_libview(corners["typ"].lib)
    res = audit_counts(sdf, netlist, typ, top)
    print(f"Liberty (typ): {corners['typ'].lib}")
    print("\n".join(count_table(res)))
    nets = any(c.interconnects for c in sdf.cells)
    an = annotate(corners["typ"].lib, netlist, top, Path(args.sdf), nets=nets)
    print("\n".join(annotation_table(an)))
    proofs = None
    if not args.no_prove_checks:
        views = {r: load_libview(c.lib) for r, c in corners.items()}
        with tempfile.TemporaryDirectory(prefix="osprey-slews-") as tmp:
            slews = {r: corner_sdf(c.lib, netlist, top, Path(tmp), c.corner.name,
                                   driver=tuple(args.driver.split("/", 1)),
                                   load=tuple(args.load.split("/", 1))).slews
                     for r, c in corners.items()}
        proofs = prove_checks(sdf, netlist, views, slews, ANALYSIS, top,
                              divider=sdf.header.get("DIVIDER", "/"))
        print(f"check values recomputed from the Liberty tables: {sum(p.ok for p in proofs)}/{len(proofs)} equal "
              f"to the SDF's resolution")
    probs = problems_text(res, an, proofs)
    if probs or not res.ok or not an.ok or (proofs is not None and not all(p.ok for p in proofs)):
        print("osprey-latch sdf-audit: FAILED", file=sys.stderr)
        print("\n".join(probs), file=sys.stderr)
        return 1
    print("sdf-audit: every IOPATH and check expected from the Liberty is in the SDF exactly once; "
          "OpenSTA annotated all of them without a warning")
    return 0
