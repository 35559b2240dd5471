"""What a Liberty file says an SDF must hold for each cell.

Read with liberty-parser (independently of the Liberty writer), one cell at a
time:

* every delay ``timing`` group on an output pin gives one ``IOPATH``: the
  related pin with the edge the arc implies (``rising_edge`` -> ``posedge``,
  ``falling_edge`` -> ``negedge``; ``clear``/``preset`` -> the edge of the
  asynchronous pin that drives the output the way its tables say, from the
  ``timing_sense``), ``COND`` equal to the group's ``sdf_cond`` when it has a
  ``when``, and a rise and/or fall value following the tables present;
* every ``setup_*``/``hold_*`` group gives one entry per constrained-pin edge
  (``rise_constraint`` -> ``posedge``, ``fall_constraint`` -> ``negedge``),
  paired into ``SETUPHOLD`` (same data edge, reference edge and conditions);
  ``recovery_*``/``removal_*`` likewise into ``RECREM``; a setup without a hold
  (or the reverse) stays ``SETUP`` / ``HOLD`` (``RECOVERY`` / ``REMOVAL``);
* every ``min_pulse_width`` group (or the ``min_pulse_width_high``/``_low``
  pin attributes) gives ``WIDTH (posedge pin)`` for the high pulse
  (``rise_constraint``) and ``WIDTH (negedge pin)`` for the low pulse.

The tables are kept so the check values in an SDF can be recomputed at an
instance's slews (:func:`interpolate`).
"""
from __future__ import annotations

import functools
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

DELAY_TYPES = ("combinational", "combinational_rise", "combinational_fall", "rising_edge",
               "falling_edge", "clear", "preset", "three_state_enable", "three_state_disable")
CHECK_FAMILY = {"setup": "setup", "hold": "hold", "recovery": "recovery", "removal": "removal"}
PAIRS = {("setup", "hold"): "SETUPHOLD", ("recovery", "removal"): "RECREM"}
# Liberty checks with no SDF 3.0 construct (OpenSTA write_sdf skips them too).
NO_SDF = ("non_seq_setup", "non_seq_hold", "skew_", "nochange_")
SINGLE = {"setup": "SETUP", "hold": "HOLD", "recovery": "RECOVERY", "removal": "REMOVAL"}


class LibertyViewError(ValueError):
    """A Liberty construct the SDF writer/audit cannot map; names the file and cell."""


@dataclass(frozen=True)
class Table:
    variables: tuple            # e.g. ("constrained_pin_transition", "related_pin_transition")
    index: tuple                # tuple of tuples
    values: tuple               # 2-D (rows x cols) or 1-D


@dataclass(frozen=True)
class ArcKey:
    """One IOPATH: ``(edge src) dst`` with an optional COND."""
    src: str
    edge: str | None
    dst: str
    cond: str | None

    def label(self) -> str:
        s = f"({self.edge} {self.src})" if self.edge else self.src
        return (f"COND {self.cond} " if self.cond else "") + f"IOPATH {s} {self.dst}"


@dataclass(frozen=True)
class CheckKey:
    kind: str                   # SETUPHOLD, SETUP, HOLD, RECREM, RECOVERY, REMOVAL, WIDTH
    data: str
    data_edge: str | None
    ref: str | None             # None for WIDTH
    ref_edge: str | None
    cond_start: str | None = None
    cond_end: str | None = None

    def label(self) -> str:
        def port(p, e, c):
            s = f"({e} {p})" if e else p
            return f"(COND {c} {s})" if c else s
        if self.kind == "WIDTH":
            return f"WIDTH {port(self.data, self.data_edge, self.cond_start)}"
        return (f"{self.kind} {port(self.data, self.data_edge, self.cond_start)} "
                f"{port(self.ref, self.ref_edge, self.cond_end)}")


@dataclass
class Arc:
    key: ArcKey
    timing_type: str
    sense: str | None
    rise: Table | None          # cell_rise
    fall: Table | None          # cell_fall
    when: str | None = None     # the group's Liberty ``when``


@dataclass
class CheckSpec:
    key: CheckKey
    tables: tuple               # one Table per value (two for SETUPHOLD / RECREM)
    sources: tuple              # timing_type of each value
    when: str | None = None     # the groups' Liberty ``when``


@dataclass
class LibCell:
    name: str
    pins: dict                  # name -> direction
    arcs: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    skipped: list = field(default_factory=list)     # Liberty checks with no SDF construct

    def arc_keys(self) -> list:
        return [a.key for a in self.arcs]

    def check_keys(self) -> list:
        return [c.key for c in self.checks]


@dataclass
class LibView:
    path: Path
    name: str
    time_unit: str
    cells: dict

    def cell(self, name: str) -> LibCell:
        if name not in self.cells:
            raise LibertyViewError(f"{self.path}: no cell {name!r} in library {self.name}")
        return self.cells[name]


