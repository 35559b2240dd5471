"""Cell areas from the kit's LEF (``SIZE w BY h`` of each ``MACRO``): a layout
fact of the kit, not a characterised number and not read from a shipped
Liberty file."""
from __future__ import annotations

import functools
import re
from pathlib import Path

from ..kit import Kit


class LefError(ValueError):
    pass


def lef_path(kit: Kit) -> Path:
    return kit.stdcell_dir / "lef" / "sg13g2_stdcell.lef"


@functools.lru_cache(maxsize=None)
def _sizes(path: Path) -> dict[str, tuple[float, float]]:
    out: dict[str, tuple[float, float]] = {}
    macro = None
    for n, line in enumerate(path.read_text().splitlines(), 1):
        m = re.match(r"\s*MACRO\s+(\S+)", line)
        if m:
            macro = m.group(1)
            continue
        m = re.match(r"\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", line)
        if m and macro:
            out[macro] = (float(m.group(1)), float(m.group(2)))
            macro = None
    return out


def cell_area(kit: Kit, cell: str) -> float:
    """Width x height (um^2) of ``cell`` in the kit's LEF."""
    path = lef_path(kit)
    if not path.is_file():
        raise LefError(f"{path}: the kit's LEF is missing (needed for cell areas)")
    size = _sizes(path).get(cell)
    if size is None:
        raise LefError(f"{path}: no MACRO {cell} with a SIZE")
    return round(size[0] * size[1], 6)
