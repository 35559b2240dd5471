"""The cost accounting (osprey_latch/cost.py, osprey_latch/spice.py): table
values counted per entry type, purposes mapped to what they serve, the
summary of a RunStats, the pool fill per round, and the chunks a round's jobs
are cut into (every job once, one circuit per chunk).  No ngspice here; the
benchmarks themselves are reports/cost.md (osprey-latch cost-report)."""
import pytest

from osprey_latch import cost
from osprey_latch.spice import Job, RunStats, circuit_chunks


def _rec():
    return {
        "delay": [{"outputs": [{"tables": {"cell_rise": [[1, 2, 3], [4, 5, 6]], "rise_transition": [[1, 2, 3], [4, 5, 6]]}},
                               {"tables": {"cell_fall": [[1, 2], [3, 4]]}}]}],
        "capacitance": {"A": {}, "B": {}},
        "constraints": [{"rise_constraint": [[1, 2], [3, 4]], "fall_constraint": None}],
        "mpw": [{"rise_constraint": [1, 2, 3], "fall_constraint": [1, 2, 3]}],
    }


def test_table_values_per_entry_type():
    assert cost.count_values(_rec()) == {"delay": 6 + 6 + 4, "capacitance": 4, "checks": 4 + 3 + 3}
    assert cost.count_values({}) == {"delay": 0, "capacitance": 0, "checks": 0}


@pytest.mark.parametrize("purpose, entry", [
    ("delay: tables", "delay"), ("delay: state decks", "delay"),
    ("capacitance: real stages", "capacitance"), ("charge capacitance (results only)", "capacitance"),
    ("checks: hold search", "checks"), ("checks: state decks", "checks"), ("", "other"), ("validation", "other")])
def test_purpose_serves_its_entry_type(purpose, entry):
    assert cost.entry_of(purpose) == entry


def test_summary_and_entries_add_up():
    s = RunStats()
    s.ran, s.total, s.cached = 5, 9, 4
    s.worker_cpu_seconds, s.busy_seconds, s.pool_seconds = 7.0, 8.0, 10.0
    s.add_purpose("delay: tables", 3, 1, 2.0, 2.5)
    s.add_purpose("checks: setup search", 2, 3, 4.0, 4.5)
    s.add_purpose("delay: state decks", 0, 0, 0.0, 0.0)
    s.rounds = [("r1", 6, 4, 2, 2.0, 3.0), ("r2", 3, 1, 2, 1.0, 1.0), ("r3", 2, 0, 0, 0.0, 0.0)]
    r = cost.summary(s, 2, 3.0, True)
    assert (r["runs"], r["asked"], r["hits"], r["cpu_s"], r["cold_cache"]) == (5, 9, 4, 7.0, True)
    e = cost.by_entry(r["purposes"])
    assert e["delay"]["runs"] == 3 and e["checks"]["runs"] == 2
    assert e["delay"]["cpu_s"] == pytest.approx(2.5) and e["checks"]["cpu_s"] == pytest.approx(4.5)
    fill = cost.round_fill(r["rounds"])
    assert [f["round"] for f in fill] == [1, 2]            # a round that ran nothing is no round of the pool
    assert [f["fill"] for f in fill] == [pytest.approx(0.75), pytest.approx(0.5)]


def _job(deck_cap: str, wave: str, name: str) -> Job:
    deck = ("* t\n.lib x mos_tt\nVVDD vdd 0 1.2\nVVSS vss 0 0\n"
            f"VA in_a 0 PWL(0 0 {wave} 1.2)\nX0 y in_a vdd vss sg13g2_inv_1\nC0 y 0 {deck_cap}\n"
            ".tran 1p 1n\n.meas tran a WHEN v(y)=0.6\n.end\n")
    return Job(name, deck)


def test_chunks_share_a_circuit_hold_every_job_once_and_largest_first(monkeypatch):
    from osprey_latch import spice
    # two circuits (one with another instance line), several waveforms and loads each
    jobs = [_job(f"{k}f", f"{10 + k}p", f"a{k}") for k in range(7)]
    other = [Job(f"b{k}", j.deck.replace("X0 y in_a vdd vss sg13g2_inv_1", "X0 y in_a vdd vss sg13g2_buf_1"))
             for k, j in enumerate(jobs[:3])]
    all_jobs = jobs + other
    idx = list(range(100, 100 + len(all_jobs)))
    chunks = circuit_chunks(all_jobs, ["fp"] * len(all_jobs), idx, workers=1)
    assert sorted(i for c in chunks for i in c) == idx
    assert [len(c) for c in chunks] == sorted((len(c) for c in chunks), reverse=True)
    for c in chunks:                                       # one circuit per chunk
        assert {("buf_1" in all_jobs[i - 100].deck) for i in c} in ({True}, {False})
    # several workers: chunks no longer than len / (workers x CHUNKS_PER_WORKER), at least one job
    chunks = circuit_chunks(all_jobs, ["fp"] * len(all_jobs), idx, workers=2)
    assert max(len(c) for c in chunks) == 1 and len(chunks) == len(all_jobs)
    # another model fingerprint is another circuit (one chunk per worker: no cut by size)
    monkeypatch.setattr(spice, "CHUNKS_PER_WORKER", 1)
    chunks = circuit_chunks(jobs, ["fp1"] * 3 + ["fp2"] * 4, list(range(7)), workers=1)
    assert sorted(map(sorted, chunks)) == [[0, 1, 2], [3, 4, 5, 6]]
