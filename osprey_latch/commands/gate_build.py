"""Build the CI gate's sample with its progress shown (``make test`` runs this
before pytest, whose session fixture then only reads the run cache)."""
from __future__ import annotations

import time

NAME = "gate-build"
HELP = ("characterise and write the CI gate's fixed sample (osprey_latch/gate.py), the counter SDF case's "
        "fast / slow libraries (osprey_latch/gate_counter.py) and sensor_front's libraries at the three default "
        "corners (osprey_latch/gate_design.py), showing progress; `make test` runs it first")


def add_arguments(p):
    p.add_argument("--quiet", action="store_true", help="no progress lines")


def run(args) -> int:
    from .. import gate, gate_counter, gate_design
    from ..cost import cache_is_empty, commit_label, summary, write_summary
    from ..spice import cache_dir, machine, n_workers
    t0 = time.perf_counter()
    cold = cache_is_empty(cache_dir())
    gb = gate.build(quiet=args.quiet)
    case = gate_counter.build(gb, quiet=args.quiet, stats=gb.stats)
    front = gate_design.build(gb, quiet=args.quiet, stats=gb.stats)
    for corner, lib in gb.libs.items():
        print(f"gate library {corner}: {lib}")
    for role, cl in case.corners.items():
        print(f"counter SDF case, {role} ({cl.corner.name}): {cl.lib}")
    for role, cl in front.corners.items():
        print(f"{front.top} case, {role} ({cl.corner.name}): {cl.lib}")
    print(f"{front.top} mapped: {front.netlist}")
    s = gb.stats
    wall = time.perf_counter() - t0
    # the gate's cost (osprey-latch cost-report reads it): cold when the run cache was empty at the start
    rec = summary(s, n_workers(), wall, cold)
    rec.update(machine=machine(), date=time.strftime("%Y-%m-%d"), commit=commit_label())
    write_summary(gb.base / "cost.json", rec)
    print(f"gate-build: {s.total} ngspice decks, {s.cached} from the cache, {s.ran} run, "
          f"{wall:.0f} s ({s.worker_cpu_seconds:.0f} CPU-s in the workers, pool "
          f"{100 * s.busy_seconds / s.pool_seconds if s.pool_seconds else 0:.0f} % busy); "
          f"cost in {gb.base / 'cost.json'}")
    return 0
