* small core for the layout script's netlist reader

.subckt other A B
XA A B A A sky130_fd_pr__nfet_01v8 w=9 l=9
.ends other

.subckt puf_core VDD VSS X1 X2 VOFF VY COMP
XNM1 NB1 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched
XNM2 NB2 MIR VSS VSS sky130_fd_pr__nfet_01v8
+ w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNM1X NB1 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=4.5u l=20u ad=1.305 as=1.305 pd=9.58 ps=9.58
XNM2X NB2 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=4.5u l=20u ad=1.305 as=1.305 pd=9.58 ps=9.58
* hold gate
XHP VY COMP VOFF VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCH VOFF VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ top plate first
CWVY VY VSS 5f
.ends puf_core
