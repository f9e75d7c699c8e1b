# Comparator parameters lost their operating point at slow_cold

Once the trim and convert benches measured every block parameter at their corner, the convert bench at slow_cold stopped in the comparator's deck at -40 C and 3.0 V with a time step too small. Every trial of the trip bisection started from an operating point that gmin stepping, source stepping and the transient fallback all failed to find, with the trouble at node xbias.ngate, and the deck's .noise and .ac found none either. The model bench measures the comparator only at 27 C and 3.3 V, so it never met this point.

## Fix

The short prime run of the driver, which the noise deck already uses for its nodesets, must run before the comparator's deck, and its levels of the bias core (xbias.ngate, xbias.pgate and xbias.nsrc) must be given to the comparator's deck as nodesets. The start-up node xbias.kick must stay free, because with a nodeset on it one trial of the bisection lost its operating point again. With that change in redac/parameters.py the measurement at -40 C and 3.0 V completes in 77.5 s of one core, with a comparator offset of 0.15 mV and noise of 0.056 mV rms (run outside CI). With it, the convert bench at slow_cold stored word 425 and read code_error_lsb 1.1145, decision_errors 0 and model_vout_error_lsb 0.2910 in 644.2 s of one core, and the trim bench's nominal run read va_vb_mv 0.0172 and model_error_lsb 0.1395 in 112.7 s (signoff sim outside CI). Until the change is made there, the trim and convert benches stop at slow_cold.
