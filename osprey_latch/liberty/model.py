"""What one Liberty ``cell`` group says, built from a cell description and its
measured results, with every consistency check the writer makes.

Nothing here is a number of its own: tables, capacitances and grids come from
the results JSON (made by this project's ngspice runs), the grid limits from
the shipped header's templates (``header.header_for``), the area from the
kit's LEF.  The description (``cells/*.toml`` via ``cells.py``) supplies the
function, the state group, the pin roles and, for every delay arc, the
``timing_type``/``timing_sense``/``when``/``sdf_cond`` the results must carry.

Checks (each raises :class:`LibertyError` naming the results file and cell):

* the results belong to this cell and corner and were measured on the
  header's grids;
* every delay arc of the description has exactly one record, with the same
  ``when``/``sdf_cond`` (written verbatim: the SDF writer copies ``sdf_cond``
  byte for byte into COND), ``timing_type`` and ``timing_sense``;
* ``timing_sense`` agrees with the tables that exist (:func:`check_sense`):
  an arc measured in one output direction only (clear/preset) must have
  exactly that direction's tables, and its sense must match the direction
  in which the asynchronous pin was asserted;
* tables have the grid's shape and hold finite numbers, transitions > 0;
* constraint checks are against the edge the state element samples on
  (flop: active clock edge; latch: the closing edge of the enable; clock
  gate: the rising CLK edge for ``latch_posedge*``).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from .. import boolean
from ..cells import ASYNC_TYPES, EDGE_TYPES, Cell
from ..corners import Corner
from ..header import HeaderError, HeaderFacts, for_check_grid, for_grid

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
RISE = ("cell_rise", "rise_transition")
FALL = ("cell_fall", "fall_transition")
CHECK_TYPES = tuple(f"{k}_{e}" for k in ("setup", "hold", "recovery", "removal",
                                          "non_seq_setup", "non_seq_hold", "skew")
                    for e in ("rising", "falling"))
SENSES = ("positive_unate", "negative_unate", "non_unate")


class LibertyError(ValueError):
    """Input the writer refuses; the message names the file and the cell."""


@dataclass
class Table:
    name: str                       # cell_rise, rise_constraint, ...
    template: str
    index: list[list[float]]        # index_1[, index_2]
    values: list[list[float]]       # rows (one row for a 1-D table)


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    timing_sense: str | None = None
    when: str | None = None
    sdf_cond: str | None = None
    tables: list[Table] = field(default_factory=list)


@dataclass
class PinView:
    name: str
    direction: str
    function: str | None = None
    state_function: str | None = None
    clock: bool = False
    nextstate_type: str | None = None
    clock_gate: str | None = None   # clock_gate_clock_pin / _enable_pin / _test_pin / _out_pin
    capacitance: dict | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    timings: list[Timing] = field(default_factory=list)


@dataclass
class StateGroup:
    kind: str                       # ff | latch
    attrs: list[tuple[str, str]]    # (name, value) in Liberty's order


@dataclass
class CellView:
    name: str
    kind: str
    footprint: str
    area: float
    pins: list[PinView]
    state: StateGroup | None = None
    clock_gating_integrated_cell: str | None = None
    statetable: dict | None = None          # {inputs, internal, rows}
    internal_pins: list[str] = field(default_factory=list)
    test_cell: dict | None = None           # {pins: [...], state: StateGroup}

    def timings(self):
        for p in self.pins:
            for t in p.timings:
                yield p, t


# --------------------------------------------------------------------------------------
def check_sense(timing_type: str, sense: str, tables: set[str], active_level: int | None = None,
                where: str = "", default: bool = False) -> None:
    """The consistency between an arc's ``timing_sense`` and its tables.

    * ``combinational``: positive/negative unate, both output directions measured;
    * ``rising_edge``/``falling_edge``: ``non_unate`` (the output goes where
      the sampled data says), both directions measured;
    * ``clear``: only the falling output tables; ``preset``: only the rising
      ones.  The asynchronous pin is asserted by moving to ``active_level``;
      the arc is positive_unate exactly when the output moves the same way.
    """
    if sense not in SENSES:
        raise LibertyError(f"{where}: timing_sense {sense!r} is not one of {', '.join(SENSES)}")
    if timing_type in ("combinational",) + EDGE_TYPES:
        if tables != set(DELAY_TABLES):
            raise LibertyError(f"{where}: a {timing_type} arc needs all of {', '.join(DELAY_TABLES)}; "
                               f"has {', '.join(sorted(tables)) or 'none'}")
        want = ("non_unate",) if timing_type in EDGE_TYPES else ("positive_unate", "negative_unate")
        if default and timing_type == "combinational":
            want += ("non_unate",)      # a default arc over states of opposite senses (xor)
        if sense not in want:
            raise LibertyError(f"{where}: a {timing_type} arc with both output directions measured "
                               f"must be {' or '.join(want)}, not {sense}")
    elif timing_type in ASYNC_TYPES:
        out_rise = timing_type == "preset"
        need = set(RISE if out_rise else FALL)
        if tables != need:
            raise LibertyError(f"{where}: a {timing_type} arc makes the output "
                               f"{'rise' if out_rise else 'fall'}, so it must have exactly "
                               f"{', '.join(sorted(need))}; has {', '.join(sorted(tables)) or 'none'}")
        if active_level is None:
            raise LibertyError(f"{where}: {timing_type} arc from a pin that is not a clear/preset")
        in_rise = active_level == 1
        want = "positive_unate" if out_rise == in_rise else "negative_unate"
        if sense != want:
            raise LibertyError(f"{where}: the {timing_type} pin is asserted "
                               f"{'rising' if in_rise else 'falling'} and the output "
                               f"{'rises' if out_rise else 'falls'}: timing_sense must be {want}, not {sense}")
    else:
        raise LibertyError(f"{where}: timing_type {timing_type!r} is not a delay arc type")


def sampling_edge(cell: Cell, pin: str) -> str | None:
    """``rising``/``falling``: the edge of ``pin`` at which the cell samples its
    data (the edge setup/hold/recovery/removal refer to), or None when ``pin``
    is not the cell's clock/enable."""
    if cell.kind == "ff":
        expr = boolean.parse(cell.state["clocked_on"])
        if pin not in expr.variables():
            return None
        return "rising" if expr.eval({pin: 1}) else "falling"
    if cell.kind == "latch":
        expr = boolean.parse(cell.state["enable"])
        if pin not in expr.variables():
            return None
        # transparent while enable is true: the latch closes when it becomes false
        return "falling" if expr.eval({pin: 1}) else "rising"
    if cell.kind == "clock_gate":
        if cell.pins[pin].role != "clock":
            return None
        kind = cell.state.get("clock_gating_integrated_cell", "")
        if kind.startswith("latch_posedge"):
            return "rising"
        if kind.startswith("latch_negedge"):
            return "falling"
        return None
    return None


