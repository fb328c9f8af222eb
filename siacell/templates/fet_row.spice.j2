* {{ name }}: {{ fingers }} fingers of {{ device }} w={{ w }} l={{ l }}, {{ dummies }} dummies at each end
{#- a dummy with drain, gate and source on S drops out of LVS; past the drain end of an
    odd row the dummies sit on D with their gates on S #}
.subckt {{ name }} D G S B
{%- for finger in range(fingers) %}
XF{{ finger }} D G S B sky130_fd_pr__{{ device }} w={{ "%g" % w }} l={{ "%g" % l }}
{%- endfor %}
{%- if fingers is odd %}
{%- for dummy in range(dummies) %}
XD{{ dummy }} D S D B sky130_fd_pr__{{ device }} w={{ "%g" % w }} l={{ "%g" % l }}
{%- endfor %}
{%- endif %}
.ends {{ name }}
