"""Cache keys, failures, concurrency, ramp slews."""
import shutil
from pathlib import Path

import pytest

from osprey_latch import spice
from osprey_latch.cells import load_cell
from osprey_latch.decks import Deck, Source, Instance, Cap, Tran
from osprey_latch.kit import Kit
from osprey_latch.measure import stimulus as st
from osprey_latch.spice import Job, SpiceError, run_jobs


def inverter_job(kit, corner, header, extra_comment="", subckt="sg13g2_inv_1", slew=0.0966):
    """A tiny deck: an inverter driven by one ramp, with the ramp's own 20-80 % time measured."""
    tl = st.Timeline({"A": 0})
    tr = header.ramp_time(slew)
    tl.drive("A", 200e-12, 1, tr)
    lo, hi = st.slew_levels(header, corner.vdd, True)
    measures = [dict(kind="delay", name="ramp", trig="in_a", trig_val=lo, trig_dir="RISE",
                     targ="in_a", targ_val=hi, targ_dir="RISE", td=0.0),
                st.delay_measure("tphl", header, corner.vdd, "A", True, "x0_y", False, 0.0)]
    cell = load_cell("sg13g2_inv_1", kit)
    plan = st.DeckPlan(tl, [{"Y": 10e-15}], measures, 200e-12 + tr + 1e-9)
    deck = st.build_deck("inverter test" + extra_comment, cell, corner, kit, plan)
    text = deck.render()
    if subckt != "sg13g2_inv_1":
        text = text.replace(" sg13g2_inv_1\n", f" {subckt}\n")
    return Job("inv-test", text, expect=("ramp", "tphl"))


def cache_files(root: Path):
    return sorted(root.rglob("*.json")) if root.exists() else []


def test_cache_hit_and_reruns(kit, header, corners, tmp_cache, monkeypatch):
    corner = corners["typ_1p20V_25C"]
    job = inverter_job(kit, corner, header)
    r1 = run_jobs([job], kit, quiet=True)[0]
    assert r1["cached"] is False
    r2 = run_jobs([job], kit, quiet=True)[0]
    assert r2["cached"] is True and r2["measures"] == r1["measures"]
    # (a) one character of the deck changes -> runs again
    job2 = Job(job.name, job.deck.replace("inverter test", "inverter tesT"), job.expect)
    assert run_jobs([job2], kit, quiet=True)[0]["cached"] is False
    # (c) the ngspice version string changes -> runs again (only the probe is mocked)
    monkeypatch.setattr(spice, "ngspice_version", lambda: "ngspice-46 (pretend)")
    assert run_jobs([job], kit, quiet=True)[0]["cached"] is False
    assert run_jobs([job], kit, quiet=True)[0]["cached"] is True


def copy_kit(src: Kit, dst_root: Path) -> Kit:
    for rel in ("ihp-sg13g2/libs.tech/ngspice", "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice",
                "ihp-sg13g2/libs.ref/sg13g2_stdcell/doc", "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"):
        s = src.pdk_root / rel
        d = dst_root / rel
        d.parent.mkdir(parents=True, exist_ok=True)
        if rel.endswith("lib"):
            d.mkdir(exist_ok=True)
            shutil.copy(src.shipped_lib("typ_1p20V_25C"), d)   # header only is read
        else:
            shutil.copytree(s, d, symlinks=True)
    return Kit(dst_root)


def test_model_file_change_reruns(kit, header, corners, tmp_cache, tmp_path):
    corner = corners["typ_1p20V_25C"]
    kit2 = copy_kit(kit, tmp_path / "pdk")
    job = inverter_job(kit2, corner, header)
    assert run_jobs([job], kit2, quiet=True)[0]["cached"] is False
    assert run_jobs([job], kit2, quiet=True)[0]["cached"] is True
    # (b) change the content of a file the corner library includes; the deck text is unchanged
    parm = kit2.models_dir / "sg13g2_moslv_parm.lib"
    parm.write_text(parm.read_text() + "\n* edited by a test\n")
    assert run_jobs([job], kit2, quiet=True)[0]["cached"] is False
    # and the OSDI binary
    osdi = kit2.osdi_files()[0]
    osdi.write_bytes(osdi.read_bytes() + b"\0")
    fp = kit2.model_fingerprint()
    assert fp != kit.model_fingerprint()


def test_failed_deck_raises_and_is_not_cached(kit, header, corners, tmp_cache):
    corner = corners["typ_1p20V_25C"]
    job = inverter_job(kit, corner, header, subckt="sg13g2_no_such_cell")
    with pytest.raises(SpiceError) as e:
        run_jobs([job], kit, quiet=True)
    assert "unknown subcircuit" in e.value.reason
    assert e.value.deck.is_file() and "sg13g2_no_such_cell" in e.value.deck.read_text()
    assert str(e.value.deck) in str(e.value)
    assert cache_files(tmp_cache) == []


def test_failed_measure_raises(kit, header, corners, tmp_cache):
    corner = corners["typ_1p20V_25C"]
    job = inverter_job(kit, corner, header)
    # ask for a crossing after the end of the run
    bad = Job(job.name, job.deck.replace("VAL=0.6 TD=0 FALL=1", "VAL=0.6 TD=0 FALL=3"), job.expect)
    with pytest.raises(SpiceError) as e:
        run_jobs([bad], kit, quiet=True)
    assert "measurement failed" in e.value.reason and "tphl" in e.value.reason
    assert cache_files(tmp_cache) == []


def test_ramp_slew_equals_grid(kit, header, corners, tmp_cache):
    corner = corners["tt_0p90V_25C"]
    for slew in (header.delay_slews[0], header.delay_slews[3], header.delay_slews[-1]):
        m = spice.run_one(inverter_job(kit, corner, header, slew=slew), kit)
        measured = header.slew_from_threshold_time(m["ramp"])
        assert measured == pytest.approx(slew, rel=0.01)


def test_concurrent_runs_equal_serial_runs(kit, header, corners, tmp_path, monkeypatch):
    """As many concurrent runs as workers give the numbers (and time points)
    of the same decks run one after another.  (How long they take is a
    figure in reports/foundation.md, `osprey-latch foundation-report`, not a
    test: a test never asserts on wall time.)"""
    corner = corners["typ_1p20V_25C"]
    n = max(2, spice.n_workers())
    cell = load_cell("sg13g2_dfrbp_2", kit)
    from osprey_latch.measure.delay import make_deck
    arc = cell.delay_arcs[0]
    monkeypatch.setenv("OSPREY_BUILD", str(tmp_path / "build"))
    monkeypatch.setenv("OSPREY_CACHE", str(tmp_path / "serial"))
    nl = len(header.delay_loads)
    jobs = [make_deck(cell, arc, header, corner, kit, header.delay_slews[1 + k // nl], [header.delay_loads[k % nl]]).job
            for k in range(n)]                  # distinct decks: none is a cache hit
    serial = run_jobs(jobs, kit, quiet=True, n_jobs=1)
    monkeypatch.setenv("OSPREY_CACHE", str(tmp_path / "concurrent"))
    together = run_jobs(jobs, kit, quiet=True, n_jobs=n)
    assert [r["cached"] for r in serial + together] == [False] * (2 * n)
    assert [r["measures"] for r in together] == [r["measures"] for r in serial]
    assert [r["points"] for r in together] == [r["points"] for r in serial]
    assert len(serial[0]["measures"]) >= 8
