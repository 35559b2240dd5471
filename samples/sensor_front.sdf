(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "sensor_front")
 (DATE "2026-12-17 15:08:25 UTC")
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
 // Constraints: sensor_front.sdc (sha256 34d8e02f5945), read at every corner.
 // 8 instance pins held constant (tied, or by case analysis): the arcs and checks that need them to switch are not written.
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _28_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.042:0.074:0.168) (0.041:0.068:0.164))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _29_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.042:0.074:0.171) (0.040:0.067:0.160))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _30_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.043:0.079:0.193) (0.044:0.082:0.200))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _31_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.020:0.037:0.081) (0.016:0.026:0.060))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_nand2_1")
  (INSTANCE _32_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.064:0.115:0.271) (0.094:0.157:0.389))
    (IOPATH B Y (0.068:0.122:0.281) (0.101:0.172:0.424))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE _33_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0 (IOPATH A X (0.100:0.177:0.428) (0.108:0.202:0.496)))
    (COND B == 1'b1 (IOPATH A X (0.074:0.133:0.309) (0.072:0.126:0.305)))
    (COND A == 1'b0 (IOPATH B X (0.100:0.180:0.435) (0.098:0.186:0.467)))
    (COND A == 1'b1 (IOPATH B X (0.063:0.116:0.279) (0.065:0.112:0.274)))
    (IOPATH A X (0.097:0.177:0.428) (0.108:0.208:0.505))
    (IOPATH B X (0.097:0.180:0.435) (0.098:0.192:0.479))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_and2_1")
  (INSTANCE _34_)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.110:0.199:0.502) (0.087:0.156:0.386))
    (IOPATH B X (0.108:0.193:0.482) (0.085:0.150:0.355))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE _35_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0 (IOPATH A X (0.178:0.316:0.737) (0.149:0.264:0.637)))
    (COND B == 1'b1 (IOPATH A X (0.149:0.264:0.604) (0.135:0.228:0.551)))
    (COND A == 1'b0 (IOPATH B X (0.165:0.292:0.677) (0.132:0.234:0.564)))
    (COND A == 1'b1 (IOPATH B X (0.133:0.233:0.527) (0.120:0.194:0.466)))
    (IOPATH A X (0.174:0.316:0.737) (0.149:0.275:0.655))
    (IOPATH B X (0.163:0.292:0.677) (0.132:0.239:0.573))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_nand2_1")
  (INSTANCE _36_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.054:0.100:0.255) (0.078:0.141:0.352))
    (IOPATH B Y (0.049:0.086:0.202) (0.073:0.128:0.317))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_nor2_1")
  (INSTANCE _37_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.083:0.155:0.383) (0.065:0.121:0.290))
    (IOPATH B Y (0.066:0.121:0.296) (0.047:0.083:0.201))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE _38_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0 (IOPATH A X (0.160:0.289:0.684) (0.142:0.257:0.628)))
    (COND B == 1'b1 (IOPATH A X (0.129:0.231:0.542) (0.122:0.212:0.514)))
    (COND A == 1'b0 (IOPATH B X (0.144:0.257:0.607) (0.123:0.221:0.538)))
    (COND A == 1'b1 (IOPATH B X (0.110:0.195:0.451) (0.104:0.170:0.408)))
    (IOPATH A X (0.155:0.289:0.684) (0.142:0.271:0.653))
    (IOPATH B X (0.141:0.257:0.607) (0.123:0.228:0.552))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_nand2_1")
  (INSTANCE _39_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.069:0.123:0.297) (0.100:0.171:0.423))
    (IOPATH B Y (0.065:0.113:0.258) (0.099:0.164:0.401))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_o21ai_1")
  (INSTANCE _40_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.152:0.257:0.507) (0.118:0.187:0.428))
    (IOPATH A2 Y (0.160:0.274:0.595) (0.106:0.170:0.390))
    (COND A1 == 1'b0 && A2 == 1'b1 (IOPATH B1 Y (0.076:0.130:0.279) (0.087:0.132:0.296)))
    (COND A1 == 1'b1 && A2 == 1'b0 (IOPATH B1 Y (0.077:0.131:0.280) (0.101:0.150:0.330)))
    (COND A1 == 1'b1 && A2 == 1'b1 (IOPATH B1 Y (0.075:0.130:0.279) (0.069:0.106:0.236)))
    (IOPATH B1 Y (0.077:0.131:0.280) (0.101:0.150:0.330))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE _41_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0 (IOPATH A X (0.127:0.247:0.609) (0.111:0.240:0.613)))
    (COND B == 1'b1 (IOPATH A X (0.077:0.171:0.426) (0.092:0.188:0.478)))
    (COND A == 1'b0 (IOPATH B X (0.102:0.248:0.590) (0.102:0.207:0.514)))
    (COND A == 1'b1 (IOPATH B X (0.066:0.137:0.330) (0.066:0.175:0.418)))
    (IOPATH A X (0.101:0.247:0.609) (0.111:0.266:0.673))
    (IOPATH B X (0.101:0.248:0.590) (0.102:0.254:0.619))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_nor2_1")
  (INSTANCE _42_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.063:0.113:0.269) (0.040:0.070:0.166))
    (IOPATH B Y (0.056:0.104:0.258) (0.038:0.067:0.163))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_and2_1")
  (INSTANCE _43_)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.093:0.167:0.423) (0.071:0.128:0.311))
    (IOPATH B X (0.102:0.184:0.463) (0.081:0.142:0.339))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_nor2_1")
  (INSTANCE _44_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.065:0.118:0.280) (0.042:0.073:0.176))
    (IOPATH B Y (0.053:0.100:0.246) (0.035:0.063:0.156))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE _45_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0 (IOPATH A X (0.145:0.228:0.451) (0.139:0.241:0.495)))
    (COND B == 1'b1 (IOPATH A X (0.109:0.184:0.340) (0.107:0.165:0.308)))
    (COND A == 1'b0 (IOPATH B X (0.111:0.202:0.491) (0.105:0.197:0.492)))
    (COND A == 1'b1 (IOPATH B X (0.075:0.140:0.336) (0.074:0.127:0.313)))
    (IOPATH A X (0.145:0.228:0.451) (0.139:0.241:0.495))
    (IOPATH B X (0.109:0.202:0.491) (0.105:0.203:0.503))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE _46_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0 (IOPATH A X (0.112:0.201:0.487) (0.115:0.213:0.521)))
    (COND B == 1'b1 (IOPATH A X (0.086:0.156:0.366) (0.081:0.141:0.344)))
    (COND A == 1'b0 (IOPATH B X (0.139:0.227:0.455) (0.133:0.224:0.470)))
    (COND A == 1'b1 (IOPATH B X (0.097:0.167:0.312) (0.103:0.150:0.279)))
    (IOPATH A X (0.109:0.201:0.487) (0.115:0.219:0.530))
    (IOPATH B X (0.139:0.227:0.455) (0.133:0.224:0.470))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE _47_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0 (IOPATH A X (0.112:0.202:0.490) (0.115:0.213:0.520)))
    (COND B == 1'b1 (IOPATH A X (0.086:0.156:0.365) (0.081:0.142:0.346)))
    (COND A == 1'b0 (IOPATH B X (0.139:0.227:0.455) (0.133:0.224:0.470)))
    (COND A == 1'b1 (IOPATH B X (0.097:0.167:0.312) (0.103:0.150:0.279)))
    (IOPATH A X (0.109:0.202:0.490) (0.115:0.219:0.533))
    (IOPATH B X (0.139:0.227:0.455) (0.133:0.224:0.470))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE _48_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0 (IOPATH A X (0.148:0.263:0.618) (0.134:0.240:0.576)))
    (COND B == 1'b1 (IOPATH A X (0.121:0.214:0.489) (0.112:0.188:0.449)))
    (COND A == 1'b0 (IOPATH B X (0.139:0.245:0.575) (0.120:0.214:0.517)))
    (COND A == 1'b1 (IOPATH B X (0.107:0.187:0.426) (0.099:0.159:0.379)))
    (IOPATH A X (0.145:0.263:0.618) (0.134:0.248:0.590))
    (IOPATH B X (0.137:0.245:0.575) (0.120:0.218:0.524))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE _49_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0 (IOPATH A X (0.122:0.219:0.522) (0.122:0.224:0.550)))
    (COND B == 1'b1 (IOPATH A X (0.093:0.166:0.390) (0.090:0.160:0.387)))
    (COND A == 1'b0 (IOPATH B X (0.111:0.196:0.467) (0.105:0.194:0.477)))
    (COND A == 1'b1 (IOPATH B X (0.076:0.135:0.313) (0.074:0.124:0.299)))
    (IOPATH A X (0.118:0.219:0.522) (0.122:0.235:0.568))
    (IOPATH B X (0.109:0.196:0.467) (0.105:0.199:0.486))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_a21oi_1")
  (INSTANCE _50_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.095:0.205:0.510) (0.115:0.212:0.524))
    (IOPATH A2 Y (0.105:0.204:0.471) (0.098:0.232:0.547))
    (COND A1 == 1'b0 && A2 == 1'b0 (IOPATH B1 Y (0.055:0.099:0.233) (0.042:0.070:0.168)))
    (COND A1 == 1'b0 && A2 == 1'b1 (IOPATH B1 Y (0.069:0.127:0.302) (0.042:0.070:0.169)))
    (COND A1 == 1'b1 && A2 == 1'b0 (IOPATH B1 Y (0.080:0.145:0.333) (0.043:0.071:0.169)))
    (IOPATH B1 Y (0.080:0.145:0.333) (0.043:0.071:0.169))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xnor2_1")
  (INSTANCE _51_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0 (IOPATH A Y (0.071:0.152:0.367) (0.087:0.172:0.431)))
    (COND B == 1'b1 (IOPATH A Y (0.116:0.229:0.588) (0.096:0.196:0.483)))
    (COND A == 1'b0 (IOPATH B Y (0.055:0.127:0.299) (0.061:0.136:0.346)))
    (COND A == 1'b1 (IOPATH B Y (0.094:0.192:0.494) (0.086:0.181:0.424)))
    (IOPATH A Y (0.102:0.229:0.588) (0.096:0.218:0.531))
    (IOPATH B Y (0.086:0.192:0.494) (0.086:0.192:0.458))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xnor2_1")
  (INSTANCE _52_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0 (IOPATH A Y (0.071:0.152:0.367) (0.087:0.172:0.431)))
    (COND B == 1'b1 (IOPATH A Y (0.116:0.229:0.588) (0.096:0.196:0.483)))
    (COND A == 1'b0 (IOPATH B Y (0.073:0.133:0.334) (0.062:0.117:0.289)))
    (COND A == 1'b1 (IOPATH B Y (0.095:0.173:0.441) (0.107:0.187:0.462)))
    (IOPATH A Y (0.102:0.229:0.588) (0.096:0.218:0.531))
    (IOPATH B Y (0.095:0.188:0.498) (0.096:0.187:0.462))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_nor2_1")
  (INSTANCE _53_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.083:0.145:0.328) (0.045:0.072:0.163))
    (IOPATH B Y (0.092:0.170:0.430) (0.050:0.092:0.218))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xnor2_1")
  (INSTANCE _54_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0 (IOPATH A Y (0.072:0.130:0.302) (0.075:0.135:0.328)))
    (COND B == 1'b1 (IOPATH A Y (0.105:0.191:0.485) (0.097:0.172:0.416)))
    (COND A == 1'b0 (IOPATH B Y (0.072:0.131:0.331) (0.061:0.116:0.287)))
    (COND A == 1'b1 (IOPATH B Y (0.094:0.173:0.439) (0.106:0.185:0.459)))
    (IOPATH A Y (0.102:0.191:0.485) (0.097:0.179:0.428))
    (IOPATH B Y (0.094:0.187:0.496) (0.095:0.185:0.459))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE _55_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0 (IOPATH A X (0.097:0.172:0.413) (0.106:0.198:0.483)))
    (COND B == 1'b1 (IOPATH A X (0.072:0.129:0.296) (0.069:0.121:0.290)))
    (COND A == 1'b0 (IOPATH B X (0.105:0.197:0.486) (0.091:0.172:0.426)))
    (COND A == 1'b1 (IOPATH B X (0.057:0.101:0.234) (0.070:0.128:0.321)))
    (IOPATH A X (0.095:0.172:0.413) (0.106:0.203:0.490))
    (IOPATH B X (0.089:0.197:0.486) (0.091:0.207:0.524))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_and2_1")
  (INSTANCE _56_)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.095:0.170:0.432) (0.074:0.132:0.321))
    (IOPATH B X (0.100:0.181:0.455) (0.078:0.137:0.325))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE _57_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0 (IOPATH A X (0.110:0.195:0.472) (0.113:0.209:0.509)))
    (COND B == 1'b1 (IOPATH A X (0.084:0.152:0.353) (0.079:0.136:0.329)))
    (COND A == 1'b0 (IOPATH B X (0.139:0.227:0.455) (0.133:0.224:0.470)))
    (COND A == 1'b1 (IOPATH B X (0.097:0.167:0.312) (0.103:0.150:0.279)))
    (IOPATH A X (0.107:0.195:0.472) (0.113:0.214:0.516))
    (IOPATH B X (0.139:0.227:0.455) (0.133:0.224:0.470))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _58_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.020:0.037:0.081) (0.016:0.026:0.060))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _59_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.020:0.037:0.081) (0.016:0.026:0.060))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _60_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.020:0.037:0.081) (0.016:0.026:0.060))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dlhq_1")
  (INSTANCE _61_)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.224:0.409:0.975) (0.198:0.351:0.836))
    (IOPATH (posedge GATE) Q (0.217:0.369:0.816) (0.232:0.380:0.854))
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (negedge GATE) (0.112:0.217:0.571) (-0.103:-0.199:-0.513))
    (SETUPHOLD (negedge D) (negedge GATE) (0.038:0.094:0.320) (-0.027:-0.071:-0.229))
    (WIDTH (posedge GATE) (0.080:0.157:0.411))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dlhq_1")
  (INSTANCE _62_)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.214:0.392:0.938) (0.188:0.337:0.805))
    (IOPATH (posedge GATE) Q (0.207:0.352:0.779) (0.222:0.366:0.822))
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (negedge GATE) (0.112:0.217:0.571) (-0.103:-0.199:-0.513))
    (SETUPHOLD (negedge D) (negedge GATE) (0.038:0.094:0.320) (-0.027:-0.071:-0.229))
    (WIDTH (posedge GATE) (0.080:0.157:0.411))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dlhq_1")
  (INSTANCE _63_)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.223:0.409:0.974) (0.198:0.350:0.836))
    (IOPATH (posedge GATE) Q (0.217:0.369:0.815) (0.231:0.380:0.854))
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (negedge GATE) (0.112:0.217:0.571) (-0.102:-0.199:-0.513))
    (SETUPHOLD (negedge D) (negedge GATE) (0.038:0.093:0.320) (-0.027:-0.070:-0.229))
    (WIDTH (posedge GATE) (0.080:0.157:0.411))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dlhq_1")
  (INSTANCE _64_)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.214:0.392:0.938) (0.188:0.337:0.805))
    (IOPATH (posedge GATE) Q (0.207:0.352:0.779) (0.222:0.366:0.822))
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (negedge GATE) (0.112:0.217:0.571) (-0.103:-0.199:-0.513))
    (SETUPHOLD (negedge D) (negedge GATE) (0.038:0.094:0.320) (-0.027:-0.071:-0.229))
    (WIDTH (posedge GATE) (0.080:0.157:0.411))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dlhq_1")
  (INSTANCE _65_)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.249:0.444:1.047) (0.217:0.367:0.866))
    (IOPATH (posedge GATE) Q (0.243:0.412:0.905) (0.255:0.417:0.938))
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (negedge GATE) (0.111:0.209:0.554) (-0.101:-0.190:-0.496))
    (SETUPHOLD (negedge D) (negedge GATE) (0.033:0.074:0.268) (-0.022:-0.050:-0.174))
    (WIDTH (posedge GATE) (0.084:0.161:0.409))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dlhq_1")
  (INSTANCE _66_)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.253:0.445:1.038) (0.228:0.382:0.903))
    (IOPATH (posedge GATE) Q (0.255:0.432:0.946) (0.265:0.432:0.971))
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (negedge GATE) (0.104:0.191:0.505) (-0.095:-0.172:-0.447))
    (SETUPHOLD (negedge D) (negedge GATE) (0.034:0.075:0.271) (-0.024:-0.050:-0.178))
    (WIDTH (posedge GATE) (0.084:0.161:0.409))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dlhq_1")
  (INSTANCE _67_)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.247:0.441:1.043) (0.216:0.365:0.862))
    (IOPATH (posedge GATE) Q (0.242:0.410:0.901) (0.254:0.415:0.935))
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (negedge GATE) (0.111:0.209:0.554) (-0.101:-0.190:-0.496))
    (SETUPHOLD (negedge D) (negedge GATE) (0.034:0.074:0.268) (-0.023:-0.050:-0.174))
    (WIDTH (posedge GATE) (0.084:0.161:0.409))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dlhq_1")
  (INSTANCE _68_)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.231:0.407:0.959) (0.208:0.353:0.833))
    (IOPATH (posedge GATE) Q (0.233:0.394:0.867) (0.245:0.402:0.903))
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (negedge GATE) (0.104:0.191:0.505) (-0.095:-0.172:-0.447))
    (SETUPHOLD (negedge D) (negedge GATE) (0.034:0.075:0.271) (-0.024:-0.050:-0.178))
    (WIDTH (posedge GATE) (0.084:0.161:0.409))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE _69_)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.312:0.548:1.258) (0.288:0.480:1.119))
    (IOPATH (posedge CLK) Q_N (0.177:0.297:0.704) (0.191:0.331:0.769))
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (posedge CLK) (0.153:0.296:0.902) (-0.045:-0.053:-0.092))
    (SETUPHOLD (negedge D) (posedge CLK) (0.105:0.263:0.803) (0.004:-0.018:-0.086))
    (WIDTH (posedge CLK) (0.158:0.308:0.804))
    (WIDTH (negedge CLK) (0.175:0.335:0.885))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE _70_)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.318:0.558:1.279) (0.293:0.487:1.136))
    (IOPATH (posedge CLK) Q_N (0.177:0.297:0.704) (0.191:0.331:0.769))
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (posedge CLK) (0.144:0.283:0.863) (-0.036:-0.040:-0.053))
    (SETUPHOLD (negedge D) (posedge CLK) (0.104:0.252:0.774) (0.005:-0.007:-0.057))
    (WIDTH (posedge CLK) (0.158:0.308:0.804))
    (WIDTH (negedge CLK) (0.175:0.335:0.885))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE _71_)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.311:0.546:1.254) (0.287:0.479:1.117))
    (IOPATH (posedge CLK) Q_N (0.177:0.297:0.704) (0.191:0.331:0.769))
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (posedge CLK) (0.147:0.284:0.862) (-0.039:-0.041:-0.052))
    (SETUPHOLD (negedge D) (posedge CLK) (0.102:0.260:0.772) (0.007:-0.015:-0.056))
    (WIDTH (posedge CLK) (0.158:0.308:0.804))
    (WIDTH (negedge CLK) (0.175:0.335:0.885))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE _72_)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.306:0.537:1.236) (0.281:0.471:1.100))
    (IOPATH (posedge CLK) Q_N (0.177:0.297:0.704) (0.191:0.331:0.769))
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (posedge CLK) (0.144:0.283:0.863) (-0.036:-0.041:-0.053))
    (SETUPHOLD (negedge D) (posedge CLK) (0.104:0.252:0.774) (0.005:-0.007:-0.057))
    (WIDTH (posedge CLK) (0.158:0.308:0.804))
    (WIDTH (negedge CLK) (0.175:0.335:0.885))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE _73_)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.323:0.565:1.293) (0.297:0.493:1.149))
    (IOPATH (negedge RESET_B) Q () (0.436:0.739:1.786))
    (IOPATH (posedge CLK) Q_N (0.183:0.306:0.720) (0.197:0.341:0.788))
    (IOPATH (negedge RESET_B) Q_N (0.297:0.502:1.234) ())
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (posedge CLK) (0.145:0.283:0.875) (-0.037:-0.040:-0.066))
    (SETUPHOLD (negedge D) (posedge CLK) (0.106:0.252:0.769) (0.003:-0.007:-0.053))
    (RECREM (posedge RESET_B) (posedge CLK) (0.193:0.338:0.911) (-0.154:-0.266:-0.701))
    (WIDTH (posedge CLK) (0.165:0.314:0.791))
    (WIDTH (negedge CLK) (0.201:0.327:0.886))
    (WIDTH (negedge RESET_B) (0.261:0.362:0.708))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE _74_)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.323:0.565:1.290) (0.298:0.494:1.151))
    (IOPATH (negedge RESET_B) Q () (0.437:0.740:1.788))
    (IOPATH (posedge CLK) Q_N (0.177:0.297:0.704) (0.191:0.331:0.769))
    (IOPATH (negedge RESET_B) Q_N (0.291:0.491:1.211) ())
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (posedge CLK) (0.146:0.280:0.860) (-0.038:-0.037:-0.050))
    (SETUPHOLD (negedge D) (posedge CLK) (0.102:0.250:0.767) (0.007:-0.005:-0.051))
    (RECREM (posedge RESET_B) (posedge CLK) (0.193:0.338:0.911) (-0.154:-0.266:-0.701))
    (WIDTH (posedge CLK) (0.165:0.314:0.791))
    (WIDTH (negedge CLK) (0.201:0.327:0.886))
    (WIDTH (negedge RESET_B) (0.261:0.362:0.708))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE _75_)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.323:0.565:1.292) (0.297:0.493:1.148))
    (IOPATH (negedge RESET_B) Q () (0.436:0.738:1.785))
    (IOPATH (posedge CLK) Q_N (0.177:0.297:0.704) (0.191:0.331:0.769))
    (IOPATH (negedge RESET_B) Q_N (0.291:0.491:1.211) ())
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (posedge CLK) (0.144:0.283:0.862) (-0.036:-0.040:-0.052))
    (SETUPHOLD (negedge D) (posedge CLK) (0.104:0.252:0.774) (0.005:-0.007:-0.057))
    (RECREM (posedge RESET_B) (posedge CLK) (0.193:0.338:0.911) (-0.154:-0.266:-0.701))
    (WIDTH (posedge CLK) (0.165:0.314:0.791))
    (WIDTH (negedge CLK) (0.201:0.327:0.886))
    (WIDTH (negedge RESET_B) (0.261:0.362:0.708))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE _76_)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.317:0.555:1.270) (0.292:0.486:1.132))
    (IOPATH (negedge RESET_B) Q () (0.431:0.731:1.769))
    (IOPATH (posedge CLK) Q_N (0.177:0.297:0.704) (0.191:0.331:0.769))
    (IOPATH (negedge RESET_B) Q_N (0.291:0.491:1.211) ())
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (posedge CLK) (0.146:0.280:0.860) (-0.038:-0.037:-0.050))
    (SETUPHOLD (negedge D) (posedge CLK) (0.102:0.252:0.767) (0.007:-0.007:-0.051))
    (RECREM (posedge RESET_B) (posedge CLK) (0.193:0.338:0.911) (-0.154:-0.266:-0.701))
    (WIDTH (posedge CLK) (0.165:0.314:0.791))
    (WIDTH (negedge CLK) (0.201:0.327:0.886))
    (WIDTH (negedge RESET_B) (0.261:0.362:0.708))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_lgcp_1")
  (INSTANCE u_icg)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK GCLK (0.136:0.232:0.551) (0.091:0.152:0.338))
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge GATE) (posedge CLK) (0.137:0.220:0.519) (-0.097:-0.144:-0.311))
    (SETUPHOLD (negedge GATE) (posedge CLK) (0.067:0.116:0.207) (-0.045:-0.078:-0.126))
    (WIDTH (posedge CLK) (0.075:0.127:0.331))
    (WIDTH (negedge CLK) (0.133:0.246:0.586))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_sdfrbp_1")
  (INSTANCE u_scan0)
  (DELAY
   (ABSOLUTE
    (COND SCE == 1'b0 (IOPATH (posedge CLK) Q (0.241:0.422:0.969) (0.228:0.382:0.893)))
    (IOPATH (negedge RESET_B) Q () (0.339:0.580:1.404))
    (IOPATH (posedge CLK) Q (0.241:0.422:0.969) (0.228:0.382:0.893))
    (COND SCE == 1'b0 (IOPATH (posedge CLK) Q_N (0.171:0.285:0.661) (0.177:0.304:0.692)))
    (IOPATH (negedge RESET_B) Q_N (0.268:0.456:1.102) ())
    (IOPATH (posedge CLK) Q_N (0.171:0.285:0.661) (0.177:0.304:0.692))
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (COND SCE == 1'b0 (posedge D)) (COND SCE == 1'b0 (posedge CLK)) (0.252:0.469:1.333) (-0.150:-0.235:-0.524))
    (SETUPHOLD (COND SCE == 1'b0 (negedge D)) (COND SCE == 1'b0 (posedge CLK)) (0.218:0.477:1.349) (-0.111:-0.227:-0.599))
    (RECREM (posedge RESET_B) (posedge CLK) (0.193:0.342:0.925) (-0.153:-0.267:-0.703))
    (WIDTH (posedge CLK) (0.119:0.236:0.627))
    (WIDTH (negedge CLK) (0.175:0.334:0.883))
    (WIDTH (negedge RESET_B) (0.261:0.360:0.703))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_sdfrbp_1")
  (INSTANCE u_scan1)
  (DELAY
   (ABSOLUTE
    (COND SCE == 1'b0 (IOPATH (posedge CLK) Q (0.241:0.422:0.969) (0.228:0.382:0.893)))
    (IOPATH (negedge RESET_B) Q () (0.339:0.580:1.404))
    (IOPATH (posedge CLK) Q (0.241:0.422:0.969) (0.228:0.382:0.893))
    (COND SCE == 1'b0 (IOPATH (posedge CLK) Q_N (0.171:0.285:0.661) (0.177:0.304:0.692)))
    (IOPATH (negedge RESET_B) Q_N (0.268:0.456:1.102) ())
    (IOPATH (posedge CLK) Q_N (0.171:0.285:0.661) (0.177:0.304:0.692))
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (COND SCE == 1'b0 (posedge D)) (COND SCE == 1'b0 (posedge CLK)) (0.268:0.502:1.423) (-0.165:-0.268:-0.614))
    (SETUPHOLD (COND SCE == 1'b0 (negedge D)) (COND SCE == 1'b0 (posedge CLK)) (0.223:0.497:1.412) (-0.116:-0.247:-0.662))
    (RECREM (posedge RESET_B) (posedge CLK) (0.193:0.342:0.925) (-0.153:-0.267:-0.703))
    (WIDTH (posedge CLK) (0.119:0.236:0.627))
    (WIDTH (negedge CLK) (0.175:0.334:0.883))
    (WIDTH (negedge RESET_B) (0.261:0.360:0.703))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_sdfrbp_1")
  (INSTANCE u_scan2)
  (DELAY
   (ABSOLUTE
    (COND SCE == 1'b0 (IOPATH (posedge CLK) Q (0.241:0.422:0.969) (0.228:0.382:0.893)))
    (IOPATH (negedge RESET_B) Q () (0.339:0.580:1.404))
    (IOPATH (posedge CLK) Q (0.241:0.422:0.969) (0.228:0.382:0.893))
    (COND SCE == 1'b0 (IOPATH (posedge CLK) Q_N (0.171:0.285:0.661) (0.177:0.304:0.692)))
    (IOPATH (negedge RESET_B) Q_N (0.268:0.456:1.102) ())
    (IOPATH (posedge CLK) Q_N (0.171:0.285:0.661) (0.177:0.304:0.692))
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (COND SCE == 1'b0 (posedge D)) (COND SCE == 1'b0 (posedge CLK)) (0.280:0.527:1.488) (-0.177:-0.293:-0.680))
    (SETUPHOLD (COND SCE == 1'b0 (negedge D)) (COND SCE == 1'b0 (posedge CLK)) (0.227:0.513:1.462) (-0.119:-0.263:-0.712))
    (RECREM (posedge RESET_B) (posedge CLK) (0.193:0.342:0.925) (-0.153:-0.267:-0.703))
    (WIDTH (posedge CLK) (0.119:0.236:0.627))
    (WIDTH (negedge CLK) (0.175:0.334:0.883))
    (WIDTH (negedge RESET_B) (0.261:0.360:0.703))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_sdfrbp_1")
  (INSTANCE u_scan3)
  (DELAY
   (ABSOLUTE
    (COND SCE == 1'b0 (IOPATH (posedge CLK) Q (0.253:0.440:1.007) (0.240:0.401:0.935)))
    (IOPATH (negedge RESET_B) Q () (0.351:0.600:1.447))
    (IOPATH (posedge CLK) Q (0.253:0.440:1.008) (0.240:0.401:0.935))
    (COND SCE == 1'b0 (IOPATH (posedge CLK) Q_N (0.171:0.285:0.661) (0.177:0.304:0.692)))
    (IOPATH (negedge RESET_B) Q_N (0.268:0.456:1.102) ())
    (IOPATH (posedge CLK) Q_N (0.171:0.285:0.661) (0.177:0.304:0.692))
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (COND SCE == 1'b0 (posedge D)) (COND SCE == 1'b0 (posedge CLK)) (0.268:0.502:1.423) (-0.165:-0.268:-0.614))
    (SETUPHOLD (COND SCE == 1'b0 (negedge D)) (COND SCE == 1'b0 (posedge CLK)) (0.223:0.497:1.412) (-0.115:-0.247:-0.662))
    (RECREM (posedge RESET_B) (posedge CLK) (0.193:0.342:0.925) (-0.153:-0.267:-0.703))
    (WIDTH (posedge CLK) (0.119:0.236:0.627))
    (WIDTH (negedge CLK) (0.175:0.334:0.883))
    (WIDTH (negedge RESET_B) (0.261:0.360:0.703))
  )
 )
)
