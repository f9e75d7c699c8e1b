* Beta-multiplier bias
.subckt redac_bias IB_FOL IB_BUF IB_CMP AVDD VSS

* core, 2.5 uA a branch
XMN1 ngate ngate VSS VSS sg13_hv_nmos w=2u l=4u          ; long channel keeps the output copies close
XMN2 pgate ngate nsrc VSS sg13_hv_nmos w=8u l=4u ng=4    ; four times XMN1
XR1 nsrc VSS VSS rppd w=1u l=228u                         ; about 57 kOhm, sets 2.5 uA at typical
XMP1 pgate pgate AVDD AVDD sg13_hv_pmos w=4u l=4u         ; Vsg about 1.1 V
XMP2 ngate pgate AVDD AVDD sg13_hv_pmos w=4u l=4u

* outputs, two copies of XMN1 each
XMF1 IB_FOL ngate VSS VSS sg13_hv_nmos w=2u l=4u
XMF2 IB_FOL ngate VSS VSS sg13_hv_nmos w=2u l=4u
XMB1 IB_BUF ngate VSS VSS sg13_hv_nmos w=2u l=4u
XMB2 IB_BUF ngate VSS VSS sg13_hv_nmos w=2u l=4u
XMC1 IB_CMP ngate VSS VSS sg13_hv_nmos w=2u l=4u
XMC2 IB_CMP ngate VSS VSS sg13_hv_nmos w=2u l=4u

* start-up
* XMS2 keeps kick high while ngate is low, so XMS3 pulls current from pgate into ngate.
* Once the core runs, XMS1 holds kick near VSS and only XMS2's current of about 0.3 uA is left.
XMS1 kick ngate VSS VSS sg13_hv_nmos w=1u l=1u           ; trips well below the live ngate
XMS2 kick ngate AVDD AVDD sg13_hv_pmos w=0.5u l=80u      ; weak pull-up, gate on ngate to cut its standing current
XMS3 pgate kick ngate VSS sg13_hv_nmos w=1u l=1u

* estimated wire loads
CW1 ngate VSS 5f
CW2 pgate VSS 5f
CW3 nsrc VSS 3f
CW4 kick VSS 2f
.ends
