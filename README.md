# KOHO-TICK

KOHO-TICK is a 32.768 kHz RC relaxation oscillator for the sleep timer of a wearable patch. It is built on IHP SG13G2 at 1.2 V from the kit's low-voltage devices, rppd and rhigh resistors and cap_cmim capacitors, and draws about 261 nA at tt (whole oscillator with the extracted core, in the run named under Results). One comparator watches a charging capacitor against the voltage that the same bias current develops across a resistor. Two capacitors take turns, and the comparator inputs swap at every phase, so the comparator offset lengthens one phase and shortens the next by the same time and cancels in the period. The same swap cancels the mismatch between the two charging mirrors to first order. The architecture follows Paidimarri et al., "A 120nW 18.5kHz RC oscillator with comparator offset cancellation for ±0.25% temperature stability" (ISSCC 2013, paper 10.7).

```
             VBP (PTAT)
  kt_bias -----------------------------+-------------------------+
     | IREF                            |                         |
  kt_mirrors                           v                         |
   IR   IC1   IC2      V1   +--------+    +------------+    +---------+
    |    |     |   S1,S3 -->| kt_cmp |--->| kt_schmitt |--->| kt_ctrl |--> CLK, RDY
    R    C1    C2  S2,S4 -->|        |    +------------+    +----+----+
         S5    S6      V2   +--------+                           |
                                                                 |
     PA PB RA RB to kt_switches, T0..T2 to kt_rarray, B0..B4 to kt_carray
```

In phase A the comparator compares C1 (through S1) with the resistor (through S2) while S6 holds C2 at ground. When C1 reaches the resistor voltage the comparator output rises, the logic swaps the inputs (S3, S4) and releases C2, and S5 resets C1. The period is T = 2RC·(I_R/I_C) + 2t_d, where t_d is the comparator, Schmitt trigger and driver delay. The Schmitt trigger output is the phase itself, so no flip-flop sits in the loop.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| EN | input | high runs the oscillator; a fall during phase B takes effect at the end of that phase |
| TRIM6 to TRIM0 | input | static trim code, 0 fastest, 53 nominal; TRIM6 and TRIM5 select 0 to 3 coarse resistor segments, TRIM4 to TRIM0 add binary capacitor steps |
| CLK | output | the phase, buffered, from the first whole phase after enable |
| RDY | output | rises at the CLK rise that ends the 16th whole period, and is low while the oscillator is stopped or its bias has not started |

## Results

The figures below come from `signoff run` on every configuration in signoff/, which `.ci/run` made on a clean clone of commit 6e7e718 on 23 December 2026 (16.5 minutes on 8 cores), copied from build/signoff/NAME/spec/values.csv. In every whole-oscillator bench the comparator, the Schmitt trigger and the mirror bank are simulated from their extracted layouts (capacitance only) and the bias, switches, arrays and logic from their schematics with estimated wire loads. The trimdac bench simulates the arrays and switches alone, so its figures are schematic only. signoff labels the mixed runs "schematic" in its tables, because not every cell in them is extracted. The corners are tt (1.2 V, 27 °C), ss_cold (ss, 1.08 V, 0 °C, wcs passives) and ff_hot (ff, 1.32 V, 70 °C, bcs passives). A row with one figure is judged at tt alone, and the mismatch figures are sigma over mean of 30 fixed-seed samples at tt.

| row | limit | unit | tt | ss_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|---|
| freq_typ | at least 31.785, at most 33.751 | kHz | 32.76 | - | - | extracted core | met |
| freq_window | at least 22.938, at most 42.598 | kHz | 32.76 | 26.82 | 40.75 | extracted core | met |
| idd | at most 450 | nA | 260.7 | - | - | extracted core | met |
| trim_reach | at most 0.5 | % | 0.030 | 0.0072 | 0.101 | extracted core | met |
| trim_step | at most 0.6 | % | 0.569 | 0.572 | 0.567 | schematic | met |
| trim_span_up | at least 30 | % | 31.09 | 31.13 | 30.85 | schematic | met |
| trim_span_down | at least 30 | % | 30.95 | 30.97 | 30.81 | schematic | met |
| temp_drift | at most 1.5 | % | 0.138 | 0.212 | 0.282 | extracted core | met |
| temp_drift_stretch | at most 0.5 | % | 0.138 | 0.212 | 0.282 | extracted core | met (stretch) |
| supply_sens | at most 2 | %/V | 0.359 | 0.505 | 0.743 | extracted core | met |
| delay | at most 300 | ns | 174.5 | 228.2 | 132.3 | comparator and Schmitt trigger extracted | met |
| startup | at most 20 | periods | 2.16 | 2.31 | 1.11 | extracted core | met |
| bias_start | at most 200 | us | 84.4 | 109.0 | 70.8 | bias schematic, mirror bank extracted | met |
| bias_loop | at most -6 | dB | -10.11 | -10.05 | -10.04 | bias schematic, mirror bank extracted | met |
| mismatch_freq | at most 0.01 (sigma/mean) | | 0.0041 | - | - | extracted core | met |
| mismatch_phase | no limit (sigma/mean) | | 0.089 | - | - | extracted core | printed beside mismatch_freq (stretch) |
| mirror_ratio | no limit (sigma/mean) | | 0.0022 | - | - | bias schematic, mirror bank extracted | printed (stretch) |
| model_period | at most 0.5 | % | - | - | - | - | not built yet (pending) |
| logic_bench, logic_reset | at most 0 | | - | - | - | - | not built yet (pending) |
| flow_violations, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast | at most 0, at least 0 | | - | - | - | - | not built yet (pending) |

