drawn cells: drain current of each cell against the same fingers as kit devices
* made by python3 -m benches.drive deck from {{ cases }}
* every finger fully on, its drain held at vdd/2; loss_pct is the share of the current that the
* cell's own wiring takes, against references with no wiring
VDD vdd 0 {vdd}
EHALF half 0 vdd 0 0.5
{% for cell in cells %}
* {{ cell.name }}
{%- if cell.kind == "row" %}
X{{ cell.name }} d_{{ cell.name }} {{ cell.gate }} {{ cell.source }} {{ cell.source }} {{ cell.name }}
VD_{{ cell.name }} half d_{{ cell.name }} 0
{%- for finger in range(cell.fingers) %}
XR_{{ cell.name }}_{{ finger }} r_{{ cell.name }} {{ cell.gate }} {{ cell.source }} {{ cell.source }} sky130_fd_pr__{{ cell.device }} w={{ cell.w }} l={{ cell.l }}
{%- endfor %}
VR_{{ cell.name }} half r_{{ cell.name }} 0
{%- else %}
X{{ cell.name }} vdd 0{% for unit in range(cell.units) %} d_{{ cell.name }}_{{ unit }}{% endfor %} {{ cell.name }}
{%- for unit in range(cell.units) %}
VD_{{ cell.name }}_{{ unit }} half d_{{ cell.name }}_{{ unit }} 0
{%- endfor %}
{%- for finger in range(2 * cell.segments) %}
XR_{{ cell.name }}_{{ finger }} r_{{ cell.name }} 0 vdd vdd sky130_fd_pr__{{ cell.device }} w={{ cell.w }} l={{ cell.l }}
{%- endfor %}
VR_{{ cell.name }} half r_{{ cell.name }} 0
{%- endif %}
{% endfor %}
.control
set num_threads=1
set numdgt=8
op
{%- for cell in cells %}
{%- for probe in cell.probes %}
let drive = abs(i(VD_{{ probe }}))
let reference = abs(i(VR_{{ cell.name }}))
let id_ua = drive * 1e6
let loss_pct = 100 * (1 - drive / reference)
echo "{{ probe }}"
print id_ua loss_pct
{%- endfor %}
{%- endfor %}
.endc
.end
