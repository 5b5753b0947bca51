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

None yet, so cpu_budget stays in signoff/pending. A ripple counter would drop the incrementer and save about 60 transistors (about 9% of the devices), which alone does not bring CI under 30 minutes.
