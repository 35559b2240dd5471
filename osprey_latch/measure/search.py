"""Root search on a continuous pass/fail criterion, several probes per round.

The searched variable ``s`` (a separation or a pulse width, seconds) is
"safer" the larger it is.  Each probe gives a criterion value ``c(s)`` >= 0:

* pushout checks: ``c = d(s) / d0 - 1``, the relative degradation of the
  output delay against its value at a relaxed separation;
* quiet checks: ``c`` = the output's largest excursion from the rail it must
  hold, as a fraction of VDD;

and ``c = inf`` when the output does not end at the right value.  A probe
passes when ``c <= x``; the root is where ``c`` crosses ``x``.

The search runs inside the bounds ``[lo, hi]``: ``hi`` (the relaxed
separation, probed first) must pass; ``lo`` must fail but is only probed
when the search gets there (``floor_ok``: a passing ``lo`` is the answer,
as for a pulse width at its full-ramp floor; otherwise it is an error).

Rounds (one deck each; ``k = 1`` probe per round after the first gives the
fewest ngspice instances in all):

1. ``hi`` and two probes at ``seed -+ width`` (a guess of the root and its
   uncertainty: a prediction from already-measured table points, or a scale
   from the ramp times);
2. until a failing and a passing probe bracket the root: a secant step if
   two informative samples exist, else a step away from the bracket end,
   small when that end's criterion is already near the pass level, growing
   4-fold a round;
3. inside the bracket: a secant on the transformed criterion through the two
   informative samples (finite ``c`` above a noise floor) closest to the pass
   level -- ``1/c`` for a pushout, which grows like ``A / (s - s_m)`` towards
   the metastable point, ``log c`` for an excursion; bisection instead when
   there is no such pair, when the secant leaves the bracket, when the last
   secant probe fell off the cliff (hard failure), or once after two rounds
   that did not halve the bracket; and, when the estimate has settled to
   within ``res``, a last pair of probes at ``estimate -+ 0.45 res``.

The bracket always has a failing lower end and a passing upper end with no
failing probe above it, so the answer, the upper end, is on the passing side
even if numerical noise made ``c`` non-monotone.  The search stops when the
bracket is no wider than ``res``: the answer is within ``res`` of the
crossing.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field


class SearchError(RuntimeError):
    pass


@dataclass
class RootSearch:
    lo: float                      # bound expected to fail (probed only when needed)
    hi: float                      # relaxed bound, must pass (probed first)
    x: float                       # pass when c <= x
    res: float                     # stop when the bracket is this narrow
    k: int = 2                     # probes per round after the first
    seed: float | None = None      # first guess of the root
    width: float | None = None     # first probes at seed -+ width
    floor_ok: bool = False         # lo passing is the answer (pulse width at its floor)
    probe_hi: bool = True          # probe the relaxed bound first (False: it is known to pass
                                   # from other points; it is probed only if the search gets there)
    centre: bool = False           # first probes at seed - width, seed, seed + width (a seed good to
                                   # about res: with width <= res one deck can close the bracket)
    transform: str = "inverse"     # "inverse" (pushout, 1/c) or "log" (excursion, log c)
    min_useful: float = 0.02       # c below this fraction of x is noise, not slope
    max_rounds: int = 40
    samples: list = field(default_factory=list)
    rounds: int = 0
    floor_hit: bool = False
    b_lo: float | None = None      # bracket: highest failing probe ...
    b_hi: float | None = None      # ... and lowest passing probe above it
    c_lo: float | None = None
    c_hi: float | None = None
    _step: float | None = None
    _est: float | None = None
    _slow: bool = False
    _widths: list = field(default_factory=list)

    # --- probes ---------------------------------------------------------------
    def first_probes(self) -> list[float]:
        seed = 0.5 * (self.lo + self.hi) if self.seed is None else self.seed
        w = (self.hi - self.lo) / 6 if self.width is None else self.width
        out = [self.hi] if self.probe_hi else []
        for p in ((seed - w, seed, seed + w) if self.centre else (seed - w, seed + w)):
            p = min(max(p, self.lo), self.hi)
            if all(abs(p - q) > 0.1 * self.res for q in out):
                out.append(p)
        self._step = w
        return out

    def _clip(self, pts: list[float], lo: float, hi: float, margin: float) -> list[float]:
        out = []
        for p in pts:
            p = min(max(p, lo + margin), hi - margin)
            if lo + margin <= p <= hi - margin and all(abs(p - q) > 1e-3 * self.res for q in out):
                out.append(p)
        return out

    def propose(self) -> list[float]:
        if self.done:
            return []
        tried = {s for s, _ in self.samples}
        est = self._estimate()
        if self.b_lo is None:                          # nothing failed yet: go down
            if est is not None and self.lo < est < self.b_hi - 0.5 * self.res and not self._slow:
                self._note(est)
                return [est]
            p = max(self.b_hi - self._next_step(self.c_hi), self.lo)
            return [p] if p not in tried else [self.lo]
        if self.c_hi is None and self.hi - self.b_lo <= self.res:
            return [self.hi]                           # verify the assumed relaxed bound
        if self.b_hi == self.hi:                       # only the relaxed bound passed: go up
            if est is not None and self.b_lo + 0.5 * self.res < est < self.hi and not self._slow:
                self._note(est)
                return [est]
            p = min(self.b_lo + self._next_step(self.c_lo), 0.5 * (self.b_lo + self.hi))
            if self.hi not in tried and self.hi - p <= 2 * self.res:
                p = self.hi
            return [p]
        lo, hi = self.b_lo, self.b_hi
        w = hi - lo
        last = self.samples[-1][1]
        cliff = self._est is not None and math.isinf(last)   # the last estimate fell off a cliff
        if est is None or self._slow or cliff or not lo < est < hi:
            self._est = None
            return [lo + w / 2]
        s_last = self.samples[-1][0]
        r = self.res
        if hi - est <= 0.55 * r:                       # a pass is already close: one probe closes it
            self._note(est)
            return self._clip([min(est, hi - 0.05 * r) - 0.45 * r], lo, hi, 0.05 * r) or [lo + w / 2]
        if est - lo <= 0.55 * r:                       # a failure is already close
            self._note(est)
            return self._clip([max(est, lo + 0.05 * r) + 0.45 * r], lo, hi, 0.05 * r) or [lo + w / 2]
        if (self._est is not None and abs(est - self._est) <= r) or abs(est - s_last) <= r or w <= 3 * r:
            pts = self._clip([est - 0.45 * r, est + 0.45 * r], lo, hi, 0.05 * r)
            self._note(est)
            return pts or [lo + w / 2]
        self._note(est)
        return self._clip([est], lo, hi, 0.05 * self.res) or [lo + w / 2]

    def _note(self, est: float) -> None:
        self._est = est

    def _next_step(self, c_end) -> float:
        """Step away from a bracket end: small when the end's criterion is
        already near the pass level (the root is close), growing 4-fold a round."""
        near = c_end is not None and math.isfinite(c_end) and c_end >= self.x * self.min_useful
        step = self._step / 16 if near else self._step
        self._step *= 4
        return step

    def _h(self, c: float) -> float:
        if self.transform == "log":
            return math.log(max(c, 1e-12))
        return 1.0 / c if c > 0 else math.inf

    def _estimate(self) -> float | None:
        """Secant on the transformed criterion through the two informative
        samples (finite ``c`` above the noise floor) closest to the pass level."""
        target = self._h(self.x)
        useful = [(s, self._h(c)) for s, c in self.samples
                  if 0 < c < math.inf and c >= self.x * self.min_useful]
        useful.sort(key=lambda p: abs(p[1] - target))
        pair = None
        for a in range(len(useful)):
            for b in range(a + 1, len(useful)):
                if abs(useful[a][0] - useful[b][0]) > 0.01 * self.res and useful[a][1] != useful[b][1]:
                    pair = (useful[a], useful[b])
                    break
            if pair:
                break
        if pair is None:
            return None
        (s1, h1), (s2, h2) = pair
        r = s1 + (target - h1) * (s2 - s1) / (h2 - h1)
        if not math.isfinite(r):
            return None
        if (h2 - h1) * (s2 - s1) < 0 and self.transform == "inverse":
            return None                                # 1/c must grow with s
        if (h2 - h1) * (s2 - s1) > 0 and self.transform == "log":
            return None                                # log c must fall with s
        return min(max(r, self.lo), self.hi)

    # --- results --------------------------------------------------------------
    def add(self, samples: list[tuple[float, float]]) -> None:
        """Record ``(s, c)`` probes and shrink the bracket."""
        self.rounds += 1
        self.samples.extend(samples)
        fails = [(s, c) for s, c in self.samples if not c <= self.x]
        passes = [(s, c) for s, c in self.samples if c <= self.x]
        at_hi = [c for s, c in self.samples if s == self.hi]
        if (self.probe_hi or at_hi) and not any(s == self.hi for s, _ in passes):
            raise SearchError(f"the relaxed bound {self.hi * 1e12:.1f} ps does not pass "
                              f"(criterion {at_hi[0] if at_hi else None!r}, pass needs <= {self.x:g})")
        if not fails:
            low = min(passes)
            if low[0] <= self.lo:
                if not self.floor_ok:
                    raise SearchError(f"the probe at the opposite bound {self.lo * 1e12:.1f} ps passes "
                                      f"too: no boundary inside the search range")
                self.floor_hit = True
            self.b_lo, self.c_lo = None, None
            self.b_hi, self.c_hi = low
            return
        s_fail, c_fail = max(fails)
        above = [(s, c) for s, c in passes if s > s_fail]
        if not above:
            if not passes and not at_hi:               # the relaxed bound is assumed; go up to it
                s_pass, c_pass = self.hi, None
            else:
                raise SearchError(f"a probe at {s_fail * 1e12:.1f} ps fails above every passing probe")
        else:
            s_pass, c_pass = min(above)
        w_new = s_pass - s_fail
        self._widths.append(w_new)
        # bisect once when two rounds in a row did not halve the bracket between them
        self._slow = (len(self._widths) >= 3 and w_new > 0.5 * self._widths[-3] and not self._slow)
        self.b_lo, self.c_lo, self.b_hi, self.c_hi = s_fail, c_fail, s_pass, c_pass
        if self.rounds > self.max_rounds:
            raise SearchError(f"no convergence after {self.rounds} rounds (bracket "
                              f"{self.b_lo * 1e12:.2f}..{self.b_hi * 1e12:.2f} ps)")

    @property
    def done(self) -> bool:
        if self.floor_hit:
            return True
        return self.b_lo is not None and self.c_hi is not None and self.b_hi - self.b_lo <= self.res

    @property
    def result(self) -> float:
        return self.b_hi


def solve(fn, lo: float, hi: float, x: float, res: float, k: int = 2, seed=None, width=None,
          floor_ok: bool = False, transform: str = "inverse") -> tuple[float, RootSearch]:
    """Run a search on a Python function ``fn(s) -> c`` (tests and studies)."""
    rs = RootSearch(lo, hi, x, res, k=k, seed=seed, width=width, floor_ok=floor_ok, transform=transform)
    probes = rs.first_probes()
    while True:
        rs.add([(p, fn(p)) for p in probes])
        if rs.done:
            return rs.result, rs
        probes = rs.propose()
        if not probes:
            raise SearchError("no probe proposed before convergence")
