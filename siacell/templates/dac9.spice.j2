* {{ name }}: rotated 9-level current-cell DAC
.subckt {{ name }} VDDA VDDD VSS CLK RST_N C0 C1 C2 C3 IREF OUTP OUTN
XARRAY VDDA VBP{% for unit in range(units) %} D{{ unit }}{% endfor %} {{ array }}
XBIAS IREF VBP VDDA VSS {{ bias }}
XLOGIC CLK RST_N C0 C1 C2 C3{% for unit in range(units) %} EN{{ unit }}{% endfor %} VDDD VSS {{ logic }}
XTREE CLK CLK0 CLK1 VDDD VSS {{ clock }}
{%- for unit in range(units) %}
XCELL{{ unit }} D{{ unit }} OUTP OUTN EN{{ unit }} CLK{{ unit * 2 // units }} RST_N VDDA VDDD VSS {{ cell }}
{%- endfor %}
.ends {{ name }}
