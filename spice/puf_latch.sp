.subckt puf_latch VDD VSS VY VOFF STROBE VBN EN BIT

* CONTROL INVERTERS
XISTP CLKB STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice logic size, drives the tail and four reset gates
XISTN CLKB STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice logic size, drives the tail and four reset gates

* SOURCE FOLLOWERS
* Both ranges run the followers at one 50 nA unit, because ten units lifted VGS by 80 to 100 mV and starved the sinks
* with VOFF at VREF - 0.25 V at -40 C.
XFY VDD VY FY VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion at 50 nA keeps FY 0.13 V above ground at VY 0.56 V, ss at -40 C
XFOFF VDD VOFF FOFF VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XFY
XBY FY VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 nA unit, same device as the VBN diode
XBOFF FOFF VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 nA unit, same device as the VBN diode

* KICK CAPACITORS
XCFY FY VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF holds the pair's 2.4 fC turn-on charge to about 25 mV on FY, which the wide follower passes to VY
XCFOFF FOFF VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches XCFY

* STRONGARM
* the outputs and the pair's drains are reset to VSS while STROBE is low, and OUTP rises when VY > VOFF
XMT TAILS CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch, well above the pair's current
XM1 P1 FY TAILS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold conducts with FY up to 0.7 V at 1.62 V, 0.35 um2 limits the kick
XM2 P2 FOFF TAILS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM1
XM3 OUTN OUTP P1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ regeneration, short for speed
XM4 OUTP OUTN P2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ regeneration, short for speed
XM5 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ regeneration, short for speed
XM6 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ regeneration, short for speed
XR1 P1 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset, minimum
XR2 P2 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset, minimum
XR3 OUTN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset, minimum
XR4 OUTP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset, minimum

* OUTPUT INVERTERS
XIOPP SETB OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size, equal load on both outputs
XIOPN SETB OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size, equal load on both outputs
XIONP RSTB OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size, equal load on both outputs
XIONN RSTB OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size, equal load on both outputs

* NAND SR LATCH
XNQP1 Q SETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size
XNQP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size
XNQN1 Q SETB NQ VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XNQN2 NQ QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
* EN low holds QB high and BIT low, so the latch never powers up at its balance point
XNBP1 QB RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size
XNBP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size
XNBP3 QB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear while EN is low
XNBN1 QB RSTB NB VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84 $ three in series, 1.5 times logic size
XNBN2 NB Q NBE VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84 $ three in series
XNBN3 NBE EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84 $ three in series

* OUTPUT BUFFER
XIBP BIT QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice logic size for the bridge and wire
XIBN BIT QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice logic size for the bridge and wire
XIDP QD Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ dummy, loads Q as the buffer loads QB
XIDN QD Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy, loads Q as the buffer loads QB

* ESTIMATED WIRE LOADS
CWVY VY VSS 2f
CWVOFF VOFF VSS 2f
CWFY FY VSS 3f
CWFOFF FOFF VSS 3f
CWOUTP OUTP VSS 1f
CWOUTN OUTN VSS 1f
CWCLKB CLKB VSS 3f
CWBIT BIT VSS 5f

.ends puf_latch
