"""SDF: merged (fast:typ:slow) writer, parser, audit against Liberty, proofs.

* :mod:`.parse`    -- read SDF 3.0 into records
* :mod:`.libview`  -- what a Liberty file says each cell's SDF entry must hold
* :mod:`.opensta`  -- OpenSTA runs (``osprey_latch/tcl/*.tcl``) and their reports
* :mod:`.writer`   -- the merged SDF
* :mod:`.audit`    -- count audit and timing-check value proof
* :mod:`.timescale`, :mod:`.icarus` -- gate-level simulation with Icarus
"""
