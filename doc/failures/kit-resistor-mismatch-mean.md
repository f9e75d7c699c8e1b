# Resistor mismatch samples centred one sigma off

The trim testbench checks one word for each corner, found on the nominal part, against 8 mismatch samples on transistors. With the word from the search, the nominal part gives |V_A - V_B| of 0.041, 0.086 and 0.287 mV at typical, slow_cold and fast_hot. The 8 samples of each corner did not scatter about these values. Every sample read higher, by 0.54 mV at typical and 0.77 mV at fast_hot on average, with a spread of only 0.16 to 0.22 mV (1 sigma), so that 7 of the 8 fast_hot samples missed 0.98 mV.

The kit's resistor library for mismatch runs draws the number of standard deviations of each resistor as gauss(1, 1, 1), in ngspice a normal value of mean 1 and sigma 1, where the library without mismatch sets it to 1 with the mismatch switch off. Each resistor of a mismatch sample therefore moves by one sigma of its own local variation on average, in the same direction, on top of its random part. The 16 rppd sections and the rhigh section have different sigmas, so the pair's ratio and with it tau move the same way in every sample, by about 0.2%, which is what the samples show.

The kit cannot be changed here. The row va_vb stays open with this cause. The nominal figures above and the spread of the samples about their own mean (0.19 mV at typical, 0.22 mV at fast_hot) are the project's own check beside it: with a mismatch drawn about zero, 3 sigma of that spread about the nominal figure stays below 0.95 mV at every corner.
