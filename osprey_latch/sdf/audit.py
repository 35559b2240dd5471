"""Audit an SDF against the Liberty arcs of every instance in its netlist, and
prove its timing-check values from the Liberty tables.

* :func:`audit_counts` -- every IOPATH and check the Liberty implies for each
  instance (:mod:`.libview`) against what the SDF holds, per cell type and
  kind; exact keys (edge, COND text, ports) must match, so an edge or COND
  that OpenSTA would drop silently shows up here as missing + extra.  An arc
  or check that needs a held pin to switch (:mod:`.constants`) is expected
  absent and counted apart.
* :func:`annotation_problems` -- OpenSTA's read-back: every arc it lists
  unannotated must be one the held pins explain, and no held one may be
  annotated.
* :func:`prove_checks` -- each SETUPHOLD/RECREM/WIDTH (and lone SETUP/HOLD/
  RECOVERY/REMOVAL) value, at each triplet position, equals that corner's
  Liberty table interpolated here (numpy, not OpenSTA) at the instance's own
  slews, to the SDF's resolution.  The slews are OpenSTA's pin slews at that
  corner: the constrained pin's at the triplet position's analysis (fast: min,
  typ/slow: max) and the reference pin's at the other analysis (OpenSTA's
  check convention: setup pairs the slowest data with the fastest clock; on
  an ideal clock the clock's own transition); a WIDTH table is read at the
  pin's propagated slew of the edge that ends the pulse.  Icarus ignores timing
  checks, so this parse is the only proof they carry.
"""
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ..corners import ROLES
from .libview import ArcKey, CheckKey, LibView, interpolate
from .netlist import read_netlist
from .parse import SdfFile

REQUIRED_HEADER = ("SDFVERSION", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DIVIDER", "VOLTAGE",
                   "PROCESS", "TEMPERATURE", "TIMESCALE")
KINDS = ("IOPATH", "SETUPHOLD", "RECREM", "WIDTH", "SETUP", "HOLD", "RECOVERY", "REMOVAL")


@dataclass
class AuditRow:
    celltype: str
    kind: str
    instances: int
    expected: int
    found: int
    held: int = 0            # Liberty entries not expected: they need a held pin


@dataclass
class CountAudit:
    rows: list
    missing: list = field(default_factory=list)
    extra: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    skipped: dict = field(default_factory=dict)     # celltype -> Liberty checks with no SDF construct
    held: list = field(default_factory=list)        # (instance, celltype, key, reason): expected absent
    written: set = field(default_factory=set)       # (instance, key) of every entry the SDF holds

    def counts(self) -> tuple[dict, dict]:
        """(expected, found) per "<cell type> <kind>": the input of
        :func:`osprey_latch.gates.annotation_counts`."""
        return ({f"{r.celltype} {r.kind}": r.expected for r in self.rows},
                {f"{r.celltype} {r.kind}": r.found for r in self.rows})

    @property
    def ok(self) -> bool:
        from ..gates import annotation_counts
        return (not self.missing and not self.extra and not self.problems
                and annotation_counts(*self.counts()).ok)

    def totals(self) -> dict:
        out = {}
        for r in self.rows:
            e, f = out.get(r.kind, (0, 0))
            out[r.kind] = (e + r.expected, f + r.found)
        return out

    def held_totals(self) -> dict:
        out: dict = {}
        for r in self.rows:
            out[r.kind] = out.get(r.kind, 0) + r.held
        return out


def _iopath_key(p) -> ArcKey:
    return ArcKey(p.src.name, p.src.edge, p.dst, p.cond)


def _check_key(c) -> CheckKey:
    if c.kind in ("WIDTH", "PERIOD"):
        p = c.ports[0]
        return CheckKey(c.kind, p.name, p.edge, None, None, p.cond, None)
    d, r = c.ports
    return CheckKey(c.kind, d.name, d.edge, r.name, r.edge, d.cond, r.cond)


def _complete(t) -> bool:
    return t is not None and None not in (t.min, t.typ, t.max)


