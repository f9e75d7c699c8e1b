* Follower loop gain with its hold and comparator load
.include ../cells/redac_core.sp

.param level=0.75

* supplies and bias, the follower on its own supply source for its current
Vavdd avdd 0 pwl(0 {vdd} 1 {vdd})
Vfol avdd avdd_fol 0
Xbias ibfol ibbuf ibcmp avdd 0 redac_bias

* RCN as the follower sees it, 192 kOhm and 1 pF
Vlevel level 0 pwl(0 {level} 1 {level})
XRS level rcn 0 rppd w=0.5u l=185u b=1
XCS rcn 0 cap_cmim w=26u l=26u

* follower, with the probe source in its feedback wire
Xfol rcn fol fb ibfol avdd_fol 0 redac_follower
Vloop fol fb dc 0

* hold tracking, buffer behind it into 2 pF
Vhold holdsrc 0 0
Rhold holdsrc hold 1k
Xhold fol hld hold hold avdd 0 redac_hold
Xbuf hld vout vout ibbuf avdd 0 redac_buffer
XCL vout 0 cap_cmim w=36.5u l=36.5u

* comparator on FOL, preamplifier on
Vchop chopsrc 0 0
Rchop chopsrc chop 1k
Vstrobe strobesrc 0 0
Rstrobe strobesrc strobe 1k
Ven ensrc 0 {vdd}
Ren ensrc cmpen 1k
* references for the driver, which idles in reset with RCN held at VREFL
VRH vrh_src 0 pwl(0 1.25 1 1.25)
RRH vrh_src vrefh 50
VRL vrl_src 0 pwl(0 0.25 1 0.25)
RRL vrl_src vrefl 50
RIDLE idle 0 1k
RRST avdd rst 1k
Xcore idle idle idle idle rst chop strobe cmpen vrefh vrefl rcn_idle hld fol ibcmp cmpout avdd 0 redac_core

* operating point
* The DC solution does not converge at slow_cold from ngspice's own start, and ngspice then
* takes a pseudo-transient operating point. These nodesets start Newton from the live state of
* the bias, the two amplifiers and the comparator's latch (q high), so the loop is measured
* at a converged operating point. At slow_cold ngspice still falls back to its pseudo-transient
* operating point at 0.2 and 0.75 V, so the follower's current there is checked against the end
* of a transient in which the supply, the references and the level ramp up from zero in 1 us,
* and a mismatch of more than 1% stops the run. The transient starts from its own operating
* point at zero supply, because a start with uic stopped at random corners with a time step
* too small.
* At slow_cold with the comparator drawn by hand even ngspice's pseudo-transient found no
* operating point at 0.75 V, and a shunt of 1 TOhm from every node to ground lets gmin
* stepping converge. It draws at most 4 pA.
.option rshunt=1e12
.nodeset v(xbias.ngate)=0.95 v(xbias.pgate)={vdd-1.1} v(ibfol)={vdd-1.1} v(ibbuf)={vdd-1.1}
+ v(ibcmp)={vdd-1.1} v(fol)={level} v(fb)={level} v(hld)={level} v(vout)={level}
+ v(xfol.z)={level} v(xbuf.z)={level} v(xfol.nsi)={level+0.85} v(xfol.nsf)={level+0.85}
+ v(xfol.t)={0.8*level+0.04} v(xbuf.s)={level+0.85} v(xfol.x)={vdd-0.88} v(xfol.x1)={vdd-0.88}
+ v(xfol.y)=0.76 v(xfol.nb)=0.84 v(xfol.vbp)={vdd-2.1} v(xfol.vbn)=1.65 v(xbuf.x)=0.72
+ v(xbuf.x1)=0.8 v(xcore.xcmp.q)={vdd} v(xcore.xcmp.qb)=0 v(xcore.xcmp.s1x)={vdd-0.8} v(xcore.xcmp.s2x)=0
+ v(xcore.xcmp.ltail)=1.3 v(xcore.xcmp.pa)=0.41 v(xcore.xcmp.pb)=0.41 v(xcore.xcmp.tail)={level+0.85}
+ v(xcore.xcmp.xa)={level} v(xcore.xcmp.xb)={level} v(xcore.xcmp.straight)={vdd} v(xcore.xcmp.straight_p)={vdd}
+ v(xcore.xcmp.crossed)=0 v(xcore.xcmp.crossed_p)=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* loop gain at three levels, injected in series with the feedback wire
foreach lev 0.2 0.75 1.3
  alterparam level=$lev
  reset
  op
  let follower = i(vfol) * 1e6
  let supply = v(avdd)
  set op_follower = "$&follower"
  set supply = "$&supply"
  alter @vloop[acmag]=1
  ac dec 40 100 1g
  let loop = -v(fol)/v(fb)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata follower_loop_{$lev}.txt loop_re loop_im

  * check the bias against a transient from zero
  alter @vavdd[pwl] = [ 0 0 1u $supply ]
  alter @vlevel[pwl] = [ 0 0 1u $lev ]
  alter @vrh[pwl] = [ 0 0 1u 1.25 ]
  alter @vrl[pwl] = [ 0 0 1u 0.25 ]
  tran 0.5n 6u 0 2n
  meas tran tran_follower find i(vfol) at=5.99u
  let follower = tran_follower * 1e6
  echo "level $lev: follower $op_follower uA at the operating point, $&follower uA after the transient"
  let gap = abs($op_follower - follower)
  if gap > 0.01 * follower
    echo "error: the operating point at $lev V is not the transient's"
    quit 1
  end
end
.endc

.end
