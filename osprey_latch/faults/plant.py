"""Planted faults: each function takes a correct text (SDF, Liberty, cell
description) and returns it with exactly one kind of mistake in it.  Every
function refuses (ValueError) when the text does not hold what it means to
corrupt, so a fault can never be planted as a no-op."""
from __future__ import annotations

import re

# --------------------------------------------------------------------- SDF
_TRIPLE = re.compile(r"\(([^():\s]*):([^():\s]*):([^():\s]*)\)")


def sdf_swap_min_max(text: str) -> tuple[str, int]:
    """Every IOPATH triplet ``(a:b:c)`` -> ``(c:b:a)``; returns (text, triplets touched)."""
    n = 0
    out = []
    for line in text.splitlines(keepends=True):
        if "(IOPATH " in line:
            line, k = _TRIPLE.subn(lambda m: f"({m.group(3)}:{m.group(2)}:{m.group(1)})", line)
            n += k
        out.append(line)
    if n == 0:
        raise ValueError("no IOPATH triplet to swap")
    return "".join(out), n


def _cell_blocks(text: str):
    """(start, end, celltype, instance) of each CELL block of an SDF we wrote."""
    for m in re.finditer(r'^ \(CELL\n  \(CELLTYPE "([^"]+)"\)\n  \(INSTANCE ([^)]*)\)\n(.*?)^ \)\n', text,
                         re.M | re.S):
        yield m.start(3), m.end(3), m.group(1), m.group(2)


def sdf_swap_rise_fall(text: str, instance: str, src: str, dst: str) -> tuple[str, str]:
    """Swap the rise and fall values of ``(IOPATH (<edge> src) dst (rise) (fall))``
    (no COND) of one instance; returns (text, the new line)."""
    for a, b, _ct, inst in _cell_blocks(text):
        if inst != instance:
            continue
        block = text[a:b]
        pat = re.compile(rf"^(\s+\(IOPATH (?:\((?:posedge|negedge) {re.escape(src)}\)|{re.escape(src)}) "
                         rf"{re.escape(dst)} )(\([^()]*\)) (\([^()]*\))\)$", re.M)
        hits = list(pat.finditer(block))
        if len(hits) != 1:
            raise ValueError(f"instance {instance}: {len(hits)} plain IOPATH {src} -> {dst} lines (expected 1)")
        m = hits[0]
        if m.group(2) == m.group(3):
            raise ValueError(f"instance {instance} {src} -> {dst}: rise and fall are equal, a swap changes nothing")
        new = f"{m.group(1)}{m.group(3)} {m.group(2)})"
        block = block[:m.start()] + new + block[m.end():]
        return text[:a] + block + text[b:], new.strip()
    raise ValueError(f"no CELL for instance {instance}")


def sdf_set_timescale(text: str, new: str) -> tuple[str, str]:
    """Rewrite the header's TIMESCALE (numbers untouched); returns (text, old)."""
    m = list(re.finditer(r"^ \(TIMESCALE ([^)]*)\)$", text, re.M))
    if len(m) != 1:
        raise ValueError(f"{len(m)} TIMESCALE lines")
    old = m[0].group(1)
    if old == new:
        raise ValueError(f"TIMESCALE is already {new}")
    return text[:m[0].start(1)] + new + text[m[0].end(1):], old


# ------------------------------------------------------------------ Liberty
def _s(v) -> str | None:
    return None if v is None else str(v).strip('"')


RISE_FALL = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
             "rise_transition": "fall_transition", "fall_transition": "rise_transition"}


def liberty_swap_rise_fall(text: str, cell: str, pin: str, related: str, when: str | None = None) -> str:
    """In ``cell``'s timing group on ``pin`` related to ``related`` (and ``when``),
    exchange the rise and fall tables (cell_rise <-> cell_fall, rise_transition
    <-> fall_transition)."""
    from ..liberty.writer import parse_text
    lib = parse_text(text, "library to corrupt")
    hit = 0
    for c in lib.get_groups("cell"):
        if _s(c.args[0]) != cell:
            continue
        for p in c.get_groups("pin"):
            if _s(p.args[0]) != pin:
                continue
            for t in p.get_groups("timing"):
                if _s(t["related_pin"]) != related or _s(t["when"]) != when:
                    continue
                names = {g.group_name for g in t.groups}
                if not {"cell_rise", "cell_fall"} <= names:
                    raise ValueError(f"{cell} {related}->{pin}: the timing group lacks cell_rise or cell_fall")
                for g in t.groups:
                    if g.group_name in RISE_FALL:
                        g.group_name = RISE_FALL[g.group_name]
                hit += 1
    if hit != 1:
        raise ValueError(f"{cell} {related}->{pin} when={when}: {hit} timing groups (expected 1)")
    return str(lib)


def liberty_set_unit(text: str, what: str, new: str) -> tuple[str, str]:
    """``what``: ``time_unit`` (new e.g. ``1ps``) or ``capacitive_load_unit``
    (new e.g. ``ff``); numbers untouched.  Returns (text, old declaration)."""
    if what == "time_unit":
        pat = re.compile(r'^(\s*time_unit\s*:\s*")([^"]+)(";)', re.M)
    elif what == "capacitive_load_unit":
        pat = re.compile(r"^(\s*capacitive_load_unit\s*\(\s*1\s*,\s*)([a-zA-Z]+)(\s*\);)", re.M)
    else:
        raise ValueError(f"unit {what!r}")
    m = list(pat.finditer(text))
    if len(m) != 1:
        raise ValueError(f"{len(m)} {what} declarations")
    old = m[0].group(2)
    if old.lower() == new.lower():
        raise ValueError(f"{what} is already {new}")
    return text[:m[0].start(2)] + new + text[m[0].end(2):], old


# -------------------------------------------------------- cell description
def description_flip_pin(text: str, pin: str) -> tuple[str, int]:
    """The whole description believes ``pin`` has the opposite polarity: every
    ``when``/``sdf_cond`` literal of it, every held level of it and the
    next_state expression are inverted.  Returns (text, edits)."""
    n = 0

    def sub(pat, fn, s):
        nonlocal n
        s2, k = re.subn(pat, fn, s, flags=re.M)
        n += k
        return s2

    p = re.escape(pin)
    text = sub(rf'(when\s*=\s*")(!?){p}(")', lambda m: f"{m.group(1)}{'' if m.group(2) else '!'}{pin}{m.group(3)}",
               text)
    text = sub(rf"(sdf_cond\s*=\s*\"{p} == 1'b)([01])", lambda m: f"{m.group(1)}{1 - int(m.group(2))}", text)
    text = sub(rf"(\b{p}\s*=\s*)([01])(?=\s*[,}}])", lambda m: f"{m.group(1)}{1 - int(m.group(2))}", text)

    def ns(m):
        expr = re.sub(rf"(!?)\b{p}\b", lambda x: pin if x.group(1) else f"!{pin}", m.group(2))
        return f"{m.group(1)}{expr}{m.group(3)}"
    text = sub(rf'^(next_state\s*=\s*")([^"]*\b{p}\b[^"]*)(")', ns, text)
    if n == 0:
        raise ValueError(f"the description never mentions {pin}")
    return text, n
