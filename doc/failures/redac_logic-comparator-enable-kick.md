# Comparator enable kicked the held level

The first whole-macro run enabled the comparator's preamplifier at the falling edge in clock 19 of the frame before a compare frame, which is the edge at which the hold opens. The preamplifier's turn-on charge reached HLD through its input pair just as the switch opened, and the held first form of the calibration code came out 44 mV high. The pair compare with CHOP 1 then decided wrongly.

The logic now changes CMP_EN only at the falling edge in clock 0, while RCN is held in reset. It rises in the first frame of a calibration cycle, before the hold tracks that frame's form, and falls in the first frame after the last compare. Back-to-back cycles keep it high.

While CMP_EN is high, the moving FOL also couples onto the held node through the input pair (about 10 mV at mid-frame). The coupling is capacitive, so HLD returns when FOL settles at the end of the frame and the compare is not affected, but VOUT during a compare frame is no conversion result. The trim bench reads VOUT only after normal output frames.
