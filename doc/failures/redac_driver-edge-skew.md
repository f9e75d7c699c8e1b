# DRV rising later than it falls, and a short last digit

The first runs of the model bench gave a DNL of 0.94 LSB after trim at 27 C, and the model sat up to 0.64 mV above the transistors at codes 246 and 247 (typical, word 274, pair deck on the extracted core), with a step of 1.93 LSB between them where the transistors made 1.50 LSB. The last digit's timing did not change that step, and neither did the capacitance's voltage coefficient.

Both reference switches are NMOS devices. XSWH passes VREFH (1.25 V), so it conducts only once its gate is about 1 V higher than XSWL needs to pass VREFL. With gate edges of equal speed, DRV rose 1.97 ns and fell 1.62 ns after CK at typical (each edge taken where its area balances), so a digit that starts with a rise and ends with a fall was 0.35 ns short, and one that starts with a fall and ends with a rise 0.35 ns long. The error depends on the neighbouring digits, which no trim word can absorb. The end switch opened 0.2 ns before the mean of the two edges, so the last digit was short as well.

The model now carries the skew (edge_skew_s, read from DRV in the frames deck), and with it the model met the transistors within 0.12 mV at codes 246, 247, 410 and 411 and gave the same 1.52 LSB step. The model's DNL with the skew was 1.16 LSB at 27 C and 3.3 V. Budget runs on the model at that point gave:

| skew | last digit | DNL | INL |
|---|---|---|---|
| 355 ps | -200 ps | 1.17 LSB | 1.52 LSB |
| 164 ps | -249 ps | 1.22 LSB | 1.17 LSB |
| 164 ps | 0 | 0.46 LSB | 0.85 LSB |
| 0 | 0 | 0.23 LSB | 0.43 LSB |

## Fix

The falling edge of gate_hi and the rising edge of gate_lo are now slower (XHI2N at 4 um, XLO2P at 5 um), so XSWH lets go and XSWL takes over later, and the end switch's gate chain is slower (XEN1P at 5 um, XEN2N at 4 um), so the switch opens later. The skew is now 0.13 to 0.21 ns and the last digit -96 to +11 ps over the nine points of the typical corner, and the model's DNL after trim at 27 C is 0.89 LSB (model bench, typical). A pair deck on the extracted core at word 269 gave steps of 0.466 mV and 0.460 mV into codes 247 and 412, where the model gives 0.491 and 0.307 mV, so the model errs on the side of more DNL.

The end_charge testbench measures the last digit against single-digit pulses, each of which rises and then falls and so is shorter by the whole skew. With the skew reduced it now reads 151 to 164 ps, against 10 to 25 ps before. Its row last_digit stays open with this cause, because the single pulses are no longer a fair reference.
