# Last digit cut short by the resistor's own delay

The rppd string has about 33 fF to the substrate along its length. Seen from the capacitor, the
string then acts as a resistor with a delay of about R Cp / 6. Every digit edge at DRV reaches
RCN that much later, but the end switch opens on time, so the last digit was short. The
end_charge testbench measured it at -854 ps at the typical corner, against the 50 ps target.

The fix works at the cause. The rppd sections nearer DRV sit in a well tied to DRV, so their
substrate current follows DRV and advances the response, while the sections nearer the switch
still delay it. With the first 8.3 of 16 sections on DRV the two cancel, and the residue was
-12 ps at the typical corner. Both halves scale with the same sheet resistance and the same
capacitance, so the balance holds over process and temperature. One section is split to set the
balance finer than a whole section, which moves the figure by about 190 ps.
