# Whole-macro benches over their CPU budget

The whole macro runs on transistors with the logic in Icarus through d_cosim. One run of the trim bench must stay within 4 minutes of one core, because the va_vb row runs it for 8 mismatch samples at each of 3 corners. The first trim bench converted eleven frames in one run, for both the function rows and va_vb, and took 9 min 41 s of CPU at typical.

## Cause

Almost all time points fall within 3 ns after a clock edge. At trtol 1 a 23.3 us run at typical took 91014 points, about 145 after each rising and each falling edge, and each costs 6 to 8 ms of device evaluation for about 360 transistors. The rest of each clock is stepped at the 1 ns maximum step.

The bridges and d_cosim are XSPICE devices, and ngspice forces trtol to 1 for the whole circuit as soon as one is present. The log says `Reducing trtol to 1 for xspice 'A' devices`. `option trtol` in the control block does not change that. The control variable `set xtrtol=N` overrides it.

## Attempts at trtol 1

Each was run on 2.5 us of the same deck:

1. Sparse and Gear at reltol 1e-4 (reference): 75 s.
2. reltol 1e-3: 42 s, but FOL moved by up to 0.7 mV against the reference, which the code error cannot afford.
3. trtol 20 and 40: no fewer time points (64 to 71 s). These settings never took effect, because ngspice forced trtol back to 1, so this attempt measured nothing.
4. KLU: 34 s at reltol 1e-3, and with trapezoidal steps at reltol 1e-4 51 s, within 0.02 mV of the reference at the read-out times. This setting is kept.
5. Slower bench clock edges (2 ns) and slower logic bridges: no gain, since the kit buffers sharpen the edges.
6. A larger time step (1 ns and 2 ns) or clocking the logic from the clock pin ahead of its buffer: the logic in d_cosim stopped seeing clock edges and READY never rose, so these runs were void.

## xtrtol

The convert deck (eleven frames, 23.3 us, word 261) was run at typical without mismatch with the same netlist at each setting. The differences are against trtol 1.

| setting | CPU of the run | time points | FOL read-outs | VOUT read-outs | V_A - V_B | code error (FOL, VOUT) |
|---|---|---|---|---|---|---|
| trtol 1 | 692 s | 91014 | reference | reference | 0.737 mV | 0.668, 0.355 LSB |
| xtrtol 7 | 423 s | 56433 | -26 to -48 uV | -37 to -47 uV | -2.6 uV | +0.002, +0.008 LSB |
| xtrtol 10 | 394 s | 51947 | -47 to -70 uV | -47 to -69 uV | -22 uV | -0.011, -0.013 LSB |
| xtrtol 7, 2 ns maximum step | 399 s | 46057 | -24 to -48 uV | -27 to -47 uV | -5.7 uV | +0.014, +0.018 LSB |

The trim deck (8.1 us, word 261) was compared in the same way. At trtol 1 it took 242 s of CPU and 31378 points, and at xtrtol 7 186 s and 19495 points. V_A and V_B moved by -28 and -27 uV, and |V_A - V_B| by -1.5 uV (0.7375 against 0.7360 mV).

The shift at xtrtol 7 is mostly common to all read-outs, so V_A - V_B moves by less than 3 uV. xtrtol 10 saves another 7% but moves V_A - V_B by 22 uV, which is 2% of the va_vb limit. A 2 ns maximum step saves 6% and is not used. The benches run at xtrtol 7 with the 1 ns maximum step.

The points after each clock edge drop to about 72 at xtrtol 7, and the 1 ns maximum step then sets about a third of all points.

## Time step too small at xtrtol 7

At typical, mismatch sample 1 stopped with `Timestep too small` at 63.8 ns, while the supplies still ramp and the first clock edge has just passed. The same deck runs at trtol 1 and at xtrtol 2 to 6. A start-up run of 400 ns at every corner, without mismatch and at seeds 1 to 8, stopped only there, at xtrtol 7 with trapezoidal steps. It passed at xtrtol 5 and with Gear steps at xtrtol 7. `redac.top.run` therefore repeats a deck that stops this way once at trtol 1, and says so in the bench's log. That sample then costs a run at trtol 1, about 260 s of CPU for the trim bench at typical. After later changes to the cells the same sample ran through at xtrtol 7.

## Split of the benches

The function rows and va_vb now come from two benches. `convert` runs the eleven frames without mismatch at each corner, and must stay within 10 minutes of one core. `trim` runs only the start-up and one calibration cycle, 8.1 us, and must stay within 4 minutes. Both take the word from a tau run of the nominal core (about 11 s of CPU), and both print the CPU time of each ngspice run (`tau_cpu_s`, `top_cpu_s` and `cpu_s` for the whole command).

| bench | corner | CPU of the command, nominal part | CPU over 8 mismatch samples |
|---|---|---|---|
| trim | typical | 200 s | 153 to 184 s |
| trim | slow_cold | 176 s | 151 to 195 s |
| trim | fast_hot | 179 s | 172 to 212 s |
| convert | typical | 426 s | |
| convert | slow_cold | 443 s | |
| convert | fast_hot | 480 s | |
| power | typical | 185 s | |

These figures come from `signoff sim signoff/redac.toml` with the bench and corner named, while other simulations shared the machine. None of the 24 mismatch samples needed the repeat at trtol 1. The CPU time of a command includes the tau run of 9 to 17 s.
