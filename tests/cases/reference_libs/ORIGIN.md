# Reference libraries of the CI gate's sample

`osprey_latch_tt_0p90V_25C.lib` and `osprey_latch_typ_1p20V_25C.lib` are the
two libraries `osprey-latch gate-build` wrote at commit 201f52a (the last
commit before the cost work of issue 32), from an empty run cache, on
2026-12-17 (AMD EPYC, 8 cores, 4 workers): the gate's sample
(`osprey_latch/gate.py`) at the project's grids (tt_0p90V_25C) and the
shipped grids (typ_1p20V_25C).  They are unchanged outputs of that run.

`tests/test_reference_libraries.py` compares the libraries CI writes with
them, entry by entry, within the tolerances it states per entry type.  A
change that is meant to move the written numbers replaces these files (the
same command at the new commit) in the commit that makes the change, and
says why.
