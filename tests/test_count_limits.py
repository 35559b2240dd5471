"""Every ngspice run is bounded by a count of time points
(derived from the deck's own .tran line), never by seconds; a run past its
bound is an error naming the deck, on the shared library and on the fallback
path alike; each worker works in its own run folder."""
import os
import re
from pathlib import Path

import pytest

from osprey_latch import ngshared, spice
from osprey_latch.circuit import TranSpec, spice_number, tran_spec
from osprey_latch.spice import Job, SpiceError, point_limit, run_deck, run_jobs, run_shared

from test_foundation_spice import inverter_job

PACKAGE = Path(spice.__file__).parent
RING_STOP = "40n"


@pytest.fixture
def own_sessions(monkeypatch):
    """This test's shared-library sessions are its own (a halted run retires
    one; the process's other tests keep theirs)."""
    monkeypatch.setattr(ngshared, "_SESSIONS", {})
    monkeypatch.setattr(ngshared, "_STARTED", 0)


def ring_deck(kit, stop: str, tmax: str = "100p") -> str:
    """A 3-stage ring oscillator (nand2 enable + 2 inverters of the kit): it
    never settles, so its transient needs time points all along (measured:
    1170 points in 2 ns, 5733 in 10 ns at a 100 ps maximum step)."""
    return "\n".join([
        "* osprey-latch test: ring oscillator", f".lib {kit.corner_lib} mos_tt", f".include {kit.cell_netlist}",
        ".temp 25", ".option reltol=1e-05 trtol=0.3", "VVDD vdd 0 1.2", "VVSS vss 0 0", "VEN en 0 PWL(0 0 10p 1.2)",
        "X0 r1 en r0 vdd vss sg13g2_nand2_1", "X1 r2 r1 vdd vss sg13g2_inv_1", "X2 r0 r2 vdd vss sg13g2_inv_1",
        f".tran 1p {stop} 0 {tmax}", ".meas tran v1n FIND v(r0) AT=1n", ".end", ""])


# ---------------------------------------------------------------- the .tran line
def test_tran_spec_reads_the_deck_line(kit, header, corners):
    job = inverter_job(kit, corners["typ_1p20V_25C"], header)
    line = next(l for l in job.deck.splitlines() if l.startswith(".tran"))
    assert line.split()[3:] == ["0", "100p"]
    spec = tran_spec(job.deck)
    assert spec.step == pytest.approx(1e-12) and spec.tmax == pytest.approx(100e-12)
    assert spec.stop == pytest.approx(spice_number(line.split()[2]))
    assert spec.max_step == pytest.approx(100e-12)
    # without tmax ngspice steps at most min(tstep, span / 50)
    assert TranSpec(1e-12, 10e-9).max_step == pytest.approx(1e-12)
    assert TranSpec(1e-9, 10e-9).max_step == pytest.approx(0.2e-9)
    assert [spice_number(x) for x in ("5786.217p", "5.8n", "1e-9", "2meg", "10fs")] == \
        pytest.approx([5786.217e-12, 5.8e-9, 1e-9, 2e6, 10e-15])


@pytest.mark.parametrize("change, why", [
    (lambda d: re.sub(r"^\.tran.*$", "", d, flags=re.M), "0 .tran lines"),
    (lambda d: re.sub(r"^(\.tran.*)$", r"\1\n\1", d, flags=re.M), "2 .tran lines"),
    (lambda d: d.replace(".end\n", ".control\nrun\n.endc\n.end\n"), ".control"),
    (lambda d: d.replace(".end\n", ".dc vvdd 0 1.2 0.1\n.end\n"), ".dc"),
])
def test_a_deck_that_cannot_be_bounded_is_refused(kit, header, corners, tmp_cache, change, why):
    job = inverter_job(kit, corners["typ_1p20V_25C"], header)
    bad = Job("unbounded", change(job.deck), job.expect)
    with pytest.raises(ValueError, match=re.escape(why)):
        tran_spec(bad.deck)
    with pytest.raises(SpiceError) as e:
        run_jobs([bad], kit, quiet=True)
    assert "cannot bound the run" in e.value.reason and why in e.value.reason
    assert e.value.deck.is_file() and e.value.deck.read_text() == bad.deck


