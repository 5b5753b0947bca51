# Logic leakage at ff_hot

## Symptom

In the clean-clone CI run of commit c407820 (extracted core, the other blocks as schematics), the standby bench gave 228.4 nA with EN low at ff_hot (ff, 1.32 V, 70 °C, bcs passives), against 8.76 nA at tt and 0.76 nA at ss_cold. The running current at ff_hot was 646.9 nA, against 273.1 nA at tt.

## Cause

A copy of that run's standby deck at ff_hot with a 0 V source in the supply of each block (20 to 30 us after a 1 us EN pulse, core stopped) split the 228.8 nA as follows.

| block | current (nA) |
|---|---|
| kt_ctrl | 198.0 |
| kt_bias | 26.2 |
| kt_schmitt | 3.6 |
| kt_cmp | 0.5 |
| kt_mirrors | 0.5 |

The 39 standard cells of kt_ctrl (396 transistors, most of them in the six flip-flops and the two latches of the ready counter and the run control) leak about 5 nA each at ff, 70 °C and 1.32 V. The cells in kt_bias leak the rest.

## Fix

The ready counter was removed and the logic was cut to 20 cells and 132 transistors. `signoff sim signoff/koho_tick.toml standby --corner ff_hot` on the sources of commit 26d44d6 gave 121.2 nA with EN low, and 95.0 nA on the gate-only logic of commit 62c48e5 before the two latches went back in. That misses the aim of 100 nA at ff_hot.

An operating point of build/rtl/kt_ctrl.sp alone at ff_hot, in the stopped state (EN and BGOOD low, CMP high, code 53), with a 0 V source in the supply of each cell, gave 89.6 nA for the logic.

| cells | current (nA) |
|---|---|
| four sg13g2_dlygate4sd3_1 of the break-before-make chains | 32.6 |
| u_hold (sg13g2_dlhrq_1) and u_ready (sg13g2_dllrq_1) | 20.1 |
| u_phase and u_clk (sg13g2_inv_2) | 11.1 |
| u_keep and u_run (sg13g2_or2_1) | 8.4 |
| T0 to T2 decoding | 4.6 |
| u_rdy (sg13g2_buf_1) | 3.6 |
| u_go (sg13g2_and2_1) | 3.3 |
| the gates of PA, PB, RA, RB and the CLK gate | 6.0 |

The delay cells and the latches carry 58% of it. One delay cell per chain would save 16 nA and bring the EN-low current near 105 nA, but it would also take the dead time at ff_hot below its aim of 0.5 ns, so both cells stay. The specification limits the current at typical only.
