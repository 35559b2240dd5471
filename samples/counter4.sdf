(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "counter4")
 (DATE "2026-12-16 02:08:11 UTC")
 (VENDOR "osprey-latch")
 (PROGRAM "osprey-latch write-sdf (delay calculation: OpenSTA 3.1.0)")
 (VERSION "0.1.0")
 (DIVIDER /)
 (VOLTAGE 0.99:0.9:0.81)
 (PROCESS "ff_0p99V_125C:tt_0p90V_25C:ss_0p81V_m40C")
 (TEMPERATURE 125:25:-40)
 (TIMESCALE 1ns)
 // Triplets are (fast:typ:slow): fast = ff_0p99V_125C (osprey_latch_ff_0p99V_125C.lib, OpenSTA min analysis), typ = tt_0p90V_25C (osprey_latch_tt_0p90V_25C.lib, OpenSTA max analysis), slow = ss_0p81V_m40C (osprey_latch_ss_0p81V_m40C.lib, OpenSTA max analysis)
 // Every value: that corner's Liberty at the instance's own input slews and output load; primary inputs driven by sg13g2_buf_1/X, outputs loaded with sg13g2_buf_1/A.
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _14_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.034:0.065:0.152) (0.035:0.063:0.149))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _15_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.034:0.067:0.159) (0.036:0.066:0.158))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_nand2_1")
  (INSTANCE _16_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.040:0.078:0.180) (0.060:0.113:0.286))
    (IOPATH B Y (0.049:0.089:0.206) (0.073:0.131:0.319))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_o21ai_1")
  (INSTANCE _17_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.086:0.138:0.264) (0.067:0.103:0.222))
    (IOPATH A2 Y (0.084:0.140:0.296) (0.064:0.112:0.261))
    (COND A1 == 1'b0 && A2 == 1'b1 (IOPATH B1 Y (0.042:0.076:0.177) (0.046:0.076:0.170)))
    (COND A1 == 1'b1 && A2 == 1'b0 (IOPATH B1 Y (0.044:0.076:0.178) (0.060:0.092:0.202)))
    (COND A1 == 1'b1 && A2 == 1'b1 (IOPATH B1 Y (0.042:0.075:0.177) (0.038:0.065:0.144)))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_and2_1")
  (INSTANCE _18_)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.113:0.195:0.477) (0.090:0.160:0.376))
    (IOPATH B X (0.125:0.223:0.545) (0.104:0.180:0.422))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_nand2_1")
  (INSTANCE _19_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.056:0.102:0.231) (0.092:0.152:0.365))
    (IOPATH B Y (0.063:0.111:0.252) (0.101:0.172:0.419))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE _20_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0 (IOPATH A X (0.097:0.169:0.402) (0.105:0.196:0.475)))
    (COND B == 1'b1 (IOPATH A X (0.074:0.132:0.298) (0.069:0.117:0.277)))
    (COND A == 1'b0 (IOPATH B X (0.101:0.179:0.431) (0.098:0.183:0.456)))
    (COND A == 1'b1 (IOPATH B X (0.065:0.118:0.279) (0.066:0.110:0.269)))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_nor2_1")
  (INSTANCE _21_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.073:0.127:0.287) (0.042:0.070:0.154))
    (IOPATH B Y (0.083:0.154:0.395) (0.046:0.088:0.205))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xnor2_1")
  (INSTANCE _22_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0 (IOPATH A Y (0.071:0.128:0.290) (0.073:0.125:0.299)))
    (COND B == 1'b1 (IOPATH A Y (0.101:0.180:0.450) (0.095:0.167:0.399)))
    (COND A == 1'b0 (IOPATH B Y (0.079:0.142:0.354) (0.064:0.120:0.291)))
    (COND A == 1'b1 (IOPATH B Y (0.097:0.175:0.438) (0.112:0.195:0.481)))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE _23_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0 (IOPATH A X (0.094:0.163:0.388) (0.103:0.192:0.462)))
    (COND B == 1'b1 (IOPATH A X (0.072:0.127:0.285) (0.066:0.111:0.262)))
    (COND A == 1'b0 (IOPATH B X (0.105:0.194:0.468) (0.094:0.175:0.429)))
    (COND A == 1'b1 (IOPATH B X (0.061:0.108:0.249) (0.069:0.124:0.303)))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE _24_)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.290:0.538:1.310) (0.268:0.475:1.181))
    (IOPATH (negedge RESET_B) Q () (0.388:0.687:1.772))
    (IOPATH (posedge CLK) Q_N (0.181:0.329:0.839) (0.195:0.367:0.912))
    (IOPATH (negedge RESET_B) Q_N (0.280:0.497:1.316) ())
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE _25_)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.296:0.547:1.325) (0.273:0.483:1.195))
    (IOPATH (negedge RESET_B) Q () (0.394:0.695:1.787))
    (IOPATH (posedge CLK) Q_N (0.170:0.313:0.807) (0.183:0.347:0.873))
    (IOPATH (negedge RESET_B) Q_N (0.266:0.476:1.274) ())
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE _26_)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.296:0.546:1.325) (0.273:0.483:1.194))
    (IOPATH (negedge RESET_B) Q () (0.394:0.695:1.786))
    (IOPATH (posedge CLK) Q_N (0.170:0.313:0.807) (0.183:0.347:0.873))
    (IOPATH (negedge RESET_B) Q_N (0.266:0.476:1.274) ())
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE _27_)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.288:0.535:1.303) (0.266:0.472:1.173))
    (IOPATH (negedge RESET_B) Q () (0.386:0.684:1.765))
    (IOPATH (posedge CLK) Q_N (0.170:0.313:0.807) (0.183:0.347:0.873))
    (IOPATH (negedge RESET_B) Q_N (0.266:0.476:1.274) ())
   )
  )
 )
)
