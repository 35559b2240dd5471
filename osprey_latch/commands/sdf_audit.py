"""Audit an SDF against the Liberty arcs of its netlist, in Python and in OpenSTA."""
from __future__ import annotations

import sys
from pathlib import Path

from ..corners import ROLES

from ..sdf.cmdutil import add_corner_args, add_design_args, clean_errors, resolve_corners, spef_arg

NAME = "sdf-audit"
HELP = ("count every IOPATH and check in an SDF against the Liberty arcs of each instance, read it back in "
        "OpenSTA (all delays and checks annotated, no warning) and prove the check values; fails otherwise")


def add_arguments(p):
    p.add_argument("--sdf", required=True)
    p.add_argument("--netlist", required=True)
    p.add_argument("--top", default=None)
    add_corner_args(p)
    add_design_args(p)
    p.add_argument("--no-prove-checks", action="store_true",
                   help="skip recomputing the check values from the three Liberty files")


@clean_errors
def run(args) -> int:
    from ..sdf.audit import (annotation_table, audit_counts, count_table, held_sta_keys, problems_text,
                             prove_checks, sta_held_counts)
    from ..sdf.audit import sta_counts
    from ..sdf.libview import load_libview
    from ..sdf.netlist import read_netlist
    from ..sdf.opensta import annotate, corner_sdf
    from ..sdf.parse import parse_sdf
    from ..sdf.writer import ANALYSIS, assumed_defaults, held_pins, spef_per_role
    import tempfile
    corners = resolve_corners(args)
    sdf = parse_sdf(args.sdf)
    netlist = Path(args.netlist)
    top = read_netlist(netlist).top(args.top).name
    typ = load_libview(corners["typ"].lib)
    sdc = Path(args.sdc) if args.sdc else None
    spefs = spef_per_role(spef_arg(args))
    driver, load = tuple(args.driver.split("/", 1)), tuple(args.load.split("/", 1))
    if sdc is None:
        for line in assumed_defaults(driver, load):
            print(f"sdf-audit: {line}")
    # the design's held pins and slews at each corner, under its SDC
    with tempfile.TemporaryDirectory(prefix="osprey-slews-") as tmp:
        roles = ROLES if not args.no_prove_checks else ("typ",)
        runs = {r: corner_sdf(corners[r].lib, netlist, top, Path(tmp), corners[r].corner.name, driver=driver,
                              load=load, spef=spefs[r], sdc=sdc, divider=sdf.header.get("DIVIDER", "/"))
                for r in roles}
    constants = held_pins(runs, netlist) if len(runs) == 3 else runs["typ"].constants
    res = audit_counts(sdf, netlist, typ, top, constants)
    print(f"Liberty (typ): {corners['typ'].lib}")
    print("\n".join(count_table(res)))
    nets = any(c.interconnects for c in sdf.cells)
    an = annotate(corners["typ"].lib, netlist, top, Path(args.sdf), nets=nets)
    print("\n".join(annotation_table(an, sta_held_counts(held_sta_keys(res.held, res.written)))))
    proofs = None
    if not args.no_prove_checks:
        views = {r: load_libview(c.lib) for r, c in corners.items()}
        proofs = prove_checks(sdf, netlist, views, {r: runs[r].slews for r in ROLES}, ANALYSIS, top,
                              divider=sdf.header.get("DIVIDER", "/"))
        print(f"check values recomputed from the Liberty tables: {sum(p.ok for p in proofs)}/{len(proofs)} equal "
              f"to the SDF's resolution")
    probs = problems_text(res, an, proofs, held_sta_keys(res.held, res.written))
    if probs or not res.ok or (proofs is not None and not all(p.ok for p in proofs)):
        print("osprey-latch sdf-audit: FAILED", file=sys.stderr)
        print("\n".join(probs), file=sys.stderr)
        return 1
    total, annotated = sta_counts(an)
    n_sdf = sum(f for _, f in res.totals().values())
    print(f"sdf-audit: the SDF holds every IOPATH and check the Liberty arcs ask for, each exactly once "
          f"({n_sdf} entries; {len(res.held)} left out because they need a held pin); OpenSTA annotated "
          f"{sum(annotated.values())} of its {sum(total.values())} graph arcs without a warning, and the "
          f"{sum(total.values()) - sum(annotated.values())} it lists unannotated are exactly the held ones"
          + ("" if proofs is not None else "; check values not recomputed (--no-prove-checks)"))
    return 0
