"""The merged SDF against what OpenSTA reports for the same instance, arc and
corner.

The SDF is written from three single-corner OpenSTA sessions
(:mod:`.writer`).  Here one multi-corner session (``define_corners fast typ
slow``, each corner's Liberty and SPEF, the same SDC; ``tcl/sdf_reference.tcl``)
is asked ``report_dcalc`` for every pin pair of the chosen instances at the
analysis each triplet position takes (MIN: fast, min; TYP: typ, max; MAX:
slow, max), and every SDF value is compared with the value reported, in
seconds, within :func:`osprey_latch.gates.sdf_check_tolerance` of the SDF's
decimals (half a step of the written digits, plus the rounding of OpenSTA's
six decimals).

Each reported graph arc is matched to its Liberty group by pins, timing
role, the Liberty ``when`` (compared as a Boolean function, not as text) and
the transitions it carries; from there to its SDF entry by the entry's key
(edge, COND, ports).  A non-unate arc without an edge reports each output
transition twice, once per input transition: the SDF's value for that
output transition is the smaller of the two in min analysis and the larger
in max analysis, as an SDF entry covers both.  OpenSTA reports a setup arc only for the max analysis
and a hold arc only for the min analysis: the SDF's setup value at MIN and
hold value at TYP and MAX are not reported by ``report_dcalc`` and are
counted as such (their proof is the recomputation from the Liberty tables,
:func:`.audit.prove_checks`).
"""
from __future__ import annotations

import re
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import boolean
from ..corners import ROLES
from .audit import CHECK_FAMILIES, POSITIONS, _check_key
from .libview import ArcKey, CheckKey, LibView
from .netlist import read_netlist
from .parse import SdfFile, timescale_seconds
from .writer import ANALYSIS

# OpenSTA's timing roles (as its edge names print them) -> what the SDF writes
DELAY_ROLES = ("combinational", "Reg Clk to Q", "Reg Set/Clr", "Latch En to Q", "Latch D to Q")
CHECK_ROLES = ("setup", "hold", "recovery", "removal", "width")
ROLE_NAMES = DELAY_ROLES + CHECK_ROLES
FAMILY_POS = {"setup": 0, "hold": 1, "recovery": 0, "removal": 1}
PAIRED = {"setup": ("SETUPHOLD", "SETUP"), "hold": ("SETUPHOLD", "HOLD"), "recovery": ("RECREM", "RECOVERY"),
          "removal": ("RECREM", "REMOVAL")}
EDGE = {"^": "posedge", "v": "negedge"}


class ReferenceError(ValueError):
    """OpenSTA's report cannot be matched to the SDF; names the instance and arc."""


@dataclass
class Compared:
    """One SDF value against the value OpenSTA reports."""
    instance: str
    celltype: str
    entry: str               # the SDF entry's label
    what: str                # rise / fall / setup / hold / ... / width
    role: str                # fast / typ / slow
    sdf_seconds: float
    sta_seconds: float
    resolution_seconds: float
    tolerance_seconds: float

    @property
    def difference_steps(self) -> float:
        """|SDF - OpenSTA| in units of the SDF's resolution."""
        return abs(self.sdf_seconds - self.sta_seconds) / self.resolution_seconds

    def label(self) -> str:
        return f"{self.instance} ({self.celltype}) {self.entry} {self.what} @{POSITIONS[self.role]}"


@dataclass
class Reference:
    compared: list = field(default_factory=list)         # Compared
    not_reported: Counter = field(default_factory=Counter)  # (kind, what, role) -> SDF values OpenSTA does not report
    instances: list = field(default_factory=list)
    log: str = ""

    def items(self) -> list:
        """(label, SDF s, OpenSTA s, tolerance s) per value: the input of gates.sdf_opensta."""
        return [(c.label(), c.sdf_seconds, c.sta_seconds, c.tolerance_seconds) for c in self.compared]

    @property
    def resolution_seconds(self) -> float:
        return self.compared[0].resolution_seconds if self.compared else 1.0

    def verdict(self):
        from ..gates import sdf_opensta
        return sdf_opensta(self.items(), self.resolution_seconds)

    @property
    def ok(self) -> bool:
        return self.verdict().ok

    def by_role(self) -> dict:
        out = {}
        for r in ROLES:
            cs = [c for c in self.compared if c.role == r]
            out[r] = (len({c.instance for c in cs}), len({(c.instance, c.entry) for c in cs}), len(cs),
                      max((c.difference_steps for c in cs), default=float("nan")))
        return out