def test_bound_scales_with_stop_over_max_step():
    a = point_limit(TranSpec(1e-12, 10e-9, 0, 100e-12))
    b = point_limit(TranSpec(1e-12, 20e-9, 0, 100e-12))
    c = point_limit(TranSpec(1e-12, 10e-9, 0, 1e-12))
    assert a < b < c
    assert b - a == spice.POINTS_PER_SPAN * 100
    assert c - a == spice.POINTS_PER_SPAN * (10000 - 100)


# ---------------------------------------------------------------- at and past the bound
@pytest.mark.parametrize("shared", ["1", "0"])
def test_at_the_bound_passes_one_past_fails(kit, header, corners, tmp_cache, monkeypatch, own_sessions, shared):
    """An ordinary deck takes n time points: with a bound of n it passes with
    its numbers; with a bound of n - 1 it stops with an error naming the deck
    and the count, on the shared library and on the fallback path."""
    monkeypatch.setenv("OSPREY_SHARED", shared)
    job = inverter_job(kit, corners["typ_1p20V_25C"], header)
    free = run_jobs([job], kit, quiet=True, n_jobs=1)[0]
    n = free["points"]
    assert n > 20 and bool(free.get("shared")) == (shared == "1")
    assert n <= point_limit(tran_spec(job.deck))
    monkeypatch.setenv("OSPREY_CACHE", str(tmp_cache) + "-2")
    monkeypatch.setattr(spice, "point_limit", lambda spec: n)
    at = run_jobs([job], kit, quiet=True, n_jobs=1)[0]
    assert at["cached"] is False and at["points"] == n and at["measures"] == free["measures"]
    monkeypatch.setenv("OSPREY_CACHE", str(tmp_cache) + "-3")
    monkeypatch.setattr(spice, "point_limit", lambda spec: n - 1)
    with pytest.raises(SpiceError) as e:
        run_jobs([job], kit, quiet=True, n_jobs=1)
    assert e.value.reason.startswith(f"transient exceeded {n - 1} time points (stop ")
    assert "max step 100p)" in e.value.reason
    assert e.value.deck.is_file() and e.value.deck.read_text() == job.deck
    assert e.value.deck.is_relative_to(Path(os.environ["OSPREY_BUILD"]) / "failed")
    assert str(e.value.deck) in str(e.value) and e.value.name == job.name
    assert not list(Path(str(tmp_cache) + "-3").rglob("*.json"))          # never cached
    # the next deck runs again, on a fresh library when the halted one was retired
    monkeypatch.setattr(spice, "point_limit", lambda spec: n)
    again = run_jobs([job], kit, quiet=True, n_jobs=1)[0]
    assert again["measures"] == free["measures"] and bool(again.get("shared")) == (shared == "1")


def test_a_deck_past_its_real_bound_fails_on_both_paths(kit, tmp_cache, own_sessions):
    """A ring oscillator never settles: over a long enough span it needs more
    time points than the bound allows, and stops with an error naming it,
    both on the worker's library and run whole in its own process."""
    job = Job("ring", ring_deck(kit, RING_STOP), expect=("v1n",))
    spec = tran_spec(job.deck)
    limit = point_limit(spec)
    with pytest.raises(SpiceError) as e:
        run_shared(job, kit, "test")
    assert e.value.reason == f"transient exceeded {limit} time points (stop {RING_STOP}, max step 100p)"
    assert e.value.deck.read_text() == job.deck and "stopped after" in (e.value.deck.parent / "ngspice.out").read_text()
    with pytest.raises(SpiceError) as e2:
        run_deck(job, kit)
    assert e2.value.reason == e.value.reason
    assert "point limit" in (e2.value.deck.parent / "ngspice.out").read_text()
    # a short span of the same circuit is an ordinary run, the same on both paths
    short = Job("ring-short", ring_deck(kit, "2n"), expect=("v1n",))
    a, b = run_shared(short, kit, "test"), run_deck(short, kit)
    assert a["shared"] and a["measures"] == pytest.approx(b["measures"], rel=1e-5)
    assert 0 < a["points"] < point_limit(tran_spec(short.deck))


