* Bias start-up on AVDD ramps

.param ramp=10u held=0

* ramped supply through its source impedance
Vramp supply 0 PWL(0 {held*vdd} {ramp} {vdd})
Rsupply supply avdd 10

* consumers' diode loads, IB_FOL metered
Vmeter avdd meter 0
XLF fol fol meter meter sg13_hv_pmos w=4u l=2u
XLB buf buf avdd avdd sg13_hv_pmos w=4u l=2u
XLC cmp cmp avdd avdd sg13_hv_pmos w=4u l=2u
Xbias fol buf cmp avdd 0 redac_bias

* Hold the core in its zero-current state only in the last run. With held=0 these
* are the values that the nodes take anyway at AVDD = 0.
.ic v(xbias.ngate)=0 v(xbias.pgate)={held*vdd}

* live reference at the final supply
Vlive livesupply 0 {vdd}
Rlive livesupply live 10
Vcore live livecore 0
Vlivefol live livefol 0
Vlivebuf live livebuf 0
Vlivecmp live livecmp 0
XRF rfol rfol livefol livefol sg13_hv_pmos w=4u l=2u
XRB rbuf rbuf livebuf livebuf sg13_hv_pmos w=4u l=2u
XRC rcmp rcmp livecmp livecmp sg13_hv_pmos w=4u l=2u
Xlive rfol rbuf rcmp livecore 0 redac_bias
.nodeset v(xlive.ngate)=0.9

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* find the live state
op
let bias_current = i(vlivefol)
let own_current = i(vcore)
wrdata startup_op.txt bias_current own_current
let bias_ua = 1e6 * i(vlivefol)
let own_ua = 1e6 * i(vcore)
print bias_ua own_ua

* fast ramp, 50 us after it ends
tran 10n 60u 0 20n
let ib = i(vmeter)
wrdata startup_fast.txt ib v(avdd)

* slow ramp
alterparam ramp=1m
reset
tran 100n 1.05m 0 250n
let ib = i(vmeter)
wrdata startup_slow.txt ib v(avdd)

* zero-current state at full AVDD, left to the start-up alone
alterparam held=1
reset
tran 10n 60u 0 20n
let ib = i(vmeter)
wrdata startup_held.txt ib v(avdd)
.endc

.end
