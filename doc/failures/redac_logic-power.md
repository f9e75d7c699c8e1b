# Logic power with the weights stepped down every clock

To save the table's 390 registers, the first repair kept only W0 and stepped one weight register down from W15 with the build's multiplier in every clock of a conversion. Routed by the stock flow and read by OpenSTA at typical with the activity of the power bench's codes, that logic drew 293 uW: 93 uW in its 146 ungated registers, 93 uW in a clock tree of sg13g2_buf_16 cells and 107 uW in the multiplier and the converter. Less than 130 uW fits the 450 uW of the whole macro beside the analog path.

The table is back, as a shift register that the build fills from W15 down, and the registers take their clock through three latch-based gates in the RTL. The table and the build state are clocked only while a table is built, the residue and the digits only when a frame loads or a digit is kept, and the frame registers only at the frame edge. The multiplier's inputs are then still between builds. The clock tree is built from sg13g2_buf_2 and sg13g2_buf_4 cells.

Routed and read the same way (bench flow of signoff/redac.toml at typical), the logic now draws 80.5 uW, 20 uW above the plan's budget of 60 uW. The power bench (typical) reads 50.3 uW on the Yosys netlist, which has no clock tree or wires, and 371.9 uW for the whole macro.
