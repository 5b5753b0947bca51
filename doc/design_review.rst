Design review
=============

The plan of KOHO-TICK was reviewed once before design work, against the specification and the architecture alone. Each finding below was shown with a concrete failing case, and the plan was fixed as stated. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - Comparator at 20 + 10 nA, tt, ramp 16.5 mV/us: a railed first stage needs about 360 ns to move 0.32 V, and the second stage 120 ns more, so at least 480 ns at tt and 560 ns at ss_cold against the 300 ns delay limit.
     - serious
     - First-stage swing limited to about 0.1 V, stages at 60 and 40 nA from VBP (kt_cmp).
     - delay bench (``delay`` row) at every corner, crossing levels 0.19, 0.25, 0.32 and 0.40 V, both edges
   * - DR2
     - Coarse trim boundary 95 to 96 at tt with 10 fF of node capacitance that the fine bank does not scale: the step is 0.64% against 0.6%.
     - serious
     - Fine LSB and coarse ratio taken on the whole loaded node, rho = (1 + u/2) C(31)/C(0), so a boundary steps half an LSB (kt_rarray, kt_carray).
     - trimdac bench (``trim_step`` row) at every corner, printing the three boundary steps
   * - DR3
     - 30-sample mismatch at tt: an inversion coefficient above 10 at 20 nA and L = 40 um forces W to about 0.15 um, where the width error alone gives 0.94% per output, so 1.1% to 1.4% frequency sigma against 1.0%.
     - serious
     - Mirror units of L = 80 um (eight 10 um devices in series), W 0.3 to 1 um, inversion coefficient 5 to 10, at least two units per output (kt_mirrors).
     - mc bench (``mismatch_freq`` row) and the mirror bench (``mirror_ratio``, printed)
   * - DR4
     - The long mirror units put several pF on the gate line; slewing it from a 10 nA reference at ss_cold takes 170 us to 0.9 ms, up to 24 periods, against the 20-period start-up limit.
     - serious
     - A start-up assist on the gate line in kt_bias pulls it near its operating point after enable, and is off in steady state.
     - bias bench (``bias_start`` row, mirror output current) and startup bench at every corner
   * - DR5
     - With RDY after 32 periods and CLK gated by RDY, the first whole CLK period ends near period 37 against the 20-period start-up limit.
     - serious
     - CLK runs from the first phase after enable and start-up is counted on CLK. RDY first rose after 16 periods. That counter was removed when the logic was cut (LC4), and RDY now rises with the first whole phase.
     - startup bench (``startup`` row) on CLK at every corner, and the logic testbench (``logic_bench`` row, checks rdy_rise_release and rdy_rise_clk_low)
   * - DR6
     - A supply ramp with EN tied high powers the ready counter up in an arbitrary state, so RDY can read 1 at once.
     - minor
     - BGOOD from the bias holds the logic's state in reset until the bias current flows. Since the logic cut, BGOOD clears both latches of kt_ctrl and holds both capacitors at ground.
     - supply-ramp case of the bias bench, the logic testbench's supply ramp with EN high (RDY low until BGOOD), and the reset test (``logic_reset`` row) from power-up with EN low and high and CMP low and high
   * - DR7
     - EN falls 10 ns into phase B and CLK carries a 10 ns runt that can split the counter it drives.
     - minor
     - RUN waits for the end of phase B before it stops the core. Since the logic cut, a fall of EN in phase A also waits for the end of the next phase B (LC12).
     - logic testbench (EN falls in phase A, in phase B and at the swaps, no CLK pulse shorter than a phase) and the entoggle bench on transistors at every corner (``en_toggle`` row, EN falls 10 ns into phase B)
   * - DR8
     - The R range was stated as 5.3 to 8.6 MOhm, but rho cubed gives 8.7 MOhm.
     - minor
     - Corrected in the plan.
     - none needed

Trim scheme, second cut
-----------------------

