"""SDF with ``(fast:typ:slow)`` triplets from this project's three Liberty files.

For each corner OpenSTA computes every instance's delays and checks from that
corner's Liberty at the instance's own input slews and output load
(``tcl/sdf_corner.tcl``).  OpenSTA writes ``(min::max)`` per value; the value
taken for each triplet position is

    MIN  <- fast corner, OpenSTA min analysis (smallest slews)
    TYP  <- typ corner,  OpenSTA max analysis
    MAX  <- slow corner, OpenSTA max analysis (largest slews)

The SDF structure does not come from OpenSTA's files: every IOPATH and timing
check is written from the typ Liberty's arcs (:mod:`.libview`) -- the edge the
arc implies, ``COND`` copied byte for byte from ``sdf_cond``, SETUPHOLD /
RECREM pairs, WIDTH per pulse level -- and its value is looked up in each
corner's OpenSTA output.  A value missing at any corner is an error naming the
instance and arc, never a default.

Slews and loads are the design's own: its SDC (clocks, input transitions or
driving cells, loads, ``set_case_analysis``) is read at every corner, with
that corner's SPEF when one is given.  Without an SDC the defaults are stated
in the SDF header and the log.  An arc or check that needs a held pin to
switch (:mod:`.constants`: tied in the netlist or constant by case analysis)
is not written; the result lists each one with its reason.
"""
from __future__ import annotations

import datetime as _dt
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..corners import ROLES, Corner
from ..spice import atomic_write
from .constants import arc_held, check_held
from .libview import ArcKey, CheckKey, LibView, load_libview
from .netlist import read_netlist
from .opensta import CornerRun, corner_sdf, sta_version
from .parse import UNIT_SECONDS, SdfFile, parse_sdf, timescale_seconds

ANALYSIS = {"fast": "min", "typ": "max", "slow": "max"}
FAMILY_OF = {"SETUPHOLD": ("SETUP", "HOLD"), "RECREM": ("RECOVERY", "REMOVAL"), "SETUP": ("SETUP",),
             "HOLD": ("HOLD",), "RECOVERY": ("RECOVERY",), "REMOVAL": ("REMOVAL",), "WIDTH": ("WIDTH",)}


class SdfWriteError(ValueError):
    """The SDF cannot be written as asked; names the instance, arc or file."""


@dataclass
class CornerLib:
    corner: Corner
    lib: Path


@dataclass
class Held:
    """An arc or check of the Liberty not written: it needs a held pin."""
    instance: str
    celltype: str
    kind: str                          # IOPATH, SETUPHOLD, RECREM, WIDTH, ...
    label: str
    reason: str


@dataclass
class WriteResult:
    path: Path
    design: str
    runs: dict                         # role -> CornerRun
    views: dict                        # role -> LibView
    counts: dict = field(default_factory=dict)
    held: list = field(default_factory=list)        # Held
    constants: dict = field(default_factory=dict)   # instance -> {pin: 0/1}
    assumed: list = field(default_factory=list)     # defaults assumed without an SDC


def spef_per_role(spef) -> dict:
    """``spef``: None, one path for every corner, or role -> path for each of
    the three roles."""
    if spef is None:
        return {r: None for r in ROLES}
    if isinstance(spef, dict):
        given = {r: Path(p) for r, p in spef.items() if p}
        unknown = sorted(set(given) - set(ROLES))
        if unknown:
            raise SdfWriteError(f"SPEF for unknown corner role(s) {', '.join(unknown)}")
        if given and set(given) != set(ROLES):
            raise SdfWriteError(f"SPEF given for {', '.join(r for r in ROLES if r in given)} only: give one "
                                "for every corner role or one for all")
        return {r: given.get(r) for r in ROLES}
    return {r: Path(spef) for r in ROLES}


def assumed_defaults(driver, load) -> list:
    """What the SDF assumes when no SDC is given (header comment and log)."""
    return [f"no SDC given: every primary input, the clock included, driven by {driver[0]}/{driver[1]} "
            f"of the same corner's Liberty; every primary output loaded with {load[0]}/{load[1]}",
            "no clock defined, no case analysis: only the netlist's tied pins are held"]


