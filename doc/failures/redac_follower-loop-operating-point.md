# Operating point of the loop testbenches at slow_cold

At slow_cold the DC operating point of follower_loop (all three levels) and buffer_loop did
not converge. Dynamic and true gmin stepping and source stepping failed, and ngspice went on
with its pseudo-transient operating point, so the loop gain and phase margin were taken at a
bias that no check confirmed. The follower and the bias alone already failed. The class AB
loop of the follower, the buffer and the comparator's latch, whose nodes s1x and ltail are
set only by leakage at -40 C, each gave Newton no path from ngspice's own start.

Both testbenches now set nodesets on the bias, the amplifiers' internal nodes and the
comparator's latch (q high). With them the DC solution converges at all three corners with no
stepping. It agrees with the pseudo-transient solution within 1.3 uV on FOL and gives the same
phase margin (67.05 degrees at slow_cold), so the earlier margins were in fact taken at the
right bias. The nodeset values follow the present cells, and a changed cell may need new
ones. The run log of each corner must show no gmin or source stepping failure.

With the follower's larger source followers and the hold's narrow path, the DC solution at
slow_cold again falls back to the pseudo-transient one at 0.2 and 0.75 V, with the nodesets in
place. The testbench therefore also runs a transient at each level in which the supply, the
references and the level ramp up from zero in 1 us, and stops when the follower's current at
the operating point differs from the transient's by more than 1%. At slow_cold they agree to
within 0.1 nA (24.8, 25.6 and 26.1 uA at 0.2, 0.75 and 1.3 V). A start with uic instead
stopped with a time step too small at 1.3 V at slow_cold and at other levels at typical and
fast_hot.
