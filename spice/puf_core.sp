.subckt puf_core VDD VSS TAIL X1 X2 VY VOFF VREF VRST VBS VBP VBPC VBNC VBN SPLIT CHOP YRST COMP RNG EN

* CONTROL INVERTERS
XIRNGP RNGB RNG VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size
XIRNGN RNGB RNG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XICHOPP CHOPB CHOP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size
XICHOPN CHOPB CHOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XIYRSTP YRSTB YRST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size
XIYRSTN YRSTB YRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XICOMPP COMPB COMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size
XICOMPN COMPB COMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
* splitter range units are on only while both SPLIT and RNG are high
XNSRP1 SPLITRB SPLIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size
XNSRP2 SPLITRB RNG VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size
XNSRN1 SPLITRB SPLIT NSRM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XNSRN2 NSRM RNG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XISRP SPLITR SPLITRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size
XISRN SPLITR SPLITRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size

* SPLITTER SWITCH GATES
* active low: the halves go straight while CHOP is low and crossed while it is high
XSTP1 STRB SPLIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND of SPLIT and CHOPB
XSTP2 STRB CHOPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSTN1 STRB SPLIT STM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTN2 STM CHOPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCRP1 CRSB SPLIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND of SPLIT and CHOP
XCRP2 CRSB CHOP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCRN1 CRSB SPLIT CRM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCRN2 CRM CHOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTRP1 STRRB SPLITR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND of SPLITR and CHOPB
XSTRP2 STRRB CHOPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSTRN1 STRRB SPLITR STRM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTRN2 STRM CHOPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCRRP1 CRSRB SPLITR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND of SPLITR and CHOP
XCRRP2 CRSRB CHOP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCRRN1 CRSRB SPLITR CRRM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCRRN2 CRRM CHOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RANGE GATE SWITCHES
* each switched gate line follows its bias in fast range and is clamped off in LP
XTVBPSN VBPS RNG VBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate line only, no DC current
XTVBPSP VBPS RNGB VBP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate line only, no DC current
XCVBPS VBPS RNG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp to VDD in LP
XTVBPCSN VBPCS RNG VBPC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate line only, no DC current
XTVBPCSP VBPCS RNGB VBPC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate line only, no DC current
XCVBPCS VBPCS RNG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp to VDD in LP
XTVBNCSN VBNCS RNG VBNC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate line only, no DC current
XTVBNCSP VBNCS RNGB VBNC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate line only, no DC current
XCVBNCS VBNCS RNGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp to VSS in LP
XTMIRSN MIRS RNG MIR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate line only, no DC current
XTMIRSP MIRS RNGB MIR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate line only, no DC current
XCMIRS MIRS RNGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp to VSS in LP
XTVBNSN VBNS RNG VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate line only, no DC current
XTVBNSP VBNS RNGB VBN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate line only, no DC current
XCVBNS VBNS RNGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp to VSS in LP
* VBS sits near 1.1 V, where standard-threshold switches barely conduct at 1.62 V, so this switch is low-threshold
XTVBSSN VBSS RNG VBS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate line only, no DC current
XTVBSSP VBSS RNGB VBS VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate line only, carries VBS at ss_cold, shortest L of the lvt pfet
XCVBSS VBSS RNGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp to VSS in LP

