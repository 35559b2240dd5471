(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "counter4")
 (DATE "2026-12-17 15:08:29 UTC")
 (VENDOR "osprey-latch")
 (PROGRAM "osprey-latch write-sdf (delay calculation: OpenSTA 3.1.0)")
 (VERSION "0.1.0")
 (DIVIDER /)
 (VOLTAGE 0.99:0.9:0.81)
 (PROCESS "ff_0p99V_125C:tt_0p90V_25C:ss_0p81V_m40C")
 (TEMPERATURE 125:25:-40)
 (TIMESCALE 1ns)
 // Triplets are (fast:typ:slow): fast = ff_0p99V_125C (osprey_latch_ff_0p99V_125C.lib, OpenSTA min analysis), typ = tt_0p90V_25C (osprey_latch_tt_0p90V_25C.lib, OpenSTA max analysis), slow = ss_0p81V_m40C (osprey_latch_ss_0p81V_m40C.lib, OpenSTA max analysis)
 // Every value: that corner's Liberty at the instance's own input slews and output load.
 // Assumed, no SDC given: every primary input, the clock included, driven by sg13g2_buf_1/X of the same corner's Liberty; every primary output loaded with sg13g2_buf_1/A.
 // Assumed, no clock defined, no case analysis: only the netlist's tied pins are held.
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _14_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.037:0.068:0.161) (0.038:0.064:0.153))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _15_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.038:0.070:0.167) (0.039:0.068:0.163))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_nand2_1")
  (INSTANCE _16_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.043:0.079:0.183) (0.059:0.112:0.287))
    (IOPATH B Y (0.049:0.086:0.204) (0.072:0.129:0.324))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_o21ai_1")
  (INSTANCE _17_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.080:0.127:0.247) (0.063:0.097:0.216))
    (IOPATH A2 Y (0.077:0.130:0.281) (0.061:0.108:0.260))
    (COND A1 == 1'b0 && A2 == 1'b1 (IOPATH B1 Y (0.041:0.069:0.167) (0.042:0.069:0.160)))
    (COND A1 == 1'b1 && A2 == 1'b0 (IOPATH B1 Y (0.042:0.070:0.167) (0.055:0.086:0.191)))
    (COND A1 == 1'b1 && A2 == 1'b1 (IOPATH B1 Y (0.040:0.069:0.166) (0.035:0.059:0.135)))
    (IOPATH B1 Y (0.042:0.070:0.167) (0.055:0.086:0.191))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_and2_1")
  (INSTANCE _18_)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.121:0.209:0.511) (0.094:0.164:0.389))
    (IOPATH B X (0.133:0.238:0.586) (0.106:0.182:0.431))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_nand2_1")
  (INSTANCE _19_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.059:0.106:0.244) (0.088:0.145:0.357))
    (IOPATH B Y (0.065:0.115:0.264) (0.099:0.171:0.422))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE _20_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0 (IOPATH A X (0.094:0.163:0.392) (0.104:0.193:0.468)))
    (COND B == 1'b1 (IOPATH A X (0.070:0.124:0.281) (0.066:0.113:0.270)))
    (COND A == 1'b0 (IOPATH B X (0.099:0.178:0.434) (0.096:0.180:0.452)))
    (COND A == 1'b1 (IOPATH B X (0.061:0.110:0.263) (0.063:0.110:0.273)))
    (IOPATH A X (0.091:0.163:0.392) (0.104:0.196:0.470))
    (IOPATH B X (0.094:0.178:0.434) (0.096:0.191:0.478))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_nor2_1")
  (INSTANCE _21_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.081:0.143:0.327) (0.043:0.071:0.162))
    (IOPATH B Y (0.092:0.170:0.430) (0.050:0.092:0.218))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xnor2_1")
  (INSTANCE _22_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0 (IOPATH A Y (0.068:0.121:0.275) (0.070:0.121:0.292)))
    (COND B == 1'b1 (IOPATH A Y (0.099:0.178:0.448) (0.092:0.162:0.389)))
    (COND A == 1'b0 (IOPATH B Y (0.072:0.131:0.331) (0.061:0.116:0.287)))
    (COND A == 1'b1 (IOPATH B Y (0.094:0.173:0.439) (0.106:0.185:0.459)))
    (IOPATH A Y (0.098:0.178:0.448) (0.092:0.165:0.392))
    (IOPATH B Y (0.094:0.186:0.496) (0.095:0.185:0.459))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE _23_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0 (IOPATH A X (0.091:0.158:0.378) (0.102:0.189:0.456)))
    (COND B == 1'b1 (IOPATH A X (0.068:0.120:0.269) (0.064:0.108:0.256)))
    (COND A == 1'b0 (IOPATH B X (0.105:0.197:0.486) (0.091:0.172:0.426)))
    (COND A == 1'b1 (IOPATH B X (0.057:0.101:0.234) (0.070:0.128:0.321)))
    (IOPATH A X (0.089:0.158:0.378) (0.102:0.191:0.457))
    (IOPATH B X (0.089:0.197:0.486) (0.091:0.207:0.524))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE _24_)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.294:0.552:1.349) (0.272:0.488:1.218))
    (IOPATH (negedge RESET_B) Q () (0.397:0.706:1.825))
    (IOPATH (posedge CLK) Q_N (0.184:0.341:0.874) (0.199:0.379:0.949))
    (IOPATH (negedge RESET_B) Q_N (0.288:0.519:1.372) ())
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (posedge CLK) (0.148:0.270:0.737) (-0.036:-0.034:0.045))
    (SETUPHOLD (negedge D) (posedge CLK) (0.107:0.227:0.626) (0.004:0.013:0.071))
    (RECREM (posedge RESET_B) (posedge CLK) (0.174:0.302:0.833) (-0.134:-0.237:-0.654))
    (WIDTH (posedge CLK) (0.165:0.314:0.790))
    (WIDTH (negedge CLK) (0.196:0.328:0.886))
    (WIDTH (negedge RESET_B) (0.173:0.326:0.813))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE _25_)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.301:0.562:1.367) (0.277:0.495:1.232))
    (IOPATH (negedge RESET_B) Q () (0.402:0.714:1.839))
    (IOPATH (posedge CLK) Q_N (0.169:0.317:0.826) (0.183:0.351:0.891))
    (IOPATH (negedge RESET_B) Q_N (0.269:0.484:1.304) ())
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (posedge CLK) (0.152:0.261:0.731) (-0.040:-0.025:0.052))
    (SETUPHOLD (negedge D) (posedge CLK) (0.109:0.229:0.637) (0.001:0.011:0.060))
    (RECREM (posedge RESET_B) (posedge CLK) (0.174:0.302:0.833) (-0.134:-0.237:-0.654))
    (WIDTH (posedge CLK) (0.165:0.314:0.790))
    (WIDTH (negedge CLK) (0.196:0.328:0.886))
    (WIDTH (negedge RESET_B) (0.173:0.326:0.813))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE _26_)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.301:0.562:1.367) (0.277:0.495:1.232))
    (IOPATH (negedge RESET_B) Q () (0.402:0.714:1.839))
    (IOPATH (posedge CLK) Q_N (0.169:0.317:0.826) (0.183:0.351:0.891))
    (IOPATH (negedge RESET_B) Q_N (0.269:0.484:1.304) ())
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (posedge CLK) (0.149:0.264:0.733) (-0.038:-0.028:0.050))
    (SETUPHOLD (negedge D) (posedge CLK) (0.111:0.231:0.644) (0.000:0.009:0.054))
    (RECREM (posedge RESET_B) (posedge CLK) (0.174:0.302:0.833) (-0.134:-0.237:-0.654))
    (WIDTH (posedge CLK) (0.165:0.314:0.790))
    (WIDTH (negedge CLK) (0.196:0.328:0.886))
    (WIDTH (negedge RESET_B) (0.173:0.326:0.813))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE _27_)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.294:0.551:1.346) (0.271:0.486:1.212))
    (IOPATH (negedge RESET_B) Q () (0.396:0.704:1.819))
    (IOPATH (posedge CLK) Q_N (0.169:0.317:0.826) (0.183:0.351:0.891))
    (IOPATH (negedge RESET_B) Q_N (0.269:0.484:1.304) ())
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (posedge CLK) (0.152:0.261:0.731) (-0.040:-0.025:0.052))
    (SETUPHOLD (negedge D) (posedge CLK) (0.109:0.230:0.637) (0.001:0.010:0.060))
    (RECREM (posedge RESET_B) (posedge CLK) (0.174:0.302:0.833) (-0.134:-0.237:-0.654))
    (WIDTH (posedge CLK) (0.165:0.314:0.790))
    (WIDTH (negedge CLK) (0.196:0.328:0.886))
    (WIDTH (negedge RESET_B) (0.173:0.326:0.813))
  )
 )
)
