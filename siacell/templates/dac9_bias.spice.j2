* {{ name }}: IREF into an nfet diode, a mirror branch into a pfet diode giving VBP
.subckt {{ name }} IREF VBP VDDA VSS
* mirror fingers as drawn, because the kit's VT rises as W narrows and lumps of 10 and 5 um mirror 10% low
{%- set finger_w = mirror_w / mirror_fingers %}
{%- set branch_fingers = (branch_w / finger_w) | round | int %}
XN0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w={{ "%g" % finger_w }} l={{ mirror_l }} m={{ mirror_fingers }}
XN1 VBP IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w={{ "%g" % finger_w }} l={{ mirror_l }} m={{ branch_fingers }}
{%- for finger in range(diode_fingers) %}
XP{{ finger }} VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={{ diode_w }} l={{ diode_l }}
{%- endfor %}
{#- past the drain end of an odd diode row its dummies sit on VBP, gates on VDDA #}
{%- if diode_fingers is odd %}
{%- for dummy in range(diode_dummies) %}
XPD{{ dummy }} VBP VDDA VBP VDDA sky130_fd_pr__pfet_01v8_lvt w={{ diode_w }} l={{ diode_l }}
{%- endfor %}
{%- endif %}
* decoupling, VBP to VDDA
XC0 VDDA VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={{ decap_w }} l={{ decap_l }}
.ends {{ name }}
