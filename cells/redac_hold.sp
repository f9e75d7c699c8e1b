* Hold switch and capacitor
.subckt redac_hold IN OUT HOLD NARROW AVDD VSS

* track clock
XIP TRACK HOLD AVDD AVDD sg13_hv_pmos w=1u l=0.45u
XIN TRACK HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* transmission gate
XSN IN TRACK OUT VSS sg13_hv_nmos w=1u l=0.45u
XSP IN HOLD OUT AVDD sg13_hv_pmos w=2u l=0.45u

* charge-cancelling dummies
* Their widths are set by simulation rather than at half the switches, because the switch
* charge does not split evenly between FOL and HLD, and the split follows the follower's output
* impedance. These widths keep the pedestal within 0.06 mV of flat over 0.25 to 1.25 V at all
* three corners.
XDN OUT HOLD OUT VSS sg13_hv_nmos w=0.7u l=0.45u
XDP OUT TRACK OUT AVDD sg13_hv_pmos w=2u l=0.45u

* hold capacitor
XCH OUT VSS cap_cmim w=36.5u l=36.5u                    ; 2.0 pF

* estimated wire loads
CWT TRACK VSS 2f
CWO OUT VSS 5f
.ends redac_hold
