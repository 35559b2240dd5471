"""A copy of the kit's cell netlist with one transistor's length changed.

The kit's file is never edited: its text is read, one device line inside one
``.subckt`` is rewritten, and the result is written to a folder under the
system's temporary directory named by the sha256 of the new text.  The path
is therefore the same on every run with the same fault, so decks that
include it are run-cache hits the second time (the cache key also covers the
netlist's content, :meth:`Kit.model_fingerprint`).
"""
from __future__ import annotations

import hashlib
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..kit import Kit
from ..spice import atomic_write

_L = re.compile(r"(\sl=)([0-9.]+)([a-z]?)(?=\s|$)")
_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class NetlistFaultError(ValueError):
    pass


@dataclass(frozen=True)
class LengthFault:
    cell: str
    device: str
    factor: float
    old_line: str
    new_line: str
    path: Path               # the faulted copy

    @property
    def old_l(self) -> float:
        return _length(self.old_line)

    @property
    def new_l(self) -> float:
        return _length(self.new_line)

    def describe(self) -> str:
        return (f"{self.cell} {self.device}: l {self.old_l * 1e9:g} nm -> {self.new_l * 1e9:g} nm "
                f"(x{self.factor:g}) in a copy of the kit's netlist")


def _length(line: str) -> float:
    m = _L.search(line)
    if not m:
        raise NetlistFaultError(f"no l= on {line!r}")
    return float(m.group(2)) * _SCALE[m.group(3)]


def fault_dir() -> Path:
    return Path(tempfile.gettempdir()) / "osprey-latch-faults"


def lengthen(kit: Kit, cell: str, device: str, factor: float = 2.0, base: Path | None = None) -> LengthFault:
    """Copy of the kit's netlist with ``device`` in ``.subckt cell`` ``factor`` times longer."""
    src = kit.cell_netlist
    lines = src.read_text().splitlines(keepends=True)
    inside = False
    hits = []
    for i, line in enumerate(lines):
        low = line.strip().lower()
        if low.startswith(".subckt "):
            inside = line.split()[1] == cell
        elif low.startswith(".ends"):
            inside = False
        elif inside and line.split() and line.split()[0] == device:
            hits.append(i)
    if len(hits) != 1:
        raise NetlistFaultError(f"{src}: {len(hits)} lines for device {device} in .subckt {cell} (expected 1)")
    i = hits[0]
    old = lines[i]
    l_new = _length(old) * factor
    new = _L.sub(lambda m: f"{m.group(1)}{l_new * 1e9:.2f}n", old, count=1)
    if new == old:
        raise NetlistFaultError(f"{src}: {device} in {cell}: the length did not change")
    lines[i] = new
    text = "".join(lines)
    digest = hashlib.sha256(text.encode()).hexdigest()[:16]
    out = Path(base or fault_dir()) / digest / src.name
    if not out.is_file() or out.read_text() != text:
        atomic_write(out, text)
    return LengthFault(cell, device, factor, old.rstrip("\n"), new.rstrip("\n"), out)
