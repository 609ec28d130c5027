.subckt puf_bias VDD VSS IBIAS EN RNG TAIL VCM VBS VREF VRST VBP VBPC VBNC VBN

* CONTROL INVERTERS
XIENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size
XIENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XIENIP ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size
XIENIN ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XIRNGP RNGB RNG VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size
XIRNGN RNGB RNG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XIRNGIP RNGI RNGB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size
XIRNGIN RNGI RNGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size

* REFERENCE INPUT
* IBIAS always flows through this stack, so the reference is ready when EN rises and the bench source never loses its load
XNF0 IBIAS IBIAS VBNI VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ level shift for the VBN follower, 100 nA at gm/ID 22
XNI1 VBNI VBNI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 nA VBN unit at gm/ID 17
XNI2 VBNI VBNI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 nA VBN unit at gm/ID 17

* VBN FOLLOWER
XTGNN VGNS ENI IBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate line only
XTGNP VGNS ENB IBIAS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate line only
XCGN VGNS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follower off while EN is low
XNF VDD VGNS VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of XNF0 at 50 nA, charges the VBN line at large VGS
XNB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 nA VBN unit, same density as XNI1
XSNFR VNFR RNGB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ range switch
XNFR1 VNFR VGNS VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNF
XNFR2 VNFR VGNS VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNF
XNBR1 VBN VBN NBR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNB
XNBR2 VBN VBN NBR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNB
XSNBR NBR RNGI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ range switch
* The NMOS gate lines park through 50 nA units on the reference diode. A fast park left the channel charge of their stacks
* on the inner nodes, which fell to -0.6 V, while a slow one lets it leave through the bottom device.
XCVBN VBN ENB PKBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park
XPBN PKBN VBNI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 nA park unit, as XTPS

* RANGE GATE LINE
XTVBNRN VBNR RNGI VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate line only
XTVBNRP VBNR RNGB VBN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate line only
XCVBNR VBNR RNGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp in LP

* TAIL SINK
XT0 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 nA VBN unit, saturated from 0.1 V
* the nine range units are separate devices because a 3.78 um wide one carries 23 to 52 percent more than nine narrow ones
XT1 TAIL VBNR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ range unit, as XT0
XT2 TAIL VBNR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3 TAIL VBNR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT4 TAIL VBNR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT5 TAIL VBNR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT6 TAIL VBNR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT7 TAIL VBNR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT8 TAIL VBNR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT9 TAIL VBNR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TAIL PARK
* TAIL is held at VSS while EN is low and for about a microsecond after EN rises. SPLIT closes the splitter's
* sources onto TAIL with EN, and their channels, cut off by the parked VBS, hold up to -0.4 V until VBS is back.
XPKT TAIL TPK VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 0.5 kOhm closed, 15 pA open at ff_hot with TAIL at 0.3 V, 0.03% of the LP tail
XTPP TPK EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ closes the park within a nanosecond of EN falling
XTPN TPK EN TPM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XTPS TPM VBNI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 nA unit on the reference diode, as XTDN1
XCTP TPK VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, discharged by the 50 nA unit to XPKT's threshold in about 1 us

* VBNC
XPNC0 PNC0 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.67 l=20 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 50 nA, two thirds of the VBP unit
XPNC1 VBNC VBPC PNC0 VDD sky130_fd_pr__pfet_01v8 w=0.67 l=2 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ cascode at the core's density
XDNCA VBNC VBNC DNC1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 nA on L 64 at gm/ID 7, VGS one mirror VDS above the cascode's, L 16 sections because the ss model rejects 0.42 x 20
XDNCB DNC1 VBNC DNC2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNCC DNC2 VBNC DNC3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNCD DNC3 VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPNCX VBNC BOOST VPNCX VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ boost switch
XPNCX1 VPNCX VBPX VDD VDD sky130_fd_pr__pfet_01v8 w=0.67 l=20 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ as XPNC0, on VBPX so that the LP range's VBP line does not carry it
XPNCX2 VPNCX VBPX VDD VDD sky130_fd_pr__pfet_01v8 w=0.67 l=20 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XPNCX3 VPNCX VBPX VDD VDD sky130_fd_pr__pfet_01v8 w=0.67 l=20 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XDNCXA VDNCX VDNCX DNCX1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three times the W/L of the XDNCA stack
XDNCXB DNCX1 VDNCX DNCX2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDNCR DNCX2 RNGI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ range switch
XSDNCX VBNC BOOST VDNCX VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ boost switch
XCVBNC VBNC ENB PKBNC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park
XPBNC PKBNC VBNI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 nA park unit

