dac9 unit cell {{ width }}/{{ length }} x {{ segments }}, {{ corner }} {{ vdd }} V {{ temp }} C
{%- set cells = samples if samples > 0 else 1 %}
{%- set device = "sky130_fd_pr__pfet_01v8_lvt" %}
.option seed={{ seed }}
.lib {{ library }} {{ corner }}
.temp {{ temp }}

* supplies
vdd vdd 0 {{ vdd }}
vout out 0 {{ vout }}

* bias, a diode of one quarter of a unit
ibias vbp 0 {{ ibias }}
xdiode vbp vbp vdd vdd {{ device }} w={{ "%g" % (width * segments / 4) }} l={{ length }}

* the kit draws mismatch once per instance and scales it by 1/sqrt(mult),
* so segments are separate instances to get a draw each
{% for cell in range(1, cells + 1) -%}
* cell {{ cell }}
{% for segment in range(1, segments + 1) -%}
xm{{ cell }}_{{ segment }} d{{ cell }} vbp vdd vdd {{ device }} w={{ width }} l={{ length }}
{% endfor -%}
xsw{{ cell }} o{{ cell }} 0 d{{ cell }} vdd {{ device }} w=2 l=0.35
vs{{ cell }} o{{ cell }} out 0

{% endfor -%}
.control
set num_threads=1
op

* cell 1
let unit_ua = i(vs1) * 1e6
let vsg = v(vdd) - v(vbp)
let m1_margin = v(vdd) - v(d1) - @m.xm1_1.m{{ device }}[vdsat]
let sw_margin = v(d1) - v(out) - @m.xsw1.m{{ device }}[vdsat]
let m1_gm_id = @m.xm1_1.m{{ device }}[gm] / @m.xm1_1.m{{ device }}[id]
echo "unit_ua $&unit_ua"
echo "vsg $&vsg"
echo "m1_margin $&m1_margin"
echo "sw_margin $&sw_margin"
echo "m1_gm_id $&m1_gm_id"
{%- if samples > 0 %}

* every sample, all on the one bias diode
let cell = 1
while cell <= {{ samples }}
  set name = "$&cell"
  let sample_ua = i(vs$name) * 1e6
  echo "sample $name $&sample_ua"
  let cell = cell + 1
end
{%- endif %}
.endc

.end
