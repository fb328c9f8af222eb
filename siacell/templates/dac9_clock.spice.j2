* {{ name }}: balanced clock tree, one root inverter and two branch inverters of four cells each
.subckt {{ name }} CLK CLK0 CLK1 VDDD VSS
XRN ROOT CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w={{ root_n_w }} l={{ n_l }}
XRP ROOT CLK VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w={{ root_p_w }} l={{ p_l }}
{%- for branch in range(2) %}
XB{{ branch }}N CLK{{ branch }} ROOT VSS VSS sky130_fd_pr__nfet_01v8_lvt w={{ branch_n_w }} l={{ n_l }}
XB{{ branch }}P CLK{{ branch }} ROOT VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w={{ branch_p_w }} l={{ p_l }}
{%- endfor %}
.ends {{ name }}
