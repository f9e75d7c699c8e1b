# End switch charge on RCN

The first end switch, a 20 um NMOS, pulled RCN down by 99 mV at 0.25 V and by 55 mV at
1.25 V when it opened. The resistor side of the switch is a high impedance, so almost all of
the channel charge leaves through the RCN side, and a half-size dummy cancels only part of it.
A slope of 44 mV/V is a gain error, but the offset took RCN below the follower's input range.

An 18 um dummy on RCN, driven by the complement of END, now takes up the charge. The step is
-1.3 to +8.9 mV over the span, a slope of 10 mV/V. What remains after a straight line is a bow of
0.47 mV, which does not depend on the dummy's size, so it comes from the edge itself rather than
from the channel charge. Note that the measured step moved by 1 mV with the integration
settings until trtol=1 and a 0.1 ns step were used, so testbenches that read RCN across this
edge set both.
