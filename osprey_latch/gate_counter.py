"""The 4-bit counter's (fast:typ:slow) SDF case on what CI builds.

``samples/counter4.{v,sdf}`` are made from the main job's libraries in
``build/lib`` (``osprey-latch sdf-report``), which CI does not build.  What
CI builds:

* the gate's libraries (:mod:`osprey_latch.gate`): ``tt_0p90V_25C`` -- the
  typ default corner -- and ``typ_1p20V_25C``, which is no default corner;
* the planted-fault case's small libraries (``faults.sdfcase``): the three
  default corners, but ``sg13g2_dfrbp_2`` and ``sg13g2_buf_1`` only.

Only the gate's ``tt_0p90V_25C`` library holds every cell the counter maps
onto (and ``sg13g2_buf_1``, the SDF's input driver and output load); none
holds them at the fast or the slow corner.  So the typ corner is the gate's
library, and the counter's cells (those Yosys maps it onto in that library,
plus the driver) are characterised here at the fast and slow default
corners on small grids: delay and transition on the shipped delay index's
slews 1 and 3 and loads 1 and 2 (2 x 2, as the fault case), timing checks
on the first two shipped constraint slews (2 x 2 / 2), pin capacitance the
charge over a whole edge (``charge_capacitance``, not the written method's
stage-matched search: at commit 201f52a, 4 workers, that search for the
counter's nine cells at these two corners took 325 s, against 614 s for the
gate's whole sample at its two corners; CI runs it on the gate's sample at
tt_0p90V_25C and typ_1p20V_25C, and UNMET.toml's row
``ci-capacitance-fast-slow`` says what it no longer runs).  These libraries are test inputs of the SDF machinery, not a
written library.  Real ngspice numbers, cheap enough for every CI
run: the audit compares the SDF with OpenSTA's reading of these same
libraries (counts, annotation, check values recomputed from their tables),
not with SPICE, so the coarse grids do not enter it.

``make test`` builds this after the gate's sample (``osprey-latch
gate-build``), so the test (tests/test_sdf_counter.py) only reads the cache.
"""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from pathlib import Path

from .corners import ROLES, load_corners
from .kit import Kit
from .spec import SDF_DRIVER, SDF_LOAD
from .spice import RunStats

TOP = "counter4"
DRIVERS = (SDF_DRIVER[0], SDF_LOAD[0])   # write-sdf's input driver and output load cells (spec)
PROBE_Q = "q[0]"
SMALL_DELAY = "TIMING_DELAY_2x2_counter"
SMALL_CONSTRAINT = "CONSTRAINT_2x2_counter"
SMALL_MPW = "mpw_CONSTRAINT_2_counter"


class LibArgs:
    """A case's libraries as the SDF commands take them."""
    corners: dict                 # role -> sdf.writer.CornerLib

    def lib_args(self) -> list[str]:
        """``--lib ROLE=PATH`` for every role."""
        return [a for r in ROLES for a in ("--lib", f"{r}={self.corners[r].lib}")]


@dataclass
class CounterCase(LibArgs):
    netlist: Path                 # counter4 mapped by Yosys onto the typ library
    top: str
    corners: dict                 # role -> sdf.writer.CornerLib
    cells: list[str]              # the cells characterised at fast and slow
    probe: str                    # the dfrbp_2 instance driving q[0]


def design() -> Path:
    from .liberty.check import COUNTER
    return COUNTER


def small_header(kit: Kit):
    """The project's header with the 2 x 2 delay and 2 x 2 / 2 check templates
    added and selected (index values of the shipped templates)."""
    from .header import CONSTRAINT_TEMPLATE, DELAY_TEMPLATE, MPW_TEMPLATE, Template, header_for
    h = header_for(kit)
    d, c, m = (h.templates[n] for n in (DELAY_TEMPLATE, CONSTRAINT_TEMPLATE, MPW_TEMPLATE))
    slews, loads = d.index
    cs = tuple(c.index[0][:2])
    new = {SMALL_DELAY: Template(SMALL_DELAY, d.variables, ((slews[0], slews[2]), (loads[0], loads[1]))),
           SMALL_CONSTRAINT: Template(SMALL_CONSTRAINT, c.variables, (cs,) * len(c.index)),
           SMALL_MPW: Template(SMALL_MPW, m.variables, (cs,) * len(m.index))}
    return dataclasses.replace(h, templates={**h.templates, **new}, delay_name=SMALL_DELAY,
                               constraint_name=SMALL_CONSTRAINT, mpw_name=SMALL_MPW)


