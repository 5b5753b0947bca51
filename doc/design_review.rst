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
     - startup bench (``startup`` row) on CLK; the RDY count is pending with the ready counter
   * - DR6
     - A supply ramp with EN tied high powers the ready counter up in an arbitrary state, so RDY can read 1 at once.
     - minor
     - BGOOD from the bias holds the logic's state in reset until the bias current flows.
     - supply-ramp case of the bias bench; the logic reset test is pending
   * - DR7
     - EN falls 10 ns into phase B and CLK carries a 10 ns runt that can split the counter it drives.
     - minor
     - RUN waits for the end of phase B before it stops the core, and the clock gate is reset by RUN, not by EN.
     - pending: the logic bench and an EN-toggle case on transistors
   * - DR8
     - The R range was stated as 5.3 to 8.6 MOhm, but rho cubed gives 8.7 MOhm.
     - minor
     - Corrected in the plan.
     - none needed
