* {{ name }}: {{ fingers }} fingers of {{ device }} w={{ w }} l={{ l }}, {{ dummies }} dummies at each end
.subckt {{ name }} D G S B
{%- for finger in range(fingers) %}
XF{{ finger }} D G S B sky130_fd_pr__{{ device }} w={{ "%g" % w }} l={{ "%g" % l }}
{%- endfor %}
.ends {{ name }}
