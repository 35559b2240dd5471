"""Verilog simulation models of the kit's cells, generated from the project's
cell descriptions (``osprey_latch/cells/*.toml``) with the Jinja2 template
``templates/cell.v.j2`` -- never copied from the kit's own Verilog.

Behaviour comes from the description's function / ``[ff]`` / ``[latch]`` /
``[clock_gate]`` tables.  Timing is a ``specify`` block with one module path
per Liberty delay arc the description declares (the same arcs the Liberty
writer emits), shaped so Icarus Verilog 13 honours them and an SDF IOPATH can
find them:

* combinational / transparent arcs: ``(A => Y)``;
* edge arcs: ``(posedge CLK => (Q +: D))`` (``-:`` for an inverted output);
* clear / preset arcs: the edge of the asynchronous pin that drives the output
  that way, ``(negedge RESET_B => (Q +: RESET_B))``;
* a conditional arc (``when``/``sdf_cond``) becomes ``if (<sdf_cond>) path``,
  one per condition.  No ``ifnone``: Icarus silently drops ``ifnone`` edge
  paths, which would leave e.g. a scan flop's CLK->Q at zero delay.

All path delays are ``(0, 0)``; the SDF supplies the numbers.  The
``timescale`` must use the SDF's TIMESCALE as its unit (Icarus scales SDF
values by the module's unit) and a precision at least as fine as the SDF's
resolution -- see :mod:`osprey_latch.sdf.timescale`.
"""
from __future__ import annotations

import itertools
import re
from pathlib import Path

import jinja2

from .. import boolean
from ..cells import Cell, CellError

DEFAULT_TIMESCALE = "1ns/1ps"
_TS = re.compile(r"^\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*/\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*$")
_PREFIX = "osprey_"       # internal nets never clash with pin names


def _env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.PackageLoader("osprey_latch", "verilog/templates"),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def verilog_expr(text_or_expr, rename: dict | None = None) -> str:
    """A Liberty boolean function as a Verilog expression."""
    e = boolean.parse(text_or_expr) if isinstance(text_or_expr, str) else text_or_expr
    rename = rename or {}

    def go(x) -> str:
        if x.op == "var":
            return rename.get(x.name, x.name)
        if x.op == "const":
            return f"1'b{x.value}"
        if x.op == "not":
            return f"~{go(x.args[0])}" if x.args[0].op in ("var", "const") else f"~({go(x.args[0])})"
        sym = {"and": " & ", "or": " | ", "xor": " ^ "}[x.op]
        return "(" + sym.join(go(a) for a in x.args) + ")"
    s = go(e)
    return s[1:-1] if s.startswith("(") and s.endswith(")") and _balanced(s[1:-1]) else s


def _balanced(s: str) -> bool:
    d = 0
    for c in s:
        d += c == "("
        d -= c == ")"
        if d < 0:
            return False
    return d == 0


def _level(v: str, cell: Cell, what: str) -> str:
    m = {"H": "1'b1", "L": "1'b0", "X": "1'bx"}
    if v not in m:
        raise CellError(f"cell {cell.name}: {what} = {v!r} is not supported by the Verilog model (H, L or X)")
    return m[v]


def _ff_body(cell: Cell) -> tuple[list, list]:
    st = cell.state
    clk = boolean.parse(st["clocked_on"])
    if clk.op == "var":
        edge = f"posedge {clk.name}"
    elif clk.op == "not" and clk.args[0].op == "var":
        edge = f"negedge {clk.args[0].name}"
    else:
        raise CellError(f"cell {cell.name}: clocked_on {st['clocked_on']!r} must be a pin or its inverse")
    nxt = verilog_expr(st["next_state"])
    clr = verilog_expr(st["clear"]) if st.get("clear") else None
    pre = verilog_expr(st["preset"]) if st.get("preset") else None
    body = [f"wire {_PREFIX}next = {nxt};"]
    guard = " && ".join(f"!({x})" for x in (clr, pre) if x)
    body.append(f"always @({edge})")
    body.append(f"  if ({guard}) begin" if guard else "  begin")
    body.append(f"    IQ <= {_PREFIX}next; IQN <= ~{_PREFIX}next;")
    body.append("  end")
    body += _async_block(cell, clr, pre)
    return ["IQ", "IQN"], body


