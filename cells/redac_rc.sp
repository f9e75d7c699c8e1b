* Resistor, end switch and charge capacitor
.subckt redac_rc DRV END RST RCN VREFL AVDD VSS

* negative-TC part of the pair
XRH DRV r0 VSS rhigh w=0.5u l=3.54u                      ; about 11.8 kOhm, cancels the rppd TC1

* positive-TC part, in sections so its substrate capacitance is distributed
* The sections nearer DRV sit in a well tied to DRV. Their substrate current then cancels the
* delay of the rest of the line (about R Cp / 6), which would otherwise cut the last digit short
* by 0.85 ns. The split point sets that balance and tracks the sheet resistance by construction.
XRP1 r0 r1 DRV rppd w=0.5u l=19.55u                    ; 10.1 kOhm a section, 161 kOhm in all
XRP2 r1 r2 DRV rppd w=0.5u l=19.55u
XRP3 r2 r3 DRV rppd w=0.5u l=19.55u
XRP4 r3 r4 DRV rppd w=0.5u l=19.55u
XRP5 r4 r5 DRV rppd w=0.5u l=19.55u
XRP6 r5 r6 DRV rppd w=0.5u l=19.55u
XRP7 r6 r7 DRV rppd w=0.5u l=19.55u
XRP8 r7 r8 DRV rppd w=0.5u l=19.55u
XRP9A r8 r9a DRV rppd w=0.5u l=5.47u                     ; split section, trims the last digit to 0 ps
XRP9B r9a r9 VSS rppd w=0.5u l=14.08u
XRP10 r9 r10 VSS rppd w=0.5u l=19.55u
XRP11 r10 r11 VSS rppd w=0.5u l=19.55u
XRP12 r11 r12 VSS rppd w=0.5u l=19.55u
XRP13 r12 r13 VSS rppd w=0.5u l=19.55u
XRP14 r13 r14 VSS rppd w=0.5u l=19.55u
XRP15 r14 r15 VSS rppd w=0.5u l=19.55u
XRP16 r15 r16 VSS rppd w=0.5u l=19.55u

* end switch
XSE r16 END RCN VSS sg13_hv_nmos w=20u l=0.45u ng=4      ; 80 to 151 Ohm over the span at 3.0 V and 27 C

* dummy on RCN, turned on as the end switch opens
* Nearly all of the switch channel charge leaves on the RCN side, because the resistor side is
* high impedance, so the dummy is close to full size rather than the usual half.
XENBN endb END VSS VSS sg13_hv_nmos w=2u l=0.45u
XENBP endb END AVDD AVDD sg13_hv_pmos w=5u l=0.45u
XSD RCN endb RCN VSS sg13_hv_nmos w=18u l=0.45u ng=4

* charge capacitor
XC RCN VSS cap_cmim w=26u l=26u                          ; 1.0 pF

* reset switch
XSR VREFL RST RCN VSS sg13_hv_nmos w=1u l=0.45u          ; about 1.6 kOhm, settles to 1 mV in 12 ns

* estimated wire loads
CW1 RCN VSS 5f
CW2 r16 VSS 2f
CW3 DRV VSS 20f                                          ; well under the DRV-side sections
.ends redac_rc
