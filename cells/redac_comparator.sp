* Chopped comparator
.subckt redac_comparator INP INN CHOP STROBE CMP_EN IBIAS OUT AVDD VSS

* control phases
XCHBN chopb CHOP VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XCHBP chopb CHOP AVDD AVDD sg13_hv_pmos w=1u l=0.45u
XENBN enb CMP_EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XENBP enb CMP_EN AVDD AVDD sg13_hv_pmos w=1u l=0.45u
XSTBN strb STROBE VSS VSS sg13_hv_nmos w=2u l=0.45u
XSTBP strb STROBE AVDD AVDD sg13_hv_pmos w=4u l=0.45u

* input swap
XSW1 INP straight xa VSS sg13_hv_nmos w=1u l=0.45u        ; small, only static charge through it
XSW2 INN straight xb VSS sg13_hv_nmos w=1u l=0.45u
XSW3 INP crossed xb VSS sg13_hv_nmos w=1u l=0.45u
XSW4 INN crossed xa VSS sg13_hv_nmos w=1u l=0.45u

* swap gates, both off while CMP_EN is low
* The wiring of xa and xb couples them by about 11 fF. With the switches on in output frames, HLD
* followed FOL through that path by 0.6% of its swing while the next frame converted.
XGSP1 straight_p CHOP AVDD AVDD sg13_hv_pmos w=1u l=0.45u
XGSP2 straight enb straight_p AVDD sg13_hv_pmos w=1u l=0.45u
XGSN1 straight CHOP VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XGSN2 straight enb VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XGCP1 crossed_p chopb AVDD AVDD sg13_hv_pmos w=1u l=0.45u
XGCP2 crossed enb crossed_p AVDD sg13_hv_pmos w=1u l=0.45u
XGCN1 crossed chopb VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XGCN2 crossed enb VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* idle inputs of the pair held at VSS, so that they neither float nor pass FOL on
XPDA xa enb VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XPDB xb enb VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* bias reference and tail, 20 uA
XMB IBIAS IBIAS AVDD AVDD sg13_hv_pmos w=4u l=2u
XMT1 tm IBIAS AVDD AVDD sg13_hv_pmos w=4u l=2u
XMT2 tm IBIAS AVDD AVDD sg13_hv_pmos w=4u l=2u
XMT3 tm IBIAS AVDD AVDD sg13_hv_pmos w=4u l=2u
XMT4 tm IBIAS AVDD AVDD sg13_hv_pmos w=4u l=2u
XMEN tail enb tm AVDD sg13_hv_pmos w=8u l=0.45u           ; cuts the tail when CMP_EN is low
XMOFF tail enb VSS VSS sg13_hv_nmos w=0.5u l=0.45u        ; holds the idle tail at VSS, no floating node

* preamplifier input pair, two instances a side for a common-centroid layout
XM1A pb xa tail tail sg13_hv_pmos w=20u l=1u              ; 40 um2 a side keeps offset near 1 mV sigma
XM1B pb xa tail tail sg13_hv_pmos w=20u l=1u              ; wide for gm near weak inversion, less noise
XM2A pa xb tail tail sg13_hv_pmos w=20u l=1u
XM2B pa xb tail tail sg13_hv_pmos w=20u l=1u

* dummies at the ends of both rows of the pair, shorted to the tail so that they carry no current
XMD1 tail tail tail tail sg13_hv_pmos w=20u l=1u
XMD2 tail tail tail tail sg13_hv_pmos w=20u l=1u
XMD3 tail tail tail tail sg13_hv_pmos w=20u l=1u
XMD4 tail tail tail tail sg13_hv_pmos w=20u l=1u

* preamplifier loads
XRLA pb VSS VSS rppd w=1u l=196u                          ; about 51 kOhm, output near 0.5 V keeps the pair saturated at 0.25 V
XRLB pa VSS VSS rppd w=1u l=196u
XCLA pb VSS cap_cmim w=15.5u l=15.5u                      ; 0.36 pF, an 8 MHz pole limits the noise bandwidth
XCLB pa VSS cap_cmim w=15.5u l=15.5u

* StrongARM latch, fires while STROBE is high
XLT ltail strb AVDD AVDD sg13_hv_pmos w=8u l=0.45u
XL1 l1 pb ltail AVDD sg13_hv_pmos w=4u l=0.45u
XL2 l2 pa ltail AVDD sg13_hv_pmos w=4u l=0.45u
XL3 op on l1 AVDD sg13_hv_pmos w=2u l=0.45u
XL4 on op l2 AVDD sg13_hv_pmos w=2u l=0.45u
XL5 op on VSS VSS sg13_hv_nmos w=1u l=0.45u
XL6 on op VSS VSS sg13_hv_nmos w=1u l=0.45u

* latch reset
XR1 op strb VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XR2 on strb VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XR3 l1 strb VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XR4 l2 strb VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* latch output buffers
* The SR latch loads op and on through these inverters, whose input capacitance does not depend
* on the stored decision. Loaded directly, the stored state unbalanced the StrongARM outputs,
* and at fast and hot every decision against a 0.5 mV overdrive came out opposite to the last one.
XB1N opb op VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XB1P opb op AVDD AVDD sg13_hv_pmos w=1u l=0.45u
XB2N onb on VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XB2P onb on AVDD AVDD sg13_hv_pmos w=1u l=0.45u

* SR latch, OUT keeps the decision until the next strobe
XS1P1 q opb AVDD AVDD sg13_hv_pmos w=1u l=0.45u
XS1P2 q qb AVDD AVDD sg13_hv_pmos w=1u l=0.45u
XS1N1 q opb s1x VSS sg13_hv_nmos w=1u l=0.45u
XS1N2 s1x qb VSS VSS sg13_hv_nmos w=1u l=0.45u
XS2P1 qb onb AVDD AVDD sg13_hv_pmos w=1u l=0.45u
XS2P2 qb q AVDD AVDD sg13_hv_pmos w=1u l=0.45u
XS2N1 qb onb s2x VSS sg13_hv_nmos w=1u l=0.45u
XS2N2 s2x q VSS VSS sg13_hv_nmos w=1u l=0.45u

* output buffer
XO1N ob q VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XO1P ob q AVDD AVDD sg13_hv_pmos w=1u l=0.45u
XO2N OUT ob VSS VSS sg13_hv_nmos w=1u l=0.45u
XO2P OUT ob AVDD AVDD sg13_hv_pmos w=2u l=0.45u
.ends redac_comparator
