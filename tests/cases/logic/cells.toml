# logic cells whose column order crosses inputs between the rows, at minimum widths; drawn by
# make and judged with the drawn cells in signoff/drawn_cells.toml

# B over A, then A over B
[[logic]]
name = "crossed_nand2"
order = [["PB", "NA"], ["PA", "NB"]]
schematic = """
.subckt crossed_nand2 A B Y VDDD VSS
XNA Y A m VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNB m B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPA Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB Y B VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends crossed_nand2
"""

# A over B, then B over A
[[logic]]
name = "crossed_nor2"
order = [["PA", "NB"], ["PB", "NA"]]
schematic = """
.subckt crossed_nor2 A B Y VDDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPA m A VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB Y B m VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends crossed_nor2
"""

# the other order, with lvt pfets at their 0.35 um least length
[[logic]]
name = "crossed_nor2_lvt"
order = [["PB", "NA"], ["PA", "NB"]]
schematic = """
.subckt crossed_nor2_lvt A B Y VDDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPA m A VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XPB Y B m VDDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends crossed_nor2_lvt
"""

# A and C cross over the shared gate of B
[[logic]]
name = "crossed_nand3"
order = [["PC", "NA"], ["PB", "NB"], ["PA", "NC"]]
schematic = """
.subckt crossed_nand3 A B C Y VDDD VSS
XNA Y A m1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNB m1 B m2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNC m2 C VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPA Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB Y B VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPC Y C VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends crossed_nand3
"""

# B over A1, A1 over A2, A2 over B: a ring of three inputs
[[logic]]
name = "crossed_aoi21"
order = [["PB", "NA1"], ["PA1", "NA2"], ["PA2", "NB"]]
schematic = """
.subckt crossed_aoi21 A1 A2 B Y VDDD VSS
XNA1 Y A1 m VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNA2 m A2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPA1 p A1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPA2 p A2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB Y B p VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends crossed_aoi21
"""