def _version() -> str:
    try:
        from importlib.metadata import version
        return version("osprey-latch")
    except Exception:
        return "0.1.0"


# --------------------------------------------------------------- corner lookup
class _CornerValues:
    """One corner's OpenSTA SDF, indexed for value look-ups."""

    def __init__(self, sdf: SdfFile, analysis: str, scale: float, edges: dict | None = None,
                 edge_scale: float = 1.0):
        self.sdf, self.analysis, self.scale = sdf, analysis, scale
        self.cells = sdf.by_instance()
        self.edges = edges or {}            # CornerRun.edges, in the Liberty's time unit
        self.edge_scale = edge_scale        # Liberty time unit -> output time unit

    def _pick(self, t) -> float | None:
        if t is None:
            return None
        v = t.min if self.analysis == "min" else t.max
        return None if v is None else v * self.scale

    def iopath(self, inst: str, key: ArcKey, has_rise: bool, has_fall: bool, where: str, arc=None) -> tuple:
        if arc is not None and key.edge is None and arc.sense == "non_unate":
            return self._non_unate(inst, arc, has_rise, has_fall, where)
        c = self.cells.get(inst)
        if c is None:
            raise SdfWriteError(f"{where}: OpenSTA wrote no CELL for instance {inst}")
        cands = [p for p in c.iopaths if p.src.name == key.src and p.dst == key.dst and p.cond == key.cond]
        if len(cands) > 1:
            # several Liberty arcs on the same pins: tell them apart by the transitions they carry
            def shape(p):
                if len(p.values) == 1:
                    return (True, has_fall) if has_rise and has_fall else (True, False)
                return (p.values[0] is not None, p.values[1] is not None)
            cands = [p for p in cands if shape(p) == (has_rise, has_fall)]
        if len(cands) != 1:
            raise SdfWriteError(f"{where}: instance {inst}: OpenSTA wrote {len(cands)} values for "
                                f"{key.label()} (expected one)")
        p = cands[0]
        if len(p.values) == 1:
            rise = p.values[0] if has_rise else None
            fall = p.values[0] if (has_fall and has_rise) else (None if has_rise else p.values[0])
        else:
            rise, fall = p.values[0], p.values[1]
        r, f = self._pick(rise), self._pick(fall)
        if has_rise and r is None or has_fall and f is None:
            raise SdfWriteError(f"{where}: instance {inst}: OpenSTA gave no "
                                f"{'rise' if has_rise and r is None else 'fall'} value for {key.label()}")
        return r, f

    def _non_unate(self, inst: str, arc, has_rise: bool, has_fall: bool, where: str) -> tuple:
        """A non-unate arc without an edge covers both input transitions: its
        value per output transition is the smaller of the two in min analysis
        and the larger in max analysis (OpenSTA's edge extremes; its own
        write_sdf keeps one input transition's delay)."""
        from .reference import same_when
        key = arc.key
        found = [v for when, v in self.edges.get((inst, key.src, key.dst), []) if same_when(when, arc.when)]
        if len(found) != 1:
            raise SdfWriteError(f"{where}: instance {inst}: OpenSTA gave {len(found)} non-unate arc sets for "
                                f"{key.label()} (when {arc.when}) (expected one)")
        mr, mf, xr, xf = found[0]
        r, f = (mr, mf) if self.analysis == "min" else (xr, xf)
        return (r * self.edge_scale if has_rise else None, f * self.edge_scale if has_fall else None)

    def check(self, inst: str, key: CheckKey, family: str, where: str) -> float:
        c = self.cells.get(inst)
        if c is None:
            raise SdfWriteError(f"{where}: OpenSTA wrote no CELL for instance {inst}")
        found = []
        for k in c.checks:
            if k.kind != family:
                continue
            if family == "WIDTH":
                p = k.ports[0]
                if p.name == key.data and p.edge == key.data_edge:
                    found.append(k)
                continue
            d, r = k.ports
            if (d.name == key.data and (d.edge is None or d.edge == key.data_edge) and d.cond == key.cond_start
                    and r.name == key.ref and (r.edge is None or r.edge == key.ref_edge) and r.cond == key.cond_end):
                found.append(k)
        if len(found) != 1:
            raise SdfWriteError(f"{where}: instance {inst}: OpenSTA wrote {len(found)} {family} values for "
                                f"{key.label()} (expected one)")
        v = self._pick(found[0].values[0])
        if v is None:
            raise SdfWriteError(f"{where}: instance {inst}: OpenSTA {family} value for {key.label()} is empty")
        return v