* VBP
* the sink cascodes take their gate from VBN, not VBNC, because VBNC needs VBP first and neither line would start
XPD0 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 75 nA unit of the folded source at gm/ID 8.5
XPD1 VBPX VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six more units drive the fast range's gate load
XPD2 VBPX VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD3 VBPX VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD4 VBPX VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD5 VBPX VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD6 VBPX VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPD1 VBPX RNGI VBP VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nfet because VBP is near VSS at ss_cold
XKP0 KP0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=8 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ 75 nA at the VBN density
XKC0 VBP VBN KP0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.63 l=2 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ low-threshold cascode on VBN leaves XKP0 0.1 V
XKP1 KP1 VBNR VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=8 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ 75 nA for each extra unit, written out as XKP0
XKP2 KP1 VBNR VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=8 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XKP3 KP1 VBNR VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=8 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XKP4 KP1 VBNR VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=8 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XKP5 KP1 VBNR VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=8 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XKP6 KP1 VBNR VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=8 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XKC1 VBP VBNR KP1 VSS sky130_fd_pr__nfet_01v8_lvt w=3.78 l=2 ad=1.096 as=1.096 pd=8.14 ps=8.14 $ as XKC0, six units
XCVBP VBP ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park, L 20 takes the 5 pF line up in microseconds so that the PMOS stacks' charge leaves through their channels

* VBPC
XDPCA VBPC VBPC DPC1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 50 nA on L 40 at gm/ID 6, VSG one source VSD above the cascode's, W 0.5 keeps its own gate load small
XDPCB DPC1 VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKPC VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 nA VBN unit, no cascode because VBPC is 0.3 V at ss_cold
* four more units pull VBPC down while the boost runs, because the LP cascodes' 64 um2 of gate took 22 us on one
* The switch is at the units' sources, because on VBPC near VDD it could not conduct and their drains floated to 3.9 V.
XKPCS KPCB BOOST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch, on with the boost
XKPCB1 VBPC VBN KPCB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ VBN unit
XKPCB2 VBPC VBN KPCB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPCB3 VBPC VBN KPCB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPCB4 VBPC VBN KPCB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDPCX VBPC BOOST VDPCX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ boost switch
XDPCX VDPCX VDPCX VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ four times the W/L of XDPCA and XDPCB, for the four boost units
XCVBPC VBPC ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park, as XCVBP

* REPLICA TAIL
XTRF VDD VBNC TR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ core cascode at 25 nA, holds TR one mirror VDS above VSS
XTRS TR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=8 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ 75 nA at the VBN density, takes the splitter and pair replicas and XTRF's 25 nA

* VCM
XPCMA PCM1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.67 l=20 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 25 nA, a third of the VBP unit as L 40 in two sections
XPCMB VCM VBP PCM1 VDD sky130_fd_pr__pfet_01v8 w=0.67 l=20 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XMR VCM VCM TR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pair device at I_T/2 of a unit
XCVCM VCM ENB PKCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park
XPCM PKCM VBNI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 nA park unit

* VBS
* the splitter's 3.6 pF gate line is driven by a follower, whose twin sits on top of the replica
* The twin's current source has only about 0.1 V at ss_cold, so it is a weak-inversion mirror of its own and not a VBP unit.
XKBS VBPW VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 nA VBN unit
XDBS1 VBPW VBPW VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 25 nA at gm/ID 15 to 22, small gate so that the line starts within a microsecond
XDBS2 VBPW VBPW VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second unit, because the kit's W 2 bin carries as much as W 1
XPBS VBSG VBPW VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit of XDBS, 25 nA, saturated from 0.1 V at ss_cold
XCVBPW VBPW ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park
XSF0 VBSG VBSG VBSI VBSI sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 25 nA at gm/ID 22 to 33, W 4 gives XPBS 20 mV more, own p-well in deep n-well, body on source because on VSS its VGS of 0.52 V puts XPBS in triode
XSRA VBSI VBSI SR1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ splitter unit at 25 nA
XSRB SR1 VBSI SR2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSRC SR2 VBSI SR3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSRD SR3 VBSI TR VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTGSN VBSGS ENI VBSG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate line only
XTGSP VBSGS ENB VBSG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate line only
XCGS VBSGS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follower off while EN is low
XSF VDD VBSGS VBS VBS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice XSF0 at twice its current, same VGS, body on source in its own p-well as well
* the follower's load is a VBN unit, so its current does not depend on TR
XSOL VBS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 nA VBN unit, the follower's load
XCVBS VBS ENB PKBS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park
XPBS0 PKBS VBNI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 nA park unit