def _async_block(cell: Cell, clr: str | None, pre: str | None) -> list:
    if not clr and not pre:
        return []
    st = cell.state
    lines = ["always @(*) begin"]
    kw = "if"
    if clr and pre:
        v1 = _level(st.get("clear_preset_var1", "X"), cell, "clear_preset_var1")
        v2 = _level(st.get("clear_preset_var2", "X"), cell, "clear_preset_var2")
        lines.append(f"  if (({clr}) && ({pre})) begin IQ = {v1}; IQN = {v2}; end")
        kw = "else if"
    if clr:
        lines.append(f"  {kw} ({clr}) begin IQ = 1'b0; IQN = 1'b1; end")
        kw = "else if"
    if pre:
        lines.append(f"  {kw} ({pre}) begin IQ = 1'b1; IQN = 1'b0; end")
    lines.append("end")
    return lines


def _latch_body(cell: Cell) -> tuple[list, list]:
    st = cell.state
    en = verilog_expr(st["enable"])
    d = verilog_expr(st["data_in"])
    clr = verilog_expr(st["clear"]) if st.get("clear") else None
    pre = verilog_expr(st["preset"]) if st.get("preset") else None
    lines = ["always @(*) begin"]
    kw = "if"
    if clr and pre:
        v1 = _level(st.get("clear_preset_var1", "X"), cell, "clear_preset_var1")
        v2 = _level(st.get("clear_preset_var2", "X"), cell, "clear_preset_var2")
        lines.append(f"  if (({clr}) && ({pre})) begin IQ = {v1}; IQN = {v2}; end")
        kw = "else if"
    if clr:
        lines.append(f"  {kw} ({clr}) begin IQ = 1'b0; IQN = 1'b1; end")
        kw = "else if"
    if pre:
        lines.append(f"  {kw} ({pre}) begin IQ = 1'b1; IQN = 1'b0; end")
        kw = "else if"
    lines.append(f"  {kw} ({en}) begin IQ = {d}; IQN = ~({d}); end")
    lines.append("end")
    return ["IQ", "IQN"], lines


def _clock_gate_body(cell: Cell) -> tuple[list, list, str]:
    st = cell.state
    ins = list(st["statetable_inputs"])
    for p in ins:
        if p not in cell.pins:
            raise CellError(f"cell {cell.name}: statetable input {p} is not a pin")
    out_fn = cell.function_of(cell.outputs[0])
    internal = [v for v in boolean.parse(out_fn).variables() if v not in cell.pins]
    if len(internal) != 1:
        raise CellError(f"cell {cell.name}: function {out_fn!r} must name exactly one internal node")
    node = internal[0]
    table = {}
    for row in st["statetable"]:
        try:
            lhs, _cur, nxt = (x.split() for x in row.split(":"))
        except ValueError:
            raise CellError(f"cell {cell.name}: statetable row {row!r} is not 'inputs : current : next'") from None
        if len(lhs) != len(ins) or len(nxt) != 1:
            raise CellError(f"cell {cell.name}: statetable row {row!r} does not match inputs {ins}")
        for bits in itertools.product("01", repeat=len(ins)):
            if all(v == "-" or (v == "H") == (b == "1") for v, b in zip(lhs, bits)):
                key = "".join(bits)
                if key in table and table[key] != nxt[0]:
                    raise CellError(f"cell {cell.name}: statetable rows disagree for {dict(zip(ins, bits))}")
                table[key] = nxt[0]
    lines = [f"always @(*)", f"  case ({{{', '.join(ins)}}})"]
    for key in sorted(table):
        v = table[key]
        if v == "N":
            continue                                   # hold: no assignment
        lines.append(f"    {len(ins)}'b{key}: {node} = {_level(v, cell, 'statetable next state')};")
    lines += ["    default: ;", "  endcase"]
    return [node], lines, node


