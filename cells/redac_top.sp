* Relaxation DAC macro
* The logic is the model redac_logic_cosim, which the testbench defines with its compiled RTL.
.subckt redac_top AVDD DVDD VSS VREFH VREFL VOUT CLK RST_N
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CALIBRATE CHOP ORDER DECISION DONE READY

* clock buffer shared by the logic and the driver
XBCLK CLK_B CLK DVDD VSS sg13g2_buf_1

* logic
AIN [CLK_B RST_N CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CALIBRATE CHOP ORDER CMP_B]
+ [dclk drst_n dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+ dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dcalibrate dchop dorder dcmp] redac_sense
ALOGIC [dclk drst_n dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+ dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dcalibrate dchop dorder dcmp]
+ [den dd dconnect drst dhold dnarrow dswap dstrobe dcmp_en ddecision ddone dready] redac_logic_cosim
AOUT [den dd dconnect drst dhold dnarrow dswap dstrobe dcmp_en ddecision ddone dready]
+ [EN_R D_R CONNECT_R RST_R HOLD_R NARROW_R CHOP_R STROBE_R CMP_EN_R DECISION DONE READY] redac_drive
.model redac_sense adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p
.model redac_drive dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=50p t_fall=50p

* output buffers of the logic
XBEN EN_L EN_R DVDD VSS sg13g2_buf_1
XBD D_L D_R DVDD VSS sg13g2_buf_1
XBCONNECT CONNECT_L CONNECT_R DVDD VSS sg13g2_buf_1
XBRST RST_L RST_R DVDD VSS sg13g2_buf_1
XBHOLD HOLD_L HOLD_R DVDD VSS sg13g2_buf_1
XBNARROW NARROW_L NARROW_R DVDD VSS sg13g2_buf_1
XBCHOP CHOP_L CHOP_R DVDD VSS sg13g2_buf_1
XBSTROBE STROBE_L STROBE_R DVDD VSS sg13g2_buf_1
XBCMP_EN CMP_EN_L CMP_EN_R DVDD VSS sg13g2_buf_1

* level shifters up
XLEN EN_L EN DVDD AVDD VSS redac_level_up
XLD D_L D DVDD AVDD VSS redac_level_up
XLCONNECT CONNECT_L CONNECT DVDD AVDD VSS redac_level_up
XLCK CLK_B CK DVDD AVDD VSS redac_level_up
XLRST RST_L RST DVDD AVDD VSS redac_level_up
XLHOLD HOLD_L HOLD DVDD AVDD VSS redac_level_up
XLNARROW NARROW_L NARROW DVDD AVDD VSS redac_level_up
XLCHOP CHOP_L CHOP_A DVDD AVDD VSS redac_level_up
XLSTROBE STROBE_L STROBE DVDD AVDD VSS redac_level_up
XLCMP_EN CMP_EN_L CMP_EN DVDD AVDD VSS redac_level_up

* decision back to the logic
XLOUT OUT CMP_L AVDD DVDD VSS redac_level_down
XBOUT CMP_B CMP_L DVDD VSS sg13g2_buf_1

* analog path
XBIAS IB_FOL IB_BUF IB_CMP AVDD VSS redac_bias
XCORE EN D CONNECT CK RST CHOP_A STROBE CMP_EN VREFH VREFL RCN HLD FOL IB_CMP OUT AVDD VSS redac_core
XFOL RCN FOL FOL IB_FOL AVDD VSS redac_follower
XHOLD FOL HLD HOLD NARROW AVDD VSS redac_hold
XBUF HLD VOUT VOUT IB_BUF AVDD VSS redac_buffer
.ends redac_top
