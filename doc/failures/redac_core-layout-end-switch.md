# Last digit lengthened by the end switch's wiring

The layout joins the source strips and the drain strips of each transistor on Metal2 below the
device. For the end switch (XSE, 16 fingers) the r16 strips were extended past the RCN strips to
a second bar, and the two sides then coupled by 7 fF, of which about 4 fF lie between the
kit cell's own interleaved strips. After the switch opens, the string floats at both ends and
its charge spreads out, so r16 moves by a share of the last digit's drive and carries RCN along.
The end_charge testbench on the extracted core measured the last digit 254.5 ps too long at the
typical corner, against 12.9 ps on the schematic. With the r16 to RCN capacitance taken out of
the extracted netlist by hand the same run gave -47.4 ps.

The end switch now joins its r16 strips above the device and reaches its track on Metal4 across
it, from the strip farthest from the RCN side's own wire. That leaves 4.9 fF between the two
sides, and the end_charge testbench gave 59.3 ps and then, with the r16 trunk shielded in the
spine, 41.0 ps at the typical corner and 35.4 ps at slow_cold. Most of the remainder is the kit
cell's own strip capacitance (0.26 fF for each pair of 5 um strips, about 4 fF for the 80 um
switch, whatever the number of fingers) and the wiring of the end switch's gate stage, whose NOR
output carries 28 fF against 19 fF on the high side's.

Moving the end switch's gate stage next to the high side's in the band was tried as well. Its
NOR output fell to 25 fF but END grew from 39 to 47 fF, and the last digit went to 69.5 ps, so
that order was not kept.

The well under the string was then moved to cancel the remainder. The split section XRP9A went
from 10.1 um to 5.0 um on DRV, so the sections in the well advance the response by less. The
end_charge testbench on the extracted core then gave 10.3, 0.6 and 25.5 ps at typical,
slow_cold and fast_hot.
