* Follower loop gain with its hold and comparator load

.param level=0.75

* supplies and bias
Vavdd avdd 0 {vdd}
Xbias ibfol ibbuf ibcmp avdd 0 redac_bias

* RCN as the follower sees it, 192 kOhm and 1 pF
Vlevel level 0 {level}
XRS level rcn 0 rppd w=0.5u l=185u b=1
XCS rcn 0 cap_cmim w=26u l=26u

* follower, with the probe source in its feedback wire
Xfol rcn fol fb ibfol avdd 0 redac_follower
Vloop fol fb dc 0

* hold tracking, buffer behind it into 2 pF
Vhold holdsrc 0 0
Rhold holdsrc hold 1k
Xhold fol hld hold avdd 0 redac_hold
Xbuf hld vout vout ibbuf avdd 0 redac_buffer
XCL vout 0 cap_cmim w=36.5u l=36.5u

* comparator on FOL, preamplifier on
Vchop chopsrc 0 0
Rchop chopsrc chop 1k
Vstrobe strobesrc 0 0
Rstrobe strobesrc strobe 1k
Ven ensrc 0 {vdd}
Ren ensrc cmpen 1k
Xcmp hld fol chop strobe cmpen ibcmp cmpout avdd 0 redac_comparator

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
  let loop = -v(fol)/v(fb)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata follower_loop_{$lev}.txt loop_re loop_im
end
.endc

.end