The trim scheme was changed after the first cut missed the step limit at ff_hot: the first unit of bits 2, 3 and 4 is shorter by the hot carry excess, and each coarse ratio is centred on the spread of its boundary over the three corners. One reviewer, a separate assistant session run on this machine (no person), which saw only this table, the specification and the trim design document, tried to break the new scheme by arithmetic on that document's tables, without simulation. No serious fault was found.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The trim document blamed a ±0.07% boundary movement on the cap corner acting on 24 fF of fixed load, but a ±10% spread on 24 fF moves C(0)/C(31) by only 0.016%. If the stated cause were right, the boundary spread at 31 to 32 (0.44%) would grow by 0.006% per fF of fixed load and pass 0.6% above about 52 fF.
     - minor
     - None in the circuit. The boundary steps are measured with the transistors against the other passive corner as well, and again once the extracted load is in the arrays' bench.
     - trimdac bench at the crossings ss_cold_bcs and ff_hot_wcs (``make crossings``)
   * - T2
     - The trim span is taken from 1/(R·C), but the delay adds to every phase and shrinks the frequency span. At ff_hot the span up falls to 29.8% with 300 ns of delay, and the 0.8% margin is gone at about 240 ns.
     - minor
     - None needed. The delay is 132 ns at ff_hot on the extracted cells, and on the whole oscillator the span is 30.7% up and 30.7% down at ss_cold and 30.5% up and 30.6% down at ff_hot (codes 0 and 127 from ``make crossings`` against code 53 from the osc bench).
     - startup bench at codes 0 and 127 at ss_cold and ff_hot (``make crossings``), delay bench at every corner
   * - T3
     - Three figures in the trim document did not match its tables: the smallest boundary margin was 0.078%, not 0.08%, the 15 to 16 carry at 27 °C is short by 2.7 fF, not 2.6 fF, and the short units fit about 0.9 fF of hot loss per stack, not 1.0 fF.
     - minor
     - The document was corrected.
     - none needed

The reviewer found sound: the fine code stays monotonic for any hot loss between none and full, so at every temperature between the corners; the coarse law and the rppd and rhigh fractions of every part; the boundary steps against the R and C tables; crossed transistor and passive corners (about 0.37% and 0.22% at the worst boundary); a worst boundary about 5 sigma from zero at the kit's mismatch; and the reach at 27 °C at every process corner. Left open: the spans from the code that trims to 32.768 kHz rather than from code 53, and the temperature drift at the trimmed codes of each corner (about 55, 15 and 99), which the trim bench measures.

Plan change: logic cut, settled starts and CI budget
-----------------------------------------------------

The change of the plan that removes the ready counter, starts steady runs settled and bounds the CPU of CI was reviewed once, against the specification, the plan and the design, by reading and arithmetic. These are its findings for this step, with the tests that now cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR9
     - BGOOD falls 7.56 us into phase B. With the clock-enable latch's D from BGOOD and its reset from RUN alone, RDY stays high with BGOOD low, and a power-up with EN high and CMP low leaves the opaque latch at X, which a reset test with CMP high alone misses.
     - serious
     - RDY falls no later than the next phase A, and the reset test covers CMP low and high. The logic that meets both is LC2 and LC12 below.
     - logic testbench (bgood_dip, rdy_bgood_low), reset test with four copies (``logic_reset`` row)
   * - DR10
     - 1 ns of dead time needs two or three more delay cells per chain, which does not fit 130 transistors, and the remaining cells leak about 105 nA at ff_hot against a 60 nA aim.
     - serious
     - Dead time measured at the switch threshold, above zero at every corner with an aim of 0.5 ns, at most 140 transistors, and an EN-low aim of 100 nA at ff_hot.
     - ``deadtime`` row at every corner, the build's bound of 140 transistors, the standby bench at every corner (the 100 nA aim is missed, see doc/notes/standby-logic-leakage.md)
   * - DR11
     - With a stall in 3 of 37 runs at the 20 ns step, a rule of one solver setting fails CI almost surely over about 75 runs, and 120 CPU-minutes at 5.3 busy cores take 23 minutes, not 20.
     - serious
     - The counted repeat at 10 ns stays and is inside the budget. This step gets 90 CPU-minutes and 20 minutes on 8 cores, and each later step states what it adds within 120.
     - the clean-clone CI run under /usr/bin/time, and the README's simulation-cost table from scripts/cost_table.py

