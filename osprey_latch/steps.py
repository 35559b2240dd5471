"""Run many small measurement procedures through one job pool.

A :class:`Step` owns some ngspice jobs; once they have run, ``finish`` reads
the results and returns follow-up steps (a re-run with a longer window, the
next iteration of a root search, ...) or nothing when it is done.  All steps
that are ready run together in one pool round, so a root search over many
grid points keeps every core busy.
"""
from __future__ import annotations

from typing import Protocol

from .kit import Kit
from .spice import Job, RunStats, run_jobs


class Step(Protocol):
    def jobs(self) -> list[Job]: ...

    def finish(self, results: list[dict]) -> list["Step"]: ...


def run_steps(steps: list[Step], kit: Kit, label: str = "spice", stats: RunStats | None = None,
              n_jobs: int | None = None, quiet: bool = False) -> None:
    rnd = 0
    while steps:
        rnd += 1
        jobs, spans = [], []
        for s in steps:
            js = s.jobs()
            spans.append((len(jobs), len(js)))
            jobs.extend(js)
        results = run_jobs(jobs, kit, n_jobs=n_jobs, label=f"{label} round {rnd}", quiet=quiet, stats=stats)
        nxt: list[Step] = []
        for s, (a, n) in zip(steps, spans):
            nxt.extend(s.finish(results[a:a + n]))
        steps = nxt