def small_libraries(cells: list, corners: list, kit: Kit, work: Path, h, stats: RunStats, quiet: bool) -> dict:
    """``cells`` at ``corners`` on the header ``h`` (delay and transition;
    timing checks for the sequential ones), the charge capacitance as pin
    capacitance, one merged library per corner under ``work/lib``: role ->
    :class:`osprey_latch.sdf.writer.CornerLib`."""
    from .characterise import characterise
    from .header import header_for
    from .liberty.lef import cell_area
    from .liberty.writer import build_fragment, library_name, merge_fragments
    from .results import load as load_results, result_path
    from .sdf.writer import CornerLib
    from .spice import atomic_write
    from .measure.capacitance import charge_as_written
    seq, comb = [c for c in cells if c.checks], [c for c in cells if not c.checks]
    # pin capacitance: the charge over a whole edge (its slews from the project's grid), not the
    # written method's stage-matched search, which CI runs on the gate's sample at tt_0p90V_25C
    # and typ_1p20V_25C (these libraries are test inputs of the SDF machinery; see the module doc)
    characterise(cells, corners, kit, what=("charge-capacitance",), out_dir=work / "cap", h=header_for(kit),
                 stats=stats, quiet=quiet)
    if seq:
        characterise(seq, corners, kit, what=("delay", "constraints"), out_dir=work / "results", h=h,
                     stats=stats, quiet=quiet)
    if comb:
        characterise(comb, corners, kit, what=("delay",), out_dir=work / "results", h=h, stats=stats, quiet=quiet)
    out = {}
    for corner in corners:
        frags = []
        for cell in cells:
            p = result_path(corner.name, cell.name, work / "results")
            res = load_results(p)
            res["capacitance"] = charge_as_written(
                load_results(result_path(corner.name, cell.name, work / "cap"))["charge_capacitance"])
            f = work / "lib" / corner.name / f"{cell.name}.lib"
            atomic_write(f, build_fragment(cell, res, h, corner, cell_area(kit, cell.name), p))
            frags.append(f)
        out[corner.role] = CornerLib(corner, merge_fragments(frags, work / "lib" / f"{library_name(corner.name)}.lib"))
    return out


def build(gb=None, quiet: bool = True, stats: RunStats | None = None) -> CounterCase:
    """The counter mapped onto the gate's typ library and its cells' fast and
    slow libraries (cached ngspice runs); ``gb`` is the gate's build
    (:func:`osprey_latch.gate.build` when not given)."""
    from . import gate
    from .cells import load_cell
    from .sdf.netlist import read_netlist
    from .sdf.synth import yosys_map
    from .sdf.writer import CornerLib
    gb = gb if gb is not None else gate.build(quiet=quiet)
    stats = stats if stats is not None else RunStats()
    kit = Kit.from_env()
    cs = load_corners()
    by_role = cs.by_role(list(cs.default))
    if by_role["typ"].name != gate.NEW_CORNER:
        raise ValueError(f"the typ default corner is {by_role['typ'].name}; the gate builds {gate.NEW_CORNER}")
    work = Path(gb.base) / "counter"
    typ_lib = gb.libs[gate.NEW_CORNER]
    net = work / f"{TOP}.v"
    yosys_map(design(), TOP, typ_lib, net)
    mod = read_netlist(net).top(TOP)
    names = sorted({i.cell for i in mod.instances} | set(DRIVERS))
    probe = next((i for i in mod.instances if i.pins.get("Q", "").replace(" ", "") == PROBE_Q), None)
    if probe is None or probe.cell != "sg13g2_dfrbp_2":
        raise ValueError(f"{net}: no sg13g2_dfrbp_2 drives {PROBE_Q}")
    cells = [load_cell(n, kit) for n in names]
    h = small_header(kit)
    corners = [by_role["fast"], by_role["slow"]]
    if not quiet:
        print(f"[gate counter] {TOP} on {typ_lib.name}: {', '.join(names)} at "
              f"{', '.join(c.name for c in corners)} (2x2 delay, 2x2 / 2 check grids)", flush=True)
    out = {"typ": CornerLib(by_role["typ"], typ_lib)}
    out.update(small_libraries(cells, corners, kit, work, h, stats, quiet))
    return CounterCase(net, TOP, {r: out[r] for r in ROLES}, names, probe.name)
