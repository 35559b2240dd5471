"""Is the Liberty given for an SDF corner slot a library of that slot's corner?

The SDF writer and the audit take one Liberty per role (fast / typ / slow) and
write the corners' supplies and temperatures into the SDF header
(osprey-latch specification, 6.1 and 6.2).  A library of another corner in a
slot would make that header, and every triplet drawn from the library, false
without a word.  :func:`check_library` compares the library-level facts of the
file (read by :func:`library_corner` with liberty-parser) with the corner of
the slot and refuses any difference in one :class:`LibraryCornerError`.

Only the library header is read: the text up to the first ``cell (`` group,
closed with a brace, so a library of many megabytes costs a few kilobytes.  The
facts are those the header states before the first cell; a library that
states ``nom_voltage`` or ``nom_temperature`` only after its cells is refused
as stating none.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..corners import Corner, load_corners

# Tolerances on a supply and a temperature.  The project writes them with a few
# decimals (0.81, -40; corners.toml states them so) and so does the kit (1.2, 25):
# equal values differ only by the rounding of decimal text to floats, about 1e-16,
# while two corners of the corner file differ by 0.09 V or 15 C at least.  So
# 1e-6 V and 1e-6 C absorb the rounding and nothing else.
VOLTAGE_TOL_V = 1e-6
TEMPERATURE_TOL_C = 1e-6

POWER_RAIL = "VDD"            # the supply rail of the kit's cells (voltage_map (VDD, v))

# A cell group at the start of a line ("cell_footprint :" and
# "default_cell_leakage_power :" are not, for the parenthesis must follow).
_CELL = re.compile(r"^[ \t]*cell[ \t]*\(", re.M)
_CHUNK = 1 << 16
# What the project's library comment states (osprey_latch.liberty.writer.corner_comment):
# "osprey-latch: corner <name>, process section <section>, VDD 0.9 V, 25 C, role typ".
_COMMENT_CORNER = re.compile(r"\bcorner\s+([A-Za-z][A-Za-z0-9_]*)\s*,")
_COMMENT_PROCESS = re.compile(r"\bprocess\s+section\s+([A-Za-z][A-Za-z0-9_]*)")


class LibraryCornerError(ValueError):
    """A Liberty given for a corner slot is not a library of that corner; the one-line
    message names the file, the slot's role, the corner and every difference."""


def _in_comment(text: str, pos: int) -> bool:
    return text.rfind("/*", 0, pos) > text.rfind("*/", 0, pos)


def _header_text(path: Path) -> str:
    """The library text up to its first cell group, closed with a brace (the whole
    text when it holds no cell)."""
    buf = ""
    with open(path, encoding="utf-8", errors="replace") as f:
        while True:
            chunk = f.read(_CHUNK)
            start = max(0, len(buf) - 64)   # a "cell (" split across two chunks is seen again
            buf += chunk
            for m in _CELL.finditer(buf, start):
                if not _in_comment(buf, m.start()):
                    return buf[:m.start()] + "}\n"
            if not chunk:
                return buf


def _text(v) -> str | None:
    if v is None:
        return None
    if isinstance(v, (list, tuple)):
        v = v[0] if len(v) == 1 else ", ".join(_text(x) or "" for x in v)
    v = getattr(v, "value", v)          # liberty-parser's EscapedString
    return str(v).strip().strip('"')


def _number(v):
    """A float, None when absent, or the text as written when it is no number."""
    if v is None:
        return None
    t = _text(v)
    try:
        return float(t)
    except (TypeError, ValueError):
        return t


