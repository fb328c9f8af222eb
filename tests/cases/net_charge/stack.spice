* stack node of a driver, written in the form of a Magic extraction
.subckt stack MID OUT VDD VSS
X0 OUT__a_10_20t0 MID__a_5_5t0 VSS__label2xt0 VSS__label2xt1 sky130_fd_pr__nfet_01v8_lvt ad=0.1365 pd=1.07 as=0.1974 ps=1.78 w=0.42 l=0.15
X1 OUT__a_10_20t1 MID__a_5_5t1 VDD__label3xt0 VDD__label3xt1 sky130_fd_pr__pfet_01v8 ad=0.1365 pd=1.07 as=0.1974 ps=1.78 w=0.42 l=0.15
X2 MID VSS__label2xt2 VSS__label2xt3 VSS__label2xt4 sky130_fd_pr__nfet_01v8_lvt ad=0.1974 pd=1.78 as=0.1365 ps=1.07 w=0.42 l=0.15
X3 MID__a_5_5t2 VDD__label3xt2 VDD__label3xt3 VDD__label3xt4 sky130_fd_pr__pfet_01v8 ad=0.1974 pd=1.78 as=0.1365 ps=1.07 w=0.42 l=0.15
Rw0 MID MID__a_5_5n0 120.5
Rw1 MID__a_5_5n0 MID__a_5_5t0 80.25
Rw2 MID__a_5_5n0 MID__a_5_5t1 80.25
Rw3 MID__a_5_5n0 MID__a_5_5t2 95.0
Rw4 OUT OUT__a_10_20t0 60.0
Rw5 OUT OUT__a_10_20t1 60.0
Rw6 VSS VSS__label2xt0 1.0
Rw7 VSS VSS__label2xt1 1.0
Rw8 VSS VSS__label2xt2 1.0
Rw9 VSS VSS__label2xt3 1.0
Rw10 VSS VSS__label2xt4 1.0
Rw11 VDD VDD__label3xt0 1.0
Rw12 VDD VDD__label3xt1 1.0
Rw13 VDD VDD__label3xt2 1.0
Rw14 VDD VDD__label3xt3 1.0
Rw15 VDD VDD__label3xt4 1.0
Cw0 MID__a_5_5n0 VSS 1.2e-15
Cw1 MID VDD__label3xt2 4.5e-16
Cw2 MID__a_5_5t0 OUT__a_10_20t0 1.8e-16
Cw3 MID__a_5_5n0 MID__a_5_5t1 3.0e-16
Cw4 OUT VSS 9.0e-16
.ends stack