# --------------------------------------------------------------------------------------
class _Ctx:
    def __init__(self, cell: Cell, res: dict, source: Path | str):
        self.cell, self.res, self.source = cell, res, source

    def err(self, msg: str) -> LibertyError:
        return LibertyError(f"{self.source}: cell {self.cell.name}: {msg}")


def _finite_grid(ctx: _Ctx, what: str, values, rows: int, cols: int | None) -> list[list[float]]:
    if cols is None:      # 1-D
        if not isinstance(values, list) or len(values) != rows:
            raise ctx.err(f"{what}: expected {rows} values, got {values!r:.80}")
        out = [[_num(ctx, what, v) for v in values]]
        return out
    if (not isinstance(values, list) or len(values) != rows
            or any(not isinstance(r, list) or len(r) != cols for r in values)):
        raise ctx.err(f"{what}: expected a {rows}x{cols} table")
    return [[_num(ctx, what, v) for v in r] for r in values]


def _num(ctx: _Ctx, what: str, v) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise ctx.err(f"{what}: {v!r} is not a finite number")
    return float(v)


def _same(a, b) -> bool:
    return len(a) == len(b) and all(math.isclose(x, y, rel_tol=1e-12, abs_tol=0) for x, y in zip(a, b))


def check_results_header(ctx: _Ctx, h: HeaderFacts, corner: Corner) -> None:
    res = ctx.res
    if res.get("cell") != ctx.cell.name:
        raise ctx.err(f"the results are for cell {res.get('cell')!r}")
    c = res.get("corner") or {}
    if c.get("name") != corner.name:
        raise ctx.err(f"the results are for corner {c.get('name')!r}, not {corner.name}")
    for k in ("process", "vdd", "temperature"):
        if c.get(k) != getattr(corner, k):
            raise ctx.err(f"corner {corner.name}: results say {k} = {c.get(k)!r}, the corner file "
                          f"{getattr(corner, k)!r} (stale results?)")
    g = res.get("grid") or {}
    for key, want in (("slews", h.delay_slews), ("loads", h.delay_loads),
                      ("constraint_slews", h.constraint_slews), ("mpw_slews", h.mpw_slews)):
        if key in g and not _same(g[key], want):
            raise ctx.err(f"grid {key} {g[key]} differs from the header's {list(want)}")
    for key in ("slews", "loads"):
        if key not in g:
            raise ctx.err(f"no grid {key}")


