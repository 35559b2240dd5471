"""Gate-level simulation with Icarus Verilog (``iverilog -gspecify -T min|typ|max``).

Known Icarus 13 behaviour this module works with (vpi/sys_sdf.c, sdf_parse.y):

* only ``-T min|typ|max`` at compile time selects the triplet value
  (``$sdf_annotate`` uses its first two arguments only);
* SDF numbers are scaled by the annotated module's time unit, the SDF
  TIMESCALE is ignored -> :mod:`.timescale` refuses mismatches first;
* ``COND`` IOPATHs and every TIMINGCHECK are parsed and ignored (warnings with
  ``-sdf-warn``); an IOPATH annotates every module path with the same source,
  edge and destination.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from .netlist import read_netlist
from .parse import SdfFile, parse_sdf
from .timescale import require_timescales

MTMS = ("min", "typ", "max")


class SimError(RuntimeError):
    """Icarus failed, or the SDF did not annotate the way the kit requires."""


@dataclass
class SimRun:
    mtm: str
    output: str
    sdf_errors: list
    sdf_warnings: list
    cond_ignored: int
    checks_ignored: int


def _tool(name: str) -> str:
    exe = shutil.which(name)
    if not exe:
        raise SimError(f"{name} (Icarus Verilog) is not on PATH")
    return exe


def run_icarus(sources: list, top: str, mtm: str, *, workdir: Path | None = None,
               defines: dict | None = None) -> SimRun:
    """Compile ``sources`` with ``-T mtm`` and run them.  Nothing bounds a
    simulation but its testbench: one of the sources must call ``$finish``
    (the generated edge testbench does, after a fixed number of clock
    periods), or the run is refused."""
    if mtm not in MTMS:
        raise SimError(f"-T {mtm!r}: use one of {', '.join(MTMS)}")
    if not any("$finish" in Path(s).read_text(errors="replace") for s in sources):
        raise SimError(f"no $finish in {', '.join(str(s) for s in sources)}: nothing would end the simulation")
    with tempfile.TemporaryDirectory(prefix="osprey-iv-") as tmp:
        wd = Path(workdir or tmp).resolve()
        wd.mkdir(parents=True, exist_ok=True)
        vvp = wd / f"sim_{mtm}.vvp"
        c = subprocess.run([_tool("iverilog"), "-gspecify", "-T", mtm, "-s", top, "-o", str(vvp)]
                           + [f"-D{k}={v}" for k, v in (defines or {}).items()]
                           + [str(Path(s).resolve()) for s in sources],
                           capture_output=True, text=True, cwd=wd)
        if c.returncode != 0:
            raise SimError(f"iverilog -gspecify -T {mtm} failed:\n{(c.stdout + c.stderr).strip()[-3000:]}")
        r = subprocess.run([_tool("vvp"), "-n", str(vvp), "-sdf-warn"], capture_output=True, text=True, cwd=wd)
    out = r.stdout + r.stderr
    if r.returncode != 0:
        raise SimError(f"vvp failed (exit {r.returncode}):\n{out.strip()[-3000:]}")
    errors = [l for l in out.splitlines() if l.startswith("SDF ERROR")]
    warns = [l for l in out.splitlines() if l.startswith("SDF WARNING")]
    # "loaded from ..." lines carry the message on the same line in Icarus 13
    errors += [l for l in warns if "Unable to" in l or "Cannot find" in l or "is not a" in l]
    return SimRun(mtm, out, errors, warns, sum("COND not supported" in l for l in warns),
                  sum("TIMINGCHECK not supported" in l for l in warns))


# ----------------------------------------------------------------- edge probe
@dataclass
class EdgeMeasure:
    mtm: str
    rise: list = field(default_factory=list)      # measured delays, tb time units
    fall: list = field(default_factory=list)
    run: SimRun | None = None


def _env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.PackageLoader("osprey_latch", "verilog/templates"),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def _ref(name: str) -> str:
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name) else f"\\{name} "


def edge_testbench(netlist: Path, sdf_path: Path, *, top: str | None, instance: str, clock: str,
                   clock_pin: str = "CLK", out_pin: str = "Q", clock_edge: str = "posedge",
                   reset: str | None = None, reset_active: int = 0, sets: dict | None = None,
                   period: float = 20.0, cycles: int = 6, timescale: str = "1ns/1ps") -> tuple[str, str]:
    """(testbench text, top module name)."""
    mod = read_netlist(netlist).top(top)
    if not any(i.name == instance for i in mod.instances):
        raise SimError(f"{netlist}: module {mod.name} has no instance {instance!r}")
    sets = dict(sets or {})
    ins, outs = [], []
    for p in mod.ports:
        d, w = mod.directions.get(p, (None, ""))
        if d is None:
            raise SimError(f"{netlist}: port {p} of {mod.name} has no direction")
        if d == "input":
            init = "1'b0"
            if p == reset:
                init = f"1'b{reset_active}"
            elif p in sets:
                init = str(sets.pop(p))
            ins.append(dict(name=p, width=w, init=init))
        else:
            outs.append(dict(name=p, width=w))
    if sets:
        raise SimError(f"--set names {', '.join(sets)}, not inputs of {mod.name}")
    if clock not in [p["name"] for p in ins]:
        raise SimError(f"clock {clock!r} is not an input of {mod.name}")
    text = _env().get_template("edge_tb.v.j2").render(
        top=mod.name, inputs=ins, outputs=outs, ports=mod.ports, sdf=str(Path(sdf_path).resolve()),
        reset=dict(name=reset, inactive=f"1'b{1 - reset_active}") if reset else None, period=period,
        cycles=cycles, clock=clock, clock_edge=clock_edge, inst_ref=f"dut.{_ref(instance)}",
        clock_pin=clock_pin, out_pin=out_pin, timescale=timescale)
    return text, "osprey_tb"


def measure_edges(netlist: Path, sdf_path: Path, models: Path, mtm: str, *, workdir: Path,
                  **tb_kwargs) -> EdgeMeasure:
    sdf = parse_sdf(sdf_path)
    tb_text, tb_top = edge_testbench(netlist, sdf_path, **tb_kwargs)
    workdir.mkdir(parents=True, exist_ok=True)
    tb = workdir / "osprey_edge_tb.v"
    tb.write_text(tb_text)
    sources = [tb, Path(netlist), Path(models)]
    require_timescales(sdf, sources)
    run = run_icarus(sources, tb_top, mtm, workdir=workdir)
    if run.sdf_errors:
        raise SimError("Icarus could not annotate the SDF:\n" + "\n".join(run.sdf_errors[:20]))
    m = EdgeMeasure(mtm, run=run)
    for line in run.output.splitlines():
        if line.startswith("OSPREY_EDGE"):
            _, kind, _t, d = line.split()
            if kind == "rise":
                m.rise.append(float(d))
            elif kind == "fall":
                m.fall.append(float(d))
            else:
                raise SimError(f"output went to X after reset was released: {line}")
    if not m.rise or not m.fall:
        raise SimError(f"-T {mtm}: the probe saw {len(m.rise)} rising and {len(m.fall)} falling edges; "
                       f"need both\n{run.output[-2000:]}")
    return m


def iopath_triple(sdf: SdfFile, instance: str, src: str, dst: str, edge: str | None = "posedge",
                  cond: str | None = None):
    """(rise Triple, fall Triple) of one IOPATH of one instance."""
    e = sdf.by_instance().get(instance)
    if e is None:
        raise SimError(f"{sdf.path}: no CELL for instance {instance}")
    hits = [p for p in e.iopaths if p.src.name == src and p.src.edge == edge and p.dst == dst and p.cond == cond]
    if len(hits) != 1:
        raise SimError(f"{sdf.path}: instance {instance} has {len(hits)} IOPATH ({edge} {src}) {dst}")
    return hits[0].rise_fall()
