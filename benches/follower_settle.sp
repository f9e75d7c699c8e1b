* Follower settling while it recharges the hold
.include ../cells/redac_core.sp

* supplies, references and bias, ramped up in 100 ns
* The run starts from zero with uic, because the latches of the driver, the comparator and the
* level shifters leave no operating point at slow_cold.
Vavdd avdd 0 pwl(0 0 100n {vdd})
Vdvdd dvdd 0 pwl(0 0 100n {dvdd})
Vrefh refh_src 0 pwl(0 0 100n 1.25)
Rrefh refh_src vrefh 50
Vrefl refl_src 0 pwl(0 0 100n 0.25)
Rrefl refl_src vrefl 50
Xbias ibfol ibbuf ibcmp avdd 0 redac_bias

* frame controls at DVDD levels, frames of 30 clocks from 200 ns
* Clocks 0 to 19 are the normal frame. In clocks 20 to 29 the driver, the end switch, the reset
* and the hold stay open, so FOL can settle on the same charge of RCN for its final level.
* Codes 0, 1023 and 0, with all sixteen digits high for code 1023. The hold also tracks during
* the ramp and opens at 150 ns, so the hold steps up by full scale before opening 2 and down
* before opening 3. As in the logic, the hold tracks from the rising edge that starts clock 17 and
* NARROW opens the wide switch 100 ns before each opening.
Vck ck_src 0 pulse(0 {dvdd} 0 0.5n 0.5n 49.5n 100n)
Ven en_src 0 pulse({dvdd} 0 1950n 0.5n 0.5n 1199.5n 3u)
Vconnect connect_src 0 pulse(0 {dvdd} 250n 0.5n 0.5n 1599.5n 3u)
Vrst rst_src 0 pulse(0 {dvdd} 202n 0.5n 0.5n 99.5n 3u)
Vhold hold_src 0 pwl(0 0 150n 0 150.5n {dvdd} 1900n {dvdd} 1900.5n 0 2150n 0 2150.5n {dvdd}
+ 4900n {dvdd} 4900.5n 0 5150n 0 5150.5n {dvdd} 7900n {dvdd} 7900.5n 0 8150n 0 8150.5n {dvdd})
Vnarrow narrow_src 0 pwl(0 0 150n 0 150.5n {dvdd} 1900n {dvdd} 1900.5n 0 2050n 0 2050.5n {dvdd}
+ 4900n {dvdd} 4900.5n 0 5050n 0 5050.5n {dvdd} 7900n {dvdd} 7900.5n 0 8050n 0 8050.5n {dvdd})
Vd d_src 0 pwl(0 0 3250n 0 3250.5n {dvdd} 4950n {dvdd} 4950.5n 0)

* DVDD buffers and level shifters
Rck ck_src ck_in 1k
Xckbuf ck_dv ck_in dvdd 0 sg13g2_buf_1
Xckup ck_dv ck dvdd avdd 0 redac_level_up
Ren en_src en_in 1k
Xenbuf en_dv en_in dvdd 0 sg13g2_buf_1
Xenup en_dv en dvdd avdd 0 redac_level_up
Rconnect connect_src connect_in 1k
Xconnectbuf connect_dv connect_in dvdd 0 sg13g2_buf_1
Xconnectup connect_dv connect dvdd avdd 0 redac_level_up
Rrst rst_src rst_in 1k
Xrstbuf rst_dv rst_in dvdd 0 sg13g2_buf_1
Xrstup rst_dv rst dvdd avdd 0 redac_level_up
Rhold hold_src hold_in 1k
Xholdbuf hold_dv hold_in dvdd 0 sg13g2_buf_1
Xholdup hold_dv hold dvdd avdd 0 redac_level_up
Rnarrow narrow_src narrow_in 1k
Xnarrowbuf narrow_dv narrow_in dvdd 0 sg13g2_buf_1
Xnarrowup narrow_dv narrow dvdd avdd 0 redac_level_up
Rd d_src d_in 1k
Xdbuf d_dv d_in dvdd 0 sg13g2_buf_1
Xdup d_dv d dvdd avdd 0 redac_level_up

* comparator idle
Rchop chop 0 1k
Rstrobe strobe 0 1k
Rcmpen cmpen 0 1k

* signal path
Xcore en d connect ck rst chop strobe cmpen vrefh vrefl rcn hld fol ibcmp cmpout avdd 0 redac_core
Xfol rcn fol fol ibfol avdd 0 redac_follower
Xhold fol hld hold narrow avdd 0 redac_hold
Xbuf hld vout vout ibbuf avdd 0 redac_buffer
XCL vout 0 cap_cmim w=36.5u l=36.5u

.save v(fol) v(rcn) v(hold) v(hld) v(narrow)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* three frames
tran 0.5n 9200n 0 0.5n uic
let fol = v(fol)
let rcn = v(rcn)
let hold = v(hold)
let hld = v(hld)
wrdata follower_settle.txt fol rcn hold hld
.endc

.end