def _delay_timings(ctx: _Ctx, h: HeaderFacts) -> dict[str, list[Timing]]:
    cell, res = ctx.cell, ctx.res
    records = res.get("delay")
    if not isinstance(records, list) or not records:
        raise ctx.err("no delay records (characterise with --what delay)")
    by_key: dict[str, dict] = {}
    for r in records:
        k = r.get("key")
        if k in by_key:
            raise ctx.err(f"two delay records with key {k!r}")
        by_key[k] = r
    want = {a.key: a for a in cell.delay_arcs}
    extra = sorted(set(by_key) - set(want))
    if extra:
        raise ctx.err(f"delay record {extra[0]!r} is not an arc of the description (stale results?)")
    async_pins = cell.async_pins()
    ns, nl = len(h.delay_slews), len(h.delay_loads)
    out: dict[str, list[Timing]] = {o: [] for o in cell.outputs}
    for key, arc in want.items():
        r = by_key.get(key)
        if r is None:
            raise ctx.err(f"no delay record for arc {key} (stale results? re-run characterise)")
        for attr in ("related_pin", "timing_type", "when", "sdf_cond"):
            if r.get(attr) != getattr(arc, attr):
                raise ctx.err(f"arc {key}: {attr} is {r.get(attr)!r} in the results but "
                              f"{getattr(arc, attr)!r} in the description")
        if (arc.when is None) != (arc.sdf_cond is None):
            raise ctx.err(f"arc {key}: when and sdf_cond must both be given or both absent")
        if arc.when is not None:
            _check_when_matches_sdf(ctx, key, arc.when, arc.sdf_cond)
        outs = {o["output"]: o for o in r.get("outputs", [])}
        if set(outs) != {o.output for o in arc.outputs}:
            raise ctx.err(f"arc {key}: outputs {sorted(outs)} differ from the description's "
                          f"{sorted(o.output for o in arc.outputs)}")
        for oa in arc.outputs:
            o = outs[oa.output]
            where = f"{ctx.source}: cell {cell.name}: arc {key} -> {oa.output}"
            if o.get("timing_type") != oa.timing_type or o.get("timing_sense") != oa.timing_sense:
                raise LibertyError(f"{where}: results say {o.get('timing_type')}/{o.get('timing_sense')}, "
                                   f"the function gives {oa.timing_type}/{oa.timing_sense}")
            tabs = o.get("tables") or {}
            active = async_pins.get(arc.related_pin, (None, None))[1]
            check_sense(oa.timing_type, oa.timing_sense, set(tabs), active, where)
            expected = set()
            for t in oa.tables:
                expected |= set(RISE if t == "cell_rise" else FALL)
            if set(tabs) != expected:
                raise LibertyError(f"{where}: tables {sorted(tabs)} differ from the measured set {sorted(expected)}")
            tables = []
            for name in DELAY_TABLES:
                if name not in tabs:
                    continue
                vals = _finite_grid(ctx, f"arc {key} -> {oa.output} {name}", tabs[name], ns, nl)
                if name.endswith("transition") and any(v <= 0 for row in vals for v in row):
                    raise LibertyError(f"{where}: {name} has a value <= 0")
                tables.append(Table(name, h.delay.name, [list(h.delay_slews), list(h.delay_loads)], vals))
            out[oa.output].append(Timing(arc.related_pin, oa.timing_type, oa.timing_sense,
                                         arc.when, arc.sdf_cond, tables))
    _default_timings(ctx, h, cell, out)
    return out


