dac9 pointer: the pointer macro alone after reset, the mixed sequence and code {{ code }} held, each enable into {{ load }}
{%- macro ns(value) %}{{ "%.10g" | format(value) }}n{% endmacro %}
{%- macro pwl(points) %}pwl(0 0{% for time, level in points[1:] %} {{ ns(time) }} {% if level %}{vdd}{% else %}0{% endif %}{% endfor %}){% endmacro %}
* made by python3 -m benches.pointer deck; the post script reads {{ file }} and the same schedule

VDDD vddd 0 {vdd}
VCLK clk 0 pulse(0 {vdd} {{ ns(first_edge - slew / 2) }} {{ ns(slew) }} {{ ns(slew) }} {{ ns(period / 2 - slew) }} {{ ns(period) }})
VRST rst_n 0 pwl(0 0 {{ ns(release) }} 0 {{ ns(release + slew) }} {vdd})
{%- for points in code_bits %}
VC{{ loop.index0 }} c{{ loop.index0 }} 0 {{ pwl(points) }}
{%- endfor %}

XDUT clk rst_n c0 c1 c2 c3 {% for unit in range(units) %}en{{ unit }} {% endfor %}vddd 0 dac9_logic
{%- for unit in range(units) %}
CEN{{ unit }} en{{ unit }} 0 {{ load }}
{%- endfor %}

.control
set num_threads=1
tran 5p {{ ns(stop) }} 0 {{ ns(max_step) }}
set wr_singlescale
set wr_vecnames
wrdata {{ file }} {{ columns[1:] | join(" ") }}
.endc
.end
