"""reports/chain_models.md: candidate stage models against one chain, per corner (a study)."""
from __future__ import annotations

import functools
from pathlib import Path

NAME = "chain-model-study"
HELP = "candidate stage models (ramp/driver, capacitor/receiver loads) against a 12-gate chain -> reports/chain_models.md"


def add_arguments(p):
    p.add_argument("--corners", default="default", help="comma-separated corner names, or 'default'")
    p.add_argument("--results", default=None, help="folder of the results JSON (default build/results)")
    p.add_argument("--reports", default="reports")


def _one(corner, base):
    from ..compare import chain_models as cm
    from ..header import header_for
    from ..kit import Kit
    from ..results import charge_capacitance, pin_capacitance
    kit = Kit.from_env()
    return cm.study(corner, kit, header_for(kit), functools.partial(charge_capacitance, corner.name, base=base),
                    functools.partial(pin_capacitance, corner.name, base=base))


def run(args) -> int:
    from joblib import Parallel, delayed

    from ..compare import chain_models as cm
    from ..corners import load_corners
    from ..spice import atomic_write, n_workers

    cs = load_corners()
    corners = cs.select(None if args.corners == "default" else [c.strip() for c in args.corners.split(",")])
    base = Path(args.results) if args.results else None
    # one corner per worker; each runs its decks one at a time (a chain is predicted stage by stage)
    res = Parallel(n_jobs=min(len(corners), n_workers()))(delayed(_one)(c, base) for c in corners)
    L = ["# Candidate stage models against a 12-gate chain", "",
         "Made by `osprey-latch chain-model-study` (a study: the product's libraries are not changed by it; "
         "`ramp-written` is the model the libraries use).", "",
         cm.__doc__.split("\n\n", 1)[1].strip(), ""]
    for c, r in zip(corners, res):
        L.append(cm.section(c, r))
    out = Path(args.reports) / "chain_models.md"
    atomic_write(out, "\n".join(L) + "\n")
    print(out)
    return 0