def _default_timings(ctx: _Ctx, h: HeaderFacts, cell: Cell, out: dict[str, list[Timing]]) -> None:
    """The unconditional arc beside conditional ones (``Cell.default_arcs``):
    each table the element-wise maximum of the conditional arcs' tables, which
    are already in ``out``; written after them."""
    for d in cell.default_arcs:
        for oa in d.outputs:
            where = f"{ctx.source}: cell {cell.name}: default arc {d.key} -> {oa.output}"
            conds = [t for t in out[oa.output] if t.related_pin == d.related_pin and t.when is not None
                     and t.timing_type == oa.timing_type]
            if len(conds) != len(d.covers):
                raise LibertyError(f"{where}: {len(conds)} conditional timing groups, the description has "
                                   f"{len(d.covers)}")
            check_sense(oa.timing_type, oa.timing_sense, {tb.name for c in conds for tb in c.tables},
                        cell.async_pins().get(d.related_pin, (None, None))[1], where, default=True)
            tables = []
            for name in DELAY_TABLES:
                have = [tb for c in conds for tb in c.tables if tb.name == name]
                if not have:
                    continue
                vals = [[max(tb.values[i][j] for tb in have) for j in range(len(have[0].values[0]))]
                        for i in range(len(have[0].values))]
                tables.append(Table(name, have[0].template, have[0].index, vals))
            out[oa.output].append(Timing(d.related_pin, oa.timing_type, oa.timing_sense, None, None, tables))


def _check_when_matches_sdf(ctx: _Ctx, key: str, when: str, sdf_cond: str) -> None:
    """``when`` and ``sdf_cond`` must name the same condition (sdf_cond is
    ``PIN == 1'bV`` terms joined by ``&&``)."""
    terms = {}
    for t in sdf_cond.split("&&"):
        parts = t.strip().split("==")
        if len(parts) != 2 or parts[1].strip() not in ("1'b0", "1'b1"):
            return  # a form this check does not read; written verbatim all the same
        terms[parts[0].strip()] = int(parts[1].strip()[-1])
    try:
        e = boolean.parse(when)
    except boolean.FunctionError as ex:
        raise ctx.err(f"arc {key}: cannot read when {when!r}: {ex}") from None
    if set(e.variables()) != set(terms) or not e.eval(terms):
        raise ctx.err(f"arc {key}: when {when!r} and sdf_cond {sdf_cond!r} name different conditions")


