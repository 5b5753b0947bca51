# KOHO-TICK

KOHO-TICK is a 32.768 kHz RC relaxation oscillator for the sleep timer of a wearable patch. It is built on IHP SG13G2 at 1.2 V from the kit's low-voltage devices, rppd and rhigh resistors and cap_cmim capacitors, and draws about 260 nA (schematic, tt, in the run named under Results). One comparator watches a charging capacitor against the voltage that the same bias current develops across a resistor. Two capacitors take turns, and the comparator inputs swap at every phase, so the comparator offset lengthens one phase and shortens the next by the same time and cancels in the period. The same swap cancels the mismatch between the two charging mirrors to first order. The architecture follows Paidimarri et al., "A 120nW 18.5kHz RC oscillator with comparator offset cancellation for ±0.25% temperature stability" (ISSCC 2013, paper 10.7).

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
| RDY | output | not built yet, held low |

## Results

Every figure below comes from the schematic (transistors with estimated wire loads), at the corners of the specification: tt (1.2 V, 27 °C), ss_cold (ss, 1.08 V, 0 °C, wcs passives) and ff_hot (ff, 1.32 V, 70 °C, bcs passives). Rows that are not met or not built yet are listed in signoff/pending with their reason.

The figures come from the `signoff run signoff/koho_tick.toml` that `.ci/run` made on a clean clone of commit 6396160 on 23 December 2026 (36 minutes on 8 cores), copied from its spec/table.md and spec/values.csv. A row with one figure is judged at tt alone. The mismatch figures are sigma over mean. Signoff gave no mismatch_freq value because one sample stalled, so its 0.46% and the 11.9% of mismatch_phase were computed here from the 29 values that the other samples printed. The 0.46% frequency spread against 11.9% for a single phase shows the offset cancellation at work.

| row | limit | unit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| freq_typ | at least 31.785, at most 33.751 | kHz | 33.07 | - | - | met on the schematic |
| freq_window | at least 22.938, at most 42.598 | kHz | 33.07 | 27.06 | 41.18 | met on the schematic |
| idd | at most 450 | nA | 260.4 | - | - | met on the schematic |
| trim_reach | at most 0.5 | % | 0.08683 | 0.1031 | 0.2192 | met on the schematic |
| trim_step | at most 0.6 | % | 0.5703 | 0.5735 | 0.6267 | missed on the schematic at ff_hot (pending) |
| trim_span_up | at least 30 | % | 32.21 | 32.26 | 31.98 | met on the schematic |
| trim_span_down | at least 30 | % | 31.7 | 31.72 | 31.57 | met on the schematic |
| temp_drift | at most 1.5 | % | 0.04934 | 0.1776 | 0.3036 | met on the schematic |
| temp_drift_stretch | at most 0.5 | % | 0.04934 | 0.1776 | 0.3036 | met on the schematic (stretch) |
| supply_sens | at most 2 | %/V | 0.9229 | 1.029 | 0.89 | met on the schematic |
| delay | at most 300 | ns | 104.4 | 161.9 | 87.38 | met on the schematic |
| startup | at most 20 |  | 0.9713 | 2.298 | 0.9423 | met on the schematic |
| bias_start | at most 200 | us | 82.72 | 107.5 | 69.13 | met on the schematic |
| bias_loop | at most -6 | dB | -10.11 | -10.05 | -10.04 | met on the schematic |
| mismatch_freq | at most 0.01 (sigma/mean) |  | 0.0046 over 29 samples | - | - | no value: sample 6 of 30 stalls in ngspice (pending) |
| mismatch_phase | no limit (sigma/mean) |  | 0.119 over 29 samples | - | - | printed beside mismatch_freq (stretch) |
| model_period | at most 0.5 | % | - | - | - | not built yet (pending) |
| logic_bench | at most 0 |  | - | - | - | not built yet (pending) |
| logic_reset | at most 0 |  | - | - | - | not built yet (pending) |
| flow_violations | at most 0 |  | - | - | - | not built yet (pending) |
| flow_setup_slow | at least 0 | ns | - | - | - | not built yet (pending) |
| flow_hold_slow | at least 0 | ns | - | - | - | not built yet (pending) |
| flow_setup_fast | at least 0 | ns | - | - | - | not built yet (pending) |
| flow_hold_fast | at least 0 | ns | - | - | - | not built yet (pending) |
| mirror_ratio | no limit (sigma/mean) |  | 0.0030 over 30 samples | - | - | measured on the schematic (stretch) |

## Use

You need ngspice 45, Yosys with read_slang, Python 3 with NumPy and pytest, the IHP SG13G2 PDK under $PDK_ROOT, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the full oscillator at typical and print its frequency, duty cycle and supply current:

    make osc

Run the tests (the unit tests of the measurement scripts, then `signoff run` on every configuration in signoff/):

    make check

`make` alone synthesises rtl/kt_ctrl.sv into sg13g2_stdcell cells and writes build/rtl/kt_ctrl.sp, the transistor-level netlist that the benches simulate.

## Simulation cost

One full-oscillator period costs about 18 s of CPU at tt (the osc bench, 240 us of transient from enable, took 140 s of CPU in `signoff sim signoff/koho_tick.toml osc --corner tt`). The budget is 10 s per period, so it is missed. Most of the cost comes from the tight charge tolerance and the 20 ns step that the oscillator decks need to pass the phase swaps without a "timestep too small" stop (doc/notes/phase-swap-timestep.md).

## Layout

The project is arranged as follows.

| folder | content |
|---|---|
| cells/ | one SPICE subcircuit per block, and the top level koho_tick.sp |
| rtl/ | kt_ctrl.sv, the control logic |
| benches/ | ngspice decks of the sign-off benches |
| scripts/ | measurement and trim-search scripts, and the netlist writer for the logic |
| tests/ | unit tests of the scripts; tests/cases/ holds the inputs that they need |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| doc/ | the design review table and notes on design failures |
