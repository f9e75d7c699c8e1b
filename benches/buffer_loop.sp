* Buffer loop gain into 2 pF

.param level=0.75

* supplies and bias
Vavdd avdd 0 {vdd}
Xbias ibfol ibbuf ibcmp avdd 0 redac_bias

* follower's and comparator's bias loads
XLF ibfol ibfol avdd avdd sg13_hv_pmos w=4u l=2u
XLC ibcmp ibcmp avdd avdd sg13_hv_pmos w=4u l=2u

* level through a tracking hold
Vlevel level 0 {level}
Rlevel level fol 1k
Vhold holdsrc 0 0
Rhold holdsrc hold 1k
Xhold fol hld hold hold avdd 0 redac_hold

* buffer, with the probe source in its feedback wire
Xbuf hld vout fb ibbuf avdd 0 redac_buffer
Vloop vout fb dc 0
XCL vout 0 cap_cmim w=36.5u l=36.5u

* operating point
* The DC solution does not converge at slow_cold from ngspice's own start, and ngspice then
* takes a pseudo-transient operating point. These nodesets start Newton from the live state of
* the bias and the buffer. The run log must show no gmin or source stepping failure.
.nodeset v(xbias.ngate)=0.95 v(xbias.pgate)={vdd-1.1} v(ibfol)={vdd-1.1} v(ibbuf)={vdd-1.1}
+ v(ibcmp)={vdd-1.1} v(fol)={level} v(hld)={level} v(vout)={level} v(fb)={level}
+ v(xbuf.z)={level} v(xbuf.s)={level+1.3} v(xbuf.x)=0.72 v(xbuf.x1)=0.8

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* loop gain at three levels, injected in series with the feedback wire
foreach lev 0.25 0.75 1.25
  alterparam level=$lev
  reset
  alter @vloop[acmag]=1
  ac dec 40 100 1g
  let loop = -v(vout)/v(fb)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata buffer_loop_{$lev}.txt loop_re loop_im
end
.endc

.end