def audit_counts(sdf: SdfFile, netlist: Path, lib: LibView, top: str | None = None,
                 constants: dict | None = None) -> CountAudit:
    """``constants``: instance -> {pin: 0/1}, the pins OpenSTA holds constant
    under the design's SDC (:class:`.opensta.CornerRun`); None: none held."""
    from .constants import arc_held, check_held
    constants = constants or {}
    mod = read_netlist(netlist).top(top)
    entries = sdf.by_instance()
    expected: dict = {}      # (celltype, kind) -> Counter of (inst, key)
    found: dict = {}
    held: Counter = Counter()  # (celltype, kind) -> entries not expected
    ninst = Counter()
    res = CountAudit([])
    for k in REQUIRED_HEADER:
        if k not in sdf.header:
            res.problems.append(f"header has no {k}")
    if sdf.header.get("SDFVERSION") not in (None, "3.0"):
        res.problems.append(f"SDFVERSION is {sdf.header.get('SDFVERSION')!r}, not \"3.0\"")
    if sdf.header.get("DESIGN") not in (None, mod.name):
        res.problems.append(f"DESIGN {sdf.header.get('DESIGN')!r} is not the netlist top {mod.name!r}")
    for name in ("VOLTAGE", "TEMPERATURE"):
        t = sdf.header.get(name)
        if name in sdf.header and not _complete(t):
            res.problems.append(f"{name} is not a full min:typ:max triplet")
    names = set()
    for inst in mod.instances:
        names.add(inst.name)
        cell = lib.cell(inst.cell)
        ninst[inst.cell] += 1
        if cell.skipped:
            res.skipped[inst.cell] = cell.skipped
        pins = constants.get(inst.name, {})
        for key, kind, why in ([(a.key, "IOPATH", arc_held(a.key, pins)) for a in cell.arcs]
                               + [(c.key, c.key.kind, check_held(c.key, pins)) for c in cell.checks]):
            expected.setdefault((inst.cell, kind), Counter())
            if why:
                held[(inst.cell, kind)] += 1
                res.held.append((inst.name, inst.cell, key, why))
            else:
                expected[(inst.cell, kind)][(inst.name, key)] += 1
        e = entries.get(inst.name)
        if e is None:
            if cell.arcs or cell.checks:
                res.problems.append(f"instance {inst.name} ({inst.cell}) has no CELL entry")
            continue
        if e.celltype != inst.cell:
            res.problems.append(f"line {e.line}: instance {inst.name} is a {inst.cell} in the netlist but "
                                f"CELLTYPE {e.celltype!r} in the SDF")
        arcs = {a.key: a for a in cell.arcs}
        for p in e.iopaths:
            k = _iopath_key(p)
            found.setdefault((inst.cell, "IOPATH"), Counter())[(inst.name, k)] += 1
            res.written.add((inst.name, k))
            a = arcs.get(k)
            if a is None:
                continue
            rise, fall = p.rise_fall() if len(p.values) != 2 else (p.values[0], p.values[1])
            if (a.rise is not None) != _complete(rise) or (a.fall is not None) != _complete(fall):
                res.problems.append(
                    f"line {p.line}: {inst.name} {k.label()}: rise/fall values "
                    f"({'rise' if _complete(rise) else 'no rise'}, {'fall' if _complete(fall) else 'no fall'}) "
                    f"do not follow the Liberty tables "
                    f"({'cell_rise' if a.rise else 'no cell_rise'}, {'cell_fall' if a.fall else 'no cell_fall'})")
        for c in e.checks:
            k = _check_key(c)
            found.setdefault((inst.cell, c.kind), Counter())[(inst.name, k)] += 1
            res.written.add((inst.name, k))
            if not all(_complete(t) for t in c.values):
                res.problems.append(f"line {c.line}: {inst.name} {k.label()}: a value is not a full triplet")
        if e.interconnects:
            res.problems.append(f"line {e.line}: INTERCONNECT inside instance {inst.name}")
    for name, e in entries.items():
        if name and name not in names:
            res.extra.append(f"line {e.line}: CELL for instance {name!r} ({e.celltype}), not in the netlist")
    for key in sorted(set(expected) | set(found)):
        ex, fo = expected.get(key, Counter()), found.get(key, Counter())
        res.rows.append(AuditRow(key[0], key[1], ninst[key[0]], sum(ex.values()), sum(fo.values()), held[key]))
        for (inst, k), n in (ex - fo).items():
            res.missing.append(f"{inst} ({key[0]}): {k.label()}" + (f" x{n}" if n > 1 else ""))
        for (inst, k), n in (fo - ex).items():
            res.extra.append(f"{inst} ({key[0]}): {k.label()}" + (f" x{n}" if n > 1 else ""))
    res.rows.sort(key=lambda r: (r.celltype, KINDS.index(r.kind) if r.kind in KINDS else 99))
    return res


