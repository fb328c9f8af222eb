dac9 leakage: supply current of each part at code {{ code }}, then with the clock held low and held high
{%- macro ns(value) %}{{ "%.10g" | format(value) }}n{% endmacro %}
{%- macro pwl(points) %}pwl(0 0{% for time, level in points %} {{ ns(time) }} {% if level %}{vdd}{% else %}0{% endif %}{% endfor %}){% endmacro %}
* made by python3 -m benches.leakage deck; the post script reads {{ file }} and {{ devices_file }}
.include {{ schematic }}

VDDA vdda 0 {vdd}
{%- for node, source in supplies %}
{{ source }} {{ node }} 0 {vdd}
{%- endfor %}
IREF 0 iref {{ iref }}
VCLK clk 0 {{ pwl(clock) }}
VRST rst_n 0 {{ pwl(reset) }}
{%- for points in code_bits %}
VC{{ loop.index0 }} c{{ loop.index0 }} 0 {% if points %}{{ pwl(points) }}{% else %}0{% endif %}
{%- endfor %}

* the instances of {{ top }}, each part on a VDDD of its own
{%- for line in instances %}
{{ line }}
{%- endfor %}
RP outp 0 {{ load }}
CP outp 0 {{ capacitance }}
RN outn 0 {{ load }}
CN outn 0 {{ capacitance }}

.control
set num_threads=1
tran 5p {{ ns(stop) }} 0 {{ ns(max_step) }}
set wr_singlescale
set wr_vecnames
wrdata {{ file }} {{ columns[1:] | join(" ") }}

* pull-up currents at the last time point, with the clock held high
let stop_ns = time[length(time) - 1] * 1e9
echo "time_ns $&stop_ns" > {{ devices_file }}
{%- for device in devices %}
let current = abs(@m.{{ device.path }}.m{{ device.model }}[id]) * 1e6
echo "pullup {{ device.block }} {{ device.path }} $&current" >> {{ devices_file }}
{%- endfor %}
.endc
.end
