// KOHO-TICK control logic

module kt_ctrl (
  input  logic EN,
  input  logic BGOOD,
  input  logic CMP,
  input  logic TRIM6, TRIM5,
  output logic RUN,
  output logic PA, PB, RA, RB,
  output logic T0, T1, T2,
  output logic CLK,
  output logic RDY
);

  logic phase, enable;
  logic pa_half, pa_delayed, pb_half, pb_delayed;

  // Every cell on the phase, release, RUN and output paths is placed by hand
  // and kept, so the netlist that the transistor benches simulate is the one
  // that the flow places and routes.

  // restore the CMP edge
  // CMP comes from the Schmitt trigger with edges of tens of ns, so it drives
  // this inverter alone and every other gate sees a restored edge. Phase B is
  // CMP low, and the stopped core holds CMP high. Drive strength 2 keeps the
  // five loads of the phase within the Liberty slew limit at the slow corner.
  (* keep *) sg13g2_inv_2 u_phase (.A(CMP), .Y(phase));

  // run to the end of phase B
  // A fall of EN in phase B keeps RUN high until CMP rises.
  (* keep *) sg13g2_or2_1 u_run (.A(EN), .B(phase), .X(RUN));

  // enable the oscillator
  // C1 is held at ground until EN and BGOOD are high, so phase A starts whole
  // and phase B never starts before the bias runs. The enable changes only in
  // phase A, because phase B forces it high, so no input can shorten a CLK
  // pulse and every output is a function of the inputs alone.
  (* keep *) sg13g2_a21o_1 u_enable (.A1(EN), .A2(BGOOD), .B1(phase), .X(enable));

  // break-before-make phase drivers
  // Two delay cells in each chain set the dead time and the release order.
  (* keep *) sg13g2_nor2_1 u_pa (.A(phase), .B(pb_delayed), .Y(PA));
  (* keep *) sg13g2_nor2b_1 u_pb (.A(pa_delayed), .B_N(phase), .Y(PB));
  (* keep *) sg13g2_dlygate4sd3_1 u_pa_delay1 (.A(PA), .X(pa_half));
  (* keep *) sg13g2_dlygate4sd3_1 u_pa_delay2 (.A(pa_half), .X(pa_delayed));
  (* keep *) sg13g2_dlygate4sd3_1 u_pb_delay1 (.A(PB), .X(pb_half));
  (* keep *) sg13g2_dlygate4sd3_1 u_pb_delay2 (.A(pb_half), .X(pb_delayed));

  // release each capacitor after it is connected
  (* keep *) sg13g2_nand2_1 u_ra (.A(pa_delayed), .B(enable), .Y(RA));
  (* keep *) sg13g2_inv_1 u_rb (.A(pb_delayed), .Y(RB));

  // drive the outputs
  (* keep *) sg13g2_buf_2 u_clk (.A(phase), .X(CLK));
  (* keep *) sg13g2_buf_1 u_rdy (.A(enable), .X(RDY));

  // trim decoding: Tk high shorts coarse segment k
  assign T0 = ~(TRIM6 | TRIM5);
  assign T1 = ~TRIM6;
  assign T2 = ~(TRIM6 & TRIM5);

endmodule
