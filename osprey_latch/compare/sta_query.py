"""Ask OpenSTA what a written Liberty gives at a (slew, load) point.

One ``sta`` session per cell: a one-instance netlist, then for every point
``set_input_transition`` on the related pin's port, ``set_load`` on the
output's port and ``report_dcalc -from u1/<related> -to u1/<pin>``.  The
interpolation is OpenSTA's own; this module only reads the numbers it prints.

``report_dcalc`` prints one block per timing group between the two pins but
neither names the ``when`` of a block nor keeps the Liberty's order (it
groups by sense).  So each arc is asked of a one-arc view of the written
library: the same header and the same cell, with the other timing groups
between the same two pins left out (:func:`single_arc_library`); the values
OpenSTA interpolates are untouched.
"""
from __future__ import annotations

import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..cells import Cell


class StaError(RuntimeError):
    pass


@dataclass
class Query:
    """One report_dcalc request."""
    tag: str
    related_pin: str
    pin: str
    slews: dict[str, float]          # port -> input transition (Liberty units)
    loads: dict[str, float]          # output port -> load (Liberty units)


def _netlist(cell: Cell) -> str:
    ports = ", ".join(f"{'input' if cell.pins[p].direction == 'input' else 'output'} {p}" for p in cell.spice_pins)
    conns = ", ".join(f".{p}({p})" for p in cell.spice_pins)
    return f"module top({ports});\n  {cell.name} u1 ({conns});\nendmodule\n"


def _tcl(lib: Path, queries: list[Query], cmd_units: dict | None = None) -> str:
    L = ["set sta_preset_clear_arcs_enabled 1", f"read_liberty {{{lib}}}", "read_verilog top.v", "link_design top"]
    if cmd_units:
        # set_input_transition / set_load in these units, whatever the library declares
        L.append("set_cmd_units " + " ".join(f"-{k} {v}" for k, v in cmd_units.items()))
    for q in queries:
        for port, s in q.slews.items():
            L.append(f"set_input_transition {s!r} [get_ports {{{port}}}]")
        for port, c in q.loads.items():
            L.append(f"set_load {c!r} [get_ports {{{port}}}]")
        L.append(f'puts "@@ {q.tag}"')
        L.append(f"report_dcalc -from [get_pins {{u1/{q.related_pin}}}] -to [get_pins {{u1/{q.pin}}}] -digits 8")
    L.append('puts "@@ end"')
    return "\n".join(L) + "\n"


_EDGE = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])\s*$")


def parse_dcalc(text: str) -> dict[str, list[dict]]:
    """``{tag: [ {"arc_type", "edges": {(from_rise, to_rise): {"Delay"|"Slew"|"Check": value}}} ]}``."""
    out: dict[str, list[dict]] = {}
    tag = None
    cur_set = None
    cur_edge = None
    for line in text.splitlines():
        if line.startswith("@@ "):
            tag = line[3:].strip()
            out[tag] = []
            cur_set = cur_edge = None
            continue
        if tag is None:
            continue
        if line.startswith("Arc type:"):
            cur_set = {"arc_type": line.split(":", 1)[1].strip(), "edges": {}}
            out[tag].append(cur_set)
            continue
        m = _EDGE.match(line.strip())
        if m and cur_set is not None:
            cur_edge = cur_set["edges"].setdefault((m.group(2) == "^", m.group(4) == "^"), {})
            continue
        m = re.match(r"^(Delay|Slew|Check) = (\S+)", line.strip())
        if m and cur_edge is not None:
            cur_edge[m.group(1)] = float(m.group(2))
    return out


