* Capacitance on RCN and resistance of the end switch against the level
.include ../cells/redac_rc.sp

* supply, reset off
VAVDD avdd 0 {vdd}
VRL vrefl 0 0.25
RRST rst 0 1k

* RCN and the resistor's far end at one level, so no DC current flows
* The 100 kHz test signal sees 1 Ohm of source, and the resistor only adds a real part.
.param level=0.75
.param closed=1
VRCN rcn_src 0 dc {level} ac 1
RRCN rcn_src rcn 1
.param push=0
VDRV drv 0 dc {level + push}
VEND end 0 {closed*vdd}

XRC drv end rst rcn vrefl avdd 0 redac_rc

.control
set wr_singlescale
option numdgt=8
let levels = vector(11)
let closed_pf = vector(11)
let open_pf = vector(11)
let path_ohm = vector(11)
let index = 0
while index < 11
  let volts = 0.25 + 0.1 * index
  alterparam level = $&volts
  alterparam closed = 1
  reset
  ac lin 1 100k 100k
  let closed_pf[index] = 1e12 * imag(-i(vrcn)) / (2 * pi * 100e3)
  destroy all
  alterparam closed = 0
  reset
  ac lin 1 100k 100k
  let open_pf[index] = 1e12 * imag(-i(vrcn)) / (2 * pi * 100e3)
  destroy all

  * DC resistance from DRV to RCN with 1 mV across it
  alterparam closed = 1
  alterparam push = 1m
  reset
  op
  let path_ohm[index] = 1m / i(vrcn)
  destroy all
  alterparam push = 0
  let levels[index] = volts
  let index = index + 1
end
print levels closed_pf open_pf path_ohm

* The resistors hardly change with the level, so the change of the path is the end switch's.
let end_switch_change_ohm = vecmax(path_ohm) - vecmin(path_ohm)

* The charging state counts, because the capacitance only shapes tau while the switch is closed.
* Once it opens, RCN keeps its charge, and the held state is printed for information.
let rcn_cap_change_pct = 100 * (vecmax(closed_pf) - vecmin(closed_pf)) / mean(closed_pf)
let held_cap_change_pct = 100 * (vecmax(open_pf) - vecmin(open_pf)) / mean(open_pf)
print rcn_cap_change_pct held_cap_change_pct end_switch_change_ohm
.endc
.end
