# READY high over a frame converted with the old table

The logic sampled TRIM into a register and compared that copy with the word of its table, so READY fell one clock after TRIM changed. A change in clock 18 or 19 therefore reached the frame edge while READY was still 1, and that frame loaded D and compared it with the old table while the new one was being built. A tester that raised CALIBRATE on READY could compare two forms converted with different tables. The logic bench found it as READY high in the clock in which TRIM moved, and as frames whose digits matched neither word.

READY is now the table's valid flag ANDed with a comparison of TRIM itself against the word of the table, so it falls in the clock in which TRIM moves. The build starts at the next rising edge. A frame whose conversion meets a rebuild before its last digit, or starts without a valid table of the present word, is driven at VREFL, and it neither starts nor continues a calibration cycle, so DONE never follows a compare of two tables. The table is valid again 15 clocks after TRIM settles.