def library_corner(path: Path | str) -> dict:
    """The library-level facts of the Liberty at ``path``, read from its header:

    ``name``, ``nom_voltage``, ``nom_temperature``, ``nom_process`` (floats, None
    when absent), ``default_operating_conditions`` (str or None),
    ``operating_conditions`` (a list of ``{name, process, voltage, temperature}``),
    ``voltage_map`` (``{rail: volts}``), ``vdd`` (the ``VDD`` voltage_map or None),
    ``comment`` and the corner name and process section the comment states
    (``comment_corner``, ``comment_process``; None when it states none).
    A value written as no number is kept as its text."""
    from liberty.parser import parse_liberty
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such Liberty file")
    try:
        lib = parse_liberty(_header_text(path))
    except Exception as e:   # liberty-parser raises several kinds; all name the line
        raise LibraryCornerError(f"{path}: liberty-parser cannot read its library header: {e}") from None
    if getattr(lib, "group_name", "library") != "library":
        raise LibraryCornerError(f"{path}: holds no library group (found {lib.group_name})")

    ocs = []
    for g in lib.get_groups("operating_conditions"):
        ocs.append({"name": _text(g.args) if g.args else None,
                    "process": _number(g["process"]),
                    "voltage": _number(g["voltage"]),
                    "temperature": _number(g["temperature"])})
    vmap = {}
    for a in lib.attributes:
        if a.name == "voltage_map" and isinstance(a.value, (list, tuple)) and len(a.value) == 2:
            vmap[_text(a.value[0])] = _number(a.value[1])
    comment = _text(lib["comment"])
    mc = _COMMENT_CORNER.search(comment or "")
    mp = _COMMENT_PROCESS.search(comment or "")
    return {
        "name": _text(lib.args) if lib.args else None,
        "nom_voltage": _number(lib["nom_voltage"]),
        "nom_temperature": _number(lib["nom_temperature"]),
        "nom_process": _number(lib["nom_process"]),
        "default_operating_conditions": _text(lib["default_operating_conditions"]),
        "operating_conditions": ocs,
        "voltage_map": vmap,
        "vdd": vmap.get(POWER_RAIL),
        "comment": comment,
        "comment_corner": mc.group(1) if mc else None,
        "comment_process": mp.group(1) if mp else None,
    }


def _num(x: float) -> str:
    return f"{x:.12g}"


def _differs(value, want: float, tol: float) -> bool:
    return not isinstance(value, float) or abs(value - want) > tol


def _shown(value, unit: str) -> str:
    return f"{_num(value)} {unit}" if isinstance(value, float) else f"{value!r}, not a number"


def check_library(path: Path | str, corner: Corner, role: str, *,
                  corner_file: Path | str | None = None) -> None:
    """Refuse (:class:`LibraryCornerError`) the Liberty at ``path`` given for the
    ``role`` slot when it is not a library of ``corner``: nom_voltage or
    nom_temperature missing or other than the corner's (within
    :data:`VOLTAGE_TOL_V` / :data:`TEMPERATURE_TOL_C`), an operating_conditions
    group or the VDD voltage_map at another voltage or temperature,
    default_operating_conditions naming another corner of the corner file
    (``corner_file``, default the shipped one), or the comment stating another
    process section or corner name.  Every difference is named in the one message."""
    facts = library_corner(path)
    diffs: list[str] = []

    for key, want, tol, unit in (("nom_voltage", corner.vdd, VOLTAGE_TOL_V, "V"),
                                 ("nom_temperature", corner.temperature, TEMPERATURE_TOL_C, "C")):
        v = facts[key]
        if v is None:
            diffs.append(f"it states no {key}")
        elif _differs(v, want, tol):
            diffs.append(f"its {key} is {_shown(v, unit)}")

    for oc in facts["operating_conditions"]:
        for key, want, tol, unit in (("voltage", corner.vdd, VOLTAGE_TOL_V, "V"),
                                     ("temperature", corner.temperature, TEMPERATURE_TOL_C, "C")):
            v = oc[key]
            if v is not None and _differs(v, want, tol):
                diffs.append(f"its operating_conditions ({oc['name']}) {key} is {_shown(v, unit)}")

    vdd = facts["vdd"]
    if vdd is not None and _differs(vdd, corner.vdd, VOLTAGE_TOL_V):
        diffs.append(f"its voltage_map ({POWER_RAIL}) is {_shown(vdd, 'V')}")

    doc = facts["default_operating_conditions"]
    if doc and doc != corner.name and doc in load_corners(corner_file).corners:
        diffs.append(f"its default_operating_conditions names the corner {doc}")

    if facts["comment_process"] and facts["comment_process"] != corner.process:
        diffs.append(f"its comment states process section {facts['comment_process']}")
    if facts["comment_corner"] and facts["comment_corner"] != corner.name:
        diffs.append(f"its comment states corner {facts['comment_corner']}")

    if diffs:
        raise LibraryCornerError(
            f"{path}: given as the {role} corner {corner.name} ({corner.process}, "
            f"{corner.vdd:g} V, {corner.temperature:g} C) but " + "; ".join(diffs))
