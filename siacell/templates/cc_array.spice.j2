* {{ name }}: {{ units }} unit current sources of {{ segments }} segments, common centroid
.subckt {{ name }} {{ supply }} {{ gate }}{% for unit in range(units) %} D{{ unit }}{% endfor %}
{% for unit in range(units) %}{% for segment in range(segments) %}
XM{{ unit }}_{{ segment }} D{{ unit }} {{ gate }} {{ supply }} {{ supply }} sky130_fd_pr__{{ device }} w={{ "%g" % (w * fingers) }} l={{ "%g" % l }}
{%- endfor %}{% endfor %}
.ends {{ name }}