def _s(x) -> str | None:
    if x is None:
        return None
    return str(x).strip().strip('"')


def _floats(attr) -> list:
    """A Liberty index/values attribute as a list of rows of floats."""
    if isinstance(attr, (list, tuple)):
        rows = [str(a) for a in attr]
    else:
        rows = [str(attr)]
    out = []
    for r in rows:
        r = r.strip().strip('"')
        out.append([float(x) for x in r.replace("\\", " ").split(",") if x.strip()])
    return out


def _table(group, templates: dict, where: str) -> Table:
    tname = str(group.args[0]).strip('"') if group.args else "scalar"
    if tname == "scalar":
        v = _floats(group["values"])
        return Table((), (), (v[0][0],))
    if tname not in templates:
        raise LibertyViewError(f"{where}: table {group.group_name} uses unknown template {tname!r}")
    tvars, tindex = templates[tname]
    index = []
    for k in range(len(tvars)):
        a = group[f"index_{k + 1}"]
        index.append(tuple(_floats(a)[0]) if a is not None else tindex[k])
    vals = _floats(group["values"])
    if len(tvars) == 1:
        values = tuple(vals[0]) if len(vals) == 1 else tuple(r[0] for r in vals)
    else:
        values = tuple(tuple(r) for r in vals)
    return Table(tuple(tvars), tuple(index), values)


def interpolate(t: Table, env: dict) -> float:
    """Bilinear (or linear) interpolation/extrapolation of a table at ``env``
    (variable name -> value), the way Liberty consumers do it."""
    if not t.variables:
        return float(t.values[0])

    def axis(ix, x):
        ix = np.asarray(ix, dtype=float)
        if len(ix) == 1:
            return 0, 0, 0.0
        i = int(np.clip(np.searchsorted(ix, x) - 1, 0, len(ix) - 2))
        f = (x - ix[i]) / (ix[i + 1] - ix[i])
        return i, i + 1, f

    xs = []
    for v in t.variables:
        if v not in env:
            raise LibertyViewError(f"table variable {v} has no value (have {sorted(env)})")
        xs.append(env[v])
    if len(t.variables) == 1:
        i0, i1, f = axis(t.index[0], xs[0])
        y = np.asarray(t.values, dtype=float)
        return float(y[i0] + f * (y[i1] - y[i0]))
    i0, i1, fx = axis(t.index[0], xs[0])
    j0, j1, fy = axis(t.index[1], xs[1])
    y = np.asarray(t.values, dtype=float)
    a = y[i0, j0] + fy * (y[i0, j1] - y[i0, j0])
    b = y[i1, j0] + fy * (y[i1, j1] - y[i1, j0])
    return float(a + fx * (b - a))


def _iopath_edge(timing_type: str, sense: str | None, has_rise: bool, has_fall: bool,
                 rp: str, where: str) -> str | None:
    if timing_type == "rising_edge":
        return "posedge"
    if timing_type == "falling_edge":
        return "negedge"
    if timing_type in ("clear", "preset"):
        if has_rise == has_fall:
            raise LibertyViewError(f"{where}: {timing_type} arc from {rp} must have exactly one of "
                                   f"cell_rise/cell_fall to imply an edge")
        if sense not in ("positive_unate", "negative_unate"):
            raise LibertyViewError(f"{where}: {timing_type} arc from {rp} has timing_sense {sense!r}; "
                                   "the edge of the asynchronous pin needs a unate sense")
        out_rises = has_rise
        in_rises = out_rises if sense == "positive_unate" else not out_rises
        return "posedge" if in_rises else "negedge"
    return None


def _cond(t, where: str, what: str) -> tuple:
    when, sdf = _s(t["when"]), _s(t["sdf_cond"])
    start, end = _s(t["sdf_cond_start"]), _s(t["sdf_cond_end"])
    if when and not (sdf or start or end):
        raise LibertyViewError(f"{where}: {what} has when {when!r} but no sdf_cond")
    return (start or sdf, end or sdf) if (sdf or start or end) else (None, None)


