* Buffer settling after full-scale code steps
.include ../cells/redac_core.sp

* supplies, references and bias, ramped up in 100 ns
* The run starts from zero with uic, because the latches of the driver, the comparator and the
* level shifters leave no operating point at slow_cold. The first frame only primes the hold.
Vavdd avdd 0 pwl(0 0 100n {vdd})
Vdvdd dvdd 0 pwl(0 0 100n {dvdd})
Vrefh refh_src 0 pwl(0 0 100n 1.25)
Rrefh refh_src vrefh 50
Vrefl refl_src 0 pwl(0 0 100n 0.25)
Rrefl refl_src vrefl 50
Xbias ibfol ibbuf ibcmp avdd 0 redac_bias

* frame controls at DVDD levels, frames of 2 us from 200 ns
* Codes 0, 1023, 1023, 0, 0 and 0. All sixteen digits high stand in for code 1023,
* because only the size of the step matters here. The hold tracks from the rising edge that
* starts clock 17 to the falling edge in clock 19, and also during the ramp until 150 ns, so the
* two steps reach VOUT at hold openings 2 and 4. NARROW opens the wide switch at the falling edge
* in clock 18, as the logic does, so the sample is taken through the narrow path.
Vck ck_src 0 pulse(0 {dvdd} 0 0.5n 0.5n 49.5n 100n)
Ven en_src 0 pulse({dvdd} 0 1950n 0.5n 0.5n 199.5n 2u)
Vconnect connect_src 0 pulse(0 {dvdd} 250n 0.5n 0.5n 1599.5n 2u)
Vrst rst_src 0 pulse(0 {dvdd} 202n 0.5n 0.5n 99.5n 2u)
Vhold hold_src 0 pulse(0 {dvdd} 150n 0.5n 0.5n 1749.5n 2u)
Vnarrow narrow_src 0 pwl(0 0 150n 0 150.5n {dvdd} 1900n {dvdd} 1900.5n 0 2050n 0 2050.5n {dvdd}
+ 3900n {dvdd} 3900.5n 0 4050n 0 4050.5n {dvdd} 5900n {dvdd} 5900.5n 0 6050n 0 6050.5n {dvdd}
+ 7900n {dvdd} 7900.5n 0 8050n 0 8050.5n {dvdd} 9900n {dvdd} 9900.5n 0 10050n 0 10050.5n {dvdd})
Vd d_src 0 pwl(0 0 2250n 0 2250.5n {dvdd} 3950n {dvdd} 3950.5n 0
+ 4250n 0 4250.5n {dvdd} 5950n {dvdd} 5950.5n 0)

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

.save v(vout) v(hold) v(hld) v(fol) v(rcn)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* five frames and the start of the sixth
tran 0.5n 12000n 0 0.5n uic
let vout = v(vout)
let hold = v(hold)
wrdata settle.txt vout hold
let hld = v(hld)
let fol = v(fol)
let rcn = v(rcn)
wrdata settle_nodes.txt hld fol rcn
.endc

.end
