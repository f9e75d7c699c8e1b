* Three-state reference driver
.subckt redac_driver EN D CONNECT CK VREFH VREFL DRV END AVDD VSS

* clock phases
XCKBN ckb CK VSS VSS sg13_hv_nmos w=2u l=0.45u                ; drives 16 transmission-gate devices
XCKBP ckb CK AVDD AVDD sg13_hv_pmos w=4u l=0.45u
XCKPN ckp ckb VSS VSS sg13_hv_nmos w=2u l=0.45u
XCKPP ckp ckb AVDD AVDD sg13_hv_pmos w=4u l=0.45u

* invert D ahead of the low-side register
* The high and low sides each get their own register, so both switch gates are the same number of stages from CK.
XDNN dn D VSS VSS sg13_hv_nmos w=1u l=0.45u
XDNP dn D AVDD AVDD sg13_hv_pmos w=2u l=0.45u

* EN register, master
XENM1N EN ckb en_ma VSS sg13_hv_nmos w=1u l=0.45u             ; latch devices near minimum, no load beyond the next gate
XENM1P EN ckp en_ma AVDD sg13_hv_pmos w=2u l=0.45u
XENM2N en_mb en_ma VSS VSS sg13_hv_nmos w=1u l=0.45u
XENM2P en_mb en_ma AVDD AVDD sg13_hv_pmos w=2u l=0.45u
XENM3N en_mc en_mb VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XENM3P en_mc en_mb AVDD AVDD sg13_hv_pmos w=1u l=0.45u
XENM4N en_mc ckp en_ma VSS sg13_hv_nmos w=0.5u l=0.45u
XENM4P en_mc ckb en_ma AVDD sg13_hv_pmos w=1u l=0.45u

* EN register, slave
XENS1N en_mb ckp en_sa VSS sg13_hv_nmos w=1u l=0.45u
XENS1P en_mb ckb en_sa AVDD sg13_hv_pmos w=2u l=0.45u
XENS2N en_sb en_sa VSS VSS sg13_hv_nmos w=1u l=0.45u
XENS2P en_sb en_sa AVDD AVDD sg13_hv_pmos w=2u l=0.45u
XENS3N en_sc en_sb VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XENS3P en_sc en_sb AVDD AVDD sg13_hv_pmos w=1u l=0.45u
XENS4N en_sc ckb en_sa VSS sg13_hv_nmos w=0.5u l=0.45u
XENS4P en_sc ckp en_sa AVDD sg13_hv_pmos w=1u l=0.45u
XENQBN en_qb en_sb VSS VSS sg13_hv_nmos w=1u l=0.45u          ; drives two NOR inputs
XENQBP en_qb en_sb AVDD AVDD sg13_hv_pmos w=2u l=0.45u

* D register for the high side, master
XDHM1N D ckb dh_ma VSS sg13_hv_nmos w=1u l=0.45u
XDHM1P D ckp dh_ma AVDD sg13_hv_pmos w=2u l=0.45u
XDHM2N dh_mb dh_ma VSS VSS sg13_hv_nmos w=1u l=0.45u
XDHM2P dh_mb dh_ma AVDD AVDD sg13_hv_pmos w=2u l=0.45u
XDHM3N dh_mc dh_mb VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XDHM3P dh_mc dh_mb AVDD AVDD sg13_hv_pmos w=1u l=0.45u
XDHM4N dh_mc ckp dh_ma VSS sg13_hv_nmos w=0.5u l=0.45u
XDHM4P dh_mc ckb dh_ma AVDD sg13_hv_pmos w=1u l=0.45u