The trim search predicts the code from the R and C laws and the latest run, and measures at most four codes at each corner (two at tt, three at ff_hot and four at ss_cold in this run). It found codes 53, 13 and 98 at tt, ss_cold and ff_hot. The 0.41% frequency spread against 8.9% for a single phase shows the offset cancellation at work.

The crossings of the ranges (skewed NMOS and PMOS at 0, 27 and 70 °C, ss at 0 °C and 1.32 V, ff at 70 °C and 1.08 V, and transistors against passives of the other corner) are in doc/crossings.md, from `make crossings` on the same sources. Every row met there, and the whole oscillator at codes 0 and 127 at ss_cold and ff_hot starts within 2.6 periods and spans 30.5% to 30.7% on each side of code 53. The slowest delay there is 294.6 ns, at sf and 0 °C.

## Drawn core

The comparator, the Schmitt trigger and the mirror bank are drawn by short KLayout scripts (layout/) that place the kit's PCells and draw their wiring. `make layout` writes build/gds/CELL.gds, and `make pictures` writes the pictures below from those files. Each cell has a configuration of its own (signoff/CELL.toml) that checks DRC in the kit's deck, LVS, extraction and one row on the block alone, with a fixture built from kit devices. The comparator's input pair and its NMOS load are common centroid with dummies, and the mirror bank is one common-centroid array with a dummy unit at each end and the gate line along its centre.

| cell | area | wiring | row on the block alone | tt | ss_cold | ff_hot | DRC, LVS |
|---|---|---|---|---|---|---|---|
| kt_cmp | 593.6 um2 | 57.1 fF | delay.worst_ns at most 300 ns | 198.9 | 218.6 | 215.7 | clean, match |
| kt_schmitt | 59.1 um2 | 5.6 fF | delay.worst_ns at most 300 ns | 10.5 | 16.0 | 14.9 | clean, match |
| kt_mirrors | 1432.9 um2 | 122.7 fF | mirror.ratio sigma/mean at most 0.01, 30 samples | 0.0032 | - | - | clean, match |

The core (comparator, Schmitt trigger and mirror bank) covers 2085.6 um2. The figures come from the extracted layouts in the same CI run (CELL.area_um2 and CELL.wiring_fF from signoff's LVS and extraction). The comparator row runs the comparator alone, from the ramp crossing the reference to OUT at half the supply, loaded by the drawn Schmitt trigger. It is slower than the whole-oscillator delay bench because the block fixture's bias current is set below the bias block's at each corner. A planted fault (tests/faults/kt_cmp_pair_crossed.patch, which crosses the input pair's gates in the layout script) is caught by LVS, and another (tests/faults/kt_carray_bit3_short.patch, a lost unit in capacitor bit 3) by the trim step row.

| kt_cmp | kt_schmitt | kt_mirrors |
|---|---|---|
| ![kt_cmp](doc/kt_cmp_layout.png) | ![kt_schmitt](doc/kt_schmitt_layout.png) | ![kt_mirrors](doc/kt_mirrors_layout.png) |

## Simulation cost

One full-oscillator period costs 13.4 s of CPU at tt with the first solver setting and 20 s with the repeat setting, against a budget of 10 s, so the budget is missed and listed in signoff/pending. Both figures were measured with ngspice's `rusage` on the deck of `signoff sim signoff/koho_tick.toml osc --corner tt`, which runs 190 us of transient (6.2 periods) in 83.5 s of analysis with a 20 ns step and in 124.6 s with a 10 ns step.

Every oscillator run starts from a supply ramp, with the operating point at 0 V, and runs with gear, chgtol 1e-16 and a 20 ns step. A run that stops with "timestep too small" is repeated once with a 10 ns step, and a second stop fails the bench. In the CI run above 4 of 57 oscillator runs were repeated (mismatch samples 5, 24 and 27 and one run of the trim search at ss_cold). Each oscillator bench prints step_ns, the step that made its figures. The stops come from the simulator: the kit's PSP model has no iteration limiting, a Newton iterate at a phase swap can overflow, and ngspice starts every retry of a rejected step from that iterate. The note doc/notes/phase-swap-timestep.md has the analysis and the attempts. Each record stops at the CLK edge that ends its last measured period.

## Use

You need ngspice 45, Yosys with read_slang, KLayout with the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the full oscillator at typical and print its frequency, duty cycle and supply current:

    make osc

Run the tests (the unit tests of the measurement scripts, then `signoff run` on every configuration in signoff/):

    make check

`make` alone synthesises rtl/kt_ctrl.sv into sg13g2_stdcell cells and writes build/rtl/kt_ctrl.sp, the transistor-level netlist that the benches simulate. `make layout` draws the core cells. `make crossings` runs the block benches and the whole oscillator at the crossings of the specification's ranges (skewed NMOS and PMOS, slow and cold at high supply, fast and hot at low supply, transistors against passives of the other corner) and writes doc/crossings.md. It takes about 10 minutes on 8 cores and is not part of CI.

## Layout

The project is arranged as follows.

| folder | content |
|---|---|
| cells/ | one SPICE subcircuit per block, and the top level koho_tick.sp |
| layout/ | KLayout scripts of the drawn cells |
| rtl/ | kt_ctrl.sv, the control logic |
| benches/ | ngspice decks of the sign-off benches |
| scripts/ | measurement, trim-search, crossing and layout-picture scripts, and the netlist writer for the logic |
| tests/ | unit tests of the scripts; tests/cases/ holds the inputs that they need, tests/faults/ the planted faults |
| signoff/ | the sign-off configurations, the copies of the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs |
| doc/ | the design review table, the trim design, the crossing table, layout pictures and notes on design failures |
