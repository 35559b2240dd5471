"""The 4-bit counter's (fast:typ:slow) SDF.

The committed sample (``samples/counter4.{v,sdf}``, ``osprey-latch
sdf-report`` on the main job's libraries): its header names the default
corners, Icarus -T min / typ / max reproduce the triplets of the probed
flop's CLK->Q, and every IOPATH and check it holds is the one the Liberty
arcs of its cells ask for, read back by OpenSTA without a warning.

In CI the libraries are what CI builds (``osprey_latch.gate_counter``: the
gate's ``tt_0p90V_25C`` library as typ, the counter's cells at the fast and
slow default corners on small grids): the counter is mapped, its SDF written
and audited in full (counts, OpenSTA annotation, every check value
recomputed from the three libraries).  ``make test`` builds those libraries
before pytest (``osprey-latch gate-build``), so here they come from the cache.
"""
from collections import Counter
from pathlib import Path

import pytest

from osprey_latch.cli import main
from osprey_latch.corners import ROLES, load_corners
from osprey_latch.sdf.netlist import read_netlist
from osprey_latch.sdf.parse import parse_sdf
from osprey_latch.sdf.proofs import design_edges
from tools import tool

ROOT = Path(__file__).resolve().parents[1]
SAMPLE_V, SAMPLE_SDF = ROOT / "samples" / "counter4.v", ROOT / "samples" / "counter4.sdf"


@pytest.fixture(scope="module")
def case(gb):
    from osprey_latch import gate_counter
    tool("yosys")
    return gate_counter.build(gb)


def test_sample_header_names_the_default_corners():
    s = parse_sdf(SAMPLE_SDF)
    cs = load_corners()
    by = cs.by_role(list(cs.default))
    assert s.header["PROCESS"] == ":".join(by[r].name for r in ("fast", "typ", "slow"))
    assert s.header["VOLTAGE"].values == tuple(by[r].vdd for r in ("fast", "typ", "slow"))
    assert s.header["TIMESCALE"] == "1ns"


def test_icarus_min_typ_max_equal_the_triplet_of_the_probed_flop(tmp_path):
    tool("iverilog", "vvp")
    mod = read_netlist(SAMPLE_V).top("counter4")
    flop = next(i for i in mod.instances if i.pins.get("Q") == "q[0]")
    assert flop.cell == "sg13g2_dfrbp_2"
    rows = {r.mtm: r for r in design_edges(SAMPLE_V, SAMPLE_SDF, tmp_path, instance=flop.name, clock="clk",
                                           reset="rst_n", sets={"en": "1'b1"}, top="counter4")}
    for r in rows.values():
        assert r.ok, r
        assert r.rise_meas == pytest.approx(r.rise_sdf, abs=1e-9)
        assert r.fall_meas == pytest.approx(r.fall_sdf, abs=1e-9)
    # the three selections are different numbers: fast < typ < slow
    assert rows["min"].rise_meas < rows["typ"].rise_meas < rows["max"].rise_meas
    assert rows["min"].fall_meas < rows["typ"].fall_meas < rows["max"].fall_meas


def test_ci_case_is_the_samples_design_at_the_default_corners(case):
    """The counter CI maps onto the gate's typ library is the sample's netlist
    (same cells, same count), and the three libraries are the default corners."""
    cs = load_corners()
    by = cs.by_role(list(cs.default))
    assert {r: case.corners[r].corner.name for r in ROLES} == {r: by[r].name for r in ROLES}
    cells = Counter(i.cell for i in read_netlist(case.netlist).top("counter4").instances)
    assert cells == Counter(i.cell for i in read_netlist(SAMPLE_V).top("counter4").instances)
    assert cells["sg13g2_dfrbp_2"] == 4


def test_counter_sdf_on_the_ci_libraries_passes_the_full_audit(case, tmp_path, capsys):
    tool("sta", "yosys")
    sdf = tmp_path / "counter4.sdf"
    assert main(["write-sdf", "--netlist", str(case.netlist), "--top", case.top, "--out", str(sdf),
                 *case.lib_args()]) == 0
    counts = parse_sdf(sdf)
    kinds = Counter(k.kind for c in counts.cells for k in c.checks)
    assert kinds["SETUPHOLD"] > 0 and kinds["RECREM"] > 0 and kinds["WIDTH"] > 0, kinds   # checks to prove
    capsys.readouterr()
    rc = main(["sdf-audit", "--sdf", str(sdf), "--netlist", str(case.netlist), "--top", case.top,
               *case.lib_args()])
    out = capsys.readouterr()
    assert rc == 0, out.out + out.err
    assert "| report_annotated_delay | cell arcs |" in out.out
    proof = next(l for l in out.out.splitlines() if l.startswith("check values recomputed"))
    n_ok, n = proof.split(": ")[1].split()[0].split("/")
    assert n_ok == n and int(n) > 0, proof


def test_committed_sample_has_every_arc_of_the_typ_library_and_no_other(case, capsys):
    """The sample as committed against the arcs of the gate's typ library (the
    same cell descriptions as the main job's): counts and OpenSTA read-back.
    Its values come from the main job's libraries, so the value proof is the
    previous test's, on the SDF written from the CI libraries."""
    tool("sta")
    rc = main(["sdf-audit", "--sdf", str(SAMPLE_SDF), "--netlist", str(SAMPLE_V), "--top", "counter4",
               "--no-prove-checks", *case.lib_args()])
    out = capsys.readouterr()
    assert rc == 0, out.out + out.err
    assert "| report_annotated_check |" in out.out
