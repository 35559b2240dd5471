"""The documented SDF example measured in Icarus: (IOPATH A Y (95:112:148)
(88:105:139)) gives 95/88 at -T min, 112/105 at -T typ, 148/139 at -T max."""
import pytest

from osprey_latch.cells import load_cells
from osprey_latch.sdf.proofs import doc_example, sim_testbench
from osprey_latch.sdf.timescale import TimescaleError, check_timescales
from osprey_latch.sdf.parse import parse_sdf
from osprey_latch.verilog import write_models

from conftest import FIXTURES

CASE = FIXTURES / "sdf_doc_example"          # the document's numbers (tests/fixtures/README.md)


def test_min_typ_max_select_the_documented_values(tmp_path):
    rows = {r.mtm: r for r in doc_example(tmp_path, CASE)}
    assert (rows["max"].rise_meas, rows["max"].fall_meas) == pytest.approx((148, 139), abs=1e-6)
    assert (rows["min"].rise_meas, rows["min"].fall_meas) == pytest.approx((95, 88), abs=1e-6)
    assert (rows["typ"].rise_meas, rows["typ"].fall_meas) == pytest.approx((112, 105), abs=1e-6)
    assert all(r.ok for r in rows.values())


def test_a_1ns_model_would_make_148ps_into_148ns_and_is_refused(tmp_path):
    models = tmp_path / "models_1ns.v"
    write_models(models, load_cells(["sg13g2_nand2_1"]), "1ns/1ps")
    sdf = parse_sdf(CASE / "example.sdf")
    problems = check_timescales(sdf, [CASE / "tb.v", models])
    assert len(problems) == 1 and "x1000" in problems[0] and "sg13g2_nand2_1" in problems[0]
    with pytest.raises(TimescaleError, match="x1000"):
        sim_testbench(CASE / "example.sdf", CASE / "tb.v", models, "max", workdir=tmp_path / "w")
    # What Icarus would do without the refusal: the rise delay comes out in ns.
    from osprey_latch.sdf.icarus import run_icarus
    run = run_icarus([CASE / "tb.v", models], "doc_tb", "max", workdir=tmp_path / "raw",
                     defines={"SDF_FILE": f'"{CASE / "example.sdf"}"'})
    rises = [float(l.split()[3]) for l in run.output.splitlines() if l.startswith("OSPREY_EDGE rise")]
    assert rises == pytest.approx([148.0])          # 148 ns, not 0.148 ns


def test_sim_command_runs_the_documented_testbench(tmp_path, capsys):
    from osprey_latch.cli import main
    rc = main(["sim", "--sdf", str(CASE / "example.sdf"), "--tb", str(CASE / "tb.v"), "--mtm", "max,min",
               "--workdir", str(tmp_path)])
    out = capsys.readouterr().out
    assert rc == 0
    assert "OSPREY_EDGE fall 10.139000 0.139000" in out and "OSPREY_EDGE rise 510.148000 0.148000" in out
    assert "OSPREY_EDGE fall 10.088000 0.088000" in out and "OSPREY_EDGE rise 510.095000 0.095000" in out
