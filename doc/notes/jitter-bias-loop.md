# Loop through VBP at the comparator decision

The first decision deck biased the comparator from the same kt_bias as the mirrors, as in the oscillator. Its gain from the ramp to OUT rose from 56 dB at 10 Hz to 68 dB near 6 kHz, and the bias block's noise at OUT, referred to the input, came to about 0.93 mV, nearly all of it between 1 kHz and 30 kHz.

The cause is a loop that closes only while the comparator is linear. OUT couples through the gate capacitance of the second-stage loads (XML1 to XML4) into VBP, VBP moves IREF and the resistor current, and V_R moves INN. The loop is slow, because the mirror gate line has a pole near 10 kHz, and in the oscillator the comparator is linear for well under a microsecond per phase. A linearised deck holds it linear for ever, so the loop peaks and its noise is counted as if it were at the decision.

The bench now feeds the comparator's VBP from a second kt_bias, whose IREF drives a second kt_mirrors with its outputs grounded. The peak is gone (53 dB flat to 600 kHz at the same level), and the second bias block's noise is booked with the comparator's own. The comparator's DC gain near its trip level drops from 632 to 590 at tt, since the loop no longer adds to it.

The kick that the same coupling gives VBP at every comparator edge is real, but it is a deterministic disturbance and no part of the noise estimate.