# --------------------------------------------------------------- formatting
def _fmt(v: float | None, digits: int) -> str:
    if v is None:
        return ""
    s = f"{v:.{digits}f}"
    return "0." + "0" * digits if s.lstrip("-").strip("0.") == "" else s


def _triple(vals, digits: int) -> str:
    if all(v is None for v in vals):
        return "()"
    return "(" + ":".join(_fmt(v, digits) for v in vals) + ")"


def _port(name, edge, cond=None) -> str:
    s = f"({edge} {name})" if edge else name
    return f"(COND {cond} {s})" if cond else s


def _num(v: float) -> str:
    return f"{v:g}"


def header_lines(design: str, corners: dict, timescale: str, divider: str, date: str) -> list:
    f, t, s = (corners[r] for r in ROLES)
    lines = ["(DELAYFILE",
             ' (SDFVERSION "3.0")',
             f' (DESIGN "{design}")',
             f' (DATE "{date}")',
             ' (VENDOR "osprey-latch")',
             f' (PROGRAM "osprey-latch write-sdf (delay calculation: OpenSTA {sta_version()})")',
             f' (VERSION "{_version()}")',
             f" (DIVIDER {divider})",
             f" (VOLTAGE {_num(f.vdd)}:{_num(t.vdd)}:{_num(s.vdd)})",
             f' (PROCESS "{f.name}:{t.name}:{s.name}")',
             f" (TEMPERATURE {_num(f.temperature)}:{_num(t.temperature)}:{_num(s.temperature)})",
             f" (TIMESCALE {timescale})"]
    return lines