* LEG SWITCH GATES
* The VREF and VRST legs close a few hundred nanoseconds after EN rises, their switch gates ramped by unit currents.
* Switched within nanoseconds, the long channels drew their inversion charge from the stacks' inner nodes, which the
* model took to -145 V.
XLPP LEGP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ opens the legs within a nanosecond of EN falling
XLPN LEGP EN LPM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XLPS LPM VBNI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 nA unit on the reference diode, as XTPS
XLNP LEGN VBPW VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 25 nA unit of XDBS, valid a microsecond after EN
XLNN LEGN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ opens the legs with EN falling, against 25 nA

* VREF
* two equal diode stacks, each in its own well, halve the supply at every corner
* The pfet switches are L 0.5, because at L 0.15 an open one leaks 3 nA/um at ff_hot through its floating legs into VREF.
XSRT0 VRT0 LEGP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-leg switch
XRTA VRT0 VREF RT1 VRT0 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four legs of 25 nA at tt, L 80 as four sections, because one leg let leakage move VREF by 18 mV at ff_hot
XRTB RT1 VREF RT2 VRT0 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRTC RT2 VREF RT3 VRT0 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRTD RT3 VREF VREF VRT0 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRBA VREF VRB0 RB1 VREF sky130_fd_pr__pfet_01v8_lvt w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ equal to the upper stack
XRBB RB1 VRB0 RB2 VREF sky130_fd_pr__pfet_01v8_lvt w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRBC RB2 VRB0 RB3 VREF sky130_fd_pr__pfet_01v8_lvt w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRBD RB3 VRB0 VRB0 VREF sky130_fd_pr__pfet_01v8_lvt w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSRB0 VRB0 LEGN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-leg switch
XSRT1 VRT1M RNGB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ six-leg switch, range
XSRT2 VRT1 LEGP VRT1M VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ six-leg switch, enable
XRTXA VRT1 VREF RTX1 VRT1 sky130_fd_pr__pfet_01v8_lvt w=2.52 l=20 ad=0.7308 as=0.7308 pd=5.74 ps=5.74 $ six more legs for the fast range
XRTXB RTX1 VREF RTX2 VRT1 sky130_fd_pr__pfet_01v8_lvt w=2.52 l=20 ad=0.7308 as=0.7308 pd=5.74 ps=5.74
XRTXC RTX2 VREF RTX3 VRT1 sky130_fd_pr__pfet_01v8_lvt w=2.52 l=20 ad=0.7308 as=0.7308 pd=5.74 ps=5.74
XRTXD RTX3 VREF VREF VRT1 sky130_fd_pr__pfet_01v8_lvt w=2.52 l=20 ad=0.7308 as=0.7308 pd=5.74 ps=5.74
XRBXA VREF VRB1 RBX1 VREF sky130_fd_pr__pfet_01v8_lvt w=2.52 l=20 ad=0.7308 as=0.7308 pd=5.74 ps=5.74 $ equal to the upper stack
XRBXB RBX1 VRB1 RBX2 VREF sky130_fd_pr__pfet_01v8_lvt w=2.52 l=20 ad=0.7308 as=0.7308 pd=5.74 ps=5.74
XRBXC RBX2 VRB1 RBX3 VREF sky130_fd_pr__pfet_01v8_lvt w=2.52 l=20 ad=0.7308 as=0.7308 pd=5.74 ps=5.74
XRBXD RBX3 VRB1 VRB1 VREF sky130_fd_pr__pfet_01v8_lvt w=2.52 l=20 ad=0.7308 as=0.7308 pd=5.74 ps=5.74
XSRB1 VRB1 LEGN VRB1M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ six-leg switch, enable
XSRB2 VRB1M RNGI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ six-leg switch, range
* equal halves to both rails hold VREF near mid-supply while the legs are off
XCRT VREF VDD sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF against the aux pair's gate charge
XCRB VREF VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF against the aux pair's gate charge

