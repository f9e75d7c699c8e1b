# Buffer loop gain at the bottom of the span

The first buffer used a 40 um by 2 um output NMOS. At 0.25 V out its drain sits close to its
saturation voltage, and the loop gain fell to 79 dB at the typical corner and 67 dB at
fast_hot, against the budget of 80 dB. A 100 um by 2.5 um device lowered its current density
and gave 85 dB at typical and 78 dB at fast_hot, and the nulling resistor was raised to about
20 kOhm to keep the phase margin above 70 degrees with the larger gate on the first-stage
output. The design before the present one read 72.5 dB at fast_hot in the buffer_loop bench,
and the row stayed open.

Part of the loss was the input pair, not the output device. With its wells on its sources,
the pair had only 0.26 to 0.33 V across it at 0.25 V, because its drains are held at the NMOS
mirror's gate voltage, and it ran at the edge of saturation. Tying the pair's wells to AVDD raises its
threshold by the body effect, which cured the bend of the transfer (see the note Buffer
transfer bent at the bottom of the span) and lifted the loop gain at 0.25 V at fast_hot to
78.1 dB. A wider output NMOS gave the rest.

Loop gain at 0.25 V and the worst phase margin at fast_hot, from the buffer_loop deck run
outside CI on the schematic with each change, the wells on AVDD throughout:

| attempt | 0.25 V, fast_hot | phase margin, fast_hot |
|---|---|---|
| wells on AVDD, else as before | 78.1 dB | 69.6 degrees |
| and XMB, XMT and XM6 4 um long | 78.3 dB | 69.5 degrees |
| and the nulling resistor at about 15 kOhm | 78.3 dB | 66.5 degrees |
| 4 um bias devices, 20 kOhm and a 12 um by 2 um pair | 79.5 dB | 72.6 degrees |
| 4 um bias devices, 15 kOhm and an output NMOS of 150 um by 2.5 um | 80.6 dB | 64.1 degrees |
| and the nulling resistor at about 12 kOhm | 80.6 dB | 61.6 degrees |
| and a Miller capacitor of 0.94 pF | 80.5 dB | 69.0 degrees |
| and mirror devices 8 um by 6 um | 82.3 dB | 64.9 degrees |
| and the Miller capacitor back at 0.79 pF | 82.3 dB | 57.5 degrees |
| present design: 15 kOhm, 0.79 pF, mirror 8 um by 4 um, bias devices 8 um long | 80.6 dB | 64.1 degrees |

The larger pair was dropped, because it draws more charge from HLD while it slews, and the
0.94 pF capacitor because the buffer then settled too late for the hold at slow_cold (see the
note Buffer overshoot at the hold's opening). The present buffer gives 85.2, 86.7 and 80.6 dB
at 0.25 V and 67.1, 68.8 and 64.1 degrees of phase margin at typical, slow_cold and fast_hot
(buffer_loop bench through `signoff sim`, outside CI). The buffer_loop_gain row is met at all
three corners, with only 0.6 dB to spare at fast_hot, where the longer mirror would add about
1.7 dB but costs the phase margin.