* SPLITTER
* the nine fast units are drawn as one device nine units wide, which keeps the unit's density and mismatch per area
* Their gates are on the switched line VBSS. On VBS in LP, their channels with open drains held 6 pF on TAIL,
* and the 50 nA sink took 90 us to remove the charge that the rising VBS put there at start-up.
XSP1A SD1 VBS SP1_1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 25 nA a side, WL 40 um2 for split mismatch, L 80 as four sections
XSP1B SP1_1 VBS SP1_2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP1C SP1_2 VBS SP1_3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP1D SP1_3 VBS SS1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP2A SD2 VBS SP2_1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 25 nA a side, WL 40 um2 for split mismatch, L 80 as four sections
XSP2B SP2_1 VBS SP2_2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP2C SP2_2 VBS SP2_3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP2D SP2_3 VBS SS2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP1XA SD1X VBSS SP1X_1 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ nine units, L 80 as four sections
XSP1XB SP1X_1 VBSS SP1X_2 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XSP1XC SP1X_2 VBSS SP1X_3 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XSP1XD SP1X_3 VBSS SS1X VSS sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XSP2XA SD2X VBSS SP2X_1 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ nine units, L 80 as four sections
XSP2XB SP2X_1 VBSS SP2X_2 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XSP2XC SP2X_2 VBSS SP2X_3 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XSP2XD SP2X_3 VBSS SS2X VSS sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
* source switches open with the drain switches, so the channels' charge stays in the splitter at the handover
XSN1 SS1 SPLIT TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ source switch, 25 nA
XSN2 SS2 SPLIT TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ source switch, 25 nA
XSN1X SS1X SPLITR TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ source switch, 225 nA
XSN2X SS2X SPLITR TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ source switch, 225 nA
XSS1 X1 STRB SD1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drain switch, 25 nA
XSC1 X2 CRSB SD1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drain switch, crossed
XSS2 X2 STRB SD2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drain switch, 25 nA
XSC2 X1 CRSB SD2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drain switch, crossed
XSS1X X1 STRRB SD1X VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drain switch, 225 nA
XSC1X X2 CRSRB SD1X VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drain switch, crossed
XSS2X X2 STRRB SD2X VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drain switch, 225 nA
XSC2X X1 CRSRB SD2X VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drain switch, crossed

* FOLDED PMOS SOURCES
XPS1 X1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 75 nA, WL 20 um2 keeps the load offset near 3 mV
XPS2 X2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 75 nA, WL 20 um2 keeps the load offset near 3 mV
* the fast units are written out one by one, because one wide device carries far less than nine narrow ones
XPS1X1 X1 VBPS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast unit
XPS1X2 X1 VBPS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS1X3 X1 VBPS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS1X4 X1 VBPS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS1X5 X1 VBPS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS1X6 X1 VBPS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS1X7 X1 VBPS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS1X8 X1 VBPS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS1X9 X1 VBPS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS2X1 X2 VBPS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast unit
XPS2X2 X2 VBPS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS2X3 X2 VBPS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS2X4 X2 VBPS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS2X5 X2 VBPS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS2X6 X2 VBPS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS2X7 X2 VBPS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS2X8 X2 VBPS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS2X9 X2 VBPS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS CASCODES
XPC1 MIR VBPC X1 VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 nA, 32 um2 because its threshold sets X1 - X2 and the short pair's DIBL turns that into offset
XPC2 VY VBPC X2 VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XPC1
XPC1X MIR VBPCS X1 VDD sky130_fd_pr__pfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ nine units at the LP unit's W/L, kept short so that VBPCS settles in time
XPC2X VY VBPCS X2 VDD sky130_fd_pr__pfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as XPC1X

* NMOS CASCODED MIRROR
XNC1 MIR VBNC NB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 nA, VDsat near 60 mV
XNC2 VY VBNC NB2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 nA, VDsat near 60 mV
XNC1X MIR VBNCS NB1 VSS sky130_fd_pr__nfet_01v8 w=3.78 l=2 ad=1.096 as=1.096 pd=8.14 ps=8.14 $ nine units
XNC2X VY VBNCS NB2 VSS sky130_fd_pr__nfet_01v8 w=3.78 l=2 ad=1.096 as=1.096 pd=8.14 ps=8.14 $ nine units
XNM1 NB1 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 50 nA, WL 10 um2 for matching, W 0.5 because the kit's 0.42 bin fails in ss at L 19 and up
XNM2 NB2 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 50 nA, WL 10 um2 for matching
XNM1X NB1 MIRS VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ nine units
XNM2X NB2 MIRS VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ nine units

