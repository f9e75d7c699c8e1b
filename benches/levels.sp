* Level shifter delay and static current

* supplies, one meter for each shifter pin
Vdvdd dvdd 0 {dvdd}
Vavdd avdd 0 {vdd}
Vupd dvdd updvdd 0
Vupa avdd upavdd 0
Vdownd dvdd downdvdd 0
Vdowna avdd downavdd 0

* up-shifter driven by a DVDD buffer
Vstimup stimup 0 PULSE(0 {dvdd} 100n 0.5n 0.5n 500n 1u)
Rstimup stimup bufup 1k
Xdriveup a bufup dvdd 0 sg13g2_buf_1
Xup a y updvdd upavdd 0 redac_level_up

* three thick-oxide inverters as the gate load, about 20 fF
XLN1 l1 y 0 0 sg13_hv_nmos w=1u l=0.45u
XLP1 l1 y avdd avdd sg13_hv_pmos w=2u l=0.45u
XLN2 l2 y 0 0 sg13_hv_nmos w=1u l=0.45u
XLP2 l2 y avdd avdd sg13_hv_pmos w=2u l=0.45u
XLN3 l3 y 0 0 sg13_hv_nmos w=1u l=0.45u
XLP3 l3 y avdd avdd sg13_hv_pmos w=2u l=0.45u

* down-shifter driven at AVDD levels through 1 kOhm, into a DVDD buffer
Vstimdown stimdown 0 PULSE(0 {vdd} 100n 0.5n 0.5n 500n 1u)
Rstimdown stimdown b 1k
Xdown b z downavdd downdvdd 0 redac_level_down
Xload zbuf z dvdd 0 sg13g2_buf_1

.csparam halfdvdd={dvdd/2}
.csparam halfvdd={vdd/2}

.control
tran 50p 2.2u

* delays on the second period
meas tran uprise trig v(a) val=$&halfdvdd rise=2 targ v(y) val=$&halfvdd rise=2
meas tran upfall trig v(a) val=$&halfdvdd fall=2 targ v(y) val=$&halfvdd fall=2
meas tran downrise trig v(b) val=$&halfvdd rise=2 targ v(z) val=$&halfdvdd rise=2
meas tran downfall trig v(b) val=$&halfvdd fall=2 targ v(z) val=$&halfdvdd fall=2

* supply current late in each state
meas tran upd_high avg i(vupd) from=1.35u to=1.55u
meas tran upa_high avg i(vupa) from=1.35u to=1.55u
meas tran upd_low avg i(vupd) from=1.85u to=2.05u
meas tran upa_low avg i(vupa) from=1.85u to=2.05u
meas tran downd_high avg i(vdownd) from=1.35u to=1.55u
meas tran downa_high avg i(vdowna) from=1.35u to=1.55u
meas tran downd_low avg i(vdownd) from=1.85u to=2.05u
meas tran downa_low avg i(vdowna) from=1.85u to=2.05u

let up_delay_ns = 1e9 * (uprise + upfall + abs(uprise - upfall)) / 2
let up_skew_ns = 1e9 * abs(uprise - upfall)
let down_delay_ns = 1e9 * (downrise + downfall + abs(downrise - downfall)) / 2
let static = vector(4)
let static[0] = abs(upd_high) + abs(upa_high)
let static[1] = abs(upd_low) + abs(upa_low)
let static[2] = abs(downd_high) + abs(downa_high)
let static[3] = abs(downd_low) + abs(downa_low)
let static_ua = 1e6 * vecmax(static)
print up_delay_ns up_skew_ns down_delay_ns static_ua
.endc

.end
