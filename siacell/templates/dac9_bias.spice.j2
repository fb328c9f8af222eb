* {{ name }}: IREF into an nfet diode, one mirror branch into a quarter-unit pfet diode giving VBP
.subckt {{ name }} IREF VBP VDDA VSS
XN0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w={{ mirror_w }} l={{ mirror_l }}
XN1 VBP IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w={{ mirror_w }} l={{ mirror_l }}
{%- for finger in range(diode_fingers) %}
XP{{ finger }} VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={{ diode_w }} l={{ diode_l }}
{%- endfor %}
* decoupling, VBP to VDDA
XC0 VDDA VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={{ decap_w }} l={{ decap_l }}
.ends {{ name }}
