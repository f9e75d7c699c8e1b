* Noise that the hold samples from the follower
.include ../cells/redac_core.sp

.param level=0.65

* supplies and bias, the follower on its own supply source for its current
Vavdd avdd 0 {vdd}
Vfol avdd avdd_fol 0
Xbias ibfol ibbuf ibcmp avdd 0 redac_bias

* RCN as the follower sees it, 192 kOhm and 1 pF
Vlevel level 0 dc {level} ac 1
XRS level rcn 0 rppd w=0.5u l=185u b=1
XCS rcn 0 cap_cmim w=26u l=26u
Xfol rcn fol fol ibfol avdd_fol 0 redac_follower

* hold in its narrow phase, as it is when the sample is taken
Vhold hold_src 0 0
Rhold hold_src hold 1k
Vnarrow narrow_src 0 {vdd}
Rnarrow narrow_src narrow 1k
Xhold fol hld hold narrow avdd 0 redac_hold

* buffer into 2 pF and idle comparator
Xbuf hld vout vout ibbuf avdd 0 redac_buffer
XCL vout 0 cap_cmim w=36.5u l=36.5u
Rchop chop 0 1k
Rstrobe strobe 0 1k
Rcmpen cmpen 0 1k
* references for the driver, which idles in reset with RCN held at VREFL
VRH vrh_src 0 1.25
RRH vrh_src vrefh 50
VRL vrl_src 0 0.25
RRL vrl_src vrefl 50
RIDLE idle 0 1k
RRST avdd rst 1k
Xcore idle idle idle idle rst chop strobe cmpen vrefh vrefl rcn_idle hld fol ibcmp cmpout avdd 0 redac_core

* operating point
* Nodesets from the live state, as in the hold testbench. The follower's current at the operating
* point is checked against the end of a transient from zero, so a lost operating point stops the
* run. At fast_hot the idle comparator's latch takes another state at the operating point, which
* shows only in the AVDD current.
.nodeset v(xbias.ngate)=0.95 v(xbias.pgate)={vdd-1.1} v(ibfol)={vdd-1.1} v(ibbuf)={vdd-1.1}
+ v(ibcmp)={vdd-1.1} v(fol)={level} v(hld)={level} v(vout)={level} v(xfol.z)={level}
+ v(xbuf.z)={level} v(xfol.nsi)={level+0.85} v(xfol.nsf)={level+0.85} v(xfol.t)={0.8*level+0.04}
+ v(xbuf.s)={level+0.85} v(xfol.x)={vdd-0.88} v(xfol.x1)={vdd-0.88} v(xfol.y)=0.76
+ v(xfol.nb)=0.84 v(xfol.vbp)={vdd-2.1} v(xfol.vbn)=1.65 v(xbuf.x)=0.72 v(xbuf.x1)=0.8
+ v(xhold.track)={vdd} v(xhold.wide)=0 v(xhold.wideb)={vdd} v(xhold.mid)={level}

.control
option numdgt=8

* bias at the operating point and after 5 us from zero
set worst = 0
set current = 0
foreach lev 0.65 1.25
  alterparam level=$lev
  reset
  op
  let follower = i(vfol) * 1e6
  let bias = -i(vavdd) * 1e6
  set op_follower = "$&follower"
  set op_bias = "$&bias"
  tran 1n 5u 0 5n uic
  meas tran tran_follower find i(vfol) at=4.99u
  meas tran tran_bias find i(vavdd) at=4.99u
  let follower = tran_follower * 1e6
  let bias = -tran_bias * 1e6
  echo "level $lev: follower $op_follower uA at the operating point, $&follower uA after the transient"
  echo "level $lev: AVDD $op_bias uA at the operating point, $&bias uA after the transient"
  let gap = abs($op_follower - follower)
  if gap > 0.01 * follower
    echo "error: the operating point at $lev V is not the transient's"
    quit 1
  end
  if $lev = 0.65
    set current = "$op_follower"
  end

  * noise at HLD and at RCN, to 10 GHz
  noise v(hld) Vlevel dec 20 100 10g
  let hld_uv = onoise_total * 1e6
  set hld_uv = "$&hld_uv"
  noise v(rcn) Vlevel dec 20 100 10g
  let rcn_uv = onoise_total * 1e6
  let own_uv = sqrt($hld_uv^2 - rcn_uv^2)
  echo "level $lev: HLD $hld_uv uV rms, RCN $&rcn_uv uV rms, HLD less RCN $&own_uv uV rms"
  if own_uv > $worst
    set worst = "$&own_uv"
  end
end

* report the worst level
let follower_noise_mv = $worst / 1000
echo "follower_noise_mv = $&follower_noise_mv"
echo "follower_ua = $current"
.endc

.end