Logic cut, settled starts and CI budget
---------------------------------------

The review of main at commit b155a3d, the review of the new logic below, the logic testbench, the transistor benches and runs on transistors outside them found these faults. Each is fixed as stated unless the fix column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - LC1
     - A clean-clone CI run of b155a3d took 268 CPU-minutes and 51 minutes on 8 cores, so a 2-core CI machine would need more than its 120 minutes.
     - serious
     - The logic cut (LC4), settled starts that measure the fourth period and the first for each mismatch sample (LC8), shorter start-up, EN-toggle and standby records, and a trim search that stops at a code within 0.2% of 32.768 kHz.
     - the clean-clone CI run under /usr/bin/time, and the README's simulation-cost table
   * - LC2
     - In a copy of the logic testbench with its supply dip moved to the middle of phase B, BGOOD fell 7.56 us into a 15.12 us phase, the reset of the clock-enable latch cleared it at once, and CLK pulse 35 was 7.56 us long. A fall just after a CLK rise makes the pulse arbitrarily short.
     - serious
     - The enable acts on the release of C1, not on the CLK buffer, so phase B cannot start before the bias runs. CLK is the phase gated only by keep or ready, which both hold through phase B, and C2 is held at ground while BGOOD is low, so phase B restarts whole when the bias returns (doc/notes/clock-enable-phase-b.md).
     - logic testbench (bgood_dip, bgood_end_a, pulse_width)
   * - LC3
     - The reset test applied CMP high only. A latch that is opaque in phase B and has no reset holds X after a power-up with EN high and CMP low.
     - serious
     - The reset test powers up four copies (EN low and high, CMP low and high) and counts the outputs and both latches. BGOOD clears both latches, and RA holds the hold latch open while C1 is held.
     - ``logic_reset`` row
   * - LC4
     - kt_ctrl held 396 transistors, more than the analog core, so one period cost 27.9 s of CPU at tt, and its cells leaked 198 nA at ff_hot with EN low.
     - serious
     - The ready counter is removed, RDY is the latched enable, TRIM4 to TRIM0 go straight to both capacitor arrays, and kt_ctrl holds 20 cells and 132 transistors.
     - the build, which fails above 140 transistors (scripts/netlist_spice.py), and the standby bench at every corner
   * - LC5
     - Three mutants of the earlier logic gave logic.failures = 0: no clock-enable latch and count flip-flops reset by BGOOD alone, because the model's ramps waited for a rise of BGOOD and BGOOD fell with RUN, and PA and PB without dead time, because Icarus runs the kit cells with zero delay.
     - serious
     - BGOOD is a flag of the model with a fall delay of its own (bgood_fall, 0.6 ns from kt_bias at tt), the ramps start at the release, and the testbench drives EN low in phase A with BGOOD high and a BGOOD dip in the middle of phase B. The first two mutants have no counterpart in the new logic. The dead time is checked on transistors (LC6).
     - the mutant runs below
   * - LC6
     - Nothing checked the dead time, because Icarus cannot.
     - serious
     - The deadtime bench drives kt_ctrl and kt_switches on transistors with CMP from the drawn Schmitt trigger and prints the four dead times at the switch threshold of each corner.
     - ``deadtime`` row at every corner. A copy with PA = ~phase and PB = phase gave −0.652 ns at tt.
   * - LC7
     - The flow added port buffers, hold buffers and an upsized phase gate, so the routed netlist was not the one that the benches simulate, and it was never simulated.
     - serious
     - The flow places build/rtl/kt_ctrl.v unchanged: no port buffers, every cell and net do not touch, and the clock-tree step skips the kept nets. The flow bench compares the routed design with the synthesised netlist cell by cell at each corner.
     - flow bench (``flow_violations`` row), which fails on any added logic cell or changed master or connection
   * - LC8
     - The steady benches measured periods 4 and 5 after an EN start, and freq_typ read about 0.07% low by an amount that follows each corner's bias start.
     - minor
     - Steady runs start with the supply and EN up and the bias at its operating point, check that state, and measure the fourth period, which was 75 ppm from the twelfth at tt. Each mismatch sample measures its first period. The comparator's kicks on VBP and the 37 us time constant of the mirror gate line keep the first periods from settling at once (doc/notes/settled-start.md).
     - the start-state checks of every settled run
   * - LC9
     - ``make osc`` took 3.5 minutes at tt on a fresh clone and printed nothing while it ran.
     - minor
     - It prints the simulated time at each CLK rise, and the settled start shortens the run.
     - ``make osc`` on a fresh clone (80 s at commit aeb524c)
   * - LC10
     - flow/kt_ctrl.sdc assumed that EN holds each level for half a phase, while the testbench drives an EN low of 3 us, and said that the PB release runs through the same cells as the PA release, which it does not.
     - minor
     - The constraints were rewritten for the new logic, with EN on a 3 us virtual clock and each release path named cell by cell.
     - flow bench, which fails on a constraint warning or on a loop that the timer cut by itself
   * - LC11
     - A fall of EN in phase A, between the Schmitt trigger's trip and the rise of the phase, dropped RUN = EN or phase to ground for 4.2 to 4.8 ns with 7 ns CMP edges and 23.5 to 24.8 ns with 30 ns edges (ngspice on the kit's cells), in a swap that the comparator had already begun. That can give a runt CLK pulse, about once in 600 to 2500 stops of an EN that is not timed to the oscillator.
     - serious
     - A latch (u_hold) takes EN only while C1 is held, so RUN falls at the first end of phase B with EN low, where the stopped core agrees with the phase.
     - logic testbench (swap_race, run_fall, stop_phase_a)
   * - LC12
     - RDY was the enable, forced high in every phase B. It was high at once after a power-up with CMP low and BGOOD low, and when BGOOD fell in the last ns of phase A, RDY fell and rose again 0.05 to 0.15 ns after the CLK rise (ngspice), a hold race for a host. A phase B that starts before BGOOD would also raise it.
     - serious
     - RDY comes from a latch (u_ready) that is open while CLK is low and cleared by BGOOD.
     - logic testbench (power_up_cmp_low, bgood_end_a, startup_phase_b, rdy_bgood_low, rdy_rise_clk_low) and the reset test
   * - LC13
     - A BGOOD dip in phase B left C2 released, so a collapsing V_R could end that phase early.
     - minor
     - RB = ~(pb_delayed and BGOOD) holds C2 while BGOOD is low.
     - logic testbench (bgood_dip)
   * - LC14
     - A runt phase B of 1.0 to 1.8 ns on CMP made PA rise while PB still fell, with both near 0.45 V for 15 to 25 ps.
     - minor
     - None. Such runts come only from races such as LC11, which is removed.
     - none needed
   * - LC15
     - The hold latch first opened in phase B and was cleared while BGOOD was low, so in the first phase A of every run it held 0, and a fall of EN there still stopped the core at once (logic testbench, EN falling 7.56 us into the first phase A and 1 ps before the first CMP fall).
     - serious
     - The hold latch is open while RA is high, which is phase B and any wait before the release.
     - logic testbench (stop_first_phase_a)
   * - LC16
     - With CLK the ungated phase, the entoggle bench at tt counted 2 short pulses: during the 1 us supply ramp with EN low, the Schmitt trigger's output lagged the supply and CLK rose for 0.19 us at 0.49 us.
     - serious
     - CLK is gated by keep or ready, which are both low while EN is low before the bias runs.
     - ``en_toggle`` row, the standby bench's check that CLK stays low, and the logic testbench (power_up_cmp_low)
   * - LC17
     - EN falls in phase B and BGOOD dips within the same phase B. keep and ready are both low, so the CLK gate cuts that pulse. The same inputs arise at a power-up with EN low while CMP lags the supply, where CLK must stay low, and without a power-on reset of its own the logic cannot tell the two apart.
     - minor
     - None. The power-up case was chosen, because it happens at every power-up, while this case needs a supply dip inside the phase B in which EN falls.
     - none (not tested)
   * - LC18
     - With EN high, CLK carried pulses shorter than a phase before RDY rose, while the bias started (tt) and while the supply ramped (ss_cold). The documents claimed a clean CLK.
     - minor
     - Documents: use CLK only while RDY is high.
     - none (documents)