# ------------------------------------------------------------------ OpenSTA's annotation, per SDF kind
STA_KINDS = {"cell arcs": "IOPATH", "cell setup arcs": "SETUPHOLD", "cell hold arcs": "SETUPHOLD",
             "cell recovery arcs": "RECREM", "cell removal arcs": "RECREM", "cell width arcs": "WIDTH"}


def sta_counts(an) -> tuple[dict, dict]:
    """OpenSTA's ``report_annotated_delay`` / ``report_annotated_check`` rows
    (:class:`.opensta.Annotation`) as (total, annotated) per SDF kind: cell
    arcs -> IOPATH, setup + hold -> SETUPHOLD, recovery + removal -> RECREM,
    width -> WIDTH; any other row under its own name.  The input of
    :func:`osprey_latch.gates.annotation_counts` (OpenSTA counts graph arcs,
    not SDF entries: two SETUPHOLDs on one arc with different COND are one
    setup and one hold arc)."""
    total: dict = {}
    annotated: dict = {}
    for r in an.delay_rows + an.check_rows:
        k = STA_KINDS.get(r.kind, r.kind)
        total[k] = total.get(k, 0) + r.total
        annotated[k] = annotated.get(k, 0) + r.annotated
    return total, annotated


# ------------------------------------------------------------------ check values
CHECK_FAMILIES = {"SETUPHOLD": ("setup", "hold"), "RECREM": ("recovery", "removal"), "SETUP": ("setup",),
                  "HOLD": ("hold",), "RECOVERY": ("recovery",), "REMOVAL": ("removal",), "WIDTH": ("width",)}


OPPOSITE = {"min": "max", "max": "min", "posedge": "negedge", "negedge": "posedge"}


@dataclass
class CheckProof:
    instance: str
    check: str               # label
    family: str              # setup / hold / recovery / removal / width
    role: str                # fast / typ / slow
    sdf_value: float         # in SDF time units
    liberty_value: float     # in SDF time units
    slews: tuple             # (constrained, related) in Liberty time units
    tolerance: float

    def verdict(self):
        """The check-value proof (gates.sdf_check_value)."""
        from ..gates import sdf_check_value
        return sdf_check_value(self.sdf_value, self.liberty_value, self.tolerance,
                               f"{self.instance} {self.check} {self.family} at {self.role}")

    @property
    def ok(self) -> bool:
        return self.verdict().ok


def _slew(slews: dict, pin: str, edge: str | None, analysis: str, where: str) -> float:
    if pin not in slews:
        raise ValueError(f"{where}: OpenSTA gave no slew for pin {pin}")
    rise, fall = slews[pin][analysis]
    if edge == "posedge":
        return rise
    if edge == "negedge":
        return fall
    raise ValueError(f"{where}: a check port without an edge cannot pick a slew")


def prove_checks(sdf: SdfFile, netlist: Path, views: dict, slews: dict, analysis: dict,
                 top: str | None = None, divider: str = "/") -> list:
    """``views``/``slews``/``analysis``: per role (fast/typ/slow) the LibView,
    the OpenSTA pin slews (:func:`.opensta.read_slews`) and ``min``/``max``."""
    mod = read_netlist(netlist).top(top)
    entries = sdf.by_instance()
    units = {r: views[r].time_unit for r in ROLES}
    from .parse import timescale_seconds
    lib_scale = {r: timescale_seconds(units[r].replace(" ", "")) / sdf.timescale_seconds for r in ROLES}
    # half a step of the written values, plus OpenSTA's 6-decimal rounding they were rounded from
    from ..gates import sdf_check_tolerance
    tol = sdf_check_tolerance(sdf.decimals())
    out = []
    for inst in mod.instances:
        e = entries.get(inst.name)
        if e is None:
            continue
        for c in e.checks:
            key = _check_key(c)
            fams = CHECK_FAMILIES.get(c.kind)
            if fams is None:
                raise ValueError(f"{sdf.path}:{c.line}: {c.kind} has no Liberty family")
            for r, pos in zip(ROLES, ("min", "typ", "max")):
                spec = next((s for s in views[r].cell(inst.cell).checks if s.key == key), None)
                if spec is None:
                    raise ValueError(f"{sdf.path}:{c.line}: {inst.name} {key.label()} is not in "
                                     f"{views[r].path}")
                where = f"{sdf.path}:{c.line}: {inst.name}"
                p = lambda pin: f"{inst.name}{divider}{pin}"
                a = analysis[r]
                if key.kind == "WIDTH":
                    # the pulse's table at the pin's own slew of the edge that ends the pulse
                    cons = _slew(slews[r], p(key.data), OPPOSITE[key.data_edge], "pin_" + a, where)
                    rel = None
                else:
                    # constrained pin at this analysis, reference pin at the other one
                    cons = _slew(slews[r], p(key.data), key.data_edge, a, where)
                    rel = _slew(slews[r], p(key.ref), key.ref_edge, OPPOSITE[a], where)
                env = {"constrained_pin_transition": cons}
                if rel is not None:
                    env["related_pin_transition"] = rel
                for fam, table, val in zip(fams, spec.tables, c.values):
                    lib_v = interpolate(table, env) * lib_scale[r]
                    out.append(CheckProof(inst.name, key.label(), fam, r, val.select(pos), lib_v,
                                          (cons, rel), tol))
    return out


