dac9 flip-flop: one {{ cell }} of the pointer with D toggling, at {{ "%g" | format(1e3 / period) }} MHz and at {{ "%g" | format(1e3 / slow_period) }} MHz
{%- macro ns(value) %}{{ "%.10g" | format(value) }}n{% endmacro %}
{%- macro clock(name, length, start) %}
V{{ name | upper }} {{ name }} 0 pulse(0 {vdd} {{ ns(start - slew / 2) }} {{ ns(slew) }} {{ ns(slew) }} {{ ns(length / 2 - slew) }} {{ ns(length) }})
{%- endmacro %}
{#- D toggles a quarter period after every edge, so that neither setup nor hold is short #}
{%- macro data(name, length, start) %}
V{{ name | upper }} {{ name }} 0 pulse(0 {vdd} {{ ns(start + length / 4) }} {{ ns(slew) }} {{ ns(slew) }} {{ ns(length - slew) }} {{ ns(2 * length) }})
{%- endmacro %}
* made by python3 -m benches.flip_flop deck; the post script reads {{ file }} and {{ devices_file }}

VDDD vddd 0 {vdd}
VRESET reset_b 0 pwl(0 0 {{ ns(release) }} 0 {{ ns(release + slew) }} {vdd})
{{- clock("clk", period, first_edge) }}
{{- data("d", period, first_edge + period) }}
{{- clock("clks", slow_period, slow_period / 2) }}
{{- data("ds", slow_period, slow_period / 2) }}
XFAST clk d reset_b 0 0 vddd vddd q {{ cell }}
XSLOW clks ds reset_b 0 0 vddd vddd qs {{ cell }}

* one pfet and one nfet of the kinds in the cell, fully on
VON on 0 {vdd}
XPH 0 0 on on sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNH on on 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.control
set num_threads=1
tran 5p {{ ns(stop) }} 0 {{ ns(max_step) }}
set wr_singlescale
set wr_vecnames
wrdata {{ file }} {{ columns[1:] | join(" ") }}
let pfet_vth = abs(@m.xph.msky130_fd_pr__pfet_01v8_hvt[vth])
let pfet_ua = abs(@m.xph.msky130_fd_pr__pfet_01v8_hvt[id]) * 1e6
let nfet_vth = abs(@m.xnh.msky130_fd_pr__nfet_01v8[vth])
let nfet_ua = abs(@m.xnh.msky130_fd_pr__nfet_01v8[id]) * 1e6
echo "pfet_01v8_hvt $&pfet_vth $&pfet_ua" > {{ devices_file }}
echo "nfet_01v8 $&nfet_vth $&nfet_ua" >> {{ devices_file }}
.endc
.end
