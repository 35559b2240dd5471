"""Planted faults (osprey-latch specification, 8.9 and 9.6): :mod:`.plant` corrupts copies of correct inputs,
:mod:`.netlist` lengthens one transistor in a copy of the kit's netlist,
:mod:`.sdfcase` provides the design and libraries the SDF faults start from,
:mod:`.suite` plants each fault and runs the check that must catch it
(``osprey-latch faults`` -> reports/faults.md; tests/test_faults.py)."""
