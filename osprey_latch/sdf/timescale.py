"""Refuse Verilog timescales that would make an SDF lie in Icarus.

Icarus Verilog reads an SDF number in the *annotated cell module's* time unit
and ignores the SDF's own ``TIMESCALE``: ``148`` written under
``(TIMESCALE 1ps)`` becomes 148 ns in a module compiled with
```timescale 1ns/1ps`` -- a silent factor of 1000.  And a module whose
precision is coarser than the SDF's resolution rounds the values away.

Rules, per module, in compile order (a ```timescale`` carries over to later
files, as in Icarus; ```resetall`` clears it):

* every module needs a timescale in effect (else Icarus uses 1s/1s);
* a cell model (module named like an SDF CELLTYPE) must use the SDF's
  TIMESCALE as its time unit;
* every module's precision must be at least as fine as the SDF's TIMESCALE
  and as the SDF's resolution (TIMESCALE x 10^-decimals written).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..gates import timescale_precision, timescale_unit
from .parse import UNIT_SECONDS, SdfFile

_TS = re.compile(r"`timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s*/\s*(\d+)\s*(s|ms|us|ns|ps|fs)")
_TOKEN = re.compile(r"`timescale\s+[^\n]*|`resetall\b|\b(?:module|macromodule)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)")


class TimescaleError(ValueError):
    """A testbench, netlist or model timescale the SDF cannot be trusted with."""


@dataclass(frozen=True)
class Timescale:
    unit: float
    precision: float
    text: str
    where: str              # file:line of the directive


@dataclass(frozen=True)
class ModuleScale:
    module: str
    file: Path
    line: int
    timescale: Timescale | None


def fmt_time(seconds: float) -> str:
    for u in ("s", "ms", "us", "ns", "ps", "fs"):
        v = seconds / UNIT_SECONDS[u]
        if v >= 1 - 1e-9:
            return f"{v:g}{u}"
    return f"{seconds / 1e-15:g}fs"


def _strip_comments(text: str) -> str:
    text = re.sub(r"/\*.*?\*/", lambda m: re.sub(r"[^\n]", " ", m.group(0)), text, flags=re.S)
    return re.sub(r"//[^\n]*", lambda m: " " * len(m.group(0)), text)


def module_timescales(files: list) -> list:
    """The timescale governing each module of ``files`` read in that order."""
    out = []
    current: Timescale | None = None
    for f in files:
        f = Path(f)
        try:
            text = _strip_comments(f.read_text())
        except FileNotFoundError:
            raise FileNotFoundError(f"{f}: no such Verilog file") from None
        for m in _TOKEN.finditer(text):
            line = text.count("\n", 0, m.start()) + 1
            tok = m.group(0)
            if tok.startswith("`timescale"):
                t = _TS.match(tok)
                if not t or t.group(1) not in ("1", "10", "100") or t.group(3) not in ("1", "10", "100"):
                    raise TimescaleError(f"{f}:{line}: cannot read {tok.strip()!r}")
                unit = int(t.group(1)) * UNIT_SECONDS[t.group(2)]
                prec = int(t.group(3)) * UNIT_SECONDS[t.group(4)]
                if prec > unit * (1 + 1e-9):
                    raise TimescaleError(f"{f}:{line}: {tok.strip()}: precision coarser than the unit")
                current = Timescale(unit, prec, tok.strip().split(None, 1)[1], f"{f}:{line}")
            elif tok.startswith("`resetall"):
                current = None
            else:
                name = m.group(1)
                out.append(ModuleScale(name[1:] if name.startswith("\\") else name, f, line, current))
    return out


def check_timescales(sdf: SdfFile, files: list, model_names: set | None = None) -> list:
    """Problems (empty when the timescales are safe).  ``model_names``: the cell
    modules (default: every CELLTYPE in the SDF)."""
    T = sdf.timescale_seconds
    R = sdf.resolution_seconds
    models = model_names if model_names is not None else {c.celltype for c in sdf.cells}
    ts_text = sdf.header.get("TIMESCALE", "1ns")
    problems = []
    mods = module_timescales(files)
    if not mods:
        problems.append("no module found in " + ", ".join(str(f) for f in files))
    for m in mods:
        where = f"{m.file}:{m.line}: module {m.module}"
        t = m.timescale
        if t is None:
            problems.append(f"{where} has no `timescale in effect (Icarus would use 1s/1s); "
                            f"add `timescale before it")
            continue
        if m.module in models and not timescale_unit(t.unit, T, where).ok:
            factor = t.unit / T
            problems.append(
                f"{where} (cell model) uses time unit {fmt_time(t.unit)} ({t.where}) but the SDF "
                f"TIMESCALE is {ts_text}: Icarus ignores the SDF TIMESCALE and scales every SDF number "
                f"by the model's unit, so each delay would come out x{factor:g}; "
                f"generate the models with `timescale {ts_text}/...")
        if timescale_precision(t.precision, R, where).ok:
            continue
        # wording only: name the TIMESCALE where the precision is coarser even than that (the
        # resolution is never coarser than the TIMESCALE)
        if not timescale_precision(t.precision, T, where).ok:
            problems.append(f"{where}: `timescale {t.text} ({t.where}) has precision {fmt_time(t.precision)}, "
                            f"coarser than the SDF TIMESCALE {ts_text}")
        else:
            problems.append(f"{where}: `timescale {t.text} ({t.where}) has precision {fmt_time(t.precision)}, "
                            f"coarser than the SDF's resolution {fmt_time(R)} (TIMESCALE {ts_text}, "
                            f"{sdf.decimals()} decimals): delays would be rounded")
    return problems


def require_timescales(sdf: SdfFile, files: list, model_names: set | None = None) -> None:
    problems = check_timescales(sdf, files, model_names)
    if problems:
        raise TimescaleError(f"refusing to simulate with SDF {sdf.path}:\n  " + "\n  ".join(problems))


def model_timescale_for(sdf: SdfFile) -> str:
    """A ```timescale`` for generated models: unit = the SDF TIMESCALE,
    precision = the SDF's resolution (rounded down to 1/10/100 x a unit)."""
    ts = sdf.header.get("TIMESCALE", "1ns").replace(" ", "").replace(".0", "")
    R = max(sdf.resolution_seconds, 1e-15)
    for u in ("s", "ms", "us", "ns", "ps", "fs"):
        for k in (100, 10, 1):
            v = k * UNIT_SECONDS[u]
            if v <= R * (1 + 1e-6):
                return f"{ts}/{k}{u}"
    return f"{ts}/1fs"