_UNIT_RE = re.compile(r"^\s*([0-9.]+)\s*([fpnum]?)(s|f)?\s*$", re.I)
_PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def library_units(lib_group) -> tuple[float, float]:
    """(time unit, capacitance unit) in seconds and farads as the library declares
    them (``time_unit : "1ns"``, ``capacitive_load_unit (1, pf)``)."""
    t = str(lib_group["time_unit"]).strip('"')
    m = _UNIT_RE.match(t)
    if not m:
        raise StaError(f"cannot read time_unit {t!r}")
    time_s = float(m.group(1)) * _PREFIX[m.group(2).lower()]
    cap = lib_group["capacitive_load_unit"]
    if cap is None:
        raise StaError("the library has no capacitive_load_unit")
    vals = [str(x).strip('"').strip() for x in (cap if isinstance(cap, list) else [cap])]
    if len(vals) == 1:
        vals = [v.strip() for v in vals[0].split(",")]
    scale, unit = float(vals[0]), vals[1].lower()
    if not unit.endswith("f") or unit[:-1] not in _PREFIX:
        raise StaError(f"cannot read capacitive_load_unit {vals!r}")
    return time_s, scale * _PREFIX[unit[:-1]]


def unit_name(seconds_or_farads: float, kind: str) -> str:
    """``ns`` / ``pF`` style name of a power-of-1000 unit, for set_cmd_units."""
    for p, v in _PREFIX.items():
        if abs(seconds_or_farads - v) <= 1e-9 * v:
            return p + ("s" if kind == "time" else "F")
    raise StaError(f"{seconds_or_farads!r} is not a plain {kind} unit")


def single_arc_library(lib_group, cell_name: str, pin: str, related: str, keep) -> str:
    """Liberty text: the library's header and ``cell_name`` only, where the
    timing groups on ``pin`` related to ``related`` are reduced to those for
    which ``keep(timing_group)`` is true."""
    from liberty.types import Group
    cells = [g for g in lib_group.groups if g.group_name == "cell" and str(g.args[0]).strip('"') == cell_name]
    if len(cells) != 1:
        raise StaError(f"library has {len(cells)} cells named {cell_name}")
    cell = cells[0]
    new_groups = []
    for g in cell.groups:
        if g.group_name == "pin" and str(g.args[0]).strip('"') == pin:
            kept = [t for t in g.groups
                    if t.group_name != "timing" or str(t["related_pin"]).strip('"') != related or keep(t)]
            g = Group(g.group_name, g.args, g.attributes, kept, g.defines)
        new_groups.append(g)
    new_cell = Group(cell.group_name, cell.args, cell.attributes, new_groups, cell.defines)
    head = [g for g in lib_group.groups if g.group_name != "cell"]
    return str(Group(lib_group.group_name, lib_group.args, lib_group.attributes, head + [new_cell],
                     lib_group.defines))


def run_queries(cell: Cell, lib: Path, queries: list[Query], cmd_units: dict | None = None) -> dict[str, list[dict]]:
    """``cmd_units`` (e.g. ``{"time": "ns", "capacitance": "pF"}``): the units of
    the slews and loads asked for.  ``report_dcalc`` prints its Delay/Slew in
    the library's own declared time unit whatever the command units are."""
    res = parse_dcalc(sta_text(cell, lib, _tcl(lib, queries, cmd_units)))
    missing = [q.tag for q in queries if not res.get(q.tag)]
    if missing:
        raise StaError(f"OpenSTA printed no arc for {cell.name} queries {missing[:5]}")
    return res


def sta_text(cell: Cell, lib: Path, tcl: str) -> str:
    """What OpenSTA prints for ``tcl`` run beside a one-instance netlist of
    ``cell``; any Warning/Error line or a non-zero exit is an error."""
    with tempfile.TemporaryDirectory(prefix="osprey-sta-") as tmp:
        tmp = Path(tmp)
        (tmp / "top.v").write_text(_netlist(cell))
        (tmp / "q.tcl").write_text(tcl)
        p = subprocess.run(["sta", "-no_init", "-exit", "q.tcl"], cwd=tmp, capture_output=True, text=True)
        text = p.stdout + p.stderr
        bad = [l for l in text.splitlines() if l.startswith(("Error", "Warning"))]
        if p.returncode != 0 or bad:
            raise StaError(f"OpenSTA on {lib} for {cell.name}: " + "; ".join(bad[:5] or [text[-400:]]))
        return text
