{%- macro nmos(name, d, g, s, w=n_w, l=n_l) %}
X{{ name }} {{ d }} {{ g }} {{ s }} VSS sky130_fd_pr__nfet_01v8_lvt w={{ w }} l={{ l }}
{%- endmacro %}
{%- macro pmos(name, d, g, s, w=p_w, l=p_l) %}
X{{ name }} {{ d }} {{ g }} {{ s }} VDDD sky130_fd_pr__pfet_01v8_lvt w={{ w }} l={{ l }}
{%- endmacro %}
{%- macro inv(name, a, y, pl=p_l) %}
{{- nmos(name ~ "N", y, a, "VSS") }}
{{- pmos(name ~ "P", y, a, "VDDD", p_w, pl) }}
{%- endmacro %}
{%- macro nand2(name, a, b, y) %}
{{- nmos(name ~ "NA", y, a, name ~ "_m") }}
{{- nmos(name ~ "NB", name ~ "_m", b, "VSS") }}
{{- pmos(name ~ "PA", y, a, "VDDD") }}
{{- pmos(name ~ "PB", y, b, "VDDD") }}
{%- endmacro %}
{%- macro nor2(name, a, b, y, pw=p_w) %}
{{- nmos(name ~ "NA", y, a, "VSS") }}
{{- nmos(name ~ "NB", y, b, "VSS") }}
{{- pmos(name ~ "PA", name ~ "_m", a, "VDDD", pw) }}
{{- pmos(name ~ "PB", y, b, name ~ "_m", pw) }}
{%- endmacro %}
{%- macro tg(name, a, y, on, off) %}
{{- nmos(name ~ "N", y, on, a, tg_n_w) }}
{{- pmos(name ~ "P", y, off, a, tg_p_w, clock_p_l) }}
{%- endmacro %}
* {{ name }}: switch pair, enable latch and driver of one unit cell of dac9
.subckt {{ name }} D OUTP OUTN EN CLK RST_N VDDA VDDD VSS

* switch pair; the conducting switch is the cascode of the unit source
XSP OUTP GP D VDDA sky130_fd_pr__pfet_01v8_lvt w={{ switch_w }} l={{ switch_l }}
XSN OUTN GN D VDDA sky130_fd_pr__pfet_01v8_lvt w={{ switch_w }} l={{ switch_l }}

* local clock and reset
{{- inv("IC1", "CLK", "CLKB", clock_p_l) }}
{{- inv("IC2", "CLKB", "CLKP", clock_p_l) }}
{{- inv("IR", "RST_N", "RST") }}

* master, open while CLK is low
{{- tg("TM", "EN", "A", "CLKB", "CLKP") }}
{{- nand2("GM", "A", "RST_N", "B") }}
{{- inv("IM", "B", "BF") }}
{{- tg("TMF", "BF", "A", "CLKP", "CLKB") }}

* slave, open while CLK is high
{{- tg("TS", "B", "C", "CLKP", "CLKB") }}
{{- nor2("GS", "C", "RST", "Q") }}
{{- inv("IS", "Q", "QB") }}
{{- tg("TSF", "QB", "C", "CLKB", "CLKP") }}

* driver: a gate rises only once the other gate is low, so one switch is always on
{{- nor2("DP", "Q", "GN", "GP", driver_p_w) }}
{{- nor2("DN", "QB", "GP", "GN", driver_p_w) }}
.ends {{ name }}
