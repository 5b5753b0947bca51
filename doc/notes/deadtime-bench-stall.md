# Dead-time bench stall at ff_hot

## Symptom

The first run of the dead-time bench at ff_hot stopped with "timestep too small" at 12.23 us, on the falling edge of the comparator output that starts phase A, with a 10 ns step and again with a 5 ns step. ngspice named node NG in kt_bias. tt and ss_cold ran.

## Cause

It is the stop at the phase swap that the note on the phase-swap timestep describes: a Newton iterate of the PSP devices overflows as the Schmitt trigger and the logic switch, and every retry starts from it. The named node has nothing to do with it.

## Fix

The bench's decks use chgtol 1e-16, as the oscillator runs do, and keep the 10 ns step with one repeat at 5 ns. The ff_hot deck then ran with the 10 ns step, and so did tt and ss_cold.
