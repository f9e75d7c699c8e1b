* Resistor, end switch and charge capacitor
.subckt redac_rc DRV END RST RCN VREFL AVDD VSS

* negative-TC part of the pair
XRH DRV r0 VSS rhigh w=5u l=10.87u                       ; about 3.0 kOhm, cancels the rppd TC1; 50 um2 for 0.7% matching

* positive-TC part, in sections so its substrate capacitance is distributed
* The sections nearer DRV sit in a well tied to DRV. Their substrate current then cancels the
* delay of the rest of the line, which would otherwise cut the last digit short by about 2 ns.
* The split point sets that balance and tracks the sheet resistance by construction.
XRP1 r0 r1 DRV rppd w=3u l=28.95u                         ; 2.5 kOhm a section, 40 kOhm in all, 0.04% matching
XRP2 r1 r2 DRV rppd w=3u l=28.95u
XRP3 r2 r3 DRV rppd w=3u l=28.95u
XRP4 r3 r4 DRV rppd w=3u l=28.95u
XRP5 r4 r5 DRV rppd w=3u l=28.95u
XRP6 r5 r6 DRV rppd w=3u l=28.95u
XRP7 r6 r7 DRV rppd w=3u l=28.95u
XRP8 r7 r8 DRV rppd w=3u l=28.95u
XRP9A r8 r9a DRV rppd w=3u l=5.0u                        ; split section, trims the last digit on the drawn core
XRP9B r9a r9 VSS rppd w=3u l=23.95u
XRP10 r9 r10 VSS rppd w=3u l=28.95u
XRP11 r10 r11 VSS rppd w=3u l=28.95u
XRP12 r11 r12 VSS rppd w=3u l=28.95u
XRP13 r12 r13 VSS rppd w=3u l=28.95u
XRP14 r13 r14 VSS rppd w=3u l=28.95u
XRP15 r14 r15 VSS rppd w=3u l=28.95u
XRP16 r15 r16 VSS rppd w=3u l=28.95u

* end switch
XSE r16 END RCN VSS sg13_hv_nmos w=80u l=0.45u ng=16     ; 20 to 35 Ohm over the span at 3.0 V and 27 C, 28 to 53 Ohm at ss and 105 C

* dummy on RCN, turned on as the end switch opens
* Nearly all of the switch channel charge leaves on the RCN side, because the resistor side is
* high impedance, so the dummy's gate area is close to the switch's rather than the usual half.
* It is long and narrow because its source and drain junctions sit on RCN, and their
* capacitance changes with the level.
XENBN endb END VSS VSS sg13_hv_nmos w=8u l=0.45u
XENBP endb END AVDD AVDD sg13_hv_pmos w=20u l=0.45u ng=2
XSD RCN endb RCN VSS sg13_hv_nmos w=24u l=1.5u ng=4      ; step flat within 0.8 mV over the span

* charge capacitor
XC RCN VSS cap_cmim w=52.3u l=52.3u                      ; 4.1 pF, kT/C 32 uV rms

* reset switch
XSR VREFL RST RCN VSS sg13_hv_nmos w=2u l=0.45u          ; about 0.8 kOhm, settles to 1 mV in 25 ns
.ends redac_rc
