"""Pins that cannot switch, and the SDF entries that would need them to.

A pin is held when OpenSTA finds it at a constant logic value: tied in the
netlist (``1'b0`` / ``1'b1``), set by ``set_case_analysis`` in the design's
SDC, or driven constant through logic from either (``tcl/sdf_corner.tcl``
writes every instance pin OpenSTA holds at 0 or 1).

An entry needs a pin to switch when the pin is its source or destination
(IOPATH), its constrained or reference pin (SETUPHOLD, RECREM, ...) or its
pulse pin (WIDTH); and it needs a condition that the held pins make false
(``COND SCE == 1'b1`` with SCE held at 0) -- such an arc or check never
applies, so the SDF does not carry it and the audit does not expect it.
"""
from __future__ import annotations

import re
from pathlib import Path

from .libview import ArcKey, CheckKey


class CondError(ValueError):
    """An SDF condition this reader cannot evaluate; names the text."""


_TOKEN = re.compile(r"\s*(?:(?P<const>(?:\d*'[bB])?[01])\b|(?P<id>[A-Za-z_\\][A-Za-z0-9_$\[\]]*)"
                    r"|(?P<op>===|!==|==|!=|&&|\|\||[!~&|^()]))")
_BINARY = (("||",), ("&&",), ("|",), ("^",), ("&",), ("==", "!=", "===", "!=="))


def _tokens(text: str) -> list:
    out, pos = [], 0
    text = text.strip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            raise CondError(f"cannot read condition {text!r} at {text[pos:]!r}")
        kind = m.lastgroup
        val = m.group(kind)
        out.append((kind, val[-1] if kind == "const" else val))
        pos = m.end()
    return out


def _and(a, b):
    if a == 0 or b == 0:
        return 0
    return 1 if a == 1 and b == 1 else None


def _or(a, b):
    if a == 1 or b == 1:
        return 1
    return 0 if a == 0 and b == 0 else None


def _xor(a, b):
    return None if a is None or b is None else a ^ b


def _eq(a, b):
    return None if a is None or b is None else int(a == b)


def _not(a):
    return None if a is None else 1 - a


_APPLY = {"||": _or, "&&": _and, "|": _or, "&": _and, "^": _xor, "==": _eq, "===": _eq,
          "!=": lambda a, b: _not(_eq(a, b)), "!==": lambda a, b: _not(_eq(a, b))}


def cond_value(text: str, values: dict) -> int | None:
    """The value of an SDF condition (``PIN == 1'b1 && ...``) with the held
    pins of ``values`` (pin -> 0/1) and every other pin unknown: 1, 0, or
    None when it depends on a pin that can switch."""
    toks = _tokens(text)
    pos = 0

    def level(n):
        nonlocal pos
        if n == len(_BINARY):
            return unary()
        v = level(n + 1)
        while pos < len(toks) and toks[pos][0] == "op" and toks[pos][1] in _BINARY[n]:
            op = toks[pos][1]
            pos += 1
            v = _APPLY[op](v, level(n + 1))
        return v

    def unary():
        nonlocal pos
        if pos >= len(toks):
            raise CondError(f"condition {text!r} ends too early")
        kind, val = toks[pos]
        pos += 1
        if kind == "op" and val in "!~":
            return _not(unary())
        if kind == "op" and val == "(":
            v = level(0)
            if pos >= len(toks) or toks[pos] != ("op", ")"):
                raise CondError(f"condition {text!r}: unbalanced parenthesis")
            pos += 1
            return v
        if kind == "const":
            return int(val)
        if kind == "id":
            return values.get(val.lstrip("\\"))
        raise CondError(f"condition {text!r}: unexpected {val!r}")

    v = level(0)
    if pos != len(toks):
        raise CondError(f"condition {text!r}: unexpected {toks[pos][1]!r}")
    return v


def arc_held(key: ArcKey, values: dict) -> str | None:
    """Why an IOPATH cannot occur with the instance's held pins ``values``
    (pin -> 0/1), or None when it can."""
    for pin in (key.src, key.dst):
        if pin in values:
            return f"{pin} held at {values[pin]}"
    if key.cond and cond_value(key.cond, values) == 0:
        return f"COND {key.cond} false"
    return None


def check_held(key: CheckKey, values: dict) -> str | None:
    """Why a timing check cannot apply with the instance's held pins, or None."""
    for pin in (key.data, key.ref):
        if pin is not None and pin in values:
            return f"{pin} held at {values[pin]}"
    for c in (key.cond_start, key.cond_end):
        if c and cond_value(c, values) == 0:
            return f"COND {c} false"
    return None


def read_constants(path: Path, divider: str = "/") -> dict:
    """``tcl/sdf_corner.tcl``'s list of held pins: instance -> {pin: 0/1}."""
    out: dict = {}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.rsplit(None, 1)
        if len(parts) != 2 or parts[1] not in ("0", "1"):
            raise ValueError(f"{path}:{n}: expected a pin and 0 or 1, found {line!r}")
        inst, sep, pin = parts[0].rpartition(divider)
        if not sep:
            continue                      # a top-level port
        out.setdefault(inst.replace("\\", ""), {})[pin] = int(parts[1])
    return out