# ------------------------------------------------------------------ rendering
def count_table(res: CountAudit) -> list:
    """Per cell type and kind: expected from the Liberty arcs (less those that
    need a held pin, counted apart) against what the SDF holds."""
    L = ["| cell type | instances | kind | expected (Liberty) | held (not expected) | found (SDF) | |",
         "|---|---:|---|---:|---:|---:|---|"]
    for r in res.rows:
        L.append(f"| {r.celltype} | {r.instances} | {r.kind} | {r.expected} | {r.held} | {r.found} | "
                 f"{'ok' if r.expected == r.found else '**differs**'} |")
    tot = res.totals()
    held = res.held_totals()
    L.append("| **all** | | " + ", ".join(f"{k} {e}/{f}" for k, (e, f) in tot.items()) + " | "
             f"{sum(e for e, _ in tot.values())} | {sum(held.values())} | {sum(f for _, f in tot.values())} | |")
    return L


def annotation_table(an, held_kind: dict | None = None) -> list:
    """OpenSTA's report rows, then per SDF kind its graph arcs against
    annotated and held.  OpenSTA counts graph arcs, not SDF entries: one
    width arc per pin holds both pulse levels (two WIDTH entries), one setup
    and one hold arc per Liberty check group holds its rise and fall entries."""
    held_kind = held_kind or {}
    L = ["| OpenSTA report | kind | total | annotated | not annotated |", "|---|---|---:|---:|---:|"]
    for name, rows in (("report_annotated_delay", an.delay_rows), ("report_annotated_check", an.check_rows)):
        for r in rows:
            L.append(f"| {name} | {r.kind} | {r.total} | {r.annotated} | {r.not_annotated} |")
    total, annotated = sta_counts(an)
    L += ["", "| SDF kind | OpenSTA arcs | annotated | held (not written) | neither |", "|---|---:|---:|---:|---:|"]
    for k in total:
        h = held_kind.get(k, 0)
        L.append(f"| {k} | {total[k]} | {annotated.get(k, 0)} | {h} | {total[k] - annotated.get(k, 0) - h} |")
    return L


LIST_LIMIT = 200             # items listed per kind of problem; the rest are counted


def listed(title: str, items: list, limit: int = LIST_LIMIT) -> list:
    """``title (n):`` and every item, or the first ``limit`` and how many more."""
    if not items:
        return []
    L = [f"{title} ({len(items)}):"] + [f"  {x}" for x in items[:limit]]
    if len(items) > limit:
        L.append(f"  ... and {len(items) - limit} more")
    return L


def problems_text(res: CountAudit, an=None, proofs=None, held_keys=None) -> list:
    """Every problem found, each kind listed (:func:`listed`).  ``held_keys``:
    what OpenSTA may list unannotated (:func:`held_sta_keys`)."""
    L = []
    for title, items in (("missing from the SDF", res.missing), ("extra in the SDF", res.extra),
                         ("other problems", res.problems)):
        L += listed(title, items)
    if an is not None:
        L += listed("OpenSTA warnings/errors", an.warnings)
        L += annotation_problems(an, held_keys or Counter())
    if proofs is not None:
        L += listed("check values that differ from the Liberty",
                    [f"{p.instance} {p.check} {p.family} {p.role}: SDF {p.sdf_value:g}, Liberty "
                     f"{p.liberty_value:.6g} at slews {p.slews}" for p in proofs if not p.ok])
    return L


