* Output buffer
.subckt redac_buffer IN OUT FB IBIAS AVDD VSS

* bias reference
XMB IBIAS IBIAS AVDD AVDD sg13_hv_pmos w=4u l=2u
XMT S IBIAS AVDD AVDD sg13_hv_pmos w=6u l=2u            ; 7.5 uA tail

* input stage
* The pair is small and its tail large, so that the buffer ends its slew early in the track
* and draws little charge from HLD. While it slews, the gate of the off input device takes
* a few hundred nA from the hold, which FOL must supply through the switch.
XM1 X1 FB S S sg13_hv_pmos w=8u l=1u
XM2 X IN S S sg13_hv_pmos w=8u l=1u
XM3 X1 X1 VSS VSS sg13_hv_nmos w=8u l=4u
XM4 X X1 VSS VSS sg13_hv_nmos w=8u l=4u

* output stage, 25 uA
XM5 OUT X VSS VSS sg13_hv_nmos w=100u l=2.5u ng=4    ; low Vdsat keeps the gain at 0.25 V out
XM6 OUT IBIAS AVDD AVDD sg13_hv_pmos w=20u l=2u         ; five times XMB

* Miller compensation
* A rising full-scale step is limited by XM6's 25 uA into the load and overshoots by 47 to
* 67 mV, which is gone within 250 ns of the start of tracking. Falling steps do not overshoot.
XCC Z X cap_cmim w=23u l=23u                            ; 0.79 pF
XRZ OUT Z VSS rppd w=0.5u l=40u                         ; about 20 kOhm

* estimated wire loads
CWX X VSS 3f
CWO OUT VSS 5f
.ends redac_buffer