def _constraint_timings(ctx: _Ctx, h: HeaderFacts) -> dict[str, list[Timing]]:
    cell, res = ctx.cell, ctx.res
    out: dict[str, list[Timing]] = {p: [] for p in cell.inputs}
    n = len(h.constraint_slews)
    for i, c in enumerate(res.get("constraints") or []):
        what = f"constraints[{i}]"
        pin, rp, tt = c.get("pin"), c.get("related_pin"), c.get("timing_type")
        for p, role in ((pin, "pin"), (rp, "related_pin")):
            if p not in cell.pins or cell.pins[p].direction != "input":
                raise ctx.err(f"{what}: {role} {p!r} is not an input of the cell")
        if tt not in CHECK_TYPES:
            raise ctx.err(f"{what}: timing_type {tt!r} is not one of {', '.join(CHECK_TYPES)}")
        edge = sampling_edge(cell, rp)
        if edge is not None and not tt.startswith("non_seq") and not tt.endswith(edge):
            raise ctx.err(f"{what}: {tt} on {pin} against {rp}: the cell samples on the {edge} "
                          f"edge of {rp}, so the check must be *_{edge}")
        if (c.get("when") is None) != (c.get("sdf_cond") is None):
            raise ctx.err(f"{what}: when and sdf_cond must both be given or both absent")
        if c.get("when"):
            _check_when_matches_sdf(ctx, what, c["when"], c["sdf_cond"])
        tables = []
        for name in ("rise_constraint", "fall_constraint"):
            v = c.get(name)
            if v is None:
                continue
            tables.append(Table(name, h.constraint.name, [list(h.constraint_slews), list(h.constraint_slews)],
                                _finite_grid(ctx, f"{what} {name}", v, n, n)))
        if not tables:
            raise ctx.err(f"{what}: {tt} {pin} vs {rp} has neither rise_constraint nor fall_constraint")
        out[pin].append(Timing(rp, tt, None, c.get("when"), c.get("sdf_cond"), tables))
    m = len(h.mpw_slews)
    for i, c in enumerate(res.get("mpw") or []):
        what = f"mpw[{i}]"
        pin, rp = c.get("pin"), c.get("related_pin", c.get("pin"))
        if pin not in cell.pins or cell.pins[pin].direction != "input":
            raise ctx.err(f"{what}: pin {pin!r} is not an input of the cell")
        if rp != pin:
            raise ctx.err(f"{what}: min_pulse_width on {pin} must be related to {pin} itself, not {rp!r}")
        if c.get("timing_type", "min_pulse_width") != "min_pulse_width":
            raise ctx.err(f"{what}: timing_type must be min_pulse_width")
        tables = []
        for name in ("rise_constraint", "fall_constraint"):
            v = c.get(name)
            if v is None:
                continue
            vals = _finite_grid(ctx, f"{what} {name}", v, m, None)
            if any(x <= 0 for x in vals[0]):
                raise ctx.err(f"{what} {name}: a pulse width <= 0")
            tables.append(Table(name, h.mpw.name, [list(h.mpw_slews)], vals))
        if not tables:
            raise ctx.err(f"{what}: min_pulse_width on {pin} has neither rise_constraint nor fall_constraint")
        out[pin].append(Timing(pin, "min_pulse_width", None, c.get("when"), c.get("sdf_cond"), tables))
    return out


def _capacitance(ctx: _Ctx, pin: str) -> dict:
    caps = ctx.res.get("capacitance") or {}
    c = caps.get(pin)
    if c is None:
        raise ctx.err(f"no capacitance for input {pin} (characterise with --what capacitance)")
    out = {}
    for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
        v = _num(ctx, f"{pin} {k}", c.get(k))
        if v <= 0:
            raise ctx.err(f"{pin} {k} = {v} is not positive")
        out[k] = v
    for k in ("rise_capacitance_range", "fall_capacitance_range"):
        r = c.get(k)
        if r is not None:
            lo, hi = (_num(ctx, f"{pin} {k}", x) for x in r)
            if not 0 < lo <= hi:
                raise ctx.err(f"{pin} {k} {r} is not 0 < low <= high")
            out[k] = (lo, hi)
    return out


def _state_group(cell: Cell, spec: dict, kind: str) -> StateGroup:
    order = {"ff": ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2"),
             "latch": ("enable", "data_in", "clear", "preset", "clear_preset_var1", "clear_preset_var2")}[kind]
    unknown = set(spec) - set(order)
    if unknown:
        raise LibertyError(f"{cell.source}: cell {cell.name}: [{kind}] has unknown key {sorted(unknown)[0]}")
    for need in order[:2]:
        if not spec.get(need):
            raise LibertyError(f"{cell.source}: cell {cell.name}: [{kind}] needs {need}")
    for k in order:
        if k in spec and not k.startswith("clear_preset"):
            boolean.parse(spec[k])     # a function that does not parse is refused here
            for v in boolean.parse(spec[k]).variables():
                if v not in cell.pins:
                    raise LibertyError(f"{cell.source}: cell {cell.name}: [{kind}] {k} names unknown pin {v}")
    for k in ("clear_preset_var1", "clear_preset_var2"):
        if k in spec and spec[k] not in ("L", "H", "N", "T", "X"):
            raise LibertyError(f"{cell.source}: cell {cell.name}: [{kind}] {k} = {spec[k]!r} is not L/H/N/T/X")
    return StateGroup(kind, [(k, spec[k]) for k in order if k in spec])