def _cell(cg, templates: dict, path: Path) -> LibCell:
    name = str(cg.args[0]).strip('"')
    cell = LibCell(name, {})
    raw_checks = []           # (family, data, data_edge, ref, ref_edge, cs, ce, table, timing_type)
    widths = {}
    for pg in cg.get_groups("pin"):
        for pname in pg.args:
            pname = str(pname).strip('"')
            where = f"{path}: cell {name} pin {pname}"
            cell.pins[pname] = _s(pg["direction"])
            for attr, edge in (("min_pulse_width_high", "posedge"), ("min_pulse_width_low", "negedge")):
                if pg[attr] is not None:
                    v = float(_s(pg[attr]))
                    widths[(pname, edge)] = CheckSpec(CheckKey("WIDTH", pname, edge, None, None),
                                                      (Table((), (), (v,)),), (attr,))
            for t in pg.get_groups("timing"):
                tt = _s(t["timing_type"]) or "combinational"
                rp = _s(t["related_pin"])
                if rp is None:
                    raise LibertyViewError(f"{where}: timing group ({tt}) without related_pin")
                tabs = {g.group_name: g for g in t.groups}
                if tt in DELAY_TYPES:
                    if tt.startswith("three_state"):
                        raise LibertyViewError(f"{where}: {tt} arcs are not supported by the SDF writer")
                    sense = _s(t["timing_sense"])
                    cs, _ = _cond(t, where, f"arc {rp} -> {pname}")
                    rise = _table(tabs["cell_rise"], templates, where) if "cell_rise" in tabs else None
                    fall = _table(tabs["cell_fall"], templates, where) if "cell_fall" in tabs else None
                    if rise is None and fall is None:
                        raise LibertyViewError(f"{where}: arc {rp} -> {pname} ({tt}) has no cell_rise/cell_fall")
                    edge = _iopath_edge(tt, sense, rise is not None, fall is not None, rp, where)
                    for r in rp.split():
                        cell.arcs.append(Arc(ArcKey(r, edge, pname, cs), tt, sense, rise, fall, _s(t["when"])))
                elif tt == "min_pulse_width":
                    for tab, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                        if tab in tabs:
                            widths[(pname, edge)] = CheckSpec(CheckKey("WIDTH", pname, edge, None, None),
                                                              (_table(tabs[tab], templates, where),), (tt,))
                elif tt.split("_")[0] in CHECK_FAMILY and tt.endswith(("_rising", "_falling")):
                    fam = tt.split("_")[0]
                    ref_edge = "posedge" if tt.endswith("_rising") else "negedge"
                    cs, ce = _cond(t, where, f"{tt} check against {rp}")
                    for tab, dedge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                        if tab in tabs:
                            raw_checks.append((fam, pname, dedge, rp, ref_edge, cs, ce,
                                               _table(tabs[tab], templates, where), (tt, _s(t["when"]))))
                elif tt.startswith(NO_SDF):
                    cell.skipped.append(f"{tt} {pname} vs {rp}")
                else:
                    raise LibertyViewError(f"{where}: timing_type {tt} (related_pin {rp}) has no SDF "
                                           "mapping in this writer")
    # pair setup/hold and recovery/removal on the same ports, edges and conditions
    groups: dict = {}
    for fam, *base, table, tt in raw_checks:
        g = groups.setdefault(tuple(base), {})
        if fam in g:
            raise LibertyViewError(f"{path}: cell {name}: two {fam} checks on {base[0]} against "
                                   f"{base[2]} with the same edges and conditions")
        g[fam] = (table, tt)
    for base, g in groups.items():
        for (f1, f2), kind in PAIRS.items():
            if f1 in g and f2 in g:
                cell.checks.append(CheckSpec(CheckKey(kind, *base), (g[f1][0], g[f2][0]),
                                             (g[f1][1][0], g[f2][1][0]), g[f1][1][1]))
            else:
                for f in (f1, f2):
                    if f in g:
                        cell.checks.append(CheckSpec(CheckKey(SINGLE[f], *base), (g[f][0],), (g[f][1][0],),
                                                     g[f][1][1]))
    cell.checks.extend(widths.values())
    return cell


@functools.lru_cache(maxsize=8)
def _load(path: Path, mtime: float) -> LibView:
    from liberty.parser import parse_liberty
    try:
        lib = parse_liberty(path.read_text())
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: no such Liberty file") from None
    except Exception as e:  # liberty-parser raises its own error kinds
        raise LibertyViewError(f"{path}: liberty-parser cannot read it: {e}") from None
    templates = {}
    for kind in ("lu_table_template",):
        for g in lib.get_groups(kind):
            n = str(g.args[0]).strip('"')
            tvars, tindex = [], []
            k = 1
            while g[f"variable_{k}"] is not None:
                tvars.append(_s(g[f"variable_{k}"]))
                ix = g[f"index_{k}"]
                tindex.append(tuple(_floats(ix)[0]) if ix is not None else ())
                k += 1
            templates[n] = (tvars, tindex)
    cells = {}
    for cg in lib.get_groups("cell"):
        c = _cell(cg, templates, path)
        cells[c.name] = c
    return LibView(path, str(lib.args[0]).strip('"') if lib.args else path.stem,
                   _s(lib["time_unit"]) or "1ns", cells)


def load_libview(path: Path | str) -> LibView:
    path = Path(path).resolve()
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such Liberty file")
    return _load(path, path.stat().st_mtime)
