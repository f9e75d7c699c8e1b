# Operating point of the core testbenches

The first runs of the rc testbench stopped at the operating point, at 3.0 V and below 0 C. The
kit's OSDI transistors and resistors add no gmin, and several nodes had no DC path: the
preamplifier tail while CMP_EN is low, the held node, the open driver output with the resistor
behind it, and the slave latches of the driver's registers, whose state is not defined at DC.

The comparator now holds its idle tail at VSS through a small NMOS. The testbenches set the
registers with .ic and add 1 TOhm from every node to ground (option rshunt), which leaks at most
1.3 pA. A second trap was found on the way: `reset` in a temperature loop returns the circuit to
the corner's temperature, so the rc testbench sets the temperature with `option temp` and never
resets.
