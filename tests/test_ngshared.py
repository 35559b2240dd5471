"""Decks run on a circuit parsed once (libngspice, osprey_latch.ngshared)
give the same numbers as ``ngspice -b`` runs of the same decks; anything odd
sends a deck back to its own process."""
import pytest

from osprey_latch import circuit, ngshared, spice
from osprey_latch.cells import load_cell
from osprey_latch.measure.delay import make_deck
from osprey_latch.spice import run_deck, run_jobs, run_shared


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


def test_shared_equals_single_runs(kit, nand_jobs):
    # twice round: the second pass reuses the parsed circuit after other decks ran on it
    for _ in range(2):
        for job in nand_jobs:
            got = run_shared(job, kit, "test")
            assert got is not None
            alone = run_deck(job, kit)["measures"]
            names = [m.split()[2] for m in circuit.split(job.deck).measures]
            assert len(names) >= 8
            for n in names:
                # printed with 7 significant digits; measured: equal to ~2e-6
                assert got["measures"][n] == pytest.approx(alone[n], rel=1e-5, abs=1e-6), (job.name, n)


def test_rejected_alter_is_not_trusted(kit, nand_jobs, monkeypatch):
    """An alter ngspice refuses would leave the previous run's waveform in
    place: the run is refused and the library is not used again in this
    process (the deck then runs on its own)."""
    sess = ngshared.Session(spice._spiceinit_text(kit), {"PDK_ROOT": str(kit.pdk_root), "PDK": "ihp-sg13g2"})
    assert sess.run(nand_jobs[0].deck, 60, lambda: None) is not None
    real = circuit.split

    def corrupt(deck):
        sp = real(deck)
        sp.alters[0] = "@vnosuch[pwl] = [ 0 0 1n 1.2 ]"
        return sp
    monkeypatch.setattr(circuit, "split", corrupt)
    assert sess.run(nand_jobs[1].deck, 60, lambda: None) is None
    assert sess.broken
    monkeypatch.setattr(circuit, "split", real)
    assert sess.run(nand_jobs[1].deck, 60, lambda: None) is None     # (the worker then starts a fresh one)


def test_run_jobs_shared_and_cached(kit, nand_jobs, tmp_cache):
    first = run_jobs(nand_jobs, kit, n_jobs=1, quiet=True)
    again = run_jobs(nand_jobs, kit, n_jobs=1, quiet=True)
    assert [r["cached"] for r in first] == [False] * 3 and [r["cached"] for r in again] == [True] * 3
    assert [r["measures"] for r in first] == [r["measures"] for r in again]
