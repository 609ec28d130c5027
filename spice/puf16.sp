.subckt puf16 VDD VSS IBIAS EN RNG SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SPLIT CHOP YRST COMP STROBE BIT

* BIAS
XBIAS VDD VSS IBIAS EN RNG TAIL VCM VBS VREF VRST VBP VBPC VBNC VBN puf_bias

* PAIRS
XPAIR0 VDD VSS VCM VCM TAIL X1 X2 SEL0 puf_pair
XPAIR1 VDD VSS VCM VCM TAIL X1 X2 SEL1 puf_pair
XPAIR2 VDD VSS VCM VCM TAIL X1 X2 SEL2 puf_pair
XPAIR3 VDD VSS VCM VCM TAIL X1 X2 SEL3 puf_pair
XPAIR4 VDD VSS VCM VCM TAIL X1 X2 SEL4 puf_pair
XPAIR5 VDD VSS VCM VCM TAIL X1 X2 SEL5 puf_pair
XPAIR6 VDD VSS VCM VCM TAIL X1 X2 SEL6 puf_pair
XPAIR7 VDD VSS VCM VCM TAIL X1 X2 SEL7 puf_pair
XPAIR8 VDD VSS VCM VCM TAIL X1 X2 SEL8 puf_pair
XPAIR9 VDD VSS VCM VCM TAIL X1 X2 SEL9 puf_pair
XPAIR10 VDD VSS VCM VCM TAIL X1 X2 SEL10 puf_pair
XPAIR11 VDD VSS VCM VCM TAIL X1 X2 SEL11 puf_pair
XPAIR12 VDD VSS VCM VCM TAIL X1 X2 SEL12 puf_pair
XPAIR13 VDD VSS VCM VCM TAIL X1 X2 SEL13 puf_pair
XPAIR14 VDD VSS VCM VCM TAIL X1 X2 SEL14 puf_pair
XPAIR15 VDD VSS VCM VCM TAIL X1 X2 SEL15 puf_pair

* LOAD, AUXILIARY LOOP AND HOLD
XCORE VDD VSS TAIL X1 X2 VY VOFF VREF VRST VBS VBP VBPC VBNC VBN SPLIT CHOP YRST COMP RNG EN puf_core

* LATCH
XLATCH VDD VSS VY VOFF STROBE VBN EN BIT puf_latch

.ends puf16