def _output_polarity(cell: Cell, output: str) -> str:
    f = cell.function_of(output)
    return {"IQ": "+:", "IQN": "-:"}.get(f.strip(), ":")


def _paths(cell: Cell) -> list:
    out = []
    for arc in cell.delay_arcs:
        cond = arc.sdf_cond
        if arc.when and not cond:
            raise CellError(f"cell {cell.name}: arc from {arc.related_pin} has when {arc.when!r} but no sdf_cond")
        prefix = f"if ({cond}) " if cond else ""
        for o in arc.outputs:
            tt = o.timing_type
            if tt == "combinational":
                path = f"({arc.related_pin} => {o.output})"
            elif tt in ("rising_edge", "falling_edge"):
                edge = "posedge" if tt == "rising_edge" else "negedge"
                path = f"({edge} {arc.related_pin} => ({o.output} {_output_polarity(cell, o.output)} {arc.data}))"
            elif tt in ("clear", "preset"):
                has_rise, has_fall = "cell_rise" in o.tables, "cell_fall" in o.tables
                if has_rise == has_fall:
                    raise CellError(f"cell {cell.name}: {tt} arc {arc.related_pin} -> {o.output} needs exactly "
                                    "one output direction")
                in_rises = has_rise if o.timing_sense == "positive_unate" else not has_rise
                edge = "posedge" if in_rises else "negedge"
                pol = "+:" if o.timing_sense == "positive_unate" else "-:"
                path = f"({edge} {arc.related_pin} => ({o.output} {pol} {arc.related_pin}))"
            else:
                raise CellError(f"cell {cell.name}: no Verilog path for timing_type {tt}")
            out.append(f"{prefix}{path} = (0, 0);")
    return out


def render_cell(cell: Cell, timescale: str = DEFAULT_TIMESCALE) -> str:
    if not _TS.match(timescale):
        raise ValueError(f"timescale {timescale!r} is not '<1|10|100><unit>/<1|10|100><unit>'")
    regs, body = [], []
    if cell.kind == "combinational":
        kind_text = "combinational"
        for o in cell.outputs:
            body.append(f"assign {o} = {verilog_expr(cell.function_of(o))};")
    elif cell.kind == "ff":
        kind_text = "flip-flop"
        regs, body = _ff_body(cell)
    elif cell.kind == "latch":
        kind_text = "latch"
        regs, body = _latch_body(cell)
    elif cell.kind == "clock_gate":
        kind_text = "integrated clock gate"
        regs, body, node = _clock_gate_body(cell)
        for o in cell.outputs:
            body.append(f"assign {o} = {verilog_expr(cell.function_of(o))};")
    else:
        raise CellError(f"cell {cell.name}: kind {cell.kind} has no Verilog model")
    if cell.kind in ("ff", "latch"):
        for o in cell.outputs:
            f = cell.function_of(o).strip()
            if f not in ("IQ", "IQN"):
                raise CellError(f"cell {cell.name}: output {o} function {f!r} is not IQ/IQN")
            body.append(f"buf ({o}, {f});")
    src = cell.source.name if cell.source else f"{cell.name}.toml"
    return _env().get_template("cell.v.j2").render(
        cell=cell, kind_text=kind_text, source=f"osprey_latch/cells/{src}", timescale=timescale,
        outputs=cell.outputs, inputs=cell.inputs, regs=regs, body=body, paths=_paths(cell))


def render_models(cells: list, timescale: str = DEFAULT_TIMESCALE) -> str:
    head = ("// Simulation models generated by osprey-latch (osprey-latch verilog-models) from the\n"
            "// project's cell descriptions.  Compile with Icarus: iverilog -gspecify.\n")
    return head + "\n".join(render_cell(c, timescale) for c in cells)


def write_models(path: Path, cells: list, timescale: str = DEFAULT_TIMESCALE) -> Path:
    from ..spice import atomic_write
    atomic_write(Path(path), render_models(cells, timescale))
    return Path(path)
