# Trim bench runtime over its budget

One run of the trim bench (the core's step for tau, then twelve frames of the whole macro with the logic in Icarus) must stay within 4 minutes of one core. At typical it took 9 min 41 s of CPU for eleven frames.

Almost all time points fall within 3 ns after a clock edge, about 140 at each rising and each falling edge, and each costs 6 to 8 ms of device evaluation for about 360 transistors. Attempts, each on 2.5 us of the same deck:

1. Sparse and Gear at reltol 1e-4 (reference): 75 s.
2. reltol 1e-3: 42 s, but FOL moved by up to 0.7 mV against the reference, which the code error cannot afford.
3. trtol 20 and 40: no fewer time points (64 to 71 s).
4. KLU: 34 s at reltol 1e-3, and with trapezoidal steps at reltol 1e-4 51 s, within 0.02 mV of the reference at the read-out times. This is the setting in use.
5. Slower bench clock edges (2 ns) and slower logic bridges: no gain, since the kit buffers sharpen the edges.
6. A larger time step (1 ns and 2 ns) or clocking the logic from the clock pin ahead of its buffer: the logic in d_cosim stopped seeing clock edges and READY never rose, so these runs were void.

The run stays over its budget, which is kept open in the pending list with its figure. Fewer devices in the driver's retiming registers (static master-slave latches with two clock phases) is the next step.
