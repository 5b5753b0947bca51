# Operating points near the trip level

The jitter bench needs the comparator linearised at its trip level, with OUT near half the supply. Three traps were met on the way.

At ss_cold a lone operating point a fraction of a millivolt above the trip level (0.2225 V, with OUT between 0.48 V and 1.07 V on either side) fails in dynamic gmin, true gmin and source stepping, and ngspice falls back to a transient operating point in which the main bias has not started (V_R of 0.4 mV). Nodesets of every node from a converged neighbour do not rescue it. The bench fails on a transient operating point, seeds every operating point with the solution at the nearest level already solved, and accepts any level whose OUT lies within 15% of the supply from half the supply, which at ss_cold is the level 0.2223 V with OUT at 0.48 V.

A DC sweep across the trip level converges at every point, but it carries V_R 1.7 mV above the value that a fresh operating point gives at the same level (262.8 mV against 261.1 mV at tt). An operating point that starts from every node of the swept solution returns to 261.1 mV, so the swept solution is not a DC solution, and the trip level that it finds leaves OUT railed in the noise run. The bench does not use a DC sweep.

With the comparator's own bias block (see the note on the loop through VBP), the kick stack and the off switch stacks hold floating nodes whose values depend on the solver's path. They carry no signal, and the bench checks only that both bias blocks sit at the same VBP within 10 mV and that V_R is above 0.1 V.
