"""Read an SDF 3.0 file into plain records (header, cells, IOPATHs, checks).

Only the constructs this project writes or reads back are understood:
``DELAY (ABSOLUTE|INCREMENT)`` with ``IOPATH``, ``COND ... (IOPATH ...)`` and
``INTERCONNECT``; ``TIMINGCHECK`` with ``SETUP``, ``HOLD``, ``SETUPHOLD``,
``RECOVERY``, ``REMOVAL``, ``RECREM``, ``WIDTH``, ``PERIOD``.  Anything else
raises :class:`SdfError` naming the file and line.

A ``COND`` condition is kept as the exact source text between ``COND`` and the
construct it guards (the audit compares it byte for byte with the Liberty
``sdf_cond``).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

HEADER_KEYS = ("SDFVERSION", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DIVIDER",
               "VOLTAGE", "PROCESS", "TEMPERATURE", "TIMESCALE")
CHECK_KINDS = ("SETUP", "HOLD", "SETUPHOLD", "RECOVERY", "REMOVAL", "RECREM", "WIDTH", "PERIOD")
TWO_VALUE_CHECKS = ("SETUPHOLD", "RECREM")
EDGES = ("posedge", "negedge")

_TIMESCALE = re.compile(r"^\s*(1|10|100|1\.0|10\.0|100\.0)\s*(s|ms|us|ns|ps|fs)\s*$")
UNIT_SECONDS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class SdfError(ValueError):
    """An SDF file this project cannot read; names the file and line."""


@dataclass(frozen=True)
class Triple:
    """``(min:typ:max)``; a single value ``(v)`` is stored in all three."""
    min: float | None
    typ: float | None
    max: float | None
    text: str = ""

    def select(self, mtm: str) -> float | None:
        return {"min": self.min, "typ": self.typ, "max": self.max}[mtm]

    @property
    def values(self) -> tuple:
        return (self.min, self.typ, self.max)

    def decimals(self) -> int:
        """Digits after the decimal point in the written numbers (0 if integers)."""
        best = 0
        for part in re.split(r"[:\s]", self.text):
            if "." in part:
                best = max(best, len(part.split(".")[1].rstrip()))
        return best


@dataclass(frozen=True)
class Port:
    name: str
    edge: str | None = None         # posedge / negedge / None
    cond: str | None = None         # timing-check COND on this port

    def __str__(self) -> str:
        s = f"({self.edge} {self.name})" if self.edge else self.name
        return f"(COND {self.cond} {s})" if self.cond else s


@dataclass
class IOPath:
    src: Port
    dst: str
    cond: str | None
    values: list                    # [rise, fall] or [both]; entries Triple | None
    line: int

    def rise_fall(self) -> tuple:
        """(rise, fall) triples following the SDF rules for 1 or 2 values."""
        if len(self.values) == 1:
            return self.values[0], self.values[0]
        if len(self.values) >= 2:
            return self.values[0], self.values[1]
        return None, None


@dataclass
class Check:
    kind: str                       # one of CHECK_KINDS
    ports: list                     # [Port] (WIDTH/PERIOD) or [data Port, reference Port]
    values: list                    # [Triple] or [Triple, Triple] (SETUPHOLD / RECREM)
    line: int


@dataclass
class Interconnect:
    src: str
    dst: str
    values: list
    line: int


@dataclass
class CellEntry:
    celltype: str
    instance: str
    line: int
    iopaths: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    interconnects: list = field(default_factory=list)
    increment: bool = False


@dataclass
class SdfFile:
    path: Path | None
    header: dict
    cells: list
    comments: list

    @property
    def timescale_seconds(self) -> float:
        return timescale_seconds(self.header.get("TIMESCALE", "1ns"), self.path)

    def decimals(self) -> int:
        d = 0
        for c in self.cells:
            for p in c.iopaths:
                d = max([d] + [t.decimals() for t in p.values if t is not None])
            for k in c.checks:
                d = max([d] + [t.decimals() for t in k.values if t is not None])
        return d

    @property
    def resolution_seconds(self) -> float:
        """The smallest step the written values can express."""
        return self.timescale_seconds * 10.0 ** (-self.decimals())

    def by_instance(self) -> dict:
        out = {}
        for c in self.cells:
            if c.instance in out:
                raise SdfError(f"{self.path}:{c.line}: instance {c.instance!r} has a second CELL entry "
                               f"(first at line {out[c.instance].line})")
            out[c.instance] = c
        return out


def timescale_seconds(text: str, where=None) -> float:
    m = _TIMESCALE.match(str(text))
    if not m:
        raise SdfError(f"{where or 'SDF'}: TIMESCALE {text!r} is not 1, 10 or 100 followed by s/ms/us/ns/ps/fs")
    return float(m.group(1)) * UNIT_SECONDS[m.group(2)]


# ---------------------------------------------------------------- tokenizer
@dataclass
class _Tok:
    kind: str        # '(' ')' 'str' 'atom'
    text: str
    line: int
    start: int
    end: int


@dataclass
class _Node:
    head: str
    items: list      # _Node | _Tok
    line: int
    start: int
    end: int


_ATOM = re.compile(r"[^\s()\"]+")


def _tokens(text: str, where: str):
    toks, comments = [], []
    i, line, n = 0, 1, len(text)
    while i < n:
        c = text[i]
        if c == "\n":
            line += 1
            i += 1
        elif c.isspace():
            i += 1
        elif text.startswith("//", i):
            j = text.find("\n", i)
            j = n if j < 0 else j
            comments.append(text[i + 2:j].strip())
            i = j
        elif text.startswith("/*", i):
            j = text.find("*/", i + 2)
            if j < 0:
                raise SdfError(f"{where}:{line}: unterminated /* comment")
            comments.append(text[i + 2:j].strip())
            line += text.count("\n", i, j)
            i = j + 2
        elif c in "()":
            toks.append(_Tok(c, c, line, i, i + 1))
            i += 1
        elif c == '"':
            j = i + 1
            while j < n and text[j] != '"':
                if text[j] == "\\":
                    j += 1
                j += 1
            if j >= n:
                raise SdfError(f"{where}:{line}: unterminated string")
            toks.append(_Tok("str", text[i + 1:j], line, i, j + 1))
            line += text.count("\n", i, j)
            i = j + 1
        else:
            m = _ATOM.match(text, i)
            toks.append(_Tok("atom", m.group(0), line, i, m.end()))
            i = m.end()
    return toks, comments


def _tree(toks, where: str) -> _Node:
    stack: list[_Node] = []
    root = None
    for t in toks:
        if t.kind == "(":
            node = _Node("", [], t.line, t.start, t.end)
            if stack:
                stack[-1].items.append(node)
            elif root is None:
                root = node
            else:
                raise SdfError(f"{where}:{t.line}: text after the end of DELAYFILE")
            stack.append(node)
        elif t.kind == ")":
            if not stack:
                raise SdfError(f"{where}:{t.line}: unbalanced ')'")
            node = stack.pop()
            node.end = t.end
        else:
            if not stack:
                raise SdfError(f"{where}:{t.line}: {t.text!r} outside DELAYFILE")
            node = stack[-1]
            if not node.items and not node.head and t.kind == "atom":
                node.head = t.text
            else:
                node.items.append(t)
    if stack:
        raise SdfError(f"{where}:{stack[-1].line}: '(' is never closed")
    if root is None or root.head != "DELAYFILE":
        raise SdfError(f"{where}: not an SDF file (no DELAYFILE)")
    return root


# ---------------------------------------------------------------- interpretation
def _num(s: str, where: str, line: int) -> float | None:
    if s == "":
        return None
    try:
        return float(s)
    except ValueError:
        raise SdfError(f"{where}:{line}: {s!r} is not a number") from None


def _triple_text(body: str, where: str, line: int) -> Triple:
    parts = [p.strip() for p in body.split(":")]
    if len(parts) == 1:
        v = _num(parts[0], where, line)
        return Triple(v, v, v, body)
    if len(parts) != 3:
        raise SdfError(f"{where}:{line}: value ({body}) is neither one number nor min:typ:max")
    a, b, c = (_num(p, where, line) for p in parts)
    if a is None and b is None and c is None:
        raise SdfError(f"{where}:{line}: value ({body}) has no number")
    return Triple(a, b, c, body)


def _rvalue(node, src: str, where: str) -> Triple | None:
    if not isinstance(node, _Node):
        raise SdfError(f"{where}:{node.line}: expected a value in parentheses, found {node.text!r}")
    if node.head == "" and not node.items:
        return None                                    # ()
    if any(isinstance(x, _Node) for x in node.items):
        raise SdfError(f"{where}:{node.line}: nested parentheses in a value")
    return _triple_text(src[node.start + 1:node.end - 1].strip(), where, node.line)


def _port(item, src: str, where: str) -> Port:
    if isinstance(item, _Tok):
        if item.kind != "atom":
            raise SdfError(f"{where}:{item.line}: expected a port name, found {item.text!r}")
        return Port(item.text)
    if item.head in EDGES:
        if len(item.items) != 1 or not isinstance(item.items[0], _Tok):
            raise SdfError(f"{where}:{item.line}: ({item.head} ...) needs one port name")
        return Port(item.items[0].text, item.head)
    if item.head == "COND":
        if not item.items:
            raise SdfError(f"{where}:{item.line}: empty COND")
        inner = item.items[-1]
        cond_items = item.items[:-1]
        if not cond_items:
            raise SdfError(f"{where}:{item.line}: COND without a condition")
        cond = src[cond_items[0].start:cond_items[-1].end]
        p = _port(inner, src, where)
        return Port(p.name, p.edge, cond)
    raise SdfError(f"{where}:{item.line}: expected a port, found ({item.head} ...)")


def _iopath(node: _Node, cond, src: str, where: str) -> IOPath:
    if len(node.items) < 3:
        raise SdfError(f"{where}:{node.line}: IOPATH needs an input, an output and values")
    s = _port(node.items[0], src, where)
    d = node.items[1]
    if not isinstance(d, _Tok):
        raise SdfError(f"{where}:{node.line}: IOPATH output must be a port name")
    vals = [_rvalue(v, src, where) for v in node.items[2:]]
    return IOPath(s, d.text, cond, vals, node.line)


def _delay(node: _Node, cell: CellEntry, src: str, where: str) -> None:
    for blk in node.items:
        if not isinstance(blk, _Node) or blk.head not in ("ABSOLUTE", "INCREMENT"):
            raise SdfError(f"{where}:{blk.line}: DELAY holds ABSOLUTE or INCREMENT, found "
                           f"{getattr(blk, 'head', None) or getattr(blk, 'text', '')!r}")
        if blk.head == "INCREMENT":
            cell.increment = True
        for d in blk.items:
            if not isinstance(d, _Node):
                raise SdfError(f"{where}:{d.line}: unexpected {d.text!r} in {blk.head}")
            if d.head == "IOPATH":
                cell.iopaths.append(_iopath(d, None, src, where))
            elif d.head == "COND":
                if not d.items or not isinstance(d.items[-1], _Node) or d.items[-1].head != "IOPATH":
                    raise SdfError(f"{where}:{d.line}: COND must guard an IOPATH")
                ci = d.items[:-1]
                if not ci:
                    raise SdfError(f"{where}:{d.line}: COND without a condition")
                cond = src[ci[0].start:ci[-1].end]
                cell.iopaths.append(_iopath(d.items[-1], cond, src, where))
            elif d.head == "INTERCONNECT":
                if len(d.items) < 3:
                    raise SdfError(f"{where}:{d.line}: INTERCONNECT needs two ports and values")
                cell.interconnects.append(Interconnect(d.items[0].text, d.items[1].text,
                                                       [_rvalue(v, src, where) for v in d.items[2:]], d.line))
            else:
                raise SdfError(f"{where}:{d.line}: {d.head or '()'} is not supported in DELAY")


def _checks(node: _Node, cell: CellEntry, src: str, where: str) -> None:
    for c in node.items:
        if not isinstance(c, _Node) or c.head not in CHECK_KINDS:
            raise SdfError(f"{where}:{c.line}: timing check "
                           f"{getattr(c, 'head', None) or getattr(c, 'text', '')!r} is not supported")
        nports = 1 if c.head in ("WIDTH", "PERIOD") else 2
        nvals = 2 if c.head in TWO_VALUE_CHECKS else 1
        if len(c.items) != nports + nvals:
            raise SdfError(f"{where}:{c.line}: {c.head} needs {nports} port(s) and {nvals} value(s)")
        ports = [_port(p, src, where) for p in c.items[:nports]]
        vals = [_rvalue(v, src, where) for v in c.items[nports:]]
        cell.checks.append(Check(c.head, ports, vals, c.line))


def parse_sdf_text(text: str, path: Path | str | None = None) -> SdfFile:
    where = str(path) if path else "<sdf>"
    toks, comments = _tokens(text, where)
    root = _tree(toks, where)
    header, cells = {}, []
    for item in root.items:
        if not isinstance(item, _Node):
            raise SdfError(f"{where}:{item.line}: unexpected {item.text!r} in DELAYFILE")
        if item.head in HEADER_KEYS:
            if item.head in ("VOLTAGE", "TEMPERATURE"):
                body = " ".join(t.text for t in item.items if isinstance(t, _Tok))
                header[item.head] = _triple_text(body, where, item.line) if body else None
            else:
                header[item.head] = " ".join(t.text for t in item.items if isinstance(t, _Tok))
        elif item.head == "CELL":
            ct = next((x for x in item.items if isinstance(x, _Node) and x.head == "CELLTYPE"), None)
            inst = next((x for x in item.items if isinstance(x, _Node) and x.head == "INSTANCE"), None)
            if ct is None or inst is None or not ct.items:
                raise SdfError(f"{where}:{item.line}: CELL needs CELLTYPE and INSTANCE")
            cell = CellEntry(ct.items[0].text, "".join(t.text for t in inst.items), item.line)
            for x in item.items:
                if x is ct or x is inst:
                    continue
                if not isinstance(x, _Node):
                    raise SdfError(f"{where}:{x.line}: unexpected {x.text!r} in CELL")
                if x.head == "DELAY":
                    _delay(x, cell, text, where)
                elif x.head == "TIMINGCHECK":
                    _checks(x, cell, text, where)
                else:
                    raise SdfError(f"{where}:{x.line}: {x.head} is not supported in CELL")
            cells.append(cell)
        else:
            raise SdfError(f"{where}:{item.line}: {item.head or '()'} is not an SDF header keyword or CELL")
    if "TIMESCALE" in header:
        timescale_seconds(header["TIMESCALE"], where)
    return SdfFile(Path(path) if path else None, header, cells, comments)


def parse_sdf(path: Path | str) -> SdfFile:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: no such SDF file") from None
    return parse_sdf_text(text, path)