* AUXILIARY TRANSCONDUCTOR
* VOFF drives the X2 side, so a rise of VOFF pulls VY down and the loop is negative
XAX1 X1 VREF AS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5 nA a side, low VGS keeps the tail saturated
XAX2 X2 VOFF AS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5 nA a side, low VGS keeps the tail saturated
XATA AS VBN AT_1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 12 nA, a quarter of the VBN unit's W/L, two L 20 sections
XATB AT_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAX1X X1 VREF ASX VSS sky130_fd_pr__nfet_01v8_lvt w=3.78 l=20 ad=1.096 as=1.096 pd=8.14 ps=8.14 $ nine units
XAX2X X2 VOFF ASX VSS sky130_fd_pr__nfet_01v8_lvt w=3.78 l=20 ad=1.096 as=1.096 pd=8.14 ps=8.14 $ nine units
XATX1A ASX VBNS ATX1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast unit, one by one like the sources
XATX1B ATX1 VBNS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XATX2A ASX VBNS ATX2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XATX2B ATX2 VBNS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XATX3A ASX VBNS ATX3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XATX3B ATX3 VBNS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XATX4A ASX VBNS ATX4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XATX4B ATX4 VBNS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XATX5A ASX VBNS ATX5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XATX5B ATX5 VBNS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XATX6A ASX VBNS ATX6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XATX6B ATX6 VBNS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XATX7A ASX VBNS ATX7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XATX7B ATX7 VBNS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XATX8A ASX VBNS ATX8 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XATX8B ATX8 VBNS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XATX9A ASX VBNS ATX9 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XATX9B ATX9 VBNS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* HOLD GATE
* a T switch: while open, its middle node HM is clamped to VRST, so the inner gate sees no voltage across it
* and leakage from VY at a rail goes to VRST instead of C_hold
* the outer switch opens after the inner one on the slow copy of COMP, so its charge never reaches VOFF
XHN VY COMPD HM VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold conducts at VOFF near 1.1 V and 1.62 V
XHP VY COMPDB HM VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the nfet's charge
XHIN HM COMP VOFF VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inner switch, as XHN
XHIP HM COMPB VOFF VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inner switch, as XHP
XHDN VOFF COMPB VOFF VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ full-size dummy, because the inner switch puts most of its charge on VOFF
XHDP VOFF COMP VOFF VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XHDN
XHCN HM CLAMP VRST VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, carries the outer switch's leakage
XHCP HM CLAMPB VRST VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, carries the outer switch's leakage

* CLAMP TIMING
* the clamp closes only after the slow copy of COMP has fallen as well, so VOFF never sees VRST through the inner switch
XCDAP COMPDB COMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
XCDAN COMPDB COMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
XCDBP COMPD COMPDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
XCDBN COMPD COMPDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
XCNP1 CLAMPN COMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR of COMP and its slow copy
XCNP2 CLAMP COMPD CLAMPN VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR of COMP and its slow copy
XCNN1 CLAMP COMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR of COMP and its slow copy
XCNN2 CLAMP COMPD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR of COMP and its slow copy
XCIP CLAMPB CLAMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size
XCIN CLAMPB CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XCH VOFF VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF hold, VOFF on the top plate

* SECOND HOLD CAPACITOR
* VA holds the correction of the straight half of the compensation, and the share at the
* end of compensation averages it with the crossed half on VOFF, so the splitter's split cancels
XAN VA CHOPB VOFF VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the hold switch
XAP VA CHOP VOFF VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the hold switch
XADN VA CHOP VA VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half-size dummy on VA
XADP VA CHOPB VA VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half-size dummy on VA
XCA VA VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, equal to C_hold

* VY RESET
XRN VY YRST VRST VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold, charges VY within a cycle
XRP VY YRSTB VRST VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold, charges VY within a cycle

* PARKING
* While EN is low, X1, X2 and VY are held at VDD, so the bias lines that park as EN falls cannot lift them above it
XPKX1 X1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 keeps the open switch at picoamperes at ff and 85 C
XPKX2 X2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPKX1
XPKY VY EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPKX1

.ends puf_core