# ------------------------------------------------------------------ OpenSTA's read-back and the held pins
_UNANN = __import__("re").compile(r"^(?P<kind>\w+)\s+(?P<src>\S+) -> (?P<dst>\S+)(?:\s+(?P<cond>.*\S))?\s*$")


def unannotated_keys(an, divider: str = "/") -> Counter:
    """OpenSTA's "Unannotated Arcs" lines as (kind, instance, from pin, to
    pin, condition) with their counts."""
    out: Counter = Counter()
    for line in an.unannotated:
        m = _UNANN.match(line.strip())
        if not m:
            raise ValueError(f"cannot read OpenSTA's unannotated arc {line!r}")
        si, _, sp = m.group("src").rpartition(divider)
        di, _, dp = m.group("dst").rpartition(divider)
        out[(m.group("kind"), si, sp, dp, m.group("cond"))] += 1
    return out


def held_sta_keys(held: list, written: set = frozenset()) -> Counter:
    """The arcs OpenSTA lists unannotated when the SDF leaves out the held
    entries (``held``: :attr:`CountAudit.held`).  OpenSTA counts graph arcs:
    one per Liberty timing group, so an IOPATH is one delay arc each, while
    the rise and fall entries of one check group share one arc (counted
    once), and both pulse levels of a pin one width arc.  An IOPATH without
    COND annotates every arc between its pins, so a held conditional arc
    whose unconditional twin is written (``written``: :attr:`CountAudit.written`,
    e.g. the worst-state arc beside ``COND SCE == 1'b1``) is annotated, not
    listed."""
    out: Counter = Counter()
    checks = set()
    for inst, _cell, key, _why in held:
        if isinstance(key, ArcKey):
            if key.cond and any((inst, ArcKey(key.src, e, key.dst, None)) in written for e in (key.edge, None)):
                continue
            out[("delay", inst, key.src, key.dst, key.cond)] += 1
        elif key.kind == "WIDTH":
            checks.add(("width", inst, key.data, key.data, None))
        else:
            for fam in CHECK_FAMILIES[key.kind]:
                checks.add((fam, inst, key.ref, key.data, key.cond_start or key.cond_end))
    for k in checks:
        out[k] += 1
    return out


def annotation_problems(an, held_keys: Counter) -> list:
    """OpenSTA's read-back against the held pins: the arcs it lists
    unannotated are exactly ``held_keys`` (:func:`held_sta_keys`), and per
    kind annotated + held = total."""
    from ..gates import annotation_counts
    L = []
    found = unannotated_keys(an)
    def show(k):
        kind, inst, a, b, cond = k
        return f"{kind} {inst}/{a} -> {inst}/{b}" + (f" {cond}" if cond else "")
    L += listed("OpenSTA lists unannotated, not explained by a held pin",
                [show(k) + (f" x{n}" if n > 1 else "") for k, n in sorted((found - held_keys).items())])
    L += listed("held (not written) but not listed unannotated by OpenSTA",
                [show(k) + (f" x{n}" if n > 1 else "") for k, n in sorted((held_keys - found).items())])
    if not an.delay_rows:
        L.append("OpenSTA reported no delay arcs")
    total, annotated = sta_counts(an)
    held_kind = sta_held_counts(held_keys)
    v = annotation_counts(total, {k: annotated.get(k, 0) + held_kind.get(k, 0) for k in total})
    if not v.ok:
        L.append(f"OpenSTA's counts: annotated + held differ from the total: {v.detail}")
    return L


def sta_held_counts(held_keys: Counter) -> dict:
    """:func:`held_sta_keys` per SDF kind, as :func:`sta_counts` counts them."""
    kinds = {"delay": "IOPATH", "setup": "SETUPHOLD", "hold": "SETUPHOLD", "recovery": "RECREM",
             "removal": "RECREM", "width": "WIDTH"}
    out: dict = {}
    for k, n in held_keys.items():
        out[kinds[k[0]]] = out.get(kinds[k[0]], 0) + n
    return out


# ------------------------------------------------------------------ delay values
POSITIONS = dict(zip(ROLES, ("min", "typ", "max")))


