# Comparator decisions set by the wiring of the latch outputs

The first draw of the comparator placed its devices in netlist order and gave every net its own
track. On the extracted core the comparator testbench then made the same decision at every
strobe, for 0.5 mV of overdrive either way and in both CHOP states, at the typical corner. The
preamplifier did its job (pb - pa was 3 mV either way), but the StrongARM latch decided alike,
because its outputs op and on saw unequal wiring. Adding 1.1 fF to on alone in the extracted
netlist turned every decision the other way.

A later draw mirrored the comparator about a column and let op and on change tracks there, one
jogging on Metal4 and the other bridging on Metal5. The two outputs were balanced by lengthening
one run by a share of the crossing that was found on the extraction (0.55; 0.5 and 0.6 sent every
decision one way). That balance held only for the wiring it was found on.

## Cause

The latch decides on a few hundredths of a femtofarad between op and on, and on their coupling to
the nets that swing as STROBE rises. On a scratch deck of the extracted core (typical, outside
CI), 0.1 fF added to on moved the decision point by about 1 mV at the comparator's input, which
is 6 mV at the latch.

## Fix

The latch band is now one half, drawn once and placed twice, mirrored about the input pair's
axis. The strobe inverter and the latch tail are drawn as two parallel halves of their devices,
so that strb, ltail and the supplies are mirror images. Only the crossing of op and on at the axis
is not, and it is drawn so that both outputs see the same there: each steps out on Metal4 to an
outer height of its own, runs over the axis on Metal3 and steps back, the two runs lie between a
supply track and a shield, and each output's long step crosses the other's track once.

Attempts with the new draw, each on the extracted core at typical:

1. Crossing between the ltail and l1 tracks above and the SR latch's crossing below: on took
   0.35 fF from ltail and op 0.20 fF, and ltail rises at every strobe. Every decision went the
   same way at 0.5 and 1.5 mV of overdrive (comparator testbench and scratch deck), and 3 mV was
   needed.
2. Crossing between the AVDD and VSS tracks: on carried 0.06 fF more than op, and every decision
   went the other way at 0.3 and 0.5 mV (scratch deck).
3. Lower tracks reaching under the other output's step: 0.10 fF apart, as the runs still saw the
   other output's tracks for unequal lengths.
4. Shields between the runs and the output tracks: op and on within 0.002 fF of each other, and
   no wrong decision at 0.2 mV (scratch deck).

The fourth is drawn, with no trimmed constant. The comparator testbench on the extracted core (run
outside CI) makes no wrong decision at 0.5 mV of overdrive at typical, slow_cold and fast_hot.
