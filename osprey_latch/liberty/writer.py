"""Write Liberty: one fragment per cell x corner, merged per corner.

A *fragment* is a complete one-cell library (``build/lib/<corner>/<cell>.lib``)
rendered from ``templates/library.lib.j2`` + ``templates/cell.lib.j2``; it is
read back with liberty-parser before it is written (atomically), so a
fragment on disk always parses.

*Merging* parses every fragment of a corner with liberty-parser, checks that
their library headers are identical (same corner, units, thresholds,
templates) and that no cell appears twice, and writes one library from the
parsed groups through ``templates/merged.lib.j2`` (a recursive writer of the
parsed structure; no text is cut out of a fragment).
"""
from __future__ import annotations

import functools
import json
import math
from dataclasses import dataclass
from pathlib import Path

import jinja2
from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group, WithUnit

from .. import results as results_mod
from ..cells import Cell
from ..corners import Corner
from ..header import HeaderFacts
from ..spice import atomic_write
from .model import CellView, LibertyError, cell_view

POWER, GROUND = "VDD", "VSS"
NOM_PROCESS = 1.0     # process factor of the one operating condition (a label, not a derate)
DIGITS = 6            # significant digits of every number written


def library_name(corner_name: str) -> str:
    return f"osprey_latch_{corner_name}"


def fmt(x) -> str:
    """A number as written in the Liberty files (``DIGITS`` significant digits)."""
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise LibertyError(f"cannot write {x!r} as a Liberty number")
    s = f"{float(x):.{DIGITS}g}"
    return "0" if s == "-0" else s


def written_value(x: float) -> float:
    """The value a reader gets back for ``x`` (what the round-trip test expects)."""
    return float(fmt(x))


def _nlist(xs) -> str:
    return ", ".join(fmt(x) for x in xs)


@functools.lru_cache(maxsize=None)
def _env() -> jinja2.Environment:
    env = jinja2.Environment(loader=jinja2.PackageLoader("osprey_latch.liberty", "templates"),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                             autoescape=False)
    env.filters["n"] = fmt
    env.filters["nlist"] = _nlist
    env.filters["lv"] = _liberty_value
    env.globals["is_list"] = lambda v: isinstance(v, list)
    env.globals["is_multiline"] = lambda v: isinstance(v, list) and len(v) > 1 and all(
        isinstance(x, EscapedString) for x in v)
    return env


@dataclass
class LibInfo:
    name: str
    comment: str
    comment_lines: list[str]
    process: float = NOM_PROCESS
    power: str = POWER
    ground: str = GROUND


def corner_comment(corner: Corner) -> str:
    text = (f"osprey-latch: corner {corner.name}, process section {corner.process}, "
            f"VDD {corner.vdd:g} V, {corner.temperature:g} C, role {corner.role}")
    if corner.extrapolated:
        text += (f"; EXTRAPOLATED: {corner.temperature:g} C is outside the models' -40..125 C range, "
                 f"every table at this corner is extrapolated")
    return text


def lib_info(corner: Corner) -> LibInfo:
    c = corner_comment(corner)
    lines = [c.split("; ")[0],
             "Tables, transitions and capacitances: this project's own ngspice runs on the kit's netlists.",
             "Units, thresholds and table templates: the kit's shipped header (read, not retyped)."]
    if corner.extrapolated:
        lines.insert(1, "**extrapolated**: " + c.split("; EXTRAPOLATED: ")[1])
    return LibInfo(library_name(corner.name), c, lines)


def render_library(views: list[CellView], corner: Corner, h: HeaderFacts) -> str:
    templates = [h.templates[k] for k in sorted(h.templates)]
    return _env().get_template("library.lib.j2").render(
        lib=lib_info(corner), corner=corner, h=h, templates=templates, cells=views)


def parse_text(text: str, where: str) -> Group:
    try:
        return parse_liberty(text)
    except Exception as e:   # liberty-parser raises several kinds; all name the line
        raise LibertyError(f"{where}: liberty-parser cannot read it: {e}") from None


def build_fragment(cell: Cell, res: dict, h: HeaderFacts, corner: Corner, area: float,
                   source: Path | str = "<results>") -> str:
    """Liberty text of a one-cell library; checked by reading it back."""
    view = cell_view(cell, res, h, corner, area, source)
    text = render_library([view], corner, h)
    parse_text(text, f"fragment of {cell.name} at {corner.name} (from {source})")
    return text


def write_fragment(cell: Cell, results_path: Path, out: Path, h: HeaderFacts, corner: Corner,
                   area: float) -> Path:
    res = results_mod.load(results_path)
    atomic_write(Path(out), build_fragment(cell, res, h, corner, area, results_path))
    return Path(out)


# --- merging ----------------------------------------------------------------------------------
def _liberty_value(v) -> str:
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, float):
        return repr(v) if not v.is_integer() else str(int(v))
    if isinstance(v, (EscapedString, WithUnit)):
        return str(v)
    return str(v)


def _header_key(lib: Group) -> str:
    """The library group without its cells, as a canonical text."""
    head = Group(lib.group_name, lib.args, lib.attributes,
                 [g for g in lib.groups if g.group_name != "cell"], lib.defines)
    return str(head)


def merge_fragments(fragments: list[Path], out: Path) -> Path:
    """Merge one-cell fragments of one corner into ``out``."""
    if not fragments:
        raise LibertyError(f"{out}: no fragments to merge")
    first_key = None
    base: Group | None = None
    cells: list[Group] = []
    seen: dict[str, Path] = {}
    for f in fragments:
        f = Path(f)
        if not f.is_file():
            raise FileNotFoundError(f"{f}: fragment missing (run `osprey-latch liberty fragment` / make lib)")
        lib = parse_text(f.read_text(), str(f))
        if lib.group_name != "library":
            raise LibertyError(f"{f}: top group is {lib.group_name}, not library")
        key = _header_key(lib)
        if first_key is None:
            first_key, base = key, lib
        elif key != first_key:
            raise LibertyError(f"{f}: its library header differs from that of {fragments[0]} "
                               f"(different corner, units or templates?)")
        for g in lib.get_groups("cell"):
            name = str(g.args[0]).strip('"')
            if name in seen:
                raise LibertyError(f"{f}: cell {name} already came from {seen[name]}")
            seen[name] = f
            cells.append(g)
    assert base is not None
    comment = str(base["comment"]).strip('"') if base["comment"] is not None else ""
    merged = Group(base.group_name, base.args, base.attributes,
                   [g for g in base.groups if g.group_name != "cell"] + cells, base.defines)
    text = _env().get_template("merged.lib.j2").render(lib=merged, comment=comment,
                                                       sources=[Path(f).name for f in fragments])
    parse_text(text, f"merged library {out}")
    atomic_write(Path(out), text)
    return Path(out)


def read_library(path: Path) -> Group:
    return parse_text(Path(path).read_text(), str(path))


def manifest(views: list[CellView]) -> str:     # pragma: no cover - debugging aid
    return json.dumps([v.name for v in views])
