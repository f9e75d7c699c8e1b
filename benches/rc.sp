* RC time constant of the core over temperature
.include ../cells/redac_core.sp

* supply and references
VAVDD avdd 0 {vdd}
VRH vrh_src 0 1.25
RRH vrh_src vrefh 50
VRL vrl_src 0 0.25
RRL vrl_src vrefl 50

* clock and controls at AVDD levels, one frame from 300 ns
* Digits 0 to 7 are high and 8 to 15 low, so RCN charges and then discharges.
VCK ck_src 0 pulse(0 {vdd} 100n 0.5n 0.5n 49.5n 100n)
RCK ck_src ck 1k
VEN en_src 0 pwl(0 {vdd} 2050n {vdd} 2050.5n 0)
REN en_src en 1k
VD d_src 0 pwl(0 0 350n 0 350.5n {vdd} 1150n {vdd} 1150.5n 0)
RD d_src d 1k
VCON con_src 0 pwl(0 0 350n 0 350.5n {vdd} 1950n {vdd} 1950.5n 0)
RCON con_src connect 1k
VRST rst_src 0 pwl(0 {vdd} 402n {vdd} 402.5n 0)
RRST rst_src rst 1k
VHOLD hold_src 0 pwl(0 0 250n 0 250.5n {vdd} 2000n {vdd} 2000.5n 0 2250n 0 2250.5n {vdd})
RHOLD hold_src hold 1k
RCHOP chop 0 1k
RSTROBE strobe 0 1k
RCMPEN cmp_en 0 1k

* registers start with EN set and the rest clear
.ic v(xcore.xdrv.en_sa)=0 v(xcore.xdrv.dh_sa)=3 v(xcore.xdrv.dl_sa)=0 v(xcore.xdrv.cn_sa)=3
.ic v(xcore.xcmp.q)=0

* bias currents, 5 uA each from kit mirrors
XBR nbias nbias 0 0 sg13_hv_nmos w=2u l=4u
XRBR avdd nbias 0 rppd w=1u l=1860u
XBF ib_fol nbias 0 0 sg13_hv_nmos w=2u l=4u
XBC ib_cmp nbias 0 0 sg13_hv_nmos w=2u l=4u

* core with its next stages
XCORE en d connect ck rst chop strobe cmp_en vrefh vrefl rcn hld fol ib_cmp out avdd 0 redac_core
XFOL rcn fol fol ib_fol avdd 0 redac_follower
XHOLD fol hld hold hold avdd 0 redac_hold
XLOAD out 0 cap_cmim w=7u l=7u

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
option abstol=1e-13 vntol=1e-7

* add 1 TOhm from every node to ground
* The kit's OSDI devices add no gmin, and the open driver, the resistor behind the open end
* switch and the held node have no other DC path, so the operating point fails without it.
* The leak is at most 1.3 pA, a change of 3 uV on RCN in a frame.
option rshunt=1e12

* sweep temperature, one transient each
* The temperature is set with option before each run and never followed by reset,
* because reset returns the circuit to the corner's temperature.
* Tau is lowest near 35 C and rises on both sides, so the ends of the range set the drift and
* seven temperatures draw the curve. Each run stops 50 ns after the end switch opens at 2000 ns,
* which the fit needs to find the frame's period.
foreach t -40 -20 0 27 50 80 105
  option temp=$t
  tran 0.2n 2050n 0 1n
  set name = "tau_{$t}.dat"
  wrdata $name v(rcn) v(xcore.drv) v(xcore.end) v(vrefh) v(vrh_src) v(vrefl) v(vrl_src) v(xcore.xrc.r16)
  destroy all
end
.endc
.end
