* Charge after the end switch opens, and last-digit timing
.include ../cells/redac_core.sp

* supply and references
VAVDD avdd 0 {vdd}
VRH vrh_src 0 1.25
RRH vrh_src vrefh 50
VRL vrl_src 0 0.25
RRL vrl_src vrefl 50

* six frames from 300 ns, 2 us each
* 1 and 2: even digits high, last digit high and then low
* 3: every digit low
* 4, 5 and 6: only digit 13, 14 or 15 high
VCK ck_src 0 pulse(0 {vdd} 100n 0.5n 0.5n 49.5n 100n)
RCK ck_src ck 1k
VD d_src 0 pwl(0n 0 350n 0 350.5n {vdd} 450n {vdd} 450.5n 0 550n 0 550.5n {vdd} 650n {vdd}
+ 650.5n 0 750n 0 750.5n {vdd} 850n {vdd} 850.5n 0 950n 0 950.5n {vdd} 1050n {vdd}
+ 1050.5n 0 1150n 0 1150.5n {vdd} 1250n {vdd} 1250.5n 0 1350n 0 1350.5n {vdd}
+ 1450n {vdd} 1450.5n 0 1550n 0 1550.5n {vdd} 1650n {vdd} 1650.5n 0 1750n 0
+ 1750.5n {vdd} 2050n {vdd} 2050.5n 0 2350n 0 2350.5n {vdd} 2450n {vdd} 2450.5n 0
+ 2550n 0 2550.5n {vdd} 2650n {vdd} 2650.5n 0 2750n 0 2750.5n {vdd} 2850n {vdd}
+ 2850.5n 0 2950n 0 2950.5n {vdd} 3050n {vdd} 3050.5n 0 3150n 0 3150.5n {vdd}
+ 3250n {vdd} 3250.5n 0 3350n 0 3350.5n {vdd} 3450n {vdd} 3450.5n 0 3550n 0
+ 3550.5n {vdd} 3650n {vdd} 3650.5n 0 3750n 0 3750.5n {vdd} 3850n {vdd} 3850.5n 0
+ 7650n 0 7650.5n {vdd} 7750n {vdd} 7750.5n 0 9750n 0 9750.5n {vdd} 9850n {vdd}
+ 9850.5n 0 11850n 0 11850.5n {vdd} 12050n {vdd} 12050.5n 0)
RD d_src d 1k
VEN en_src 0 pwl(0n {vdd} 2050n {vdd} 2050.5n 0 2250n 0 2250.5n {vdd} 4050n {vdd} 4050.5n 0
+ 4250n 0 4250.5n {vdd} 6050n {vdd} 6050.5n 0 6250n 0 6250.5n {vdd} 8050n {vdd}
+ 8050.5n 0 8250n 0 8250.5n {vdd} 10050n {vdd} 10050.5n 0 10250n 0 10250.5n {vdd}
+ 12050n {vdd} 12050.5n 0)
REN en_src en 1k
VCON con_src 0 pwl(0n 0 350n 0 350.5n {vdd} 1950n {vdd} 1950.5n 0 2350n 0 2350.5n {vdd} 3950n {vdd}
+ 3950.5n 0 4350n 0 4350.5n {vdd} 5950n {vdd} 5950.5n 0 6350n 0 6350.5n {vdd}
+ 7950n {vdd} 7950.5n 0 8350n 0 8350.5n {vdd} 9950n {vdd} 9950.5n 0 10350n 0
+ 10350.5n {vdd} 11950n {vdd} 11950.5n 0)
RCON con_src connect 1k
VRST rst_src 0 pwl(0n {vdd} 402n {vdd} 402.5n 0 2302n 0 2302.5n {vdd} 2402n {vdd} 2402.5n 0 4302n 0
+ 4302.5n {vdd} 4402n {vdd} 4402.5n 0 6302n 0 6302.5n {vdd} 6402n {vdd} 6402.5n 0
+ 8302n 0 8302.5n {vdd} 8402n {vdd} 8402.5n 0 10302n 0 10302.5n {vdd} 10402n {vdd}
+ 10402.5n 0)
RRST rst_src rst 1k
VHOLD hold_src 0 pwl(0n 0 2250n 0 2250.5n {vdd} 4050n {vdd} 4050.5n 0 4250n 0 4250.5n {vdd}
+ 6050n {vdd} 6050.5n 0 6250n 0 6250.5n {vdd} 8050n {vdd} 8050.5n 0 8250n 0
+ 8250.5n {vdd} 10050n {vdd} 10050.5n 0 10250n 0 10250.5n {vdd} 12050n {vdd}
+ 12050.5n 0 12250n 0 12250.5n {vdd})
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

* tighten the truncation error, since the last-digit figure rests on 0.05% of a step
option trtol=1

* add 1 TOhm from every node to ground
* The kit's OSDI devices add no gmin, and the open driver, the resistor behind the open end
* switch and the held node have no other DC path, so the operating point fails without it.
option rshunt=1e12

tran 0.1n 12350n 0 0.5n
wrdata frames.dat v(rcn) v(xcore.end) v(fol)
.endc
.end
