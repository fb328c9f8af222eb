dac9 unit fingers of 5 um and 6 um width at the bias point of the array
* each finger alone, gate at VBP of the block's bias diode, drain held at the drain
* voltage of a plan unit behind its on switch, so that only the finger width differs

VDD vdd 0 {vdd}
VOUT out 0 0.2

* bias diode of the block, two 5/5 fingers fed by 2.5 uA
IREF vbp 0 2.5u
XB0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=5
XB1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=5

* a plan unit sets the drain voltage that the fingers below are held at
XUNIT vdd vbp out 0 unit_cell
EDRAIN drain 0 xunit.d 0 1

* single fingers, as Magic extracts them, and segments, as the schematic gives them
XW5 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=5
XW6 d6 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=5
XW10 d10 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=5
XW12 d12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=5
V5 d5 drain 0
V6 d6 drain 0
V10 d10 drain 0
V12 d12 drain 0

* widths either side of the kit's bin edges at 5 um and 7 um
XW4p9 d4p9 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.9 l=5
XW5p1 d5p1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.1 l=5
XW6p9 d6p9 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.9 l=5
XW7p1 d7p1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.1 l=5
V4p9 d4p9 drain 0
V5p1 d5p1 drain 0
V6p9 d6p9 drain 0
V7p1 d7p1 drain 0

.control
set numdgt=8
op
let vsg = v(vdd) - v(vbp)
let drain_v = v(drain)
let ua_per_um_w4p9 = i(v4p9) * 1e6 / 4.9
let ua_per_um_w5 = i(v5) * 1e6 / 5
let ua_per_um_w5p1 = i(v5p1) * 1e6 / 5.1
let ua_per_um_w6 = i(v6) * 1e6 / 6
let ua_per_um_w6p9 = i(v6p9) * 1e6 / 6.9
let ua_per_um_w7p1 = i(v7p1) * 1e6 / 7.1
let ua_per_um_w10 = i(v10) * 1e6 / 10
let ua_per_um_w12 = i(v12) * 1e6 / 12
let ratio_6_5 = i(v6) / i(v5)
let ratio_12_10 = i(v12) / i(v10)
print vsg drain_v
print ua_per_um_w4p9 ua_per_um_w5 ua_per_um_w5p1 ua_per_um_w6 ua_per_um_w6p9 ua_per_um_w7p1 ua_per_um_w10 ua_per_um_w12
print ratio_6_5 ratio_12_10

* the model bin that each width takes
showmod m.xw4p9.msky130_fd_pr__pfet_01v8_lvt m.xw5.msky130_fd_pr__pfet_01v8_lvt m.xw5p1.msky130_fd_pr__pfet_01v8_lvt m.xw6.msky130_fd_pr__pfet_01v8_lvt : wmin wmax lmin lmax
showmod m.xw6p9.msky130_fd_pr__pfet_01v8_lvt m.xw7p1.msky130_fd_pr__pfet_01v8_lvt m.xw10.msky130_fd_pr__pfet_01v8_lvt m.xw12.msky130_fd_pr__pfet_01v8_lvt : wmin wmax lmin lmax
.endc
.end
