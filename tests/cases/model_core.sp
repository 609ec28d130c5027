* puf_core lines as Magic extracts them, cut down to the aux pair, the reset switch, one splitter half and the hold capacitors
.subckt puf_core VDD VSS TAIL X1 X2 VY VOFF VREF VRST SPLIT
X33 X1 VREF as VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=20
X34 X2 VOFF as VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=20
X12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.0962 pd=8.14 as=20.8162 ps=176.62 w=3.78 l=20
X106 X2 VOFF asx VSS sky130_fd_pr__nfet_01v8_lvt ad=1.0962 pd=8.14 as=1.0962 ps=8.14 w=3.78 l=20
X107 asx VREF X1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.0962 pd=8.14 as=1.0962 ps=8.14 w=3.78 l=20
X9 VY YRST VRST VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X63 VRST yrstb VY VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X11 ss2 SPLIT TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X13 TAIL SPLIT ss1 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X40 sp1_1 VBS ss1 VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=20
X41 sd1 VBS sp1_1 VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=20
X42 X1 strb sd1 VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X43 sp2_1 VBS ss2 VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=20
X20 VOFF chopb va VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.3
X200 VOFF VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
X201 va VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
X202 vbig VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C1 VOFF VSS 1.2f
.ends
