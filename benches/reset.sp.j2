{% extends "cell.sp.j2" %}
{% block title %}dac9 reset: one {{ cell }} with EN held high, RST_N released in a high phase of CLK at {{ offsets | map("string") | join(", ") }} ns after the edge{% endblock %}
{% block stimulus %}
* the first release falls in a low phase of CLK, the others in high phases
VRST rst_n 0 pwl({% for time, level in reset %}{{ ns(time) }} {{ "{vdd}" if level else 0 }}{{ " " if not loop.last }}{% endfor %})
VEN en 0 {vdd}
{%- endblock %}
