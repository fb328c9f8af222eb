dac9 unit cell {{ "%g" % width }}/{{ "%g" % length }} x {{ segments }}, {{ cells }} cells on one bias diode
* made by python3 -m benches.unit_char deck {{ tag }}
.param vout=0.2

VDD vdd 0 {vdd}
VOUT out 0 {vout}

* bias, a diode of a quarter unit
IBIAS vbp 0 2.5u
XDIODE vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ "%g" % diode_w }} l={{ "%g" % length }}

* cells, each into the output at 0.2 V through a source that senses its current
{%- for cell in range(cells) %}
XC{{ cell }} vdd vbp o{{ cell }} 0 unit_cell
VS{{ cell }} o{{ cell }} out 0
{%- endfor %}

.control
set numdgt=8
op

* cell 0
let unit_ua = i(vs0) * 1e6
let vsg = v(vdd) - v(vbp)
let m1_margin_mv = (v(vdd) - v(xc0.d) - @m.xc0.xm0.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1e3
let sw_margin_mv = (v(xc0.d) - v(out) - @m.xc0.xs.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1e3
let m1_gm_id = @m.xc0.xm0.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xc0.xm0.msky130_fd_pr__pfet_01v8_lvt[id]
print unit_ua vsg m1_margin_mv sw_margin_mv m1_gm_id

* every cell, its current and the mean threshold shift of its segments
{%- for cell in range(cells) %}
let cell_ua = i(vs{{ cell }}) * 1e6
let cell_delvto_mv = ({% for segment in range(segments) %}{{ " + " if segment else "" }}@m.xc{{ cell }}.xm{{ segment }}.msky130_fd_pr__pfet_01v8_lvt[delvto]{% endfor %}) * 1e3 / {{ segments }}
echo "cell {{ cell }} ua = $&cell_ua delvto_mv = $&cell_delvto_mv"
{%- endfor %}
.endc
.end
