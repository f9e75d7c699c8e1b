* Hold switch and capacitor
.subckt redac_hold IN OUT HOLD NARROW AVDD VSS

* narrow path clock, closed while HOLD is low
XIP TRACK HOLD AVDD AVDD sg13_hv_pmos w=1u l=0.45u
XIN TRACK HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* wide switch clock, closed while HOLD and NARROW are both low
XWP1 WP HOLD AVDD AVDD sg13_hv_pmos w=2u l=0.45u
XWP2 WIDE NARROW WP AVDD sg13_hv_pmos w=2u l=0.45u
XWN1 WIDE HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XWN2 WIDE NARROW VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XWBP WIDEB WIDE AVDD AVDD sg13_hv_pmos w=1u l=0.45u
XWBN WIDEB WIDE VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* wide transmission gate
XSN IN WIDE OUT VSS sg13_hv_nmos w=1u l=0.45u
XSP IN WIDEB OUT AVDD sg13_hv_pmos w=2u l=0.45u

* charge-cancelling dummies
* Their widths are set by simulation rather than at half the switches, because the switch
* charge does not split evenly between FOL and HLD, and the split follows the follower's output
* impedance.
XDN OUT WIDEB OUT VSS sg13_hv_nmos w=0.7u l=0.45u
XDP OUT WIDE OUT AVDD sg13_hv_pmos w=2u l=0.45u

* narrow path
* The switch sits on the FOL side of the resistor, so its channel charge goes mostly into FOL
* when it opens and the resistor keeps the edge off HLD.
XNN IN TRACK MID VSS sg13_hv_nmos w=1u l=0.45u
XNP IN HOLD MID AVDD sg13_hv_pmos w=2u l=0.45u
XDNN MID HOLD MID VSS sg13_hv_nmos w=0.55u l=0.45u        ; flattest pedestal over the span at slow_cold
XDNP MID TRACK MID AVDD sg13_hv_pmos w=1.4u l=0.45u
XRN MID OUT VSS rppd w=0.5u l=20u                        ; about 10 kOhm, 24 ns with the switch and 2 pF at typical

* hold capacitor
XCH OUT VSS cap_cmim w=36.5u l=36.5u                    ; 2.0 pF

* estimated wire loads
CWT TRACK VSS 2f
CWW WIDE VSS 2f
CWB WIDEB VSS 2f
CWM MID VSS 2f
CWO OUT VSS 5f
.ends redac_hold
