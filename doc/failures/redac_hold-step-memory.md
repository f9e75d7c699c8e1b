# Held level after a full-scale step

After a full-scale step the held level must come within 0.5 LSB of the level that the same code
gives with no step, within 1 us of the start of tracking. With the hold tracking from the falling
edge in clock 17 it did not. On the whole macro at slow_cold, code 0 held after code 1023 sat
1.1 LSB above code 0 held after code 0 for the whole frame, and 2.5 LSB at ss with passives wcs,
105 C and 3.0 V. The settle testbench had tied NARROW to HOLD, so its hold never had a narrow
phase and the row read as met. With NARROW driven as the logic drives it, the rising step at
slow_cold ended 0.78 mV from the following frame's level and the testbench gave no figure.

## Cause

Two effects each outlast the 100 ns of the wide phase at the slow corners:
- The hold capacitor, still at the old level, pulls FOL almost to that level when the wide
  switch closes. The follower then slews past its target and rings (at slow_cold FOL fell to
  0.064 V against 0.25 V and came back to 0.346 V), so FOL and HLD were still 15 to 20 mV off
  when NARROW opened the wide switch. Through the narrow path's 28 ns, behind a FOL that was
  itself still settling, HLD kept about 1.3 mV of that at the opening.
- The buffer slews at about 5 V/us at slow_cold, so a full-scale step takes it the whole track.
  Late in a rising slew its input returns up to 46 nA into HLD, which the narrow path's 10 kOhm
  turns into about 0.6 mV.

The reference frame, with no step, has neither, so the error is memory of the previous code.

## Attempts

Each was run on a deck of the top level's bias, follower, hold and buffer with RCN stepped as a
conversion steps it (outside the project), and compared with the same code held with no step:

| timing | slow_cold | ss, passives wcs, 105 C, 3.0 V |
|---|---|---|
| tracking from the falling edge in clock 17, NARROW from the falling edge in clock 18 (as it was) | 1.21 LSB | 2.58 LSB |
| the same with NARROW from the rising edge of clock 19 | 0.58 LSB | |
| the same with NARROW tied to HOLD | 0.36 LSB | |
| tracking from the rising edge of clock 17 through the narrow path alone, the wide switch from the falling edge | 0.05 LSB | 0.21 LSB |
| tracking from the rising edge of clock 17 through both paths (kept) | 0.02 LSB | 0.09 LSB |

A later NARROW leaves the buffer's input current on the narrow path at the opening, and NARROW
tied to HOLD gives up the narrowed noise band. Closing the narrow path first slows HLD and with
it the buffer's slew.

## Fix

The hold now tracks from the rising edge that opens the end switch, so the wide phase lasts
150 ns and the follower and the buffer have settled before the narrow phase starts. The narrow
phase keeps its 100 ns, so the sampled noise is unchanged. The logic lowers HOLD and NARROW from a
register on the rising edge and raises them from the falling-edge registers as before. RCN is
already cut off from the resistor when the hold loads FOL, and 240 ns after the opening it
differed by 0.6 uV between the frames with and without the step (follower_settle testbench at
slow_cold, commit 479a0d4).

At commit 479a0d4, slow_cold, the settle testbench reads 344 ns with NARROW driven, the
follower_settle testbench reads FOL 0.039 mV from its final level at the opening, 0.290 mV 75 ns
before it and HLD 0.126 mV at it (0.113, 5.87 and 1.24 mV before), and the convert bench's
model_vout falls from 0.530 to 0.267 LSB.
