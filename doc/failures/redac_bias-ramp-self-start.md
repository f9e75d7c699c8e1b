# Bias start-up bench passed without a start-up circuit

The first startup bench ran only the two AVDD ramps (10 us and 1 ms). With the start-up transistor XMS3 removed from a copy of redac_bias, both ramps still reached the live bias current with the process, supply and temperature of typical, slow_cold and fast_hot. The ramp couples charge into pgate and ngate through the gate and junction capacitances, and in weak inversion the four-times-wider XMN2 gives the loop a gain above one, so the displacement current alone lifts the core out of its zero-current state. The bench therefore could not tell a working start-up from a missing one.

The bench now adds a third run at full AVDD in which .ic holds ngate at VSS and pgate at AVDD for the operating point and then releases them. Nothing moves in that run except what the start-up circuit does. Without XMS3 the current in that run stays at about 40 fA at typical and the measurement fails. With XMS3 the core reaches the band about 0.2 us after release at all three corners. The start-up figure is the worst of the three runs.
