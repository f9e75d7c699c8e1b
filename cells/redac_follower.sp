* RCN follower
.subckt redac_follower IN OUT FB IBIAS AVDD VSS

* bias reference and branches
XMB IBIAS IBIAS AVDD AVDD sg13_hv_pmos w=4u l=2u        ; 5 uA
XMSI NSI IBIAS AVDD AVDD sg13_hv_pmos w=2u l=2u         ; 2.5 uA
XMSF NSF IBIAS AVDD AVDD sg13_hv_pmos w=2u l=2u
XMNR NB IBIAS AVDD AVDD sg13_hv_pmos w=1u l=2u          ; 1.25 uA
XMND NB NB VSS VSS sg13_hv_nmos w=1u l=2u

* input source followers
* RCN sees only the gate of XSI, whose bias current does not change while the amplifier
* slews, so the charge that the follower takes from RCN is the same in every frame.
XSI VSS IN NSI NSI sg13_hv_pmos w=8u l=1u               ; wide and at 2.5 uA, since its noise is sampled in full
XSF VSS FB NSF NSF sg13_hv_pmos w=8u l=1u

* input pair and mirror
XMT T NB VSS VSS sg13_hv_nmos w=5.6u l=2u               ; 7 uA tail
XM1 X NSI T VSS sg13_hv_nmos w=4u l=2u                  ; small gate keeps the source-follower pole high
XM2 X1 NSF T VSS sg13_hv_nmos w=4u l=2u
XM3 X1 X1 AVDD AVDD sg13_hv_pmos w=3u l=1u              ; short enough to keep the mirror pole above 50 MHz
XM4 X X1 AVDD AVDD sg13_hv_pmos w=3u l=1u

* floating class AB control, 1 uA
XMPS X IBIAS AVDD AVDD sg13_hv_pmos w=0.8u l=2u
XMNS Y NB VSS VSS sg13_hv_nmos w=0.8u l=2u
XABP Y VBP X AVDD sg13_hv_pmos w=2u l=1u
XABN X VBN Y VSS sg13_hv_nmos w=1u l=1u

* replica stacks, 1.25 uA each
XRP1 P1 P1 AVDD AVDD sg13_hv_pmos w=2u l=1u             ; an eighth of XM6
XRP2 VBP VBP P1 AVDD sg13_hv_pmos w=4u l=1u             ; twice XABP
XRPS VBP NB VSS VSS sg13_hv_nmos w=1u l=2u
XRN1 N1 N1 VSS VSS sg13_hv_nmos w=2u l=1u               ; an eighth of XM5
XRN2 VBN VBN N1 VSS sg13_hv_nmos w=2u l=1u              ; twice XABN
XRNS VBN IBIAS AVDD AVDD sg13_hv_pmos w=1u l=2u

* push-pull output, about 12 uA at rest
XM6 OUT X AVDD AVDD sg13_hv_pmos w=16u l=1u
XM5 OUT Y VSS VSS sg13_hv_nmos w=16u l=1u

* Miller compensation
XCC Z X cap_cmim w=14.8u l=14.8u                        ; 0.33 pF, 21 V/us with the 7 uA tail
XRZ OUT Z VSS rppd w=0.5u l=70u                         ; about 36 kOhm, left-half-plane zero near crossover

* estimated wire loads
CWX X VSS 3f
CWY Y VSS 3f
CWS NSI VSS 2f
CWO OUT VSS 5f
.ends redac_follower
