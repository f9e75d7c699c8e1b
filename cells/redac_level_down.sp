* AVDD to DVDD level shifter
.subckt redac_level_down A Y AVDD DVDD VSS

* thick-oxide input stage on DVDD
XMN1 yb A VSS VSS sg13_hv_nmos w=1u l=0.45u             ; thick oxide takes the full AVDD swing
XMP1 yb A DVDD DVDD sg13_hv_pmos w=2u l=0.45u           ; only DVDD of gate drive, so twice the NMOS

* output buffer
XIN1 Y yb DVDD VSS sg13g2_inv_1

* estimated wire loads
CW1 yb VSS 2f
CW2 Y VSS 3f
.ends
