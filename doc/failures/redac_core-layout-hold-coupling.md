# Held level coupled to FOL in the comparator's wiring

The first whole-macro runs on the extracted core converted with a code error of 6.2 LSB at every corner (convert testbench), against 0.4 LSB on the schematic, and the settle testbench found VOUT 7.9 mV from its repeated code. FOL was right and VOUT was wrong. While the hold keeps a level, FOL swings through the next conversion, and the held node followed it by 0.6% of that swing. A deck with the hold capacitor floating on HLD and a 1 V step on FOL gave 6.0 mV on the extracted core and 0.04 uV on the schematic.

The comparator's channel carried the HLD and FOL tracks side by side across both halves, with 10.8 fF between them, and the tracks of xa and xb, each tied to HLD or FOL through an input switch that is on, lay beside HLD too. Attempts, each with the step deck at typical:

1. Input switches paired so that both switches of HLD stand in one half and both of FOL in the other, with HLD and FOL sharing one track height on either side of the axis: the direct coupling fell below 1 fF and the kickback onto HLD and FOL to 0.07 mV, but xa and xb then ran side by side over both halves with 11.3 fF between them, and the step still moved HLD by 6.0 mV in the step deck and by 5.8 mV in the settle testbench.
2. The preamplifier's tail track placed between xa and xb, and HLD and FOL above xa: 1.6 mV with CHOP low and 1.8 mV with CHOP high.
3. The four tracks also kept 1.5 um from their neighbours: 1.3 mV in both CHOP states, and 1.2 mV from the repeated code in the settle testbench. The comparator then made the same decision at every strobe, because the wider channel moved the balance of the latch outputs.

The first attempt is drawn, because the comparator works with it, and the wiring alone cannot bring the coupling below the 0.2 fF that 0.1 LSB needs.

## Fix

The input switches are now turned off while the comparator is disabled. Their gates come from two NOR gates of CHOP (or its inverse) and the inverted enable, and two small NMOS devices hold xa and xb at VSS in that state, so that the idle pair neither floats nor passes FOL on to HLD. In output frames CMP_EN is low, so the coupling of xa to xb no longer reaches HLD. In a compare frame the switches are on, but by the strobe FOL has come back to within about 1 LSB of the held form, so HLD moves by 0.6% of that difference.

On the extracted core at typical, the settle testbench then settled in 243 and 249 ns (rising and falling), and the convert testbench gave a code error of 1.27 LSB (0.38 LSB at VOUT) with no wrong decision.

The comparator has since been redrawn with a band of its own for the input switches, their gates and pull-downs. Its first draw put the HLD and FOL tracks side by side across the band, and the extraction gave 1.5 fF between them. Both switches of HLD now stand left of the pair's axis and both of FOL right of it, on one track height, which leaves no capacitance between HLD and FOL in the extraction and 0.36 fF between xa and xb. The settle and convert testbenches have not been run on that draw.
