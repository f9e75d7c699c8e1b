# Comparator decisions and kickback set by its wiring

The first draw of the comparator placed its devices in netlist order and gave every net its own
track. On the extracted core the comparator testbench then made the same decision at every
strobe, for 0.5 mV of overdrive either way and in both CHOP states, at the typical corner. The
preamplifier did its job (pb - pa was 3 mV either way), but the StrongARM latch decided alike,
because its outputs op and on saw unequal wiring. Adding 1.1 fF to on alone in the extracted
netlist turned every decision the other way, so the latch needs its two outputs matched to about
0.1 fF, and to the strobe to a few hundredths of a femtofarad.

The comparator is now mirrored about a column that carries its five trunks, with each device
of one half facing its partner in the other. The nets of a pair share one track height on
either side of the column, and op and on run between the AVDD and VSS tracks and change places
at the column. The lower run of on is lengthened at its far end by a share of the crossing, so
that both keep the same capacitance to the supplies. With a share of 0.5 every decision went to
on and with 0.6 every decision went to op, so 0.55 is drawn. That margin is small, and a
systematic offset of the drawn comparator near 0.5 mV should be expected. Chopping in the trim
procedure cancels it.

The mirrored draw first placed the input switches next to the SR latch's first stage, and the
gate wires of that stage coupled 0.26 fF to HLD and FOL. The comparator testbench measured
0.36 mV of kickback at the typical corner, against 0.1 mV. A substrate tie now stands between
them, the coupling fell to 0.05 fF, and a single compare run at 0.75 V gave 0.065 mV.
