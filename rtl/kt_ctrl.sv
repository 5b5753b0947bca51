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

  logic phase, hold, keep, go, ready, clock_n;
  logic pa_half, pa_delayed, pb_half, pb_delayed;

  // Every cell on the phase, release, RUN and output paths is placed by hand
  // and kept, so the netlist that the transistor benches simulate is the one
  // that the flow places and routes.

  // restore the CMP edge
  // CMP comes from the Schmitt trigger with edges of tens of ns, so it drives
  // this inverter alone and every other gate sees a restored edge. Phase B is
  // CMP low, and the stopped core holds CMP high. Drive strength 2 keeps the
  // loads of the phase within the Liberty slew limit at the slow corner.
  (* keep *) sg13g2_inv_2 u_phase (.A(CMP), .Y(phase));

  // stop only where phase B ends
  // A fall of EN in a running phase A would race a swap that the comparator
  // has already begun, and cut RUN for the tens of ns that CMP takes to fall.
  // EN is therefore taken only while C1 is held (RA high), which is phase B
  // and any wait before the release, and RUN falls at the first end of phase
  // B with EN low, where the stopped core agrees with the phase. While C1 is
  // held no swap can come, so EN low stops the core at once there.
  (* keep *) sg13g2_dlhrq_1 u_hold (.D(EN), .GATE(RA), .RESET_B(BGOOD), .Q(hold));
  (* keep *) sg13g2_or2_1 u_keep (.A(EN), .B(hold), .X(keep));
  (* keep *) sg13g2_or2_1 u_run (.A(keep), .B(phase), .X(RUN));

  // release C1 once the bias runs
  // C1 is held at ground until the bias runs, so phase A starts whole and
  // phase B cannot start from a released C1 before BGOOD.
  (* keep *) sg13g2_and2_1 u_go (.A(keep), .B(BGOOD), .X(go));

  // take RDY while CLK is low
  // RDY rises with the release of C1 and falls at the start of phase A after
  // a stop, or at once when BGOOD falls.
  (* keep *) sg13g2_dllrq_1 u_ready (.D(go), .GATE_N(phase), .RESET_B(BGOOD), .Q(ready));

  // break-before-make phase drivers
  // Two delay cells in each chain set the dead time and the release order.
  (* keep *) sg13g2_nor2_1 u_pa (.A(phase), .B(pb_delayed), .Y(PA));
  (* keep *) sg13g2_nor2b_1 u_pb (.A(pa_delayed), .B_N(phase), .Y(PB));
  (* keep *) sg13g2_dlygate4sd3_1 u_pa_delay1 (.A(PA), .X(pa_half));
  (* keep *) sg13g2_dlygate4sd3_1 u_pa_delay2 (.A(pa_half), .X(pa_delayed));
  (* keep *) sg13g2_dlygate4sd3_1 u_pb_delay1 (.A(PB), .X(pb_half));
  (* keep *) sg13g2_dlygate4sd3_1 u_pb_delay2 (.A(pb_half), .X(pb_delayed));

  // release each capacitor after it is connected
  // C2 is held too while BGOOD is low, because a failing bias lowers V_R
  // under a charged C2 and would end phase B early. Phase B then restarts
  // whole when the bias returns.
  (* keep *) sg13g2_nand2_1 u_ra (.A(pa_delayed), .B(go), .Y(RA));
  (* keep *) sg13g2_nand2_1 u_rb (.A(pb_delayed), .B(BGOOD), .Y(RB));

  // gate CLK while the core is off
  // While the supply ramps the Schmitt trigger lags it, so CMP can be low
  // for a few hundred ns with EN low. keep and ready are both low then, and
  // CLK stays low. A running phase B keeps keep or ready high to its end,
  // through a fall of EN (ready) and a BGOOD dip with EN high (keep).
  // With EN high the gate passes the phase before the bias runs and while
  // the supply ramps, so CLK is a clean clock only while RDY is high.
  (* keep *) sg13g2_o21ai_1 u_clk_gate (.A1(keep), .A2(ready), .B1(phase), .Y(clock_n));
  (* keep *) sg13g2_inv_2 u_clk (.A(clock_n), .Y(CLK));
  (* keep *) sg13g2_buf_1 u_rdy (.A(ready), .X(RDY));

  // trim decoding: Tk high shorts coarse segment k
  assign T0 = ~(TRIM6 | TRIM5);
  assign T1 = ~TRIM6;
  assign T2 = ~(TRIM6 & TRIM5);

endmodule
