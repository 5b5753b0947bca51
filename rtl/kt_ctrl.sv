// KOHO-TICK control logic

module kt_ctrl (
  input  logic EN,
  input  logic BGOOD,
  input  logic CMP,
  input  logic TRIM6, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0,
  output logic RUN,
  output logic PA, PB, RA, RB,
  output logic T0, T1, T2,
  output logic B0, B1, B2, B3, B4,
  output logic CLK,
  output logic RDY
);

  logic phase, run_clear_n, run_ready_n, clk_enable;
  logic pa_delayed, pb_delayed, clk_gated, count_clock;
  logic [4:0] count, count_next;

  // hold RUN to the end of phase B
  // EN opens it with D high, and only phase A clears it, so a fall of EN
  // in phase B holds RUN until CMP rises at the end of that phase. The
  // stopped core holds CMP high, which keeps RUN in reset from power-up
  // with EN low. Kit latches are placed by hand because Yosys maps a
  // latch with reset into a plain latch whose gate and data race.
  assign run_clear_n = EN | ~CMP;
  (* keep *) sg13g2_dlhrq_1 u_run_latch (.D(1'b1), .GATE(EN), .RESET_B(run_clear_n), .Q(RUN));

  assign phase = RUN & ~CMP;

  // break-before-make phase drivers
  // The delay cells are placed by hand because the dead time and the
  // release order come from their propagation delay, which synthesis
  // would otherwise remove.
  assign PA = ~(phase | pb_delayed);
  assign PB = phase & ~pa_delayed;

  (* keep *) sg13g2_dlygate4sd3_1 u_pa_delay (.A(PA), .X(pa_delayed));
  (* keep *) sg13g2_dlygate4sd3_1 u_pb_delay (.A(PB), .X(pb_delayed));

  // reset switches release only after their capacitor is connected
  assign RA = ~(pa_delayed & RUN);
  assign RB = ~pb_delayed;

  // gate the clock between phases
  // The enable is a latch that is transparent in phase A only, so it opens
  // between phases and the first CLK pulse is a whole phase B. BGOOD and
  // RUN hold it in reset until the bias current flows.
  assign run_ready_n = RUN & BGOOD;

  (* keep *) sg13g2_dllrq_1 u_clk_enable (.D(1'b1), .GATE_N(phase), .RESET_B(run_ready_n), .Q(clk_enable));

  assign clk_gated = phase & clk_enable;
  (* keep *) sg13g2_buf_2 u_clk_buffer (.A(clk_gated), .X(CLK));

  // restore the counter clock edge
  // The counter takes its clock from a buffer of its own, so every flip-flop
  // sees a restored edge and CLK carries no counter load. A flip-flop clocked
  // by the slow Schmitt edge once stalled the transistor-level transient.
  (* keep *) sg13g2_buf_1 u_count_buffer (.A(clk_gated), .X(count_clock));

  // count 16 rises, then raise RDY at the rise that ends the 16th period
  // Kit flip-flops are placed by hand, as the latches are, because an
  // always_ff block waits for an edge of its reset and misses a reset that
  // is already low at time zero, so a simulation of this file would hold X.
  assign count_next = count[4] ? count : count + 5'd1;

  for (genvar bit_index = 0; bit_index < 5; bit_index++) begin : g_count
    (* keep *) sg13g2_dfrbpq_1 u_count (.CLK(count_clock), .D(count_next[bit_index]),
                                        .RESET_B(run_ready_n), .Q(count[bit_index]));
  end

  (* keep *) sg13g2_dfrbpq_1 u_ready (.CLK(count_clock), .D(count[4]), .RESET_B(run_ready_n), .Q(RDY));

  // trim decoding: Tk high shorts coarse segment k
  assign T0 = ~(TRIM6 | TRIM5);
  assign T1 = ~TRIM6;
  assign T2 = ~(TRIM6 & TRIM5);
  assign {B4, B3, B2, B1, B0} = {TRIM4, TRIM3, TRIM2, TRIM1, TRIM0};

endmodule
