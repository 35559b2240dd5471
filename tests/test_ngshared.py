"""Decks run on a circuit parsed once (libngspice, osprey_latch.ngshared)
give the same numbers as ``ngspice -b`` runs of the same decks, and so do
decks run whole in a process of their own (osprey_latch.ngrun, the fallback);
anything odd sends a deck back to its own process."""
import subprocess
import tempfile
from pathlib import Path

import pytest

from osprey_latch import circuit, ngshared, spice
from osprey_latch.cells import load_cell
from osprey_latch.measure.delay import make_deck
from osprey_latch.spice import parse_measures, point_limit, run_deck, run_dir, run_jobs, run_shared


def ngspice_b(deck: str, kit) -> dict:
    """The deck run by the ``ngspice`` program in batch mode (the reference)."""
    import os
    with tempfile.TemporaryDirectory(prefix="osprey-test-b-") as tmp:
        Path(tmp, "deck.sp").write_text(deck)
        Path(tmp, ".spiceinit").write_text(spice._spiceinit_text(kit))
        env = dict(os.environ, PDK_ROOT=str(kit.pdk_root), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp, env=env, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    return parse_measures(p.stdout)


def session(kit):
    env = {"PDK_ROOT": str(kit.pdk_root), "PDK": "ihp-sg13g2"}
    return ngshared.Session(spice._spiceinit_text(kit), env, run_dir())


@pytest.fixture(scope="module")
def nand_jobs(kit, header, corners):
    """nand2_1 delay decks of both input arcs at three (slew, load) points:
    waveforms, loads, and which input is a constant differ between decks of
    the same circuit."""
    cell = load_cell("sg13g2_nand2_1", kit)
    a, b = cell.delay_arcs[:2]
    corner = corners["typ_1p20V_25C"]
    return [make_deck(cell, arc, header, corner, kit, header.delay_slews[si], [header.delay_loads[li]]).job
            for arc, si, li in ((a, 0, 3), (b, 4, 3), (a, 8, 10))]


def test_split_one_circuit(nand_jobs):
    sp = [circuit.split(j.deck) for j in nand_jobs]
    assert all(s is not None for s in sp)
    assert len({s.signature for s in sp}) == 1          # same circuit ...
    assert len({tuple(s.alters) for s in sp}) == 3      # ... three different waveforms/loads
    alters = [a for s in sp for a in s.alters]
    assert sum(a.startswith("@va[pwl]") for a in alters) == 3 and sum(a.startswith("@vb[pwl]") for a in alters) == 3
    assert not any(a.startswith("@vvdd") for a in alters)          # supplies are part of the circuit
    assert "@vb[pwl] = [ 0 1.2 ]" in sp[0].alters                   # B held high while A moves
    other = nand_jobs[0].deck.replace("\n.temp 25\n", "\n.temp 26\n")
    assert circuit.split(other).signature != sp[0].signature


def test_shared_and_fallback_equal_ngspice_b(kit, nand_jobs, tmp_cache):
    # twice round: the second pass reuses the parsed circuit after other decks ran on it
    for rnd in range(2):
        for job in nand_jobs:
            got = run_shared(job, kit, "test")
            assert got is not None and got["shared"]
            ref = ngspice_b(job.deck, kit)
            names = [m.split()[2] for m in circuit.split(job.deck).measures]
            assert len(names) >= 8
            runs = [("shared", got["measures"])]
            if rnd == 0:
                whole = run_deck(job, kit)
                assert whole["points"] == got["points"]       # the same transient, counted the same
                runs.append(("fallback", whole["measures"]))
            for how, m in runs:
                for n in names:
                    # printed with 7 significant digits; measured: equal to ~2e-6
                    assert m[n] == pytest.approx(ref[n], rel=1e-5, abs=1e-6), (how, job.name, n)
            assert 0 < got["points"] <= point_limit(circuit.tran_spec(job.deck))


def test_rejected_alter_is_not_trusted(kit, nand_jobs, monkeypatch):
    """An alter ngspice refuses would leave the previous run's waveform in
    place: the run is refused and the library is not used again in this
    process (the deck then runs on its own)."""
    sess = session(kit)
    assert sess.run(nand_jobs[0].deck, 10**6) is not None
    real = circuit.split

    def corrupt(deck):
        sp = real(deck)
        sp.alters[0] = "@vnosuch[pwl] = [ 0 0 1n 1.2 ]"
        return sp
    monkeypatch.setattr(circuit, "split", corrupt)
    assert sess.run(nand_jobs[1].deck, 10**6) is None
    assert sess.broken
    monkeypatch.setattr(circuit, "split", real)
    assert sess.run(nand_jobs[1].deck, 10**6) is None     # (the worker then starts a fresh one)


def test_run_jobs_shared_and_cached(kit, nand_jobs, tmp_cache):
    first = run_jobs(nand_jobs, kit, n_jobs=1, quiet=True)
    again = run_jobs(nand_jobs, kit, n_jobs=1, quiet=True)
    assert [r["cached"] for r in first] == [False] * 3 and [r["cached"] for r in again] == [True] * 3
    assert [r["measures"] for r in first] == [r["measures"] for r in again]


def test_a_command_too_long_for_ngspice_runs_the_deck_whole(kit, nand_jobs, tmp_cache):
    """ngspice cuts a command at 1024 bytes without a word (measured: a 1188
    character alter ran cut short): a deck whose alter would be that long runs
    whole, with the numbers of ngspice -b."""
    job = nand_jobs[0]
    line = next(l for l in job.deck.splitlines() if l.startswith("VA "))
    pwl = line[line.index("PWL(") + 4:-1].split()
    long_pwl = " ".join(f"{spice_number_text(x)}" for x in pwl)
    deck = job.deck.replace(line, f"VA in_a 0 PWL({long_pwl})")
    assert deck != job.deck
    long_job = type(job)(job.name + "-long", deck, job.expect)
    assert max(len(a) for a in circuit.split(deck).alters) + len("alter ") >= ngshared.COMMAND_BYTES
    assert run_shared(long_job, kit, "test") is None
    got = run_jobs([long_job], kit, n_jobs=1, quiet=True)[0]
    assert not got.get("shared")
    ref = ngspice_b(deck, kit)
    assert ref == pytest.approx(ngspice_b(job.deck, kit), rel=1e-6)     # the same waveform, written long
    for n in job.expect:
        assert got["measures"][n.lower()] == pytest.approx(ref[n.lower()], rel=1e-5, abs=1e-6)


def spice_number_text(x: str) -> str:
    """``x`` written with 120 significant digits (the same number, a long text)."""
    from osprey_latch.circuit import spice_number
    return f"{spice_number(x):.120e}"


def test_least_recently_used_circuit_is_removed_and_numbers_do_not_move(kit, header, corners, monkeypatch):
    """Past MAX_CIRCUITS parsed circuits a worker removes the least recently
    used one (not all of them); a deck run again after its circuit was removed
    and parsed anew, or after other circuits ran, gives the same numbers."""
    monkeypatch.setattr(ngshared, "MAX_CIRCUITS", 2)
    corner = corners["typ_1p20V_25C"]
    jobs = []
    for name in ("sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1"):
        cell = load_cell(name, kit)
        jobs.append(make_deck(cell, cell.delay_arcs[0], header, corner, kit, header.delay_slews[2],
                              [header.delay_loads[3]]).job)
    sess = session(kit)
    first = {}
    order = [0, 1, 0, 2, 0, 1, 2, 1]        # 2 evicts 1 (0 was used last), then 1 evicts 0, ...
    for k in order:
        got = sess.run(jobs[k].deck, 10**6, "test")
        assert got is not None and not sess.broken
        assert len(sess.circuits) <= 2
        m = parse_measures(got[0], header=False)
        if k in first:
            assert m == first[k], jobs[k].name
        else:
            first[k] = m
    assert list(sess.circuits)[-1].endswith(circuit.split(jobs[1].deck).signature)   # the last used is newest
    assert len(sess.circuits) == 2