def write_sdf(netlist: Path, corners: dict, out: Path, *, top: str | None = None, timescale: str = "1ns",
              digits: int = 3, divider: str = "/", spef=None, sdc: Path | None = None,
              workdir: Path | None = None, date: str | None = None, driver=("sg13g2_buf_1", "X"),
              load=("sg13g2_buf_1", "A"), log=print) -> WriteResult:
    """Write the merged SDF of ``netlist``; ``corners`` maps fast/typ/slow to
    :class:`CornerLib`; ``sdc`` is the design's constraints (every corner),
    ``spef`` one SPEF for all corners or role -> SPEF (:func:`spef_per_role`)."""
    missing = [r for r in ROLES if r not in corners]
    if missing:
        raise SdfWriteError(f"no Liberty for corner role(s) {', '.join(missing)}")
    for r in ROLES:
        if corners[r].corner.role != r:
            raise SdfWriteError(f"corner {corners[r].corner.name} has role {corners[r].corner.role}, "
                                f"given as the {r} corner")
        if not Path(corners[r].lib).is_file():
            raise FileNotFoundError(f"{corners[r].lib}: no Liberty for corner {corners[r].corner.name}")
    check_corner_libraries(corners)
    spefs = spef_per_role(spef)
    if sdc is not None and not Path(sdc).is_file():
        raise FileNotFoundError(f"{sdc}: no such SDC file")
    if divider not in "/.":
        raise SdfWriteError(f"DIVIDER must be / or ., not {divider!r}")
    if digits < 0 or digits > 6:
        raise SdfWriteError(f"digits {digits} outside 0..6")
    out_scale = timescale_seconds(timescale, "--timescale")
    nl = read_netlist(netlist)
    mod = nl.top(top)
    views = {r: load_libview(corners[r].lib) for r in ROLES}
    units = {r: views[r].time_unit for r in ROLES}
    if len(set(units.values())) != 1:
        raise SdfWriteError(f"the three Liberty files use different time units: {units}")
    for inst in mod.instances:
        for r in ROLES:
            if inst.cell not in views[r].cells:
                raise SdfWriteError(f"{netlist}:{inst.line}: instance {inst.name} is a {inst.cell}, "
                                    f"which is not in {corners[r].lib}")
    workdir = Path(workdir or (out.parent / f".{out.stem}.corners"))
    workdir.mkdir(parents=True, exist_ok=True)

    def one(r):
        return r, corner_sdf(corners[r].lib, netlist, mod.name, workdir, corners[r].corner.name,
                             divider=divider, driver=driver, load=load, spef=spefs[r], sdc=sdc)
    assumed = [] if sdc else assumed_defaults(driver, load)
    for line in assumed:
        log(f"write-sdf: {line}")
    with ThreadPoolExecutor(max_workers=3) as ex:
        runs = dict(ex.map(one, ROLES))
    constants = held_pins(runs, netlist)
    vals = {}
    for r in ROLES:
        sdf = parse_sdf(runs[r].sdf)
        scale = sdf.timescale_seconds / out_scale
        lib_scale = timescale_seconds(views[r].time_unit.replace(" ", "")) / out_scale
        vals[r] = _CornerValues(sdf, ANALYSIS[r], scale, runs[r].edges, lib_scale)

    date = date or os.environ.get("OSPREY_SDF_DATE") or _dt.datetime.now(_dt.timezone.utc).strftime(
        "%Y-%m-%d %H:%M:%S UTC")
    cs = {r: corners[r].corner for r in ROLES}
    L = header_lines(mod.name, cs, timescale, divider, date)
    L.append(" // Triplets are (fast:typ:slow): " + ", ".join(
        f"{r} = {cs[r].name} ({Path(corners[r].lib).name}, OpenSTA {ANALYSIS[r]} analysis)" for r in ROLES))
    L.append(" // Every value: that corner's Liberty at the instance's own input slews and output load.")
    if sdc:
        L.append(f" // Constraints: {Path(sdc).name} (sha256 {_sha(sdc)}), read at every corner.")
    for line in assumed:
        L.append(f" // Assumed, {line}.")
    if any(spefs.values()):
        L.append(" // Parasitics: " + ", ".join(f"{r} {spefs[r].name}" for r in ROLES) + ".")
    nheld = sum(len(v) for v in constants.values())
    if nheld:
        L.append(f" // {nheld} instance pins held constant (tied, or by case analysis): the arcs and checks "
                 "that need them to switch are not written.")
    for r in ROLES:
        if cs[r].extrapolated:
            L.append(f" // EXTRAPOLATED corner: {cs[r].describe()}")
    counts = {"IOPATH": 0, "SETUPHOLD": 0, "RECREM": 0, "WIDTH": 0, "SETUP": 0, "HOLD": 0, "RECOVERY": 0,
              "REMOVAL": 0, "INTERCONNECT": 0}
    where = str(netlist)
    held = []
    if any(spefs.values()):
        top_entries = {r: vals[r].cells.get("") for r in ROLES}
        if all(top_entries.values()):
            ics = {}
            for r in ROLES:
                for ic in top_entries[r].interconnects:
                    ics.setdefault((ic.src, ic.dst), {})[r] = ic
            L += [" (CELL", f'  (CELLTYPE "{mod.name}")', "  (INSTANCE)", "  (DELAY", "   (ABSOLUTE"]
            for (src, dst), by in ics.items():
                if set(by) != set(ROLES):
                    raise SdfWriteError(f"INTERCONNECT {src} -> {dst} is missing at some corner")
                rise = [vals[r]._pick(by[r].values[0]) for r in ROLES]
                fall = [vals[r]._pick(by[r].values[-1]) for r in ROLES]
                L.append(f"    (INTERCONNECT {src} {dst} {_triple(rise, digits)} {_triple(fall, digits)})")
                counts["INTERCONNECT"] += 1
            L += ["   )", "  )", " )"]
    for inst in mod.instances:
        lc = views["typ"].cell(inst.cell)
        for r in ROLES:
            other = views[r].cell(inst.cell)
            if other.arc_keys() != lc.arc_keys() or other.check_keys() != lc.check_keys():
                raise SdfWriteError(f"cell {inst.cell}: the {r} Liberty ({corners[r].lib}) has different arcs "
                                    f"or checks from the typ Liberty ({corners['typ'].lib})")
        name = inst.name if all(ch.isalnum() or ch == "_" for ch in inst.name) else \
            "".join(ch if ch.isalnum() or ch == "_" else "\\" + ch for ch in inst.name)
        body = []
        pins = constants.get(inst.name, {})
        arcs, checks = [], []
        for a in lc.arcs:
            why = arc_held(a.key, pins)
            if why:
                held.append(Held(inst.name, inst.cell, "IOPATH", a.key.label(), why))
            else:
                arcs.append(a)
        for c in lc.checks:
            why = check_held(c.key, pins)
            if why:
                held.append(Held(inst.name, inst.cell, c.key.kind, c.key.label(), why))
            else:
                checks.append(c)
        if arcs:
            body += ["  (DELAY", "   (ABSOLUTE"]
            for a in arcs:
                rf = {r: vals[r].iopath(inst.name, a.key, a.rise is not None, a.fall is not None, where, a)
                      for r in ROLES}
                rise = _triple([rf[r][0] for r in ROLES], digits) if a.rise is not None else "()"
                fall = _triple([rf[r][1] for r in ROLES], digits) if a.fall is not None else "()"
                vals_txt = rise + " " + fall
                io = f"(IOPATH {_port(a.key.src, a.key.edge)} {a.key.dst} {vals_txt})"
                body.append(f"    (COND {a.key.cond} {io})" if a.key.cond else f"    {io}")
                counts["IOPATH"] += 1
            body += ["   )", "  )"]
        if checks:
            body.append("  (TIMINGCHECK")
            for c in checks:
                k = c.key
                triples = [_triple([vals[r].check(inst.name, k, fam, where) for r in ROLES], digits)
                           for fam in FAMILY_OF[k.kind]]
                if k.kind == "WIDTH":
                    body.append(f"    (WIDTH {_port(k.data, k.data_edge)} {triples[0]})")
                else:
                    body.append(f"    ({k.kind} {_port(k.data, k.data_edge, k.cond_start)} "
                                f"{_port(k.ref, k.ref_edge, k.cond_end)} {' '.join(triples)})")
                counts[k.kind] += 1
            body.append("  )")
        if body:
            L += [" (CELL", f'  (CELLTYPE "{inst.cell}")', f"  (INSTANCE {name})"] + body + [" )"]
    L.append(")")
    atomic_write(Path(out), "\n".join(L) + "\n")
    return WriteResult(Path(out), mod.name, runs, views, counts, held, constants, assumed)


def _sha(p) -> str:
    import hashlib
    return hashlib.sha256(Path(p).read_bytes()).hexdigest()[:12]


def held_pins(runs: dict, netlist: Path) -> dict:
    """The pins held constant, the same at every corner (they follow from the
    netlist's ties and the SDC's case analysis, not from the library)."""
    typ = runs["typ"].constants
    for r in ROLES:
        if runs[r].constants != typ:
            raise SdfWriteError(f"{netlist}: OpenSTA holds different pins constant at the {r} corner "
                                f"({runs[r].corner}) than at the typ corner")
    return typ


def check_corner_libraries(corners: dict) -> None:
    """Every Liberty given for a corner slot describes that slot's corner."""
    from .libcorner import check_library
    for r in ROLES:
        check_library(corners[r].lib, corners[r].corner, r)


def timescale_unit_seconds(text: str) -> float:
    return timescale_seconds(text)


__all__ = ["CornerLib", "write_sdf", "SdfWriteError", "ANALYSIS", "UNIT_SECONDS"]
