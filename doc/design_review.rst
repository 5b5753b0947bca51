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
     - CLK runs from the first phase after enable, RDY rises after 16 periods, and start-up is counted on CLK.
     - startup bench (``startup`` row) on CLK at every corner, and the logic testbench (``logic_bench`` row), which checks that RDY rises at the CLK rise that ends the 16th period and never before
   * - DR6
     - A supply ramp with EN tied high powers the ready counter up in an arbitrary state, so RDY can read 1 at once.
     - minor
     - BGOOD from the bias holds the logic's state in reset until the bias current flows.
     - supply-ramp case of the bias bench, the logic testbench's supply ramp with EN high (RDY low until BGOOD), and the reset test (``logic_reset`` row) from power-up with EN low and with EN high
   * - DR7
     - EN falls 10 ns into phase B and CLK carries a 10 ns runt that can split the counter it drives.
     - minor
     - RUN waits for the end of phase B before it stops the core, and the clock gate is reset by RUN, not by EN.
     - logic testbench (EN falls in phase A and in phase B, no CLK pulse shorter than a phase) and the entoggle bench on transistors at every corner (``en_toggle`` row, EN falls 10 ns into phase B)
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
