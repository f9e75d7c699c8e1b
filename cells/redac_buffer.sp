* Output buffer
.subckt redac_buffer IN OUT FB IBIAS AVDD VSS

* bias reference
* XMB, XMT and XM6 are long, so that their current noise, which reaches VOUT
* through the output stage, stays small.
XMB IBIAS IBIAS AVDD AVDD sg13_hv_pmos w=2u l=8u
XMT S IBIAS AVDD AVDD sg13_hv_pmos w=3u l=8u            ; 7.5 uA tail

* input stage
* The pair's wells go to AVDD, not to S. The body effect raises the pair's Vsg by about 0.7 V
* at the bottom of the span and by less at the top, so the pair stays saturated with its
* gates at 0.24 V while its drains sit at the mirror's VGS. With the wells on S, the transfer
* departed from a straight line by 1.7 mV at fast_hot, most of it below 0.4 V.
* The pair is small and its tail large, so that the buffer ends its slew early in the track
* and draws little charge from HLD. While it slews, the gate of the off input device takes a
* few hundred nA from the hold, which FOL must supply through the switch.
XM1 X1 FB S AVDD sg13_hv_pmos w=8u l=1u
XM2 X IN S AVDD sg13_hv_pmos w=8u l=1u
XM3 X1 X1 VSS VSS sg13_hv_nmos w=8u l=4u
XM4 X X1 VSS VSS sg13_hv_nmos w=8u l=4u

* output stage, about 24 uA
XM5 OUT X VSS VSS sg13_hv_nmos w=150u l=2.5u ng=6    ; low Vdsat keeps the gain at 0.25 V out
XM6 OUT IBIAS AVDD AVDD sg13_hv_pmos w=10u l=8u         ; five times XMB

* Miller compensation
* A rising full-scale step is limited by XM6's 24 uA into the load and overshoots. Keep the
* capacitor at 0.79 pF, because at 0.94 pF the overshoot still ran when the hold opened at
* slow_cold and moved HLD by 0.67 mV. The nulling resistor is short because its own noise
* reaches VOUT. Falling steps do not overshoot.
XCC Z X cap_cmim w=23u l=23u                            ; 0.79 pF
XRZ OUT Z VSS rppd w=0.5u l=30u                         ; about 15 kOhm

* estimated wire loads
CWX X VSS 3f
CWO OUT VSS 5f
.ends redac_buffer