# ------------------------------------------------------------------ parsing OpenSTA's output
_QUERY = re.compile(r"^@@@ query (\S+) (\S+) (\w+) (\w+)$")


def edge_role(full: str, src: str, dst: str) -> tuple[str, str | None]:
    head = f"{src} -> {dst} "
    if not full.startswith(head):
        raise ReferenceError(f"OpenSTA edge {full!r} is not {src} -> {dst}")
    rest = full[len(head):]
    for name in sorted(ROLE_NAMES, key=len, reverse=True):
        if rest == name or rest.startswith(name + " "):
            when = rest[len(name):].strip() or None
            return name, when
    raise ReferenceError(f"OpenSTA edge {full!r}: timing role not one the SDF writes")


def _blocks(report: str) -> list:
    """report_dcalc's text as [(arc type, [(from edge, to edge, value)])] per graph arc."""
    out = []
    cur = None
    pend = None
    for line in report.splitlines():
        s = line.strip()
        if s.startswith("Library:"):
            cur = ["", []]
            out.append(cur)
            continue
        if cur is None:
            continue
        if s.startswith("Arc type:"):
            cur[0] = s.split(":", 1)[1].strip()
            continue
        m = re.match(r"^\S+ ([\^v]) -> \S+ ([\^v])$", s)
        if m:
            pend = (m.group(1), m.group(2))
            continue
        m = re.match(r"^(Delay|Check) = (\S+)$", s)
        if m and pend is not None:
            cur[1].append((pend[0], pend[1], float(m.group(2))))
            pend = None
    return out


def parse_reference(text: str) -> list:
    """(from, to, role, analysis, [(edge role, when)], blocks) per query."""
    out = []
    parts = re.split(r"^(?=@@@ query )", text, flags=re.M)
    for part in parts:
        lines = part.splitlines()
        if not lines or not lines[0].startswith("@@@ query "):
            continue
        m = _QUERY.match(lines[0])
        src, dst, role, analysis = m.groups()
        edges = [edge_role(l[len("@@@ edge "):], src, dst) for l in lines if l.startswith("@@@ edge ")]
        rep = part.split("@@@ report", 1)[1] if "@@@ report" in part else ""
        rep = rep.split("@@@ end", 1)[0]
        out.append((src, dst, role, analysis, edges, _blocks(rep)))
    return out


# ------------------------------------------------------------------ matching
def same_when(a: str | None, b: str | None) -> bool:
    """Two Liberty ``when`` texts name the same function (or both none)."""
    if a is None or b is None:
        return a is None and b is None
    fa, fb = boolean.parse(a), boolean.parse(b)
    names = sorted(_vars(fa) | _vars(fb))
    import itertools
    for bits in itertools.product((0, 1), repeat=len(names)):
        env = dict(zip(names, bits))
        if fa.eval(env) != fb.eval(env):
            return False
    return True


def _vars(e) -> set:
    if e.op == "var":
        return {e.name}
    out = set()
    for a in e.args:
        out |= _vars(a)
    return out


def _split(full: str, divider: str) -> tuple[str, str]:
    inst, _, pin = full.rpartition(divider)
    return inst, pin


def queries_for(netlist: Path, views: dict, instances: list | None = None, top: str | None = None,
                divider: str = "/") -> list:
    """Every pin pair of the Liberty arcs and checks of ``instances`` (all
    when None), at each role's analysis."""
    mod = read_netlist(netlist).top(top)
    want = None if instances is None else set(instances)
    out = []
    for inst in mod.instances:
        if want is not None and inst.name not in want:
            continue
        lc = views["typ"].cell(inst.cell)
        pairs = list(dict.fromkeys([(a.key.src, a.key.dst) for a in lc.arcs]
                                   + [((c.key.ref or c.key.data), c.key.data) for c in lc.checks]))
        for src, dst in pairs:
            for r in ROLES:
                out.append((f"{inst.name}{divider}{src}", f"{inst.name}{divider}{dst}", r, ANALYSIS[r]))
    return out


