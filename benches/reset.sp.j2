{%- macro ns(value) %}{{ "%.10g" | format(value) }}n{% endmacro -%}
dac9 reset: one {{ cell }} with EN held high, RST_N released in a high phase of CLK at {{ offsets | map("string") | join(", ") }} ns after the edge
* made by python3 -m benches.{{ bench }} deck; the post script reads {{ file }}

VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
IREF 0 iref {{ iref }}
VCLK clk 0 pulse(0 {vdd} {{ ns(first_edge - slew / 2) }} {{ ns(slew) }} {{ ns(slew) }} {{ ns(period / 2 - slew) }} {{ ns(period) }})
* the first release falls in a low phase of CLK, the others in high phases
VRST rst_n 0 pwl({% for time, level in reset %}{{ ns(time) }} {{ "{vdd}" if level else 0 }}{{ " " if not loop.last }}{% endfor %})
VEN en 0 {vdd}

XBIAS iref vbp vdda 0 {{ bias }}

* unit source, as in the array
{%- for finger in range(fingers) %}
XU{{ finger }} d vbp vdda vdda sky130_fd_pr__{{ device }} w={{ "%g" | format(w) }} l={{ "%g" | format(l) }}
{%- endfor %}

* outputs at their level for code {{ code }}
VOUTP outp 0 {{ "%g" | format(outp) }}
VOUTN outn 0 {{ "%g" | format(outn) }}

XDUT d outp outn en clk rst_n vdda vddd 0 {{ cell }}

.control
set num_threads=1
tran 5p {{ ns(stop) }} 0 {{ ns(max_step) }}
set wr_singlescale
set wr_vecnames
wrdata {{ file }} {{ columns[1:] | join(" ") }}
.endc
.end