# ---------------------------------------------------------------- run folders
def test_each_worker_works_in_its_own_run_folder(kit, header, corners, tmp_cache, monkeypatch):
    monkeypatch.setenv("OSPREY_SHARED", "0")         # every deck in a subfolder of its worker's folder
    corner = corners["typ_1p20V_25C"]
    jobs = [inverter_job(kit, corner, header, extra_comment=f" {k}") for k in range(4)]
    seen = []
    real = spice._ngspice

    def spy(deck_text, kit_, limit):
        folder = spice.run_dir()
        seen.append((os.getpid(), folder))
        return real(deck_text, kit_, limit)
    monkeypatch.setattr(spice, "_ngspice", spy)
    run_jobs(jobs, kit, quiet=True, n_jobs=1)
    build = Path(os.environ["OSPREY_BUILD"]).resolve()
    assert seen and all(f == build / "run" / str(p) for p, f in seen)
    assert {f for _, f in seen} == {build / "run" / str(os.getpid())}
    assert list(spice.run_dir().iterdir()) == []          # each deck's subfolder is gone after its run
    # pool workers: each its own folder under the same build folder (loky workers keep the environment
    # they started with; the build folder travels with each task)
    monkeypatch.setenv("OSPREY_SHARED", "1")
    monkeypatch.setenv("OSPREY_CACHE", str(tmp_cache) + "-pool")
    more = [inverter_job(kit, corner, header, extra_comment=f" pool {k}") for k in range(4)]
    res = run_jobs(more, kit, quiet=True, n_jobs=2)
    assert all(r["cached"] is False and r["shared"] for r in res)
    folders = [d for d in (build / "run").iterdir() if d.name != str(os.getpid())]
    assert 1 <= len(folders) <= 2 and all(d.name.isdigit() for d in folders)       # one per worker process
    assert len(list(Path(str(tmp_cache) + "-pool").rglob("*.json"))) == 4


# ---------------------------------------------------------------- no clock in product code
def test_no_wall_clock_limit_in_product_code():
    pat = re.compile(r"timeout *= *[0-9A-Z_]|threading\.Timer|TIMEOUT_S|timeout=|Timer\(")
    found = [f"{p.relative_to(PACKAGE)}:{n}: {l.strip()}" for p in sorted(PACKAGE.rglob("*.py"))
             for n, l in enumerate(p.read_text().splitlines(), 1) if pat.search(l)]
    assert found == []


def test_icarus_refuses_a_testbench_without_finish(tmp_path):
    from osprey_latch.sdf.icarus import SimError, run_icarus
    tb = tmp_path / "tb.v"
    tb.write_text("`timescale 1ns/1ps\nmodule tb; reg c = 0; always #1 c = ~c; endmodule\n")
    with pytest.raises(SimError, match=r"no \$finish"):
        run_icarus([tb], "tb", "typ", workdir=tmp_path)


def test_the_generated_edge_testbench_ends_with_finish():
    from importlib import resources
    text = (resources.files("osprey_latch") / "verilog" / "templates" / "edge_tb.v.j2").read_text()
    # the initial block ends the run after a fixed number of clock periods
    assert re.search(r"initial begin\n(?:.*\n)*?\s*#\{\{ period \* cycles \}\} \$display\(\"OSPREY_DONE %0d\", n_edges\);"
                     r"\n\s*\$finish;\n\s*end\n", text)


def test_yosys_runs_with_tmpdir_tmp(monkeypatch, tmp_path):
    """Yosys has no time-out, so it runs where abc does not hang (measured:
    TERM unset and a TMPDIR other than /tmp hung abc)."""
    from osprey_latch.liberty import check
    from osprey_latch.sdf import synth
    monkeypatch.delenv("TERM", raising=False)
    monkeypatch.setenv("TMPDIR", str(tmp_path / ("x" * 60)))
    seen = []
    real = synth.subprocess.run

    def spy(cmd, **kw):
        seen.append(kw.get("env", {}).get("TMPDIR"))
        return real(cmd, **kw)
    monkeypatch.setattr(synth.subprocess, "run", spy)
    monkeypatch.setattr(check.subprocess, "run", spy)
    run = check.run_yosys("help", tmp_path)
    assert run.rc == 0 and seen == ["/tmp"]
