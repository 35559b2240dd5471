"""Checks of written libraries: OpenSTA and Yosys read them, Yosys maps the
test designs onto them, and every table reads back as the measured value.

Used by ``osprey-latch liberty check`` (``reports/liberty.md``) and the tests.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from liberty.types import Group

from .. import results as results_mod
from .model import DELAY_TABLES
from .writer import read_library, written_value

REPO = Path(__file__).resolve().parents[2]
TCL_READ = REPO / "tcl" / "read_liberty.tcl"
CASES = REPO / "tests" / "cases"
COUNTER = CASES / "counter4_areset.v"
LATCHES = CASES / "latches.sv"
FLOP = "sg13g2_dfrbp_2"
LATCH_CELLS = ("sg13g2_dlhq_1", "sg13g2_dllrq_1")
# Messages about the test design itself, not about the library.
YOSYS_DESIGN_MESSAGES = (re.compile(r"^Warning: Latch inferred for signal"),)
_WARN = re.compile(r"^\s*(Warning|Error)\b", re.I)
# Yosys 0.69 prints the warnings of its Liberty expression parser (met by
# dfflibmap in an ff's next_state) without the "Warning:" prefix and without a
# line of their own; its closing count ("Warnings: N unique messages, M total")
# still counts them.
_YOSYS_COUNT = re.compile(r"^Warnings: \d+ unique messages?, (\d+) total", re.M)
_YOSYS_EXPRESSION = re.compile(r"(?:unrecognised character|expected '\)' instead of) \S* ?"
                               r"while parsing Liberty expression (?:'[^'\n]*'|\S+)")


class ToolMissing(FileNotFoundError):
    pass


def _tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise ToolMissing(f"{name} is not on PATH")
    return path


def _s(v) -> str | None:
    return None if v is None else str(v).strip('"')


# --- structure ------------------------------------------------------------------------------
def cells_of(lib: Group) -> list[Group]:
    return lib.get_groups("cell")


def arc_counts(lib: Group) -> Counter:
    """Timing groups per ``timing_type`` over the whole library."""
    c: Counter = Counter()
    for cell in cells_of(lib):
        for pin in cell.get_groups("pin"):
            for t in pin.get_groups("timing"):
                c[_s(t["timing_type"]) or "combinational"] += 1
    return c


# --- OpenSTA --------------------------------------------------------------------------------
@dataclass
class ToolRun:
    rc: int
    output: str
    problems: list[str] = field(default_factory=list)     # Warning/Error lines


def run_sta(libs: list[Path], netlist: Path | None = None, top: str | None = None,
            script: Path = TCL_READ) -> ToolRun:
    env = dict(os.environ, OSPREY_LIBS=" ".join(str(Path(l).resolve()) for l in libs))
    if netlist:
        env.update(OSPREY_NETLIST=str(netlist), OSPREY_TOP=top or "")
    p = subprocess.run([_tool("sta"), "-no_init", "-exit", str(script)], env=env,
                       capture_output=True, text=True)
    out = p.stdout + p.stderr
    problems = [l for l in out.splitlines() if _WARN.match(l)]
    if p.returncode != 0 and not problems:
        problems.append(f"Error: sta exited with {p.returncode}")
    return ToolRun(p.returncode, out, problems)


# --- Yosys ----------------------------------------------------------------------------------
def run_yosys(script: str, cwd: Path) -> ToolRun:
    from ..sdf.synth import yosys_env
    p = subprocess.run([_tool("yosys"), "-p", script], cwd=cwd, capture_output=True, text=True, env=yosys_env())
    out = p.stdout + p.stderr
    problems = [l for l in out.splitlines()
                if _WARN.match(l) and not any(rx.match(l) for rx in YOSYS_DESIGN_MESSAGES)]
    problems += _unprefixed_warnings(out)
    if p.returncode != 0:
        problems.append(f"Error: yosys exited with {p.returncode}")
    return ToolRun(p.returncode, out, problems)


def _unprefixed_warnings(out: str) -> list[str]:
    """The warnings Yosys counted but printed without a "Warning:" line, each
    Liberty expression warning named once; a count alone when none is named."""
    m = _YOSYS_COUNT.search(out)
    prefixed = sum(1 for l in out.splitlines() if l.startswith("Warning:"))
    if m is None or int(m.group(1)) <= prefixed:
        return []
    named = list(dict.fromkeys(_YOSYS_EXPRESSION.findall(out)))
    if named:
        return [f"Warning: {w}" for w in named]
    return [f"Warning: yosys counted {int(m.group(1))} warnings, {prefixed} of them printed as a 'Warning:' line"]


def yosys_read(lib: Path) -> ToolRun:
    with tempfile.TemporaryDirectory(prefix="osprey-yosys-") as tmp:
        return run_yosys(f"read_liberty -lib {Path(lib).resolve()}", Path(tmp))


@dataclass
class Mapping:
    design: str
    top: str
    cells: dict[str, int]
    run: ToolRun
    abc_notes: list[str]
    netlist: str             # mapped Verilog text

    @property
    def unmapped(self) -> list[str]:
        return sorted(c for c in self.cells if c.startswith("$"))


def yosys_map(lib: Path, design: Path, top: str, dont_use: tuple[str, ...] = ()) -> Mapping:
    """``synth``, ``dfflibmap -liberty`` and ``abc -liberty`` onto ``lib`` alone."""
    lib = Path(lib).resolve()
    du = " ".join(f"-dont_use {d}" for d in dont_use)
    sv = "-sv " if design.suffix == ".sv" else ""
    with tempfile.TemporaryDirectory(prefix="osprey-yosys-") as tmp:
        script = "; ".join([
            f"read_liberty -lib {lib}", f"read_verilog {sv}{design.resolve()}", f"synth -top {top}",
            f"dfflibmap -liberty {lib} {du}".strip(), f"abc -liberty {lib}", "opt_clean",
            "write_json mapped.json", "write_verilog -noattr mapped.v"])
        run = run_yosys(script, Path(tmp))
        cells: Counter = Counter()
        netlist = ""
        if run.rc == 0:
            data = json.loads((Path(tmp) / "mapped.json").read_text())
            for c in data["modules"][top]["cells"].values():
                cells[c["type"]] += 1
            netlist = (Path(tmp) / "mapped.v").read_text()
    notes = sorted({l.strip() for l in run.output.splitlines() if l.startswith("ABC:") and "arning" in l})
    return Mapping(design.name, top, dict(sorted(cells.items())), run, notes, netlist)


# --- round trip -----------------------------------------------------------------------------
@dataclass
class RoundTrip:
    tables: int = 0
    values: int = 0
    capacitances: int = 0
    mismatches: list[str] = field(default_factory=list)


def _rows(g: Group) -> list[list[float]]:
    return [[float(x) for x in row] for row in g.get_array("values").tolist()]


def _cmp(rt: RoundTrip, where: str, got: list[list[float]], want) -> None:
    want = want if isinstance(want[0], list) else [want]
    if len(got) != len(want) or any(len(a) != len(b) for a, b in zip(got, want)):
        rt.mismatches.append(f"{where}: shape {len(got)}x{len(got[0])} differs from the measured table")
        return
    rt.tables += 1
    for i, (ra, rb) in enumerate(zip(got, want)):
        for j, (a, b) in enumerate(zip(ra, rb)):
            rt.values += 1
            if a != written_value(b):
                rt.mismatches.append(f"{where}[{i}][{j}]: read {a!r}, measured {b!r}")


def round_trip(lib: Group, results_dir: Path, rt: RoundTrip | None = None) -> RoundTrip:
    """Compare every table and capacitance of ``lib`` with the results JSON it
    was written from (``results_dir/<cell>.json``) -- in both directions: a
    measured table missing from the library is a mismatch too."""
    rt = rt or RoundTrip()
    for cell in cells_of(lib):
        name = _s(cell.args[0])
        res = results_mod.load(Path(results_dir) / f"{name}.json")
        pins = {_s(p.args[0]): p for p in cell.get_groups("pin")}
        # index the library's timing groups
        groups: dict[tuple, Group] = {}
        for pn, p in pins.items():
            for t in p.get_groups("timing"):
                k = (pn, _s(t["related_pin"]), _s(t["timing_type"]), _s(t["when"]))
                if k in groups:
                    rt.mismatches.append(f"{name}: two timing groups {k}")
                groups[k] = t
        used = set()

        def table(key, tname, want, where):
            t = groups.get(key)
            if t is None:
                rt.mismatches.append(f"{where}: no timing group {key} in the library")
                return
            used.add(key)
            g = [x for x in t.get_groups(tname)]
            if len(g) != 1:
                rt.mismatches.append(f"{where}: {len(g)} {tname} tables")
                return
            _cmp(rt, where, _rows(g[0]), want)

        for r in res.get("delay", []):
            for o in r["outputs"]:
                key = (o["output"], r["related_pin"], o["timing_type"], r.get("when"))
                for tname in DELAY_TABLES:
                    if tname in o["tables"]:
                        table(key, tname, o["tables"][tname], f"{name} {key} {tname}")
        # default arcs: the element-wise maximum of the conditional records they cover
        from ..cells import load_cell
        by_key = {r["key"]: r for r in res.get("delay", [])}
        for d in load_cell(name).default_arcs:
            recs = [by_key[k] for k in d.covers if k in by_key]
            for oa in d.outputs:
                key = (oa.output, d.related_pin, oa.timing_type, None)
                for tname in DELAY_TABLES:
                    vals = [o["tables"][tname] for r in recs for o in r["outputs"]
                            if o["output"] == oa.output and tname in o["tables"]]
                    if vals:
                        want = [[max(v[i][j] for v in vals) for j in range(len(vals[0][0]))]
                                for i in range(len(vals[0]))]
                        table(key, tname, want, f"{name} {key} {tname} (max of {len(vals)} conditional arcs)")
        for r in res.get("constraints") or []:
            key = (r["pin"], r["related_pin"], r["timing_type"], r.get("when"))
            for tname in ("rise_constraint", "fall_constraint"):
                if r.get(tname) is not None:
                    table(key, tname, r[tname], f"{name} {key} {tname}")
        for r in res.get("mpw") or []:
            key = (r["pin"], r.get("related_pin", r["pin"]), "min_pulse_width", r.get("when"))
            for tname in ("rise_constraint", "fall_constraint"):
                if r.get(tname) is not None:
                    table(key, tname, r[tname], f"{name} {key} {tname}")
        for k in set(groups) - used:
            rt.mismatches.append(f"{name}: timing group {k} has no measured record")
        for pn, c in (res.get("capacitance") or {}).items():
            p = pins.get(pn)
            if p is None:
                rt.mismatches.append(f"{name}: no pin {pn}")
                continue
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                rt.capacitances += 1
                got = p[k]
                if got is None or float(got) != written_value(c[k]):
                    rt.mismatches.append(f"{name} pin {pn} {k}: read {got}, measured {c[k]}")
            for k in ("rise_capacitance_range", "fall_capacitance_range"):
                if k in c:
                    got = p.get_attributes(k)
                    rt.capacitances += 1
                    if not got or [float(x) for x in got[0]] != [written_value(x) for x in c[k]]:
                        rt.mismatches.append(f"{name} pin {pn} {k}: read {got}, measured {c[k]}")
    return rt


# --- everything for one library ---------------------------------------------------------------
@dataclass
class LibCheck:
    path: Path
    cells: list[str]
    arcs: Counter
    sta: ToolRun
    sta_linked: ToolRun | None
    yosys_read: ToolRun
    counter: Mapping
    latches: Mapping
    rt: RoundTrip | None
    failures: list[str] = field(default_factory=list)


def check_library(path: Path, results_dir: Path | None = None) -> LibCheck:
    path = Path(path)
    lib = read_library(path)
    names = [_s(c.args[0]) for c in cells_of(lib)]
    sta = run_sta([path])
    yr = yosys_read(path)
    counter = yosys_map(path, COUNTER, "counter4")
    latches = yosys_map(path, LATCHES, "latches")
    linked = None
    if counter.run.rc == 0:
        with tempfile.TemporaryDirectory(prefix="osprey-sta-") as tmp:
            v = Path(tmp) / "counter4.v"
            v.write_text(counter.netlist)
            linked = run_sta([path], v, "counter4")
    rt = round_trip(lib, results_dir) if results_dir else None
    chk = LibCheck(path, names, arc_counts(lib), sta, linked, yr, counter, latches, rt)
    f = chk.failures
    f += [f"OpenSTA read_liberty: {l}" for l in sta.problems]
    if linked is not None:
        f += [f"OpenSTA link of the mapped counter: {l}" for l in linked.problems]
    f += [f"Yosys read_liberty -lib: {l}" for l in yr.problems]
    for m in (counter, latches):
        f += [f"Yosys mapping {m.design}: {l}" for l in m.run.problems]
        if m.unmapped:
            f.append(f"Yosys mapping {m.design}: cells left unmapped: {', '.join(m.unmapped)}")
        foreign = [c for c in m.cells if not c.startswith("$") and c not in names]
        if foreign:
            f.append(f"Yosys mapping {m.design}: cells not in the library: {', '.join(foreign)}")
    seq = {c: n for c, n in counter.cells.items() if c in names and ("df" in c or "dl" in c)}
    if seq != {FLOP: 4}:
        f.append(f"counter: flops {seq}, expected 4 x {FLOP}")
    lat = {c: n for c, n in latches.cells.items() if c in names and ("df" in c or "dl" in c)}
    if lat != {LATCH_CELLS[0]: 2, LATCH_CELLS[1]: 2}:
        f.append(f"latch design: {lat}, expected 2 x {LATCH_CELLS[0]} and 2 x {LATCH_CELLS[1]}")
    if rt is not None:
        f += [f"round trip: {m}" for m in rt.mismatches[:20]]
    return chk


def report(checks: list[LibCheck], command: str) -> str:
    L = ["# Liberty libraries written by osprey-latch", "",
         f"Made by `{command}`. Each library is read by OpenSTA 3.1.0 (`tcl/read_liberty.tcl`, "
         "with `sta_preset_clear_arcs_enabled 1`) and by Yosys (`read_liberty -lib`); Yosys then maps "
         "`tests/cases/counter4_areset.v` (4-bit counter, asynchronous active-low reset) and "
         "`tests/cases/latches.sv` onto that library alone (`synth`, `dfflibmap -liberty`, "
         "`abc -liberty`, no `-dont_use` needed); the mapped counter is linked and timed in OpenSTA; "
         "every table and capacitance is read back with liberty-parser and compared with the "
         "results JSON it came from (equal to the value rounded to 6 significant digits).", ""]
    L += ["| library | cells | timing groups | OpenSTA warnings/errors (read; link) | Yosys read warnings | "
          "counter mapped | latch design mapped | round trip | status |", "|---|---:|---:|---|---:|---|---|---|---|"]
    for c in checks:
        link = "-" if c.sta_linked is None else str(len(c.sta_linked.problems))
        rt = "-" if c.rt is None else (f"{c.rt.tables} tables, {c.rt.values} values, "
                                      f"{c.rt.capacitances} caps, {len(c.rt.mismatches)} mismatches")
        L.append(f"| `{c.path.name}` | {len(c.cells)} | {sum(c.arcs.values())} | {len(c.sta.problems)}; {link} | "
                 f"{len(c.yosys_read.problems)} | {_cells(c.counter.cells)} | {_cells(c.latches.cells)} | {rt} | "
                 f"{'pass' if not c.failures else '**FAIL**'} |")
    for c in checks:
        L += ["", f"## `{c.path.name}`", "", "Cells: " + ", ".join(f"`{n}`" for n in c.cells), "",
              "| timing_type | timing groups |", "|---|---:|"]
        for k, n in sorted(c.arcs.items()):
            L.append(f"| {k} | {n} |")
        checks = sum(n for k, n in c.arcs.items() if k not in _DELAY_TYPES)
        if not checks:
            L += ["", "No setup/hold/recovery/removal/min_pulse_width groups: the results of this corner "
                  "carry no `constraints`/`mpw` records yet (they are written when present)."]
        notes = sorted(set(c.counter.abc_notes + c.latches.abc_notes))
        if notes:
            L += ["", "ABC's own log lines (about the design's logic cone, not the library): " +
                  "; ".join(f"`{n}`" for n in notes)]
        if c.failures:
            L += ["", "Failures:", ""] + [f"- {x}" for x in c.failures]
    return "\n".join(L) + "\n"


_DELAY_TYPES = ("combinational", "rising_edge", "falling_edge", "clear", "preset")


def _cells(cells: dict[str, int]) -> str:
    return ", ".join(f"{n} x {c.removeprefix('sg13g2_')}" for c, n in cells.items())
