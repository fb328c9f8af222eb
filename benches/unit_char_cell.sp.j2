* unit_cell: M1 of {{ "%g" % width }}/{{ "%g" % length }} x {{ segments }} and its on switch
* made by python3 -m benches.unit_char cell {{ tag }}
* every segment is an instance of its own, because the kit draws mismatch once per instance
.subckt unit_cell VDD VBP OUT VSS
{%- for segment in range(segments) %}
XM{{ segment }} D VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={{ "%g" % width }} l={{ "%g" % length }}
{%- endfor %}
XS OUT VSS D VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
.ends unit_cell