* D register for the high side, slave
XDHS1N dh_mb ckp dh_sa VSS sg13_hv_nmos w=1u l=0.45u
XDHS1P dh_mb ckb dh_sa AVDD sg13_hv_pmos w=2u l=0.45u
XDHS2N dh_sb dh_sa VSS VSS sg13_hv_nmos w=1u l=0.45u
XDHS2P dh_sb dh_sa AVDD AVDD sg13_hv_pmos w=2u l=0.45u
XDHS3N dh_sc dh_sb VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XDHS3P dh_sc dh_sb AVDD AVDD sg13_hv_pmos w=1u l=0.45u
XDHS4N dh_sc ckb dh_sa VSS sg13_hv_nmos w=0.5u l=0.45u
XDHS4P dh_sc ckp dh_sa AVDD sg13_hv_pmos w=1u l=0.45u
XDHQBN dh_qb dh_sb VSS VSS sg13_hv_nmos w=1u l=0.45u
XDHQBP dh_qb dh_sb AVDD AVDD sg13_hv_pmos w=2u l=0.45u

* inverted D register for the low side, master
XDLM1N dn ckb dl_ma VSS sg13_hv_nmos w=1u l=0.45u
XDLM1P dn ckp dl_ma AVDD sg13_hv_pmos w=2u l=0.45u
XDLM2N dl_mb dl_ma VSS VSS sg13_hv_nmos w=1u l=0.45u
XDLM2P dl_mb dl_ma AVDD AVDD sg13_hv_pmos w=2u l=0.45u
XDLM3N dl_mc dl_mb VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XDLM3P dl_mc dl_mb AVDD AVDD sg13_hv_pmos w=1u l=0.45u
XDLM4N dl_mc ckp dl_ma VSS sg13_hv_nmos w=0.5u l=0.45u
XDLM4P dl_mc ckb dl_ma AVDD sg13_hv_pmos w=1u l=0.45u

* inverted D register for the low side, slave
XDLS1N dl_mb ckp dl_sa VSS sg13_hv_nmos w=1u l=0.45u
XDLS1P dl_mb ckb dl_sa AVDD sg13_hv_pmos w=2u l=0.45u
XDLS2N dl_sb dl_sa VSS VSS sg13_hv_nmos w=1u l=0.45u
XDLS2P dl_sb dl_sa AVDD AVDD sg13_hv_pmos w=2u l=0.45u
XDLS3N dl_sc dl_sb VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XDLS3P dl_sc dl_sb AVDD AVDD sg13_hv_pmos w=1u l=0.45u
XDLS4N dl_sc ckb dl_sa VSS sg13_hv_nmos w=0.5u l=0.45u
XDLS4P dl_sc ckp dl_sa AVDD sg13_hv_pmos w=1u l=0.45u
XDLQBN dl_qb dl_sb VSS VSS sg13_hv_nmos w=1u l=0.45u
XDLQBP dl_qb dl_sb AVDD AVDD sg13_hv_pmos w=2u l=0.45u

* CONNECT register, master
XCNM1N CONNECT ckb cn_ma VSS sg13_hv_nmos w=1u l=0.45u
XCNM1P CONNECT ckp cn_ma AVDD sg13_hv_pmos w=2u l=0.45u
XCNM2N cn_mb cn_ma VSS VSS sg13_hv_nmos w=1u l=0.45u
XCNM2P cn_mb cn_ma AVDD AVDD sg13_hv_pmos w=2u l=0.45u
XCNM3N cn_mc cn_mb VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XCNM3P cn_mc cn_mb AVDD AVDD sg13_hv_pmos w=1u l=0.45u
XCNM4N cn_mc ckp cn_ma VSS sg13_hv_nmos w=0.5u l=0.45u
XCNM4P cn_mc ckb cn_ma AVDD sg13_hv_pmos w=1u l=0.45u

* CONNECT register, slave
XCNS1N cn_mb ckp cn_sa VSS sg13_hv_nmos w=1u l=0.45u
XCNS1P cn_mb ckb cn_sa AVDD sg13_hv_pmos w=2u l=0.45u
XCNS2N cn_sb cn_sa VSS VSS sg13_hv_nmos w=1u l=0.45u
XCNS2P cn_sb cn_sa AVDD AVDD sg13_hv_pmos w=2u l=0.45u
XCNS3N cn_sc cn_sb VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XCNS3P cn_sc cn_sb AVDD AVDD sg13_hv_pmos w=1u l=0.45u
XCNS4N cn_sc ckb cn_sa VSS sg13_hv_nmos w=0.5u l=0.45u
XCNS4P cn_sc ckp cn_sa AVDD sg13_hv_pmos w=1u l=0.45u
XCNQBN cn_qb cn_sb VSS VSS sg13_hv_nmos w=1u l=0.45u
XCNQBP cn_qb cn_sb AVDD AVDD sg13_hv_pmos w=2u l=0.45u