The new logic was reviewed once by one reviewer, a separate assistant session run on this machine (no person), which saw only this document, the specification and rtl/kt_ctrl.sv of the gate-only logic, and worked cases through it in Icarus and in ngspice on the kit's cell netlists. It reported LC11 to LC14. LC15 was found by the logic testbench and LC16 by the entoggle bench after the fixes. The reviewer found sound: no X at any of the four power-up states, the break-before-make order of 0.61 to 1.45 ns and the release order of 0.58 to 1.24 ns at five corners with 7 and 30 ns CMP edges (its own loads), RUN holding to the end of phase B, a BGOOD dip in phase A restarting phase A whole, RDY rising with the release of C1, the trim decoding, and the transistor count. It noted that the crowbar current of u_phase on the slow CMP edges draws up to 64 nA at ff and 70 °C with 30 ns edges, which counts in the running current. A fall of EN right at the release of C1, where u_hold closes, can leave it metastable for a short time, but a glitch of RUN there falls at the start of phase A, where the stopped core agrees with the phase.

Each mutant below was run once on a copy of the final logic, outside CI, with the logic testbench and reset test (Icarus, kit cell models). The three that keep the logic but change only the order of the switch edges cannot fail in Icarus and were run through the deadtime bench at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - mutant
     - failures
     - checks that failed
   * - hold latch removed (keep = EN)
     - 47
     - stop_phase_a, stop_first_phase_a, swap_race, run_fall, en_pulse_a, pulse_width and others
   * - hold latch open in phase A, or gated by CMP
     - 30
     - stop_phase_a, stop_first_phase_a, swap_race, run_fall, en_pulse_a
   * - hold latch gated by the phase instead of RA
     - 8
     - stop_first_phase_a, run_fall, pulse_width, whole_phase_a
   * - hold latch without its BGOOD clear
     - 0
     - none: RA is high whenever BGOOD is low, so the latch is open and takes EN, and the logic is unchanged
   * - ready latch removed (RDY = go)
     - 73
     - rdy_rise_clk_low, rdy_fall_clk_low, bgood_dip, bgood_end_a, startup_phase_b and others
   * - ready latch without its BGOOD clear
     - 23 (and 10 unknowns)
     - power_up_cmp_low, rdy_bgood_low, bgood_dip, bgood_end_a, startup_phase_b, reset test
   * - ready latch open in phase B
     - 196
     - nearly every RDY check
   * - ready latch taking keep instead of go
     - 0
     - none: the latch is cleared while BGOOD is low and go equals keep otherwise, so the logic is unchanged
   * - RB without BGOOD
     - 10
     - bgood_dip, bgood_end_a, power_up_cmp_low
   * - RA from EN, from keep, or go without BGOOD
     - 158 to 189
     - clk_without_bias, startup_phase_b, bgood_dip, rdy_rise_release and others
   * - RUN = EN alone, or EN or phase
     - 89, 60
     - pulse_width, run_fall, swap_race, rdy_stopped and others
   * - CLK gate removed (CLK = buffered phase)
     - 1
     - power_up_cmp_low
   * - CLK gated by keep alone, or ready alone
     - 93, 13
     - pulse_width and others
   * - T1 decoded from TRIM5
     - 64
     - trim
   * - PA = ~phase and PB = phase (no dead time)
     - 1 in Icarus
     - a zero-delay glitch only. The deadtime bench gave −0.652 ns at tt, so the row fails.
   * - PB gated by pa_half
     - 0 in Icarus
     - the deadtime bench gave 0.471 ns at tt against 0.805 ns: the order holds, below the 0.5 ns aim
   * - RA from PA instead of pa_delayed
     - 0 in Icarus
     - the deadtime bench gave 0.137 ns from PA rise to RA fall at tt: the order holds, below the 0.5 ns aim
