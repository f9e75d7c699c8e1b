* DVDD to AVDD level shifter
.subckt redac_level_up A Y DVDD AVDD VSS

* complementary inputs on DVDD
XIN1 abar A DVDD VSS sg13g2_inv_1
XIN2 atrue abar DVDD VSS sg13g2_inv_1                   ; A sees one gate, and the rise path gains a delay

* cross-coupled stage
XMN1 outb atrue VSS VSS sg13_hv_nmos w=4u l=0.45u       ; 1.08 V gate must beat the latch at 3.6 V
XMN2 out abar VSS VSS sg13_hv_nmos w=4u l=0.45u
XMP1 outb out AVDD AVDD sg13_hv_pmos w=0.5u l=1u        ; weak latch, long enough to lose the fight
XMP2 out outb AVDD AVDD sg13_hv_pmos w=0.5u l=1u

* output inverter
XMN3 Y outb VSS VSS sg13_hv_nmos w=2u l=0.45u           ; low threshold catches the slow rise of outb early
XMP3 Y outb AVDD AVDD sg13_hv_pmos w=1u l=0.45u         ; drives about 20 fF of gates

* estimated wire loads
CW1 out VSS 2f
CW2 outb VSS 2f
CW3 Y VSS 3f
.ends
