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