_CG_ROLE = {"clock": "clock_gate_clock_pin", "enable": "clock_gate_enable_pin",
            "test_enable": "clock_gate_test_pin", "output": "clock_gate_out_pin"}


def cell_view(cell: Cell, res: dict, h: HeaderFacts, corner: Corner, area: float,
              source: Path | str = "<results>") -> CellView:
    """The Liberty view of ``cell`` at ``corner`` from its results ``res``
    (whose delay and check grids select the header's matching templates)."""
    ctx = _Ctx(cell, res, source)
    g = res.get("grid") or {}
    if "slews" in g and "loads" in g:
        try:
            h = for_grid(h, g["slews"], g["loads"])
        except HeaderError as e:
            raise ctx.err(str(e)) from None
    if "constraint_slews" in g and "mpw_slews" in g:      # the check templates of the results' grid
        try:
            h = for_check_grid(h, g["constraint_slews"], g["mpw_slews"])
        except HeaderError as e:
            raise ctx.err(str(e)) from None
    check_results_header(ctx, h, corner)
    delay = _delay_timings(ctx, h)
    checks = _constraint_timings(ctx, h)
    view = CellView(cell.name, cell.kind, cell.footprint, area, [])
    if cell.kind in ("ff", "latch"):
        view.state = _state_group(cell, cell.state, cell.kind)
    if cell.kind == "clock_gate":
        st = cell.state
        view.clock_gating_integrated_cell = st.get("clock_gating_integrated_cell")
        if not view.clock_gating_integrated_cell:
            raise LibertyError(f"{cell.source}: cell {cell.name}: [clock_gate] needs clock_gating_integrated_cell")
        inputs = list(st.get("statetable_inputs", []))
        rows = list(st.get("statetable", []))
        for r in rows:
            parts = [p.split() for p in r.split(":")]
            if len(parts) != 3 or len(parts[0]) != len(inputs) or len(parts[1]) != 1 or len(parts[2]) != 1:
                raise LibertyError(f"{cell.source}: cell {cell.name}: statetable row {r!r} does not have "
                                   f"{len(inputs)} inputs : 1 state : 1 next state")
        view.statetable = {"inputs": inputs, "internal": "int_GATE", "rows": rows}
        view.internal_pins = ["int_GATE"]
    if cell.test_cell is not None:
        if cell.kind != "ff":
            raise LibertyError(f"{cell.source}: cell {cell.name}: [test_cell] on a {cell.kind} cell")
        spec = dict(cell.state)
        spec.update(cell.test_cell)
        view.test_cell = {"state": _state_group(cell, spec, "ff"),
                          "pins": [{"name": p, "direction": cell.pins[p].direction,
                                    "function": cell.pins[p].function if cell.pins[p].direction == "output" else None,
                                    "signal_type": cell.pins[p].signal_type} for p in cell.spice_pins]}
        marked = {cell.pins[p].signal_type for p in cell.spice_pins}
        for need in ("test_scan_in", "test_scan_enable"):
            if need not in marked:
                raise LibertyError(f"{cell.source}: cell {cell.name}: a test_cell needs a pin with signal_type {need}")
        if not marked & {"test_scan_out", "test_scan_out_inverted"}:
            raise LibertyError(f"{cell.source}: cell {cell.name}: a test_cell needs a test_scan_out pin")
    for p in cell.spice_pins:
        pin = cell.pins[p]
        pv = PinView(p, pin.direction)
        if cell.kind == "clock_gate":
            pv.clock_gate = _CG_ROLE.get(pin.role)
        if pin.direction == "output":
            if cell.kind == "clock_gate":
                pv.state_function = cell.function_of(p)
            else:
                pv.function = cell.function_of(p)
            pv.max_capacitance = h.max_capacitance
            pv.timings = delay[p]
            if not pv.timings:
                raise ctx.err(f"output {p} has no timing arc")
        else:
            pv.clock = pin.role in ("clock", "gate")
            pv.nextstate_type = pin.nextstate_type
            pv.capacitance = _capacitance(ctx, p)
            pv.max_transition = h.max_transition
            pv.timings = checks[p]
        view.pins.append(pv)
    return view
