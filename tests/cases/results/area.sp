.subckt area_case VDD VSS A B
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 um2
XM2 B A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 um2
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 100 um2
CW1 A VSS 1f
.ends area_case
