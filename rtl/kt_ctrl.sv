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

  logic phase, clk_enable, run_reset_n;
  logic pa_delayed, pb_delayed, clk_gated;

  // run control: a fall of EN in phase B waits for the end of the phase
  // RUN and the clock enable are set-reset latches of plain gates. A
  // flip-flop clocked by the slow phase edge stalled the transistor-level
  // transient, so none is used here.
  assign RUN   = EN | (RUN & ~CMP);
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

  // clock gate opens in a phase A, so CLK has no runt
  assign run_reset_n = RUN & BGOOD;
  assign clk_enable  = run_reset_n & (clk_enable | ~phase);

  assign clk_gated = phase & clk_enable;
  (* keep *) sg13g2_buf_2 u_clk_buffer (.A(clk_gated), .X(CLK));

  // The ready counter is not built yet, so RDY stays low.
  assign RDY = 1'b0;

  // trim decoding: Tk high shorts coarse segment k
  assign T0 = ~(TRIM6 | TRIM5);
  assign T1 = ~TRIM6;
  assign T2 = ~(TRIM6 & TRIM5);
  assign {B4, B3, B2, B1, B0} = {TRIM4, TRIM3, TRIM2, TRIM1, TRIM0};

endmodule