* VY RESET LEVEL
* VY is reset from a rail to this copy of VREF, so the charge that VY brings back never reaches the aux pair's reference.
XSST0 VST0 LEGP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-leg switch, as XSRT0
XRSTA VST0 VRST RST1 VST0 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the four VREF legs
XRSTB RST1 VRST RST2 VST0 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRSTC RST2 VRST RST3 VST0 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRSTD RST3 VRST VRST VST0 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRSBA VRST VSB0 RSB1 VRST sky130_fd_pr__pfet_01v8_lvt w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ equal to the upper stack
XRSBB RSB1 VSB0 RSB2 VRST sky130_fd_pr__pfet_01v8_lvt w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRSBC RSB2 VSB0 RSB3 VRST sky130_fd_pr__pfet_01v8_lvt w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRSBD RSB3 VSB0 VSB0 VRST sky130_fd_pr__pfet_01v8_lvt w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSSB0 VSB0 LEGN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-leg switch, as XSRB0
* A fast reset lasts one cycle and brings up to 130 fC from VY, so the fast range adds a short leg pair with little gate area.
XSST1 VST1M RNGB VDD VDD sky130_fd_pr__pfet_01v8 w=8.4 l=0.5 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ range switch, 6 uA at ff_hot
XSST2 VST1 LEGP VST1M VDD sky130_fd_pr__pfet_01v8 w=8.4 l=0.5 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ enable switch
XRSTX VST1 VRST VRST VST1 sky130_fd_pr__pfet_01v8_lvt w=2.52 l=4 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 0.5 uA at ss_cold and 2.8 uA at tt on 10 um2 of gate
XRSBX VRST VSB1 VSB1 VRST sky130_fd_pr__pfet_01v8_lvt w=2.52 l=4 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ equal to the upper leg
XSSB1 VSB1 LEGN VSB1M VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.5 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ enable switch
XSSB2 VSB1M RNGI VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.5 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ range switch
XCST VRST VDD sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF
XCSB VRST VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF, equal halves to both rails

* START-UP BOOST
* For about 8 us after EN, a timer on the always-on reference puts short legs on VREF and on VRST.
* They bring both in from wherever they drifted while EN was low, and VRST presets VOFF through the first reset.
* The two stay apart, so the loop still sees VOFF against VREF while the core starts.
XTDP TD ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the timer at VDD while EN is low
XTDS TD ENI TDM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starts the timer with EN
XTDN1 TDM VBNI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 nA unit on the reference diode, valid before EN
XTDN2 TDM VBNI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second unit, 100 nA in all
XCTD TD VSS sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6 $ 0.62 pF, down to the inverter's threshold in 8 us at tt
XTDIP TDB TD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1 limits the crowbar current while TD passes the threshold
XTDIN TDB TD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1 limits the crowbar current while TD passes the threshold
XTDHP TDH TDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size
XTDHN TDH TDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XBSP1 BOOSTB ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND of EN and the running timer
XBSP2 BOOSTB TDH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND of EN and the running timer
XBSN1 BOOSTB ENI BSM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XBSN2 BSM TDH VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XBIP BOOST BOOSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size
XBIN BOOST BOOSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XSBRT VBR0T BOOSTB VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.5 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ boost switch, 2 uA at ff_hot
XBRT VBR0T VREF VREF VBR0T sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a third of XBLT, short for current per gate area
XBRB VREF VBR0B VBR0B VREF sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the upper leg
XSBRB VBR0B BOOST VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ boost switch
XSBT VBT0 BOOSTB VDD VDD sky130_fd_pr__pfet_01v8 w=8.4 l=0.5 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ boost switch, 6 uA at ff_hot
XBLT VBT0 VRST VRST VBT0 sky130_fd_pr__pfet_01v8_lvt w=2.52 l=4 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as XRSTX, short for current per gate area
XBLB VRST VBB0 VBB0 VRST sky130_fd_pr__pfet_01v8_lvt w=2.52 l=4 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ equal to the upper leg
XSBB VBB0 BOOST VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.5 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ boost switch

* ESTIMATED WIRE LOADS
CWTAIL TAIL VSS 10f
CWVCM VCM VSS 20f
CWVBS VBS VSS 10f
CWVREF VREF VSS 10f
CWVRST VRST VSS 10f
CWVBP VBP VSS 10f
CWVBPC VBPC VSS 10f
CWVBNC VBNC VSS 10f
CWVBN VBN VSS 10f
CWTR TR VSS 3f
CWTD TD VSS 3f

.ends puf_bias
