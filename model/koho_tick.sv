// KOHO-TICK model top level
`timescale 1ns/1ps

module koho_tick_model (
  input  logic EN,
  input  logic TRIM6, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0,
  output logic CLK,
  output logic RDY
);

  logic RUN, PA, PB, RA, RB, T0, T1, T2, CMP, BGOOD;

  // TRIM4 to TRIM0 go straight to both capacitor arrays
  kt_osc core (
    .RUN(RUN), .PA(PA), .PB(PB), .RA(RA), .RB(RB),
    .T0(T0), .T1(T1), .T2(T2),
    .B0(TRIM0), .B1(TRIM1), .B2(TRIM2), .B3(TRIM3), .B4(TRIM4),
    .CMP(CMP), .BGOOD(BGOOD)
  );

  kt_ctrl ctrl (
    .EN(EN), .BGOOD(BGOOD), .CMP(CMP),
    .TRIM6(TRIM6), .TRIM5(TRIM5),
    .RUN(RUN), .PA(PA), .PB(PB), .RA(RA), .RB(RB),
    .T0(T0), .T1(T1), .T2(T2),
    .CLK(CLK), .RDY(RDY)
  );

endmodule
