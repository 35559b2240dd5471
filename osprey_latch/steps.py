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


class Batch:
    """Several steps run as one: their jobs in one list, each step finished
    with its own slice of the results; ``steps`` then holds the follow-ups."""

    def __init__(self, steps: list[Step] = ()):
        self.steps = list(steps)
        self._spans: list[tuple[int, int]] = []

    def jobs(self) -> list[Job]:
        out: list[Job] = []
        self._spans = []
        for s in self.steps:
            js = s.jobs()
            self._spans.append((len(out), len(js)))
            out.extend(js)
        return out

    def finish(self, results: list[dict]) -> list[Step]:
        nxt: list[Step] = []
        for s, (a, n) in zip(self.steps, self._spans):
            nxt.extend(s.finish(results[a:a + n]))
        self.steps = nxt
        return nxt


def run_steps(steps: list[Step], kit: Kit, label: str = "spice", stats: RunStats | None = None,
              n_jobs: int | None = None, quiet: bool = False) -> None:
    batch = Batch(steps)
    rnd = 0
    while batch.steps:
        rnd += 1
        results = run_jobs(batch.jobs(), kit, n_jobs=n_jobs, label=f"{label} round {rnd}", quiet=quiet,
                           stats=stats)
        batch.finish(results)
