(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "doc_example")
 (DATE "documented example")
 (VENDOR "osprey-latch tests")
 (PROGRAM "hand-written")
 (VERSION "1")
 (DIVIDER .)
 (VOLTAGE 0.99:0.90:0.81)
 (PROCESS "ff_0p99V_25C:tt_0p90V_25C:ss_0p81V_m40C")
 (TEMPERATURE 25:25:-40)
 (TIMESCALE 1ps)
 // The cell entry of the SDF back-annotation reference (../shared/seeds/000_...):
 // IOPATH A Y (95:112:148) (88:105:139) -- MAXIMUM selects 148 rise / 139 fall,
 // MINIMUM 95 / 88, TYPICAL 112 / 105.  The numbers are the document's, not a
 // characterisation result; the cell is this project's generated NAND2 model.
 (CELL
  (CELLTYPE "sg13g2_nand2_1")
  (INSTANCE g5)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (95:112:148) (88:105:139))
    (IOPATH B Y (98:115:152) (91:108:143))
   )
  )
 )
)
