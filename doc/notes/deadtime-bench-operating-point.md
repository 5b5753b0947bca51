# Dead-time bench operating point at ss_cold

## Symptom

On the revised logic (commit 6510614), `signoff sim signoff/koho_tick.toml deadtime --corner ss_cold` stopped with "deadtime stalled with every step". The operating point of the dead-time deck failed after gmin and source stepping, and ngspice named node xbias.ng. tt and ff_hot ran. A copy of the ss_cold deck with the gate-only logic of the commit before it failed on its operating point in the same way, so the revised logic is not the cause.

## Cause

The bias has a running solution and a stopped one, and its start-up circuit holds state of its own. With the comparator on V1 and V2 in the deck, Newton's method at ss and 0 °C reaches neither. Copies of the deck at ss_cold, solved for their operating point (ngspice `op`, or the transient operating point with the C2 initial condition of the deck), showed this:

| copy | result |
|---|---|
| whole deck | fails after gmin and source stepping |
| without the comparator on V1 and V2 and its Schmitt load | converges at once, bias running |
| without the switches and the logic | converges only through the transient operating point, with the bias stopped (bias BGOOD 17 mV, VBP 0.98 V) |
| whole deck, nodesets of the 57 internal bias nodes from a solution of the bias alone | fails |
| whole deck, the same nodesets from the copy without the comparator | converges, although the two seeds differ by at most 0.5 mV |

A seed that works by so fine a margin does not make a bench, so none was kept.

## Fix

The dead-time run now starts from a supply ramp of 1 us, as the oscillator benches do, with EN and the trim pins rising with the supply. The comparator output is held high, so the logic sits in phase B, and BGOOD is held low, so RA and RB hold C1 and C2 at ground while the bias starts. BGOOD rises at 50 us and releases C2, which starts the same phase B as the operating point did before, and the two measured CMP edges follow. The bench fails unless the bias raises its own BGOOD 10 us or more before the release and keeps it high, and it prints the time of that rise as bias_ready_us.

| corner | bias_ready_us | deadtime.min_ns |
|---|---|---|
| tt | 11.9 | 0.806 |
| ss_cold | 24.1 | 1.107 |
| ff_hot | 6.1 | 0.621 |

The figures come from `signoff sim signoff/koho_tick.toml deadtime --corner C` on the revised logic (schematic logic, switches and bias, extracted comparator and Schmitt trigger). At tt the minimum is within 0.01 ps of the figure with the old start from the operating point (0.806 ns), and at ff_hot it is 0.621 ns with both starts. The dead-time run takes about 80 s instead of 35 s.