def run_reference(netlist: Path, top: str, corners: dict, queries: list, *, sdc: Path | None = None,
                  spefs: dict | None = None, driver=("sg13g2_buf_1", "X"), load=("sg13g2_buf_1", "A")) -> str:
    from .opensta import run_sta
    spefs = spefs or {}
    with tempfile.TemporaryDirectory(prefix="osprey-ref-") as tmp:
        q = Path(tmp) / "queries.txt"
        q.write_text("".join(" ".join(x) + "\n" for x in queries))
        variables = {f"lib_{r}": Path(corners[r].lib).resolve() for r in ROLES}
        variables.update({f"spef_{r}": Path(spefs[r]).resolve() if spefs.get(r) else "" for r in ROLES})
        variables.update(netlist=Path(netlist).resolve(), top=top, sdc=Path(sdc).resolve() if sdc else "",
                         driver_cell=driver[0], driver_pin=driver[1], load_cell=load[0], load_pin=load[1],
                         queries=q)
        return run_sta("sdf_reference.tcl", variables)


def compare_reference(sdf: SdfFile, netlist: Path, views: dict, text: str, top: str | None = None) -> Reference:
    """Every SDF value OpenSTA reports in ``text`` (:func:`run_reference`)
    against the SDF; raises :class:`ReferenceError` where a reported arc has
    no Liberty group or an SDF value was not reported."""
    from ..gates import sdf_check_tolerance
    divider = sdf.header.get("DIVIDER", "/")
    mod = read_netlist(netlist).top(top)
    cells = {i.name: i.cell for i in mod.instances}
    entries = sdf.by_instance()
    ts = sdf.timescale_seconds
    res_s = 10.0 ** -sdf.decimals() * ts
    tol_s = sdf_check_tolerance(sdf.decimals()) * ts
    lib_s = {r: timescale_seconds(views[r].time_unit.replace(" ", "")) for r in ROLES}
    out = Reference(log=text)
    seen_inst = []
    reported = set()          # (inst, entry label, what, role) compared
    pending: dict = {}        # (inst, label, what, role) -> [celltype, SDF value, OpenSTA values, analysis]
    for src, dst, role, analysis, edges, blocks in parse_reference(text):
        inst, sp = _split(src, divider)
        _, dp = _split(dst, divider)
        if inst not in cells:
            raise ReferenceError(f"OpenSTA reported {src}: no instance {inst} in {netlist}")
        if inst not in seen_inst:
            seen_inst.append(inst)
        cell = views[role].cell(cells[inst])
        e = entries.get(inst)
        # the edges report_dcalc reports at this analysis, in graph order
        shown = [x for x in edges if x[0] in DELAY_ROLES or x[0] == "width" or
                 x[0] in ("recovery", "removal") or (x[0] == "setup") == (analysis == "max")]
        if len(shown) != len(blocks):
            raise ReferenceError(f"{src} -> {dst} at {role} ({analysis}): {len(edges)} graph arcs, {len(blocks)} "
                                 f"reported by report_dcalc")
        for (erole, when), (atype, rows) in zip(shown, blocks):
            if atype != erole:
                raise ReferenceError(f"{src} -> {dst} at {role}: report_dcalc's arc type {atype!r} where the "
                                     f"graph arc is {erole!r}")
            for fe, te, v in rows:
                sta_s = v * lib_s[role]
                if erole in DELAY_ROLES:
                    what = "rise" if te == "^" else "fall"
                    arcs = [a for a in cell.arcs if a.key.src == sp and a.key.dst == dp and same_when(a.when, when)
                            and (a.rise if what == "rise" else a.fall) is not None]
                    if len(arcs) > 1:
                        edge = EDGE[fe]
                        arcs = [a for a in arcs if a.key.edge in (None, edge)]
                    if len(arcs) != 1:
                        raise ReferenceError(f"{src} -> {dst} ({erole}, when {when}): {len(arcs)} Liberty arcs "
                                             f"with a {what} table")
                    key = arcs[0].key
                    p = None if e is None else next((x for x in e.iopaths if (x.src.name, x.src.edge, x.dst, x.cond)
                                                     == (key.src, key.edge, key.dst, key.cond)), None)
                    if p is None:
                        continue          # held: not in the SDF
                    vals = (p.values[0], p.values[1]) if len(p.values) >= 2 else p.rise_fall()
                    t = vals[0] if what == "rise" else vals[1]
                    label = key.label()
                else:
                    if erole == "width":
                        key = CheckKey("WIDTH", sp, EDGE[fe], None, None)
                        kinds, pos = ("WIDTH",), 0
                    else:
                        kinds, pos = PAIRED[erole], None
                        specs = [c for c in cell.checks if c.key.kind in kinds and c.key.ref == sp
                                 and c.key.data == dp and c.key.ref_edge == EDGE[fe]
                                 and c.key.data_edge == EDGE[te] and same_when(c.when, when)]
                        if len(specs) != 1:
                            raise ReferenceError(f"{src} -> {dst} ({erole}, when {when}): {len(specs)} Liberty "
                                                 "checks match")
                        key = specs[0].key
                        pos = FAMILY_POS[erole] if key.kind in ("SETUPHOLD", "RECREM") else 0
                    what = erole
                    c = None if e is None else next((x for x in e.checks if _check_key(x) == key), None)
                    if c is None:
                        continue          # held: not in the SDF
                    t = c.values[pos]
                    label = key.label()
                if t is None or t.select(POSITIONS[role]) is None:
                    raise ReferenceError(f"{inst} {label} {what}: OpenSTA reports it at {role}, the SDF has no "
                                         f"value at {POSITIONS[role]}")
                k = (inst, label, what, role)
                pending.setdefault(k, [cells[inst], t.select(POSITIONS[role]) * ts, [], analysis])[2].append(sta_s)
                reported.add(k)
    for (inst, label, what, role), (celltype, sdf_s, sta, analysis) in pending.items():
        pick = min(sta) if analysis == "min" else max(sta)
        out.compared.append(Compared(inst, celltype, label, what, role, sdf_s, pick, res_s, tol_s))
    out.instances = seen_inst
    # every SDF value of the instances asked about: reported, or counted as not reported
    for inst in seen_inst:
        e = entries.get(inst)
        if e is None:
            continue
        for p in e.iopaths:
            key = ArcKey(p.src.name, p.src.edge, p.dst, p.cond)
            vals = (p.values[0], p.values[1]) if len(p.values) >= 2 else p.rise_fall()
            for what, t in zip(("rise", "fall"), vals):
                for r in ROLES:
                    if t is not None and (inst, key.label(), what, r) not in reported:
                        raise ReferenceError(f"{inst} {key.label()} {what} at {r}: in the SDF, not reported by "
                                             "OpenSTA")
        for c in e.checks:
            key = _check_key(c)
            fams = CHECK_FAMILIES[c.kind]
            for what in fams:
                for r in ROLES:
                    if (inst, key.label(), what, r) in reported:
                        continue
                    if (what == "setup" and ANALYSIS[r] == "min") or (what == "hold" and ANALYSIS[r] == "max"):
                        out.not_reported[(c.kind, what, POSITIONS[r])] += 1
                    else:
                        raise ReferenceError(f"{inst} {key.label()} {what} at {r}: in the SDF, not reported by "
                                             "OpenSTA")
    return out


def sample_instances(netlist: Path, top: str | None = None, constants: dict | None = None) -> list:
    """A fixed sample: the first instance of each cell type in netlist order,
    and the first instance with a held pin of each cell type."""
    mod = read_netlist(netlist).top(top)
    out, types, held_types = [], set(), set()
    for i in mod.instances:
        if i.cell not in types:
            types.add(i.cell)
            out.append(i.name)
        if constants and i.name in constants and i.cell not in held_types:
            held_types.add(i.cell)
            if i.name not in out:
                out.append(i.name)
    return out
