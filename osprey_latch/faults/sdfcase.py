"""The design, three corner libraries and correct SDF the SDF faults start from.

Two sources:

* ``built``: the project's libraries in ``build/lib`` for the default fast /
  typ / slow corners (``make libs``) and the 4-bit counter mapped onto the typ
  one by Yosys -- what ``osprey-latch sdf-report`` uses;
* ``small``: when those are absent (a fresh clone, CI), ``sg13g2_dfrbp_2`` and
  ``sg13g2_buf_1`` characterised here at the three default corners on a 2 x 2
  grid (values of the shipped index: slews 0.0186 / 0.174 ns, loads 0.001 /
  0.0234 pF -- the instances' slews and loads fall inside or near it) and a
  one-bit counter (a ``dfrbp_2`` whose Q_N feeds its D).  Real ngspice
  numbers, cheap enough for every test run: the SDF checks compare the SDF
  with OpenSTA's reading of the same libraries, not with SPICE, so the grid's
  coarseness does not enter them.
"""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from pathlib import Path

from ..corners import ROLES, load_corners
from ..kit import Kit
from ..spice import RunStats, atomic_write

SMALL_CELLS = ("sg13g2_dfrbp_2", "sg13g2_buf_1")
SMALL_GRID = ((0.0186, 0.174), (0.001, 0.0234))
SMALL_TEMPLATE = "TIMING_DELAY_2x2_faults"

TOGGLE = """\
// One-bit counter: Q_N feeds D, so Q toggles on every rising clock edge.
module counter1 (clk, rst_n, q);
  input clk;
  input rst_n;
  output q;
  wire qn;
  sg13g2_dfrbp_2 u_ff (.CLK(clk), .D(qn), .Q(q), .Q_N(qn), .RESET_B(rst_n));
endmodule
"""


@dataclass
class SdfCase:
    source: str                   # "built" or "small"
    netlist: Path
    top: str
    corners: dict                 # role -> sdf.writer.CornerLib
    probe: str                    # the dfrbp_2 instance whose CLK->Q is probed
    clock: str = "clk"
    reset: str | None = "rst_n"
    sets: dict = dataclasses.field(default_factory=dict)

    def describe(self) -> str:
        libs = ", ".join(f"{r} `{self.corners[r].lib.name}`" for r in ROLES)
        if self.source == "built":
            return (f"the project's libraries in build/lib ({libs}); design `{self.top}` "
                    f"(tests/cases/counter4_areset.v mapped by Yosys onto the typ library)")
        return (f"dfrbp_2 + buf_1 characterised here at the default corners on a 2x2 grid "
                f"(slews {SMALL_GRID[0]} ns, loads {SMALL_GRID[1]} pF) ({libs}); design `{self.top}` "
                f"(one dfrbp_2, Q_N -> D)")


def small_header(kit: Kit):
    from ..header import Template, header_for
    h = header_for(kit)
    t = Template(SMALL_TEMPLATE, h.delay.variables, SMALL_GRID)
    return dataclasses.replace(h, templates={**h.templates, SMALL_TEMPLATE: t}, delay_name=SMALL_TEMPLATE)


def default_corners() -> dict:
    cs = load_corners()
    by = cs.by_role(list(cs.default))
    return {r: by[r] for r in ROLES}


def small_libraries(kit: Kit, work: Path, stats: RunStats | None = None) -> dict:
    """role -> CornerLib: dfrbp_2 + buf_1 at the default corners, 2x2 grid."""
    from ..cells import load_cell
    from ..characterise import characterise
    from ..liberty.lef import cell_area
    from ..liberty.writer import build_fragment, library_name, merge_fragments
    from ..results import load as load_results
    from ..sdf.writer import CornerLib
    from ..header import header_for
    from ..measure.capacitance import charge_as_written
    h = small_header(kit)
    cells = [load_cell(c, kit) for c in SMALL_CELLS]
    out = {}
    for role, corner in default_corners().items():
        # pin capacitance: the charge over a whole edge (its slews from the project's grid), as
        # the counter's small libraries (osprey_latch.gate_counter); delay tables on the small grid
        caps = characterise(cells, [corner], kit, what=("charge-capacitance",), out_dir=work / "cap",
                            h=header_for(kit), stats=stats, quiet=True)
        paths = characterise(cells, [corner], kit, what=("delay",), out_dir=work / "results", h=h,
                             stats=stats, quiet=True)
        frags = []
        for cell, p, cp in zip(cells, paths, caps):
            res = load_results(p)
            res["capacitance"] = charge_as_written(load_results(cp)["charge_capacitance"])
            f = work / "lib" / corner.name / f"{cell.name}.lib"
            atomic_write(f, build_fragment(cell, res, h, corner, cell_area(kit, cell.name), p))
            frags.append(f)
        lib = merge_fragments(frags, work / "lib" / f"{library_name(corner.name)}.lib")
        out[role] = CornerLib(corner, lib)
    return out


def small_case(kit: Kit, work: Path, stats: RunStats | None = None) -> SdfCase:
    work = Path(work)
    corners = small_libraries(kit, work, stats)
    net = work / "counter1.v"
    atomic_write(net, TOGGLE)
    return SdfCase("small", net, "counter1", corners, "u_ff")


def built_libraries(lib_dir: Path | None = None) -> dict | None:
    from ..commands.liberty import library_path
    from ..sdf.writer import CornerLib
    out = {}
    for role, corner in default_corners().items():
        p = library_path(corner.name, lib_dir)
        if not p.is_file():
            return None
        out[role] = CornerLib(corner, p)
    return out


def built_case(work: Path, lib_dir: Path | None = None) -> SdfCase | None:
    """The counter on build/lib, or None when a default corner's library is missing."""
    from importlib import resources
    from ..sdf.netlist import read_netlist
    from ..sdf.synth import yosys_map
    corners = built_libraries(lib_dir)
    if corners is None:
        return None
    design = Path(str(resources.files("osprey_latch"))).parent / "tests" / "cases" / "counter4_areset.v"
    net = Path(work) / "counter4.v"
    net.parent.mkdir(parents=True, exist_ok=True)
    yosys_map(design, "counter4", corners["typ"].lib, net)
    mod = read_netlist(net).top("counter4")
    flops = [i for i in mod.instances if i.pins.get("CLK")]
    probe = next((i for i in flops if i.pins.get("Q", "").replace(" ", "") == "q[0]"), None)
    if probe is None or probe.cell != "sg13g2_dfrbp_2":
        raise ValueError(f"{net}: no sg13g2_dfrbp_2 drives q[0]")
    return SdfCase("built", net, "counter4", corners, probe.name, sets={"en": "1'b1"})
