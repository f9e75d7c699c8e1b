* Hold pedestal and droop over the span
.include ../cells/redac_core.sp

.param level=0.75
.param lead=100n

* supplies and bias, ramped up from zero in 1 us
* The testbench powers up in a transient, because no DC operating point was found at ss,
* -40 C and 3.0 V, with or without nodesets.
Vavdd avdd 0 pwl(0 0 1u {vdd})
Vdvdd dvdd 0 pwl(0 0 1u {dvdd})
Xbias ibfol ibbuf ibcmp avdd 0 redac_bias

* RCN as the follower sees it, 192 kOhm and 1 pF
Vlevel level 0 pwl(0 0 1u {level})
XRS level rcn 0 rppd w=0.5u l=185u b=1
XCS rcn 0 cap_cmim w=26u l=26u
Xfol rcn fol fol ibfol avdd 0 redac_follower

* hold clocks through their DVDD buffers and up-shifters
* NARROW opens the wide switch lead before HOLD opens the narrow path at 4 us. With no lead
* the two open together, as in a hold with NARROW tied to HOLD.
Vhold hold_src 0 pulse(0 {dvdd} 4u 0.5n 0.5n 10u 20u)
Rhold hold_src hold_in 1k
Xholdbuf hold_dv hold_in dvdd 0 sg13g2_buf_1
Xholdup hold_dv hold dvdd avdd 0 redac_level_up
Vnarrow narrow_src 0 pulse(0 {dvdd} {4u - lead} 0.5n 0.5n 10u 20u)
Rnarrow narrow_src narrow_in 1k
Xnarrowbuf narrow_dv narrow_in dvdd 0 sg13g2_buf_1
Xnarrowup narrow_dv narrow dvdd avdd 0 redac_level_up

* hold, buffer into 2 pF and idle comparator
Xhold fol hld hold narrow avdd 0 redac_hold
Xbuf hld vout vout ibbuf avdd 0 redac_buffer
XCL vout 0 cap_cmim w=36.5u l=36.5u
Rchop chop 0 1k
Rstrobe strobe 0 1k
Rcmpen cmpen 0 1k
* references for the driver, which idles in reset with RCN held at VREFL
VRH vrh_src 0 pwl(0 0 1u 1.25)
RRH vrh_src vrefh 50
VRL vrl_src 0 pwl(0 0 1u 0.25)
RRL vrl_src vrefl 50
RIDLE idle 0 1k
RRST avdd rst 1k
Xcore idle idle idle idle rst chop strobe cmpen vrefh vrefl rcn_idle hld fol ibcmp cmpout avdd 0 redac_core

.control
option numdgt=8

* pedestal 100 ns after the opening, droop over the next 2 us
let low = 1
let high = -1
let droop = 0
let tied = 0
foreach lev 0.25 0.5 0.75 1.0 1.25
  alterparam level=$lev
  reset
  tran 0.5n 6200n
  meas tran fol_open find v(fol) at=3999n
  meas tran hld_held find v(hld) at=4100n
  meas tran hld_late find v(hld) at=6100n
  let offset = (hld_held - fol_open) * 1000
  let change = abs(hld_late - hld_held) * 1000
  echo "level $lev: pedestal $&offset mV, droop $&change mV"
  if offset < low
    let low = offset
  end
  if offset > high
    let high = offset
  end
  if change > droop
    let droop = change
  end
end

* pedestal with NARROW and HOLD opening together, at both ends of the span
alterparam lead=0
foreach lev 0.25 1.25
  alterparam level=$lev
  reset
  tran 0.5n 4200n
  meas tran fol_open find v(fol) at=3999n
  meas tran hld_held find v(hld) at=4100n
  let offset = (hld_held - fol_open) * 1000
  echo "level $lev, NARROW with HOLD: pedestal $&offset mV"
  if abs(offset) > tied
    let tied = abs(offset)
  end
end

* report the worst of the span
let pedestal = abs(high)
if abs(low) > pedestal
  let pedestal = abs(low)
end
let spread = high - low
echo "pedestal_mv = $&pedestal"
echo "pedestal_change_mv = $&spread"
echo "droop_mv = $&droop"
echo "pedestal_tied_mv = $&tied"
.endc

.end
