"""The libraries CI maps and times ``sensor_front`` with
(``tests/cases/sensor_front.{v,sdc}``).

``sensor_front`` is larger than the 4-bit counter: a clock gate
(``sg13g2_lgcp_1``) and four scan flops (``sg13g2_sdfrbp_1``) instantiated
by name, reset flops and a register without reset (``sg13g2_dfrbp_2``,
RESET_B tied off for the register), a positive and a negative latch stage
(``sg13g2_dlhq_1``; Yosys maps the reset-less negative latch onto it with an
inverted enable) inferred from the RTL.  No library CI builds holds
``sg13g2_sdfrbp_1`` at any corner, nor the others at all three default
corners, so a fixed list of cells -- those four sequential cells (delay,
timing checks) and the gate's combinational cells
(:data:`osprey_latch.gate.COMB`, delay) -- is characterised here at the three
default corners, with the charge capacitance as pin capacitance (test
inputs, as the counter case's: :mod:`osprey_latch.gate_counter`): delay and
transition on the counter case's 2 x 2 grid
(:func:`osprey_latch.gate_counter.small_header`), every timing check at one
point (the first slew of the shipped constraint index for both pins:
:func:`design_header`).  Real ngspice numbers; what this case proves is the
SDF machinery at the design's constraints (the SDF against OpenSTA reading
these same libraries, the audit with the held pins), so one check point is
enough there -- the check values' dependence on the instance's slews is
proved on the counter case's 2 x 2 / 2 checks.  One merged library per
corner; the design is mapped by Yosys onto the typ one.

The results go to a folder of their own (``<gate base>/design``), through
the shared run cache: the decks the counter case runs (same header, corner
and cell) are cache hits here.  ``make test`` builds this after the counter
case (``osprey-latch gate-build``), so tests only read the cache.
"""
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .corners import ROLES, load_corners
from .gate import COMB
from .gate_counter import LibArgs, small_header, small_libraries
from .kit import Kit
from .spice import RunStats

TOP = "sensor_front"
SEQ = ("sg13g2_lgcp_1", "sg13g2_dfrbp_2", "sg13g2_dlhq_1", "sg13g2_sdfrbp_1")
CELLS = SEQ + COMB
# The sequential cells the mapped netlist must hold, and how many: the clock
# gate and the scan chain as instantiated; the 4-bit counter and the 4-bit
# register on dfrbp_2; the positive and the negative latch stages, 4 bits each.
EXPECTED_SEQ = {"sg13g2_sdfrbp_1": 4, "sg13g2_lgcp_1": 1, "sg13g2_dfrbp_2": 8, "sg13g2_dlhq_1": 8}
ONE_CONSTRAINT = "CONSTRAINT_1x1_design"
ONE_MPW = "mpw_CONSTRAINT_1_design"


@dataclass
class DesignCase(LibArgs):
    netlist: Path                 # sensor_front mapped by Yosys onto the typ library
    top: str
    sdc: Path
    corners: dict                 # role -> sdf.writer.CornerLib
    cells: list[str]              # the cells characterised at every corner


def design() -> Path:
    from .liberty.check import CASES
    return CASES / f"{TOP}.v"


def constraints() -> Path:
    from .liberty.check import CASES
    return CASES / f"{TOP}.sdc"


def design_header(kit: Kit):
    """The counter case's small header (2 x 2 delay) with one-point timing
    checks added and selected: the first slew of the shipped constraint index
    on each pin."""
    import dataclasses
    from .header import Template
    h = small_header(kit)
    c, m = h.templates[h.constraint_name], h.templates[h.mpw_name]
    one = (c.index[0][0],)
    new = {ONE_CONSTRAINT: Template(ONE_CONSTRAINT, c.variables, (one,) * len(c.index)),
           ONE_MPW: Template(ONE_MPW, m.variables, (one,) * len(m.index))}
    return dataclasses.replace(h, templates={**h.templates, **new}, constraint_name=ONE_CONSTRAINT,
                               mpw_name=ONE_MPW)


def sequential_counts(netlist: Path) -> Counter:
    """How many instances of each of :data:`SEQ` the mapped netlist holds."""
    from .sdf.netlist import read_netlist
    return Counter(i.cell for i in read_netlist(netlist).top(TOP).instances if i.cell in SEQ)


def build(gb=None, quiet: bool = True, stats: RunStats | None = None) -> DesignCase:
    """The cells' libraries at the three default corners (cached ngspice runs)
    and ``sensor_front`` mapped onto the typ one; ``gb`` is the gate's build
    (:func:`osprey_latch.gate.build` when not given), whose folder holds this."""
    from . import gate
    from .cells import load_cell
    from .sdf.synth import yosys_map
    gb = gb if gb is not None else gate.build(quiet=quiet)
    stats = stats if stats is not None else RunStats()
    kit = Kit.from_env()
    cs = load_corners()
    by_role = cs.by_role(list(cs.default))
    corners = [by_role[r] for r in ROLES]
    work = Path(gb.base) / "design"
    cells = [load_cell(n, kit) for n in CELLS]
    h = design_header(kit)
    if not quiet:
        print(f"[gate design] {TOP}'s cells ({len(cells)}) at {', '.join(c.name for c in corners)} "
              f"(2x2 delay grid, one-point checks)", flush=True)
    out = small_libraries(cells, corners, kit, work, h, stats, quiet)
    net = work / f"{TOP}.v"
    yosys_map(design(), TOP, out["typ"].lib, net)
    got = sequential_counts(net)
    if dict(got) != EXPECTED_SEQ:
        want = ", ".join(f"{n} x{k}" for n, k in sorted(EXPECTED_SEQ.items()))
        have = ", ".join(f"{n} x{k}" for n, k in sorted(got.items())) or "none"
        raise ValueError(f"{net}: {TOP} mapped onto {out['typ'].lib.name} holds the sequential cells {have}; "
                         f"expected {want}")
    return DesignCase(net, TOP, constraints(), {r: out[r] for r in ROLES}, list(CELLS))
