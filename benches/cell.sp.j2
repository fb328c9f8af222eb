{%- macro ns(value) %}{{ "%.10g" | format(value) }}n{% endmacro -%}
dac9 cell: one {{ cell }} on its unit source and drain line, clocked through {{ clock }} with {{ loads | length + 1 }} more cells, switching at every rising edge of a {{ "%g" | format(1e3 / period) }} MHz clock
* made by python3 -m benches.{{ bench }} deck; the post script reads {{ file }}

VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VDDH vddh 0 {vdd}
VDDT vddt 0 {vdd}
VDDL vddl 0 {vdd}
IREF 0 iref {{ iref }}
VCLK clk 0 pulse(0 {vdd} {{ ns(first_edge - slew / 2) }} {{ ns(slew) }} {{ ns(slew) }} {{ ns(period / 2 - slew) }} {{ ns(period) }})
VRST rst_n 0 pwl(0 0 {{ ns(release) }} 0 {{ ns(release + slew) }} {vdd})
VEN en 0 pulse(0 {vdd} {{ ns(enable_start) }} {{ ns(slew) }} {{ ns(slew) }} {{ ns(period - slew) }} {{ ns(2 * period) }})
VENH enh 0 {vdd}

XBIAS iref vbp vdda 0 {{ bias }}

* clock tree and the top-level wire of each branch
XCLOCK clk clk0 clk1 vddt 0 {{ clock }}
{%- for wire in wires %}
CW{{ loop.index0 }} clk{{ loop.index0 }} 0 {{ "%g" | format(wire) }}f
{%- endfor %}

* unit source and drain line, as in the array
{%- for finger in range(fingers) %}
XU{{ finger }} d vbp vdda vdda sky130_fd_pr__{{ device }} w={{ "%g" | format(w) }} l={{ "%g" | format(l) }}
{%- endfor %}
CD d vdda {{ "%g" | format(drain_line) }}f

* outputs at their level for code {{ code }}
VOUTP outp 0 {{ "%g" | format(outp) }}
VOUTN outn 0 {{ "%g" | format(outn) }}
VOUTL outl 0 {{ "%g" | format(outp) }}

VCLKD clk0 clkd 0
XDUT d outp outn en clkd rst_n vdda vddd 0 {{ cell }}

* EN held high, VDDD on a source of its own
XHELD dh outl outl enh clk0 rst_n vddl vddh 0 {{ cell }}
IH vddl dh {{ unit }}

* EN held low
{%- for name, branch in loads %}
X{{ name }} d{{ name | lower }} outl outl 0 clk{{ branch }} rst_n vddl vddt 0 {{ cell }}
I{{ name }} vddl d{{ name | lower }} {{ unit }}
{%- endfor %}

.control
set num_threads=1
tran 5p {{ ns(stop) }} 0 {{ ns(max_step) }}
set wr_singlescale
set wr_vecnames
wrdata {{ file }} {{ columns[1:] | join(" ") }}
.endc
.end
