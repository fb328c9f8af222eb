dac9 pointer logic, {{ codes | length }} codes, {{ corner }} {{ vdd }} V {{ temp }} C
{%- macro ns(value) %}{{ "%.10g" | format(value) }}n{% endmacro %}
.lib {{ library }} {{ corner }}
.include {{ cells }}
.include {{ logic }}
.temp {{ temp }}

* abstol is raised from 1 pA because the branch currents of the sources, which carry
* the gate charge of whole nets, cannot meet it in the short steps after an edge, and
* the run stops with timestep too small. 10 nA is far below the switching currents.
.option abstol=10n

* supplies
vddd vddd 0 {{ vdd }}
vss vss 0 0

* clock, reset and codes {{ codes | join(" ") }}
{%- for name, points in sources.items() %}
v{{ name }} {{ name }} 0 pwl(0 0
{%- for index in range(1, points | length, 2) %}
+ {{ ns(points[index][0]) }} {{ "%g" | format(points[index][1]) }} {{ ns(points[index + 1][0]) }} {{ "%g" | format(points[index + 1][1]) }}
{%- endfor %})
{%- endfor %}

x{{ subckt }} clk rst_n c0 c1 c2 c3 {% for bit in range(enables) %}en{{ bit }} {% endfor %}vddd vss {{ subckt }}

.control
set num_threads=1
tran {{ ns(step) }} {{ ns(stop) }} 0 {{ max_step }}p
linearize

* enables half a nanosecond before every edge after reset
let sample = 0
while sample < {{ codes | length }}
  let index = {{ first }} + sample * {{ stride }}
{%- for bit in range(enables - 1, -1, -1) %}
  let e{{ bit }} = v(en{{ bit }})[index]
{%- endfor %}
  echo "enables_$&sample ={% for bit in range(enables - 1, -1, -1) %} $&e{{ bit }}{% endfor %}"
  let sample = sample + 1
end
.endc

.end