* high-side gate, EN and D
* Both switches are NMOS, so XSWH conducts only once its gate is about 1 V above the low side's
* threshold. With equal gate edges DRV rose 0.35 ns later than it fell and the end switch opened
* 0.2 ns early, which cost 1.2 LSB of DNL. The slow edges below bring both within 0.17 and 0.03 ns.
XHNRP1 hi_x en_qb AVDD AVDD sg13_hv_pmos w=4u l=0.45u         ; series pull-up, four times the pull-down
XHNRP2 hi_a dh_qb hi_x AVDD sg13_hv_pmos w=4u l=0.45u
XHNRN1 hi_a en_qb VSS VSS sg13_hv_nmos w=1u l=0.45u
XHNRN2 hi_a dh_qb VSS VSS sg13_hv_nmos w=1u l=0.45u
XHI1N hi_b hi_a VSS VSS sg13_hv_nmos w=4u l=0.45u
XHI1P hi_b hi_a AVDD AVDD sg13_hv_pmos w=10u l=0.45u ng=2
XHI2N gate_hi hi_b VSS VSS sg13_hv_nmos w=4u l=0.45u          ; slow fall, so XSWH lets go as late as XSWL takes over
XHI2P gate_hi hi_b AVDD AVDD sg13_hv_pmos w=40u l=0.45u ng=8

* low-side gate, EN and not D
XLNRP1 lo_x en_qb AVDD AVDD sg13_hv_pmos w=4u l=0.45u
XLNRP2 lo_a dl_qb lo_x AVDD sg13_hv_pmos w=4u l=0.45u
XLNRN1 lo_a en_qb VSS VSS sg13_hv_nmos w=1u l=0.45u
XLNRN2 lo_a dl_qb VSS VSS sg13_hv_nmos w=1u l=0.45u
XLO1N lo_b lo_a VSS VSS sg13_hv_nmos w=4u l=0.45u
XLO1P lo_b lo_a AVDD AVDD sg13_hv_pmos w=10u l=0.45u ng=2
XLO2N gate_lo lo_b VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2     ; smaller, for the 48 um switch
XLO2P gate_lo lo_b AVDD AVDD sg13_hv_pmos w=5u l=0.45u         ; slow rise, XSWL turns on 1 V below XSWH

* end switch drive, the same gate and stage count as the reference switches
XENRP1 end_x cn_qb AVDD AVDD sg13_hv_pmos w=4u l=0.45u
XENRP2 end_a VSS end_x AVDD sg13_hv_pmos w=4u l=0.45u
XENRN1 end_a cn_qb VSS VSS sg13_hv_nmos w=1u l=0.45u
XENRN2 end_a VSS VSS VSS sg13_hv_nmos w=1u l=0.45u
XEN1N end_b end_a VSS VSS sg13_hv_nmos w=4u l=0.45u
XEN1P end_b end_a AVDD AVDD sg13_hv_pmos w=5u l=0.45u          ; delays the opening to the digits' mean edge
XEN2N END end_b VSS VSS sg13_hv_nmos w=4u l=0.45u
XEN2P END end_b AVDD AVDD sg13_hv_pmos w=40u l=0.45u ng=8

* reference switches
XSWH VREFH gate_hi DRV VSS sg13_hv_nmos w=80u l=0.45u ng=16     ; wider than the low side, less Vgs at VREFH
XSWL VREFL gate_lo DRV VSS sg13_hv_nmos w=48u l=0.45u ng=8      ; close to the high side at 3.3 V
.ends redac_driver
