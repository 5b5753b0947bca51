# Simulation cost of the ready counter

## Symptom

After the latches and the ready counter went into kt_ctrl, the osc bench at tt took 173.6 s of analysis for 6.2 periods (27.9 s of CPU per period, against 13.4 s before), and the whole of CI took 54 minutes on 8 cores (commit c407820, 316 minutes of CPU, on a machine shared with a wake-up record run at lower priority), against the 30 minutes that the project aims at.

## Cause

A copy of the osc deck at tt was run over 120 us with `rusage all`, once with the present logic and once with the logic of commit 965f170 put back, on a machine shared with other runs.

| logic | transistors in kt_ctrl | equations | Newton iterations | matrix load (s) | analysis (s) |
|---|---|---|---|---|---|
| latches and ready counter | 396 | 2822 | 30625 | 119.8 | 136.6 |
| commit 965f170 | 106 | 1805 | 28036 | 55.3 | 62.2 |

The iterations are nearly the same, and the time goes into device evaluation. The logic now holds more transistors than the analog core, and every one of them is a PSP instance that ngspice evaluates at every iteration, whether it switches or not. Six reset flip-flops of 32 transistors each make up half of the logic.

## Fix

The ready counter was removed, and the logic was cut to 20 cells and 132 transistors, with two latches (doc/notes/clock-enable-phase-b.md). The steady runs now start settled and stop at the fifth CLK rise (doc/notes/settled-start.md). `make osc` on the sources of commit c58960a, on an otherwise idle machine, ran 137.4 us (4.5 periods) in 75.2 s of analysis with 1896 equations, 11049 accepted time points and 33522 iterations, 66.7 s of it loading the matrix. That is 16.7 s per period at tt, against 27.9 s with the counter and 10 s aimed at, so cpu_budget stays in signoff/pending. The gate-only logic of commit 62c48e5, without the two latches and with 82 transistors, gave 14.8 s per period in the same way.
