dac9_array unit currents, one operating point
* each drain sits behind its on switch, as in the block, with OUTP at full scale

.param outp=0.2

VDDA vdda 0 {vdd}
IREF vbp 0 2.5u

* bias diode: one segment, a quarter of a unit
XB0 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=5
XB1 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=5

XDUT vdda vbp d0 d1 d2 d3 d4 d5 d6 d7 dac9_array

XS0 out0 0 d0 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XS1 out1 0 d1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XS2 out2 0 d2 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XS3 out3 0 d3 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XS4 out4 0 d4 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XS5 out5 0 d5 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XS6 out6 0 d6 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XS7 out7 0 d7 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35

VO0 out0 0 {outp}
VO1 out1 0 {outp}
VO2 out2 0 {outp}
VO3 out3 0 {outp}
VO4 out4 0 {outp}
VO5 out5 0 {outp}
VO6 out6 0 {outp}
VO7 out7 0 {outp}

.control
set numdgt=10
op
let unit_ua_0 = i(VO0) * 1e6
print unit_ua_0
let unit_ua_1 = i(VO1) * 1e6
print unit_ua_1
let unit_ua_2 = i(VO2) * 1e6
print unit_ua_2
let unit_ua_3 = i(VO3) * 1e6
print unit_ua_3
let unit_ua_4 = i(VO4) * 1e6
print unit_ua_4
let unit_ua_5 = i(VO5) * 1e6
print unit_ua_5
let unit_ua_6 = i(VO6) * 1e6
print unit_ua_6
let unit_ua_7 = i(VO7) * 1e6
print unit_ua_7
let drain_v_0 = v(d0)
print drain_v_0
let vbp_v = v(vbp)
print vbp_v
.endc
.end
