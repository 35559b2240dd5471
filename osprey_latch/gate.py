"""The CI gate's fixed sample: what `make test` characterises, writes and
checks on every landing (tests/test_gate.py asserts the bars).

* cells: ``dlhq_1``, ``dfrbp_2``, ``lgcp_1`` and the combinational cells the
  4-bit counter and the timed paths need (``inv_1 buf_1 nand2_1 nor2_1 and2_1
  o21ai_1 xor2_1 xnor2_1``);
* corners: ``tt_0p90V_25C`` (a new corner: the project's grids, 9x11 delay
  and 6x6 / 6 timing checks, as the main job) and ``typ_1p20V_25C`` (compared
  with the kit's shipped tables).  Reduced grid, said here: at
  ``typ_1p20V_25C`` the delay tables are measured on the shipped 7x7 grid and
  the checks on the shipped 4x4 / 4 -- every shipped table point is still
  measured, at its own index; the refined points would only serve
  interpolation, which the gate checks at the new corner.
* SDF: the planted-fault suite's three-corner case (``faults.sdfcase``).

Everything is built under one folder (default ``build/gate``) through the
run cache, so a second run is cheap and a clean clone runs it all.
"""
from __future__ import annotations

import os
from dataclasses import dataclass, field
from pathlib import Path

from .cells import load_cell
from .corners import load_corners
from .header import header_for
from .kit import Kit
from .spice import RunStats, project_dir

SEQ = ("sg13g2_dlhq_1", "sg13g2_dfrbp_2", "sg13g2_lgcp_1")
COMB = ("sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_and2_1",
        "sg13g2_o21ai_1", "sg13g2_xor2_1", "sg13g2_xnor2_1")
CELLS = SEQ + COMB
NEW_CORNER = "tt_0p90V_25C"
SHIPPED_CORNER = "typ_1p20V_25C"
OFFGRID_POINTS = 8         # per delay arc, as in `osprey-latch validate`


@dataclass
class GateBuild:
    base: Path
    results: Path
    libs: dict = field(default_factory=dict)        # corner name -> merged library
    corners: dict = field(default_factory=dict)     # corner name -> Corner
    stats: RunStats = field(default_factory=RunStats)


def gate_dir() -> Path:
    env = os.environ.get("OSPREY_GATE")
    return Path(env) if env else project_dir() / "gate"


def build(base: Path | None = None, quiet: bool = True) -> GateBuild:
    """Characterise the sample and write its two libraries (cached runs)."""
    from .characterise import characterise
    from .commands.liberty import build as build_libs
    kit = Kit.from_env()
    cs = load_corners()
    base = Path(base or gate_dir())
    gb = GateBuild(base, base / "results")
    cells = [load_cell(n, kit) for n in CELLS]
    for corner_name, grid in ((NEW_CORNER, "refined"), (SHIPPED_CORNER, "shipped")):
        corner = cs[corner_name]
        gb.corners[corner_name] = corner
        h = header_for(kit, grid=grid, checks=grid)
        characterise([c for c in cells if c.name in SEQ], [corner], kit,
                     what=("delay", "capacitance", "constraints"), out_dir=gb.results, h=h,
                     stats=gb.stats, quiet=quiet)
        characterise([c for c in cells if c.name in COMB], [corner], kit,
                     what=("delay", "capacitance"), out_dir=gb.results, h=h, stats=gb.stats, quiet=quiet)
        (lib,) = build_libs(list(CELLS), [corner], gb.results, base / "lib")
        gb.libs[corner_name] = lib
    return gb
