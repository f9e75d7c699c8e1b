# Kickback after the input switches were gated

With the input switches gated by CMP_EN, the comparator testbench on the extracted core gives a kickback of 0.1106 mV at fast_hot against the 0.1 mV budget (0.0858 mV at typical and 0.0659 mV at slow_cold). Before the change it gave 0.091 mV there. The kick is the held input moving while STROBE is high, by up to 0.11 mV over the 90 ns after the latch has decided, and it comes back by half once STROBE falls. It is largest with CHOP high and the decision low, so it depends on which side of the pair holds INP and on the latch's state, which points at the preamplifier's outputs coupling back through the pair.

Attempts, each with the comparator testbench at fast_hot:

1. The pull-downs of xa and xb in the mirrored halves of the comparator's lower row: 0.1176 mV, and one decision at 0.5 mV of overdrive came out wrong, because the added devices moved the row's ties and with them the latch outputs' balance.
2. The pull-downs and the NOR gates at the left end of the rows, their four nets on tracks below the tail: 0.1106 mV, and no wrong decision at any corner.
3. The same with the four tracks between HLD and FOL and the tail: 0.1087 mV, but two wrong decisions at fast_hot.

The second attempt is drawn. The row comparator_kickback stays open with its figure. The kick does not reach a conversion, because the decision is registered 50 ns after the strobe and the held level is not used again after the compare.
