# KOHO-TICK

KOHO-TICK is a 32.768 kHz RC relaxation oscillator for the sleep timer of a wearable patch. It is built on IHP SG13G2 at 1.2 V from the kit's low-voltage devices, rppd and rhigh resistors and cap_cmim capacitors, and draws about 273 nA at tt (whole oscillator with the extracted core, in the run named under Results). One comparator watches a charging capacitor against the voltage that the same bias current develops across a resistor. Two capacitors take turns, and the comparator inputs swap at every phase, so the comparator offset lengthens one phase and shortens the next by the same time and cancels in the period. The same swap cancels the mismatch between the two charging mirrors to first order. The architecture follows Paidimarri et al., "A 120nW 18.5kHz RC oscillator with comparator offset cancellation for ±0.25% temperature stability" (ISSCC 2013, paper 10.7).

The datasheet, doc/datasheet.md, gives the pins, the operating conditions, the electrical characteristics at the three corners, the jitter estimate, the wake-up error record and the main curves.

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
     PA PB RA RB to kt_switches, T0..T2 to kt_rarray, TRIM4..TRIM0 to kt_carray
```

In phase A the comparator compares C1 (through S1) with the resistor (through S2) while S6 holds C2 at ground. When C1 reaches the resistor voltage the comparator output rises, the logic swaps the inputs (S3, S4) and releases C2, and S5 resets C1. The period is T = 2RC·(I_R/I_C) + 2t_d, where t_d is the comparator, Schmitt trigger and driver delay. The Schmitt trigger output is the phase itself, so no flip-flop sits in the loop.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| EN | input | high runs the oscillator. A fall stops it at the end of the next phase B (of the present one, if EN falls in phase B), or at once while the bias is not running |
| TRIM6 to TRIM0 | input | static trim code, 0 fastest, 53 nominal; TRIM6 and TRIM5 select 0 to 3 coarse resistor segments, TRIM4 to TRIM0 add binary capacitor steps |
| CLK | output | the phase, buffered, high in phase B. Before RDY rises it can carry pulses shorter than a phase, so use CLK only while RDY is high |
| RDY | output | the clock enable, buffered. It rises with the first whole phase once the bias runs, changes only while CLK is low, falls with the stop, and falls at once if the bias fails. Count CLK periods in your clock controller if you need a settled period (within 1% from the third period) |

## Results

The figures below come from `signoff run` on every configuration in signoff/, which `.ci/run` made in the clean-clone CI run of commit f43d1c0 on 24 December 2026 (13 minutes 32 seconds and 48.0 CPU-minutes on 8 cores), copied from build/signoff/NAME/spec/values.csv. The commits after it change documents and signoff/pending only. In every whole-oscillator bench the comparator, the Schmitt trigger and the mirror bank are simulated from their extracted layouts (capacitance only) and the bias, switches, arrays and logic from their schematics with estimated wire loads. The trimdac bench simulates the arrays and switches alone, so its figures are schematic only. signoff labels the mixed runs "schematic" in its tables, because not every cell in them is extracted. The corners are tt (1.2 V, 27 °C), ss_cold (ss, 1.08 V, 0 °C, wcs passives) and ff_hot (ff, 1.32 V, 70 °C, bcs passives). A row with one figure is judged at tt alone, and the mismatch figures are sigma over mean of 30 fixed-seed samples at tt.

| row | limit | unit | tt | ss_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|---|
| freq_typ | at least 31.785, at most 33.751 | kHz | 32.77 | - | - | extracted core | met |
| freq_window | at least 22.938, at most 42.598 | kHz | 32.77 | 26.83 | 40.75 | extracted core | met |
| idd | at most 450 | nA | 269.3 | - | - | extracted core | met |
| trim_reach | at most 0.5 | % | 0.009 | 0.069 | 0.115 | extracted core | met |
| trim_step | at most 0.6 | % | 0.569 | 0.572 | 0.567 | schematic | met |
| trim_span_up | at least 30 | % | 31.09 | 31.13 | 30.85 | schematic | met |
| trim_span_down | at least 30 | % | 30.95 | 30.97 | 30.81 | schematic | met |
| temp_drift | at most 1.5 | % | 0.163 | 0.227 | 0.276 | extracted core | met |
| temp_drift_stretch | at most 0.5 | % | 0.163 | 0.227 | 0.276 | extracted core | met (stretch) |
| supply_sens | at most 2 | %/V | 0.192 | 0.221 | 0.672 | extracted core | met |
| delay | at most 300 | ns | 197.8 | 256.4 | 153.0 | comparator, Schmitt trigger and mirror bank extracted, with the top level's wire loads | met |
| startup | at most 20 | periods | 1.66 | 2.31 | 1.11 | extracted core | met |
| bias_start | at most 200 | us | 84.4 | 109.0 | 70.8 | bias schematic, mirror bank extracted | met |
| bias_loop | at most -6 | dB | -10.11 | -10.05 | -10.04 | bias schematic, mirror bank extracted | met |
| mismatch_freq | at most 0.01 (sigma/mean) | | 0.0038 | - | - | extracted core | met |
| mismatch_phase | no limit (sigma/mean) | | 0.089 | - | - | extracted core | printed beside mismatch_freq (stretch) |
| mirror_ratio | no limit (sigma/mean) | | 0.0022 | - | - | bias schematic, mirror bank extracted | printed (stretch) |
| model_period | at most 0.5 | % | 0.174 | 0.128 | 0.179 | model against extracted core | met |
| en_toggle | at most 0 | pulses | 0 | 0 | 0 | extracted core | met |
| deadtime (a row of the project) | at least 0 | ns | 0.805 | 1.108 | 0.623 | logic, switches and bias schematic, comparator, Schmitt trigger and mirror bank extracted | met |
| logic_bench | at most 0 | failures | 0 | - | - | RTL with the model, Icarus | met |
| logic_reset | at most 0 | outputs | 0 | - | - | RTL, Icarus | met |
| flow_violations | at most 0 | | 0 | - | - | routed logic | met |
| flow_setup_slow, flow_hold_slow | at least 0 | ns | 94.12, 1.687 | - | - | routed logic, slow Liberty corner | met |
| flow_setup_fast, flow_hold_fast | at least 0 | ns | 96.99, 0.821 | - | - | routed logic, fast Liberty corner | met |
| jitter_period | no limit | ns rms | 41.7 | 53.8 | 29.5 | estimate from .noise, extracted core | printed (stretch) |
| standby_current | no limit | nA | 5.51 | 0.53 | 121.3 | extracted core | printed (stretch) |

The trim search predicts the code from the R and C laws and the latest run, and measures at most four codes at each corner (one at tt and three at ss_cold and at ff_hot in this run). It found codes 53, 13 and 98 at tt, ss_cold and ff_hot. The 0.38% frequency spread against 8.9% for a single phase shows the offset cancellation at work.

Each of the four configurations ended in SIGNOFF PASS in that run, and all four planted faults were caught (tests/faults/: trim_step, LVS of the comparator, logic_bench and model_period). signoff/pending holds only cpu_budget, the simulation cost below, which gates no row.

The crossings of the ranges (skewed NMOS and PMOS at 0, 27 and 70 °C, ss at 0 °C and 1.32 V, ff at 70 °C and 1.08 V, and transistors against passives of the other corner) are in doc/crossings.md, from `make crossings` on commit 6e7e718. That was before the present logic and before the delay benches carried the top level's wire loads on CMPOUT and CMP, and the whole set has not been run again since. Every row met there, and the whole oscillator at codes 0 and 127 at ss_cold and ff_hot starts within 2.6 periods and spans 30.5% to 30.7% on each side of code 53; its delay figures are without the wire loads. With them, the delay bench alone (`signoff sim crossings/koho_tick.toml delay --corner NAME`, one crossing at a time, on commit 200791b, comparator, Schmitt trigger and mirror bank extracted) gives 168.7 to 285.7 ns at nine of the ten crossings and 321.4 ns at sf and 0 °C. That is 21 ns over the specification's 300 ns. The row is met at the three sign-off corners, but not at this crossing, and the circuit has not been changed for it yet.

## Drawn core

The comparator, the Schmitt trigger and the mirror bank are drawn by short KLayout scripts (layout/) that place the kit's PCells and draw their wiring. `make layout` writes build/gds/CELL.gds, and `make pictures` writes the pictures below from those files. Each cell has a configuration of its own (signoff/CELL.toml) that checks DRC in the kit's deck, LVS, extraction and one row on the block alone, with a fixture built from kit devices. The comparator's input pair and its NMOS load are common centroid with dummies, and the mirror bank is one common-centroid array with a dummy unit at each end and the gate line along its centre.

| cell | area | wiring | row on the block alone | tt | ss_cold | ff_hot | DRC, LVS |
|---|---|---|---|---|---|---|---|
| kt_cmp | 593.6 um2 | 57.1 fF | delay.worst_ns at most 300 ns | 219.6 | 240.9 | 238.1 | clean, match |
| kt_schmitt | 59.1 um2 | 5.6 fF | delay.worst_ns at most 300 ns | 11.7 | 20.1 | 16.7 | clean, match |
| kt_mirrors | 1432.9 um2 | 122.7 fF | mirror.ratio sigma/mean at most 0.01, 30 samples | 0.0032 | - | - | clean, match |

The core (comparator, Schmitt trigger and mirror bank) covers 2085.6 um2. The figures come from the extracted layouts in the same CI run (CELL.area_um2 and CELL.wiring_fF from signoff's LVS and extraction). The comparator row runs the comparator alone, from the ramp crossing the reference to OUT at half the supply, loaded by the drawn Schmitt trigger and the top level's wire loads on CMPOUT and CMP. It is slower than the whole-oscillator delay bench because the block fixture's bias current is set below the bias block's at each corner. A planted fault (tests/faults/kt_cmp_pair_crossed.patch, which crosses the input pair's gates in the layout script) is caught by LVS, and another (tests/faults/kt_carray_bit3_short.patch, a lost unit in capacitor bit 3) by the trim step row.

| kt_cmp | kt_schmitt | kt_mirrors |
|---|---|---|
| ![kt_cmp](doc/kt_cmp_layout.png) | ![kt_schmitt](doc/kt_schmitt_layout.png) | ![kt_mirrors](doc/kt_mirrors_layout.png) |

## Control logic

rtl/kt_ctrl.sv places 20 cells of sg13g2_stdcell by hand, and Yosys synthesises only the decoding of TRIM6 and TRIM5. `make rtl` writes build/rtl/kt_ctrl.sp, which every whole-oscillator bench simulates at transistor level, and build/rtl/kt_ctrl.v, which the flow places. The logic holds 132 transistors, counted by scripts/netlist_spice.py from the synthesis statistics and the kit's cell netlists, and the build fails above 140. No cell is clocked by CMP itself, and CMP drives one inverter, so every other gate sees a restored edge.

| signal | cells | behaviour |
|---|---|---|
| phase | u_phase (sg13g2_inv_2) | ~CMP, high in phase B |
| hold | u_hold (sg13g2_dlhrq_1) | takes EN while RA holds C1 (phase B and any wait before the release), cleared while BGOOD is low |
| RUN | u_keep, u_run (sg13g2_or2_1) | EN or hold or phase, so it falls at the first end of phase B at which EN is low |
| go | u_go (sg13g2_and2_1) | (EN or hold) and BGOOD |
| PA, PB | u_pa (sg13g2_nor2_1), u_pb (sg13g2_nor2b_1), two sg13g2_dlygate4sd3_1 in each chain | break-before-make drivers of S1 to S4 |
| RA, RB | u_ra, u_rb (sg13g2_nand2_1) | reset switches S5 and S6. C1 is held until go, and C2 while BGOOD is low. Each capacitor is released after its switch to the comparator is closed |
| ready, RDY | u_ready (sg13g2_dllrq_1), u_rdy (sg13g2_buf_1) | takes go while CLK is low, cleared while BGOOD is low |
| CLK | u_clk_gate (sg13g2_o21ai_1), u_clk (sg13g2_inv_2) | the phase, gated by (EN or hold) or ready |

C1 is held at ground until EN and BGOOD are high, so the first phase A starts whole once the bias runs, and RDY rises with that release. A fall of EN is taken only while C1 is held, so the core always stops at the end of a phase B, where its stopped state (CMP high) agrees with the phase. An EN fall in phase A would otherwise race a swap that the comparator has already begun. A BGOOD dip holds C2 as well as C1, so a phase B restarts whole when the bias returns (the logic bench shows this with the model), and RDY falls at once with BGOOD. The gate on CLK keeps it low while the Schmitt trigger's output lags a supply ramp with EN low. With EN high the gate passes the phase whatever BGOOD and ready say, so before RDY rises CLK can carry pulses shorter than a phase: while the bias starts, the comparator's output toggles with both inputs at ground, and while the supply ramps, the Schmitt trigger's output lags it. The logic bench does not see these pulses, because the model's comparator holds its output while it is unbiased. Use CLK only while RDY is high. doc/notes/clock-enable-phase-b.md explains why the enable acts on the release of C1 instead of the CLK buffer, and doc/design_review.rst lists the cases that shaped this logic.

Four command benches check the logic.

- `logic` runs two Icarus testbenches on rtl/kt_ctrl.sv with the kit's cell models. tb/kt_ctrl_tb.sv drives the real-number model of the core (model/), whose BGOOD falls after a delay of its own, and adds copies of kt_ctrl with CMP driven directly for what the model cannot produce. It counts failed checks in logic.failures: no CLK pulse shorter than 0.9 of a phase in any case, RDY rising only with the release of C1 or at the start of phase A and falling only while CLK is low or at once with BGOOD, RUN falling only at the end of phase B or while BGOOD is low, EN falls in phase A, in phase B and in the same time step as a CMP edge, a supply ramp with EN tied high, BGOOD dips in phase A and phase B, a start-up phase B before BGOOD, and all 128 trim codes at their pins. tb/kt_ctrl_reset_tb.sv powers up four copies (EN low and high, CMP low and high) with BGOOD low, then raises BGOOD, and logic.reset_unknowns counts every output and latch that is X or Z.
- `deadtime` (scripts/deadtime_bench.py) drives kt_ctrl and kt_switches on transistors, with CMP from the drawn Schmitt trigger fed at the comparator's own edge rate through 1 MOhm, and prints the four dead times (PA fall to PB rise, PB fall to PA rise, PB rise to RB fall, PA rise to RA fall) at the switch threshold of each corner. The threshold is the gate voltage at which one switch device passes 100 nA·W/L with its source at ground. deadtime.min_ns is a row of the project above zero, and the design aims at 0.5 ns.
- `flow` (flow/run_flow.py) runs the PDK's stock OpenROAD flow on build/rtl/kt_ctrl.v with CORNERS = slow fast and a 5% derate, then the PDK's KLayout DRC deck on the routed block, and prints the violations and the setup, hold and pulse-width slack at each corner. The flow adds no port, hold or repair buffer, every cell and net is marked do not touch, and the clock-tree step skips the kept nets, so the routed design holds the simulated netlist plus fill cells. The bench compares the two cell by cell at each corner and fails on any difference. flow/kt_ctrl.sdc makes CMP a propagated clock with its real slow edge (20 ns at the slow Liberty corner, 31 ns at the fast one), EN an asynchronous input that may be low for 3 us, and BGOOD and the trim pins slow inputs, and doc/notes/flow-constraints.md explains each exception. u_phase sees the CMP edge against the Liberty limit of 2.5 ns (cmp_slew_pins, printed and not counted), because no cell of the library is characterised for so slow an edge, and its behaviour with that edge is simulated at transistor level in every whole-oscillator bench. The whole-chip density rules of the DRC deck are switched off, because a block of 120 um cannot meet them alone.
- `entoggle` runs the whole oscillator on transistors, lets EN fall 10 ns into phase B and rise 20 us later, and counts CLK pulses shorter than 0.9 of a phase.

The planted fault tests/faults/kt_ctrl_release_from_en.patch releases C1 on EN alone, before BGOOD, and the logic bench catches it.

## Model and wake-up error

model/kt_osc.sv is a real-number model of the analog core that reads like the oscillator's equations, and model/koho_tick.sv joins it to rtl/kt_ctrl.sv. model/README.md gives its equations and parameters. The `model` bench runs the block runs that give each parameter at its corner, writes them into kt_osc.params in its run folder, runs the model in Icarus, runs the whole oscillator at the same code and prints model.period_err_pct. The planted fault tests/faults/koho_tick_carray2_bits_crossed.patch crosses two bits of the C2 array in the top level, which the block runs do not see, and the model row catches it.

`make wake-record` runs the model bench at each corner's trimmed code, then the model for one hour of two temperature profiles (0 to 70 °C and back, and a day profile of 31.5 − 3.5·cos °C) with the code trimmed at 27 °C, and writes doc/wake_error.csv and doc/wake_error.md. These are model figures. `make model-temperature` compares the model's frequency change across temperature with the transistor curves of `make curves` and writes doc/model_temperature.md. The datasheet (doc/datasheet.md) gives the results.

## Jitter

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is an estimate from .noise. The `jitter` bench linearises the circuit at the comparator decision, checks first that rppd and rhigh make 4kTR of noise, refers the noise of the comparator, the resistor string, the mirror branches, the bias and the switches to the ramp through its slope, and weights each source by how it enters one edge and one period. doc/notes/jitter-estimate.md gives the method and its limits. jitter.period_ns_rms is printed as a stretch row and gates nothing.

## Simulation cost

A full-oscillator period costs 10.1 s at tt in a single-thread ngspice run on an idle machine, against a budget of 10 s of CPU. `make osc` on commit f43d1c0, on an otherwise idle machine, ran 137.4 us (4.5 periods) from the settled start in 45.3 s elapsed, of which 44.8 s of analysis (9.95 s per period), 40.8 s of that loading the matrix, with 1896 equations and 33522 Newton iterations. With its operating-point run that is 10.3 s per period, and inside the CI run of the same commit, beside four other simulations, the transient took 48.0 s (10.7 s per period). The same run took 75.2 s of analysis on commit c58960a, on the machine of that day, at the same iteration count. The figure therefore moves with the machine by more than half and meets 10 s only for the analysis alone on an idle machine, so the budget stays open in signoff/pending. doc/notes/logic-simulation-cost.md gives the cost of the logic.

The clean-clone CI run of commit f43d1c0 took 48.0 CPU-minutes (2866.2 s user and 16.0 s system) and 13 minutes 32 seconds on 8 cores, against 120 CPU-minutes and 20 minutes. The table gives the analysis time of each bench of the koho_tick configuration in that run. The planted-fault runs and the three drawn cells' configurations are not in it. The delay, mirror and trimdac benches are plain decks without `rusage`, so their time is not counted; each of them takes seconds.

Generated by scripts/cost_table.py from the ngspice logs in build/signoff/koho_tick of the CI run of commit f43d1c0; analysis time from each run's rusage line, in CPU minutes.

| bench | tt | ff_hot | ss_cold | total | runs | repeats | without rusage |
|---|---|---|---|---|---|---|---|
| bias | 0.66 | 0.69 | 0.66 | 2.01 | 9 | 0 | 0 |
| deadtime | 0.56 | 0.46 | 0.52 | 1.54 | 9 | 0 | 0 |
| delay | 0.00 | 0.00 | 0.00 | 0.00 | 3 | 0 | 3 |
| entoggle | 0.79 | 0.84 | 0.83 | 2.46 | 6 | 0 | 0 |
| jitter | 0.08 | 0.14 | 0.11 | 0.33 | 26 | 0 | 0 |
| mc | 4.98 | - | - | 4.98 | 62 | 2 | 0 |
| mirror | 0.00 | - | - | 0.00 | 30 | 0 | 30 |
| model | 1.25 | 1.20 | 1.40 | 3.84 | 21 | 0 | 0 |
| osc | 0.81 | 0.74 | 0.85 | 2.41 | 6 | 0 | 0 |
| standby | 0.28 | 0.24 | 0.31 | 0.84 | 3 | 0 | 0 |
| startup | 1.12 | 0.99 | 1.23 | 3.34 | 3 | 0 | 0 |
| supply | 1.72 | 1.50 | 1.86 | 5.08 | 13 | 0 | 0 |
| trim | 2.56 | 3.49 | 3.76 | 9.82 | 31 | 0 | 0 |
| trimdac | 0.00 | 0.00 | 0.00 | 0.00 | 3 | 0 | 3 |
| all | 14.82 | 10.29 | 11.54 | 36.65 | 225 | 2 | 36 |

The steady-state runs start settled, with the bias and the mirror gate line at their operating point (doc/notes/settled-start.md), and the startup and standby benches start from a 0 V supply ramp. Every oscillator run uses gear, chgtol 1e-16 and a 20 ns step. A run that stops with "timestep too small" is repeated once with a 10 ns step, and a second stop fails the bench. In the CI run above, 2 of the 30 mismatch samples (24 and 27) were repeated, and no other run. Each oscillator bench prints step_ns, the step that made its figures. The stops come from the simulator: the kit's PSP model has no iteration limiting, a Newton iterate at a phase swap can overflow, and ngspice starts every retry of a rejected step from that iterate. The note doc/notes/phase-swap-timestep.md has the analysis and the attempts. Each record stops at the CLK edge that ends its last measured period.

## Use

You need ngspice 45, Yosys with read_slang, KLayout with the IHP SG13G2 PDK under $PDK_ROOT, Icarus Verilog 13, OpenROAD-flow-scripts under $FLOW_HOME, Python 3 with NumPy, Matplotlib and pytest, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the full oscillator at typical and print its frequency, duty cycle and supply current:

    make osc

It prints the simulated time at each CLK rise while it runs and took 48 s on commit f43d1c0.

Run the tests (the unit tests of the measurement scripts, then `signoff run` on every configuration in signoff/):

    make check

`make check` lets signoff run at most five simulations at once (`JOBS`, fewer on a machine with fewer cores), because more runs beside each other raise each run's CPU time through the shared cache and memory bandwidth.

`make` alone synthesises rtl/kt_ctrl.sv into sg13g2_stdcell cells and writes build/rtl/kt_ctrl.sp, the transistor-level netlist that the benches simulate. `make layout` draws the core cells. `make crossings` runs the block benches and the whole oscillator at the crossings of the specification's ranges (skewed NMOS and PMOS, slow and cold at high supply, fast and hot at low supply, transistors against passives of the other corner) and writes doc/crossings.md. It took about 10 minutes on 8 cores with the earlier logic and is not part of CI.

The datasheet (doc/datasheet.md) takes its curves from four more targets outside CI, whose results are committed with their generators.

| target | what it does | writes |
|---|---|---|
| `make curves` | runs the whole oscillator at the trimmed codes over temperature and supply, the trimdac bench at each corner and a start-up at tt | doc/curves.csv |
| `make wake-record` | runs the model bench at each corner's trimmed code, then the model for one hour of each temperature profile | doc/wake_error.csv, doc/wake_error.md |
| `make model-temperature` | compares the model's frequency across temperature with doc/curves.csv | doc/model_temperature.md |
| `make plots` | draws the datasheet's plots and the layout pictures | doc/*.png |

## Layout

The project is arranged as follows.

| folder | content |
|---|---|
| cells/ | one SPICE subcircuit per block, and the top level koho_tick.sp |
| layout/ | KLayout scripts of the drawn cells |
| rtl/ | kt_ctrl.sv, the control logic |
| tb/ | Icarus testbenches of the logic and the wake-up record |
| model/ | the real-number model of the core and its top level |
| flow/ | the OpenROAD flow script and constraints of the logic |
| benches/ | ngspice decks of the sign-off benches |
| scripts/ | measurement, trim-search, crossing and layout-picture scripts, and the netlist writer for the logic |
| tests/ | unit tests of the scripts; tests/cases/ holds the inputs that they need, tests/faults/ the planted faults |
| signoff/ | the sign-off configurations, the copies of the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs |
| doc/ | the datasheet, the design review table, the trim design, the crossing table, the curves and their plots, and notes on design failures |
