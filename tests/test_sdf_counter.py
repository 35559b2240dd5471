"""The committed sample: the Yosys-mapped 4-bit counter and its (fast:typ:slow)
SDF from this project's Liberty (osprey-latch sdf-report).  Icarus -T min /
typ / max must reproduce the triplets of the probed flop's CLK->Q; with the
Liberty built (make libs), the audit, OpenSTA read-back and check proof must
pass on the sample as committed."""
from pathlib import Path

import pytest

from osprey_latch.cli import main
from osprey_latch.corners import load_corners
from osprey_latch.sdf.netlist import read_netlist
from osprey_latch.sdf.parse import parse_sdf
from osprey_latch.sdf.proofs import design_edges

ROOT = Path(__file__).resolve().parents[1]
SAMPLE_V, SAMPLE_SDF = ROOT / "samples" / "counter4.v", ROOT / "samples" / "counter4.sdf"

pytestmark = pytest.mark.skipif(not SAMPLE_SDF.is_file(), reason="samples/counter4.sdf not made yet "
                                                                  "(osprey-latch sdf-report)")


def test_sample_header_names_the_default_corners():
    s = parse_sdf(SAMPLE_SDF)
    cs = load_corners()
    by = cs.by_role(list(cs.default))
    assert s.header["PROCESS"] == ":".join(by[r].name for r in ("fast", "typ", "slow"))
    assert s.header["VOLTAGE"].values == tuple(by[r].vdd for r in ("fast", "typ", "slow"))
    assert s.header["TIMESCALE"] == "1ns"


def test_icarus_min_typ_max_equal_the_triplet_of_the_probed_flop(tmp_path):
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


def _libs():
    from osprey_latch.sdf.cmdutil import lib_path
    cs = load_corners()
    return [lib_path(n, ROOT / "build" / "lib") for n in cs.default]


@pytest.mark.skipif(not all(p.is_file() for p in _libs()), reason="build/lib Liberty not built (make libs)")
def test_sample_passes_the_audit_against_the_built_liberty(capsys, monkeypatch):
    monkeypatch.setenv("OSPREY_BUILD", str(ROOT / "build"))
    rc = main(["sdf-audit", "--sdf", str(SAMPLE_SDF), "--netlist", str(SAMPLE_V), "--top", "counter4"])
    out = capsys.readouterr()
    assert rc == 0, out.err
    assert "| report_annotated_delay | cell arcs |" in out.out
