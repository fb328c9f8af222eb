dac9 margins: reset, then code 8 for three periods, saturation margin of the current path at the end
{%- macro ns(value) %}{{ "%.10g" | format(value) }}n{% endmacro %}
{%- macro voltage(node) %}{% if node == "0" %}0{% else %}v({{ node }})[last]{% endif %}{% endmacro %}
* made by python3 -m benches.margins deck; the post script reads margins.txt

VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
IREF 0 iref {{ iref }}
VCLK clk 0 pulse(0 {vdd} {{ ns(first_edge - slew / 2) }} {{ ns(slew) }} {{ ns(slew) }} {{ ns(period / 2 - slew) }} {{ ns(period) }})
VRST rst_n 0 pwl(0 0 {{ ns(release) }} 0 {{ ns(release + slew) }} {vdd})
VC0 c0 0 0
VC1 c1 0 0
VC2 c2 0 0
VC3 c3 0 pwl(0 0 {{ ns(code_change) }} 0 {{ ns(code_change + slew) }} {vdd})

XDUT vdda vddd 0 clk rst_n c0 c1 c2 c3 iref outp outn dac9
RP outp 0 {{ load }}
CP outp 0 {{ capacitance }}
RN outn 0 {{ load }}
CN outn 0 {{ capacitance }}

.control
set num_threads=1
tran 5p {{ ns(stop) }} 0 {{ ns(max_step) }}

* device values are those of the last time point, the end of the last period
let last = length(time) - 1
let stop_ns = time[last] * 1e9
echo "time_ns $&stop_ns" > margins.txt
{%- for device in devices %}
let drop = abs({{ voltage(device.drain) }} - {{ voltage(device.source) }}) * 1e3
let saturation = abs(@m.xdut.{{ device.name }}.m{{ device.model }}[vdsat]) * 1e3
let spare = drop - saturation
echo "margin {{ device.group }} {{ device.name }} $&spare $&drop $&saturation" >> margins.txt
{%- endfor %}
{%- for unit in range(units) %}
let drain = v(xdut.d{{ unit }})[last]
echo "drain {{ unit }} $&drain" >> margins.txt
{%- endfor %}

* the switch gates, to show that every cell is on OUTP
let supply = v(vddd)[last]
echo "supply $&supply" >> margins.txt
let output = v(outp)[last]
echo "outp $&output" >> margins.txt
{%- for unit in range(units) %}
let gate = v(xdut.xcell{{ unit }}.gp)[last]
echo "gate {{ unit }} $&gate" >> margins.txt
{%- endfor %}
.endc
.end
