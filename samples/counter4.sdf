(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "counter4")
 (DATE "2026-12-16 15:32:19 UTC")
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
    (IOPATH A Y (0.037:0.067:0.153) (0.038:0.064:0.148))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _15_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.038:0.068:0.159) (0.040:0.068:0.157))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_nand2_1")
  (INSTANCE _16_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.045:0.081:0.186) (0.062:0.116:0.293))
    (IOPATH B Y (0.051:0.089:0.207) (0.074:0.131:0.319))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_o21ai_1")
  (INSTANCE _17_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.085:0.135:0.261) (0.067:0.101:0.221))
    (IOPATH A2 Y (0.083:0.140:0.297) (0.065:0.112:0.260))
    (COND A1 == 1'b0 && A2 == 1'b1 (IOPATH B1 Y (0.044:0.075:0.177) (0.045:0.074:0.171)))
    (COND A1 == 1'b1 && A2 == 1'b0 (IOPATH B1 Y (0.045:0.075:0.178) (0.059:0.092:0.203)))
    (COND A1 == 1'b1 && A2 == 1'b1 (IOPATH B1 Y (0.044:0.074:0.177) (0.038:0.064:0.144)))
    (IOPATH B1 Y (0.045:0.075:0.178) (0.059:0.092:0.203))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_and2_1")
  (INSTANCE _18_)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.117:0.199:0.484) (0.094:0.164:0.383))
    (IOPATH B X (0.130:0.228:0.553) (0.107:0.184:0.429))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_nand2_1")
  (INSTANCE _19_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.059:0.103:0.232) (0.093:0.152:0.366))
    (IOPATH B Y (0.065:0.112:0.253) (0.103:0.173:0.419))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE _20_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0 (IOPATH A X (0.098:0.169:0.401) (0.106:0.197:0.474)))
    (COND B == 1'b1 (IOPATH A X (0.074:0.130:0.293) (0.069:0.117:0.275)))
    (COND A == 1'b0 (IOPATH B X (0.101:0.179:0.430) (0.098:0.184:0.458)))
    (COND A == 1'b1 (IOPATH B X (0.065:0.117:0.274) (0.065:0.110:0.268)))
    (IOPATH A X (0.096:0.167:0.402) (0.108:0.198:0.472))
    (IOPATH B X (0.098:0.172:0.417) (0.101:0.190:0.470))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_nor2_1")
  (INSTANCE _21_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.073:0.125:0.285) (0.043:0.068:0.155))
    (IOPATH B Y (0.086:0.156:0.397) (0.049:0.089:0.206))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xnor2_1")
  (INSTANCE _22_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0 (IOPATH A Y (0.072:0.128:0.287) (0.073:0.125:0.297)))
    (COND B == 1'b1 (IOPATH A Y (0.102:0.181:0.449) (0.095:0.168:0.399)))
    (COND A == 1'b0 (IOPATH B Y (0.079:0.142:0.355) (0.064:0.120:0.292)))
    (COND A == 1'b1 (IOPATH B Y (0.096:0.175:0.440) (0.112:0.195:0.481)))
    (IOPATH A Y (0.101:0.179:0.450) (0.097:0.169:0.398))
    (IOPATH B Y (0.110:0.195:0.513) (0.098:0.173:0.402))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE _23_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0 (IOPATH A X (0.095:0.163:0.386) (0.105:0.193:0.461)))
    (COND B == 1'b1 (IOPATH A X (0.072:0.126:0.280) (0.067:0.111:0.261)))
    (COND A == 1'b0 (IOPATH B X (0.105:0.192:0.467) (0.094:0.176:0.432)))
    (COND A == 1'b1 (IOPATH B X (0.060:0.107:0.245) (0.069:0.122:0.302)))
    (IOPATH A X (0.093:0.162:0.389) (0.106:0.193:0.458))
    (IOPATH B X (0.092:0.162:0.387) (0.105:0.201:0.503))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE _24_)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.293:0.543:1.316) (0.271:0.480:1.187))
    (IOPATH (negedge RESET_B) Q () (0.391:0.691:1.777))
    (IOPATH (posedge CLK) Q_N (0.184:0.335:0.849) (0.199:0.374:0.925))
    (IOPATH (negedge RESET_B) Q_N (0.283:0.506:1.331) ())
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (posedge CLK) (0.149:0.282:0.774) (-0.038:-0.043:0.011))
    (SETUPHOLD (negedge D) (posedge CLK) (0.109:0.238:0.664) (0.002:0.004:0.039))
    (RECREM (posedge RESET_B) (posedge CLK) (0.177:0.315:0.879) (-0.137:-0.247:-0.692))
    (WIDTH (posedge CLK) (0.180:0.320:0.816))
    (WIDTH (negedge CLK) (0.193:0.328:0.884))
    (WIDTH (negedge RESET_B) (0.182:0.337:0.853))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE _25_)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.299:0.551:1.330) (0.276:0.488:1.201))
    (IOPATH (negedge RESET_B) Q () (0.397:0.699:1.791))
    (IOPATH (posedge CLK) Q_N (0.168:0.309:0.799) (0.181:0.343:0.864))
    (IOPATH (negedge RESET_B) Q_N (0.263:0.469:1.260) ())
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (posedge CLK) (0.154:0.272:0.767) (-0.042:-0.034:0.018))
    (SETUPHOLD (negedge D) (posedge CLK) (0.111:0.240:0.676) (0.000:0.002:0.027))
    (RECREM (posedge RESET_B) (posedge CLK) (0.177:0.315:0.879) (-0.137:-0.247:-0.692))
    (WIDTH (posedge CLK) (0.180:0.320:0.816))
    (WIDTH (negedge CLK) (0.193:0.328:0.884))
    (WIDTH (negedge RESET_B) (0.182:0.337:0.853))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE _26_)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.299:0.551:1.330) (0.276:0.487:1.200))
    (IOPATH (negedge RESET_B) Q () (0.397:0.699:1.790))
    (IOPATH (posedge CLK) Q_N (0.168:0.309:0.799) (0.181:0.343:0.864))
    (IOPATH (negedge RESET_B) Q_N (0.263:0.469:1.260) ())
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (posedge CLK) (0.151:0.275:0.769) (-0.039:-0.037:0.016))
    (SETUPHOLD (negedge D) (posedge CLK) (0.114:0.243:0.683) (-0.003:-0.001:0.020))
    (RECREM (posedge RESET_B) (posedge CLK) (0.177:0.315:0.879) (-0.137:-0.247:-0.692))
    (WIDTH (posedge CLK) (0.180:0.320:0.816))
    (WIDTH (negedge CLK) (0.193:0.328:0.884))
    (WIDTH (negedge RESET_B) (0.182:0.337:0.853))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE _27_)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.292:0.540:1.309) (0.269:0.477:1.180))
    (IOPATH (negedge RESET_B) Q () (0.389:0.688:1.769))
    (IOPATH (posedge CLK) Q_N (0.168:0.309:0.799) (0.181:0.343:0.864))
    (IOPATH (negedge RESET_B) Q_N (0.263:0.469:1.260) ())
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (posedge CLK) (0.154:0.272:0.767) (-0.042:-0.034:0.018))
    (SETUPHOLD (negedge D) (posedge CLK) (0.111:0.241:0.676) (0.000:0.001:0.027))
    (RECREM (posedge RESET_B) (posedge CLK) (0.177:0.315:0.879) (-0.137:-0.247:-0.692))
    (WIDTH (posedge CLK) (0.180:0.320:0.816))
    (WIDTH (negedge CLK) (0.193:0.328:0.884))
    (WIDTH (negedge RESET_B) (0.182:0.337:0.853))
  )
 )
)