@dataclass
class IopathProof:
    """One IOPATH value at one triplet position against that corner's OpenSTA SDF."""
    instance: str
    celltype: str
    path: str                # e.g. "(COND SCE == 1'b0 (posedge CLK)) Q"
    transition: str          # rise / fall
    role: str                # fast / typ / slow (triplet position min / typ / max)
    sdf_seconds: float       # the merged SDF's number x its TIMESCALE
    sta_seconds: float       # OpenSTA's number for the corner x its TIMESCALE
    resolution_seconds: float  # the merged SDF's resolution
    line: int

    @property
    def error_seconds(self) -> float:
        return abs(self.sdf_seconds - self.sta_seconds)

    @property
    def tolerance_seconds(self) -> float:
        """Half the merged SDF's resolution (gates.half_step)."""
        from ..gates import half_step
        return half_step(self.resolution_seconds)

    def verdict(self):
        from ..gates import sdf_iopath
        return sdf_iopath(self.sdf_seconds, self.sta_seconds, self.resolution_seconds, self.label(), "s")

    @property
    def ok(self) -> bool:
        return self.verdict().ok

    def label(self) -> str:
        return f"{self.instance} ({self.celltype}) {self.path} {self.transition} @{POSITIONS[self.role]}"


def _rf(p) -> tuple:
    return (p.values[0], p.values[1]) if len(p.values) >= 2 else p.rise_fall()


def prove_iopaths(sdf: SdfFile, corner_sdfs: dict, analysis: dict) -> list:
    """Every IOPATH value of every instance at every triplet position equals the
    value OpenSTA wrote for the same instance and arc at that position's corner
    (``corner_sdfs``: role -> parsed per-corner SDF of
    :func:`.opensta.corner_sdf`; ``analysis``: role -> ``min``/``max``, the
    column of OpenSTA's ``(min::max)`` the position takes), compared in
    seconds to half a step of the merged SDF's resolution.

    The arc is found in OpenSTA's file by source pin, destination pin and COND
    text (OpenSTA writes no edge on a clock-to-output IOPATH); where several
    entries share them, by which transitions they carry.  Values are compared
    in seconds, so a TIMESCALE that does not match the numbers shows up as a
    factor, not as a parse error."""
    res = sdf.resolution_seconds
    idx = {r: corner_sdfs[r].by_instance() for r in ROLES}
    scale = {r: corner_sdfs[r].timescale_seconds for r in ROLES}
    out = []
    for e in sdf.cells:
        if not e.iopaths:
            continue
        for p in e.iopaths:
            rise, fall = _rf(p)
            where = f"{sdf.path}:{p.line}: {e.instance}"
            for r in ROLES:
                ce = idx[r].get(e.instance)
                if ce is None:
                    raise ValueError(f"{where}: the {r} corner's OpenSTA SDF has no instance {e.instance}")
                cands = [q for q in ce.iopaths if q.src.name == p.src.name and q.dst == p.dst and q.cond == p.cond]
                if len(cands) > 1:
                    def carries(q):
                        qr, qf = _rf(q)
                        return ((qr is not None) == (rise is not None), (qf is not None) == (fall is not None))
                    cands = [q for q in cands if all(carries(q))]
                if len(cands) != 1:
                    raise ValueError(f"{where}: {len(cands)} entries for {p.src} -> {p.dst} "
                                     f"(COND {p.cond}) in the {r} corner's OpenSTA SDF (expected one)")
                qr, qf = _rf(cands[0])
                pos = POSITIONS[r]
                for tr, mine, theirs in (("rise", rise, qr), ("fall", fall, qf)):
                    if mine is None:
                        continue
                    v = mine.select(pos)
                    if theirs is None or v is None:
                        raise ValueError(f"{where}: {p.src} -> {p.dst} {tr}: no value at {pos} or at the "
                                         f"{r} corner")
                    t = theirs.min if analysis[r] == "min" else theirs.max
                    if t is None:
                        raise ValueError(f"{where}: OpenSTA wrote no {analysis[r]} {tr} value for "
                                         f"{p.src} -> {p.dst} at the {r} corner")
                    path = f"{p.src} {p.dst}" if not p.cond else f"(COND {p.cond} {p.src}) {p.dst}"
                    out.append(IopathProof(e.instance, e.celltype, path, tr, r, v * sdf.timescale_seconds,
                                           t * scale[r], res, p.line))
    return out
