"""Drive OpenSTA (``sta``) with the Tcl scripts in ``osprey_latch/tcl/``."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from ..spec import SDF_DRIVER, SDF_LOAD

STA = os.environ.get("OSPREY_STA", "sta")


class StaError(RuntimeError):
    """OpenSTA failed or printed something the kit does not accept."""


def tcl_script(name: str) -> Path:
    return Path(str(resources.files("osprey_latch") / "tcl" / name))


def _tcl_quote(v) -> str:
    s = str(v)
    if any(c in s for c in "{}\\"):
        raise StaError(f"cannot pass {s!r} to Tcl (braces or backslashes)")
    return "{" + s + "}"


def sta_version() -> str:
    exe = shutil.which(STA)
    if not exe:
        raise StaError(f"OpenSTA ({STA}) is not on PATH")
    r = subprocess.run([exe, "-version"], capture_output=True, text=True)
    return r.stdout.strip()


def run_sta(script: str, variables: dict, cwd: Path | None = None) -> str:
    """Run ``script`` (a file in osprey_latch/tcl) with ``variables`` set first.
    Returns stdout+stderr; raises :class:`StaError` on a non-zero exit or an
    ``Error``."""
    exe = shutil.which(STA)
    if not exe:
        raise StaError(f"OpenSTA ({STA}) is not on PATH")
    with tempfile.TemporaryDirectory(prefix="osprey-sta-") as tmp:
        prelude = Path(tmp) / "run.tcl"
        lines = [f"set {k} {_tcl_quote(v)}" for k, v in variables.items()]
        lines.append(f"source {_tcl_quote(tcl_script(script))}")
        prelude.write_text("\n".join(lines) + "\n")
        r = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(prelude)],
                           capture_output=True, text=True, cwd=cwd or tmp)
    out = r.stdout + r.stderr
    if r.returncode != 0 or re.search(r"^Error\b", out, re.M):
        raise StaError(f"OpenSTA {script} failed (exit {r.returncode}):\n{out.strip()[-3000:]}")
    return out


@dataclass
class CornerRun:
    corner: str
    sdf: Path
    slews: dict            # pin full name -> {"min": (rise, fall), "max": (rise, fall)}
    log: str
    load_cap: float        # the default output load (nan when an SDC sets the loads)
    constants: dict        # instance -> {pin: 0/1}: pins held constant (sdf.constants)
    edges: dict = None     # (instance, from pin, to pin) -> [(when, (min_r, min_f, max_r, max_f))], non-unate sets


def read_slews(path: Path) -> dict:
    """``tcl/sdf_corner.tcl``'s slews: pin -> {"min": (rise, fall), "max":
    (rise, fall)} as OpenSTA times arcs from the pin (the clock's own
    transition on an ideal clock pin), and "pin_min" / "pin_max": the pin's
    propagated slew (what a min_pulse_width check on it takes)."""
    out = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split()
        if len(parts) != 9:
            raise StaError(f"{path}:{n}: expected a pin and eight slews, found {line!r}")
        v = [float(x) for x in parts[1:]]
        out[parts[0]] = {"min": (v[0], v[1]), "max": (v[2], v[3]), "pin_min": (v[4], v[5]),
                         "pin_max": (v[6], v[7])}
    return out


def corner_sdf(lib: Path, netlist: Path, top: str, out_dir: Path, corner: str, *, digits: int = 6,
               divider: str = "/", driver=SDF_DRIVER, load=SDF_LOAD,
               spef: Path | None = None, sdc: Path | None = None) -> CornerRun:
    """OpenSTA's SDF (min::max per value), input-pin slews and held pins at
    one corner, under the design's SDC or, without one, the stated defaults
    (``driver`` on every input, ``load`` on every output)."""
    from .constants import read_constants
    out_dir.mkdir(parents=True, exist_ok=True)
    sdf = out_dir / f"{corner}.sta.sdf"
    slews = out_dir / f"{corner}.slews.txt"
    consts = out_dir / f"{corner}.constants.txt"
    edges = out_dir / f"{corner}.edges.txt"
    for what, p in (("SDC", sdc), ("SPEF", spef)):
        if p and not Path(p).is_file():
            raise FileNotFoundError(f"{p}: no such {what} file")
    log = run_sta("sdf_corner.tcl", dict(
        lib_file=Path(lib).resolve(), netlist=Path(netlist).resolve(), top=top, out_sdf=sdf.resolve(),
        out_slews=slews.resolve(), out_consts=consts.resolve(), out_edges=edges.resolve(), digits=digits, divider=divider,
        driver_cell=driver[0], driver_pin=driver[1], load_cell=load[0], load_pin=load[1],
        spef=Path(spef).resolve() if spef else "", sdc=Path(sdc).resolve() if sdc else ""))
    warnings = [l for l in log.splitlines() if l.startswith("Warning")]
    if warnings:
        raise StaError(f"OpenSTA warned at corner {corner} ({lib}"
                       + (f", SDC {sdc}" if sdc else "") + (f", SPEF {spef}" if spef else "") + "):\n"
                       + "\n".join(warnings[:20]))
    m = re.search(r"^load_cap (\S+)", log, re.M)
    return CornerRun(corner, sdf, read_slews(slews), log, float(m.group(1)) if m else float("nan"),
                     read_constants(consts, divider), read_edges(edges, divider))


def read_edges(path: Path, divider: str = "/") -> dict:
    """``tcl/sdf_corner.tcl``'s non-unate arc sets: (instance, from pin, to
    pin) -> [(Liberty when or None, (min rise, min fall, max rise, max fall))]."""
    from .reference import edge_role
    out: dict = {}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = [x.strip() for x in line.split("|")]
        if len(parts) != 4:
            raise StaError(f"{path}:{n}: expected 'from to | name | sense | four delays', found {line!r}")
        src, dst = parts[0].split()
        _role, when = edge_role(parts[1], src, dst)
        vals = tuple(float(x) for x in parts[3].split())
        inst, _, sp = src.rpartition(divider)
        _, _, dp = dst.rpartition(divider)
        out.setdefault((inst.replace("\\", ""), sp, dp), []).append((when, vals))
    return out


# ------------------------------------------------------------------ annotation
@dataclass
class AnnotationRow:
    kind: str
    total: int
    annotated: int
    not_annotated: int


@dataclass
class Annotation:
    delay_rows: list
    check_rows: list
    unannotated: list          # lines listed under "Unannotated Arcs"
    warnings: list             # Warning/Error lines
    log: str

    @property
    def ok(self) -> bool:
        """No warning, nothing listed unannotated, and per SDF kind every arc
        OpenSTA counts annotated (:func:`osprey_latch.gates.annotation_counts`)."""
        from ..gates import annotation_counts
        from .audit import sta_counts
        rows = self.delay_rows + self.check_rows
        return (not self.warnings and not self.unannotated and bool(self.delay_rows)
                and all(r.not_annotated == 0 for r in rows) and annotation_counts(*sta_counts(self)).ok)


_ROW = re.compile(r"^\s*(?P<kind>[A-Za-z][A-Za-z ]*?)\s+(?P<t>\d+)\s+(?P<a>\d+)\s+(?P<n>\d+)\s*$")


def _section(text: str, name: str) -> str:
    m = re.search(rf"^@@@ {name}\n(.*?)(?=^@@@ )", text, re.M | re.S)
    if not m:
        raise StaError(f"OpenSTA output has no {name} section:\n{text[-2000:]}")
    return m.group(1)


def _parse_report(sec: str):
    rows, unann = [], []
    mode = "table"
    for line in sec.splitlines():
        s = line.strip()
        if s == "Annotated Arcs":
            mode = "ann"
            continue
        if s == "Unannotated Arcs":
            mode = "unann"
            continue
        if mode == "table":
            m = _ROW.match(line)
            if m and not s.startswith("-"):
                rows.append(AnnotationRow(m.group("kind").strip(), int(m.group("t")), int(m.group("a")),
                                          int(m.group("n"))))
        elif mode == "unann" and s:
            unann.append(s)
    return rows, unann


def parse_annotation(text: str) -> Annotation:
    warnings = [l for l in text.splitlines() if re.match(r"^(Warning|Error)\b", l)]
    d_rows, d_un = _parse_report(_section(text, "report_annotated_delay"))
    c_rows, c_un = _parse_report(_section(text, "report_annotated_check"))
    return Annotation(d_rows, c_rows, d_un + c_un, warnings, text)


def annotate(lib: Path, netlist: Path, top: str, sdf: Path, *, nets: bool = False) -> Annotation:
    """read_sdf + report_annotated_delay/check on the netlist and ``lib``."""
    out = run_sta("sdf_annotate.tcl", dict(lib_file=Path(lib).resolve(), netlist=Path(netlist).resolve(),
                                           top=top, sdf_file=Path(sdf).resolve(),
                                           delay_scope="" if nets else "-cell"))
    return parse_annotation(out)
