{%- macro nmos(name, d, g, s, w=n_w, l=n_l) %}
X{{ name }} {{ d }} {{ g }} {{ s }} VSS sky130_fd_pr__nfet_01v8_lvt w={{ w }} l={{ l }}
{%- endmacro %}
{%- macro pmos(name, d, g, s, w=p_w, l=p_l) %}
X{{ name }} {{ d }} {{ g }} {{ s }} VDDD sky130_fd_pr__{{ p_device }} w={{ w }} l={{ l }}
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
{{- inv("IC", "CLK", "CLKB", clock_p_l) }}
{{- inv("IR", "RST_N", "RST") }}

* master, open while CLK is low, cleared in reset
{{- tg("TM", "EN", "A", "CLKB", "CLK") }}
{{- nand2("GM", "A", "RST_N", "B") }}
{{- inv("IM", "B", "BF") }}
{{- tg("TMF", "BF", "A", "CLK", "CLKB") }}

* driver, a set-reset latch that CLK sets from the master, make-before-break so the unit drain never collapses; only its pull-downs are clocked, so the gate that is to fall at the next edge floats high from the master's change to that edge
{{- nmos("DPNA", "GP", "CLK", "DP_a") }}
{{- nmos("DPNB", "DP_a", "BF", "VSS") }}
{{- nmos("DPND", "GP", "GN", "VSS") }}
{{- pmos("DPPB", "DP_m", "BF", "VDDD", driver_p_w) }}
{{- pmos("DPPD", "GP", "GN", "DP_m", driver_p_w) }}
{{- nmos("DNNA", "GN", "CLK", "DN_a") }}
{{- nmos("DNNB", "DN_a", "B", "VSS") }}
{{- nmos("DNNC", "GN", "GP", "VSS") }}
{{- nmos("DNND", "GN", "RST", "VSS") }}
{{- pmos("DNPB", "DN_m", "B", "VDDD", driver_p_w) }}
{{- pmos("DNPC", "DN_r", "GP", "DN_m", driver_p_w) }}
{{- pmos("DNPD", "GN", "RST", "DN_r", driver_p_w) }}
.ends {{ name }}
