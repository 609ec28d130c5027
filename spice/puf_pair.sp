.subckt puf_pair VDD VSS GP GN TAIL X1 X2 SEL

* INPUT PAIR
XM1 D1 GP TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum device, the key is its mismatch
XM2 D2 GN TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum device, the key is its mismatch

* DRAIN SWITCHES
XS1 X1 SELB D1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 250 nA at most, L 0.5 because fifteen open switches at L 0.15 leak 3% of the LP tail at ff and 85 C
XS2 X2 SELB D2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XS1

* SELECT INVERTER
XIP SELB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic size
XIN SELB SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic size

.ends puf_pair
