// KOHO-TICK control logic reset test
`timescale 1ns/1ps

module kt_ctrl_reset_tb;

  localparam int OUTPUTS = 15;

  int unknowns = 0;
  logic bgood = 1'b0;
  logic [6:0] code = 7'd53;
  logic [OUTPUTS-1:0] low_outputs, high_outputs;

  // one copy with EN low, one with EN high, both with the stopped core's CMP
  kt_ctrl enable_low (
    .EN(1'b0), .BGOOD(bgood), .CMP(1'b1),
    .TRIM6(code[6]), .TRIM5(code[5]), .TRIM4(code[4]), .TRIM3(code[3]),
    .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]),
    .RUN(low_outputs[14]), .PA(low_outputs[13]), .PB(low_outputs[12]), .RA(low_outputs[11]),
    .RB(low_outputs[10]), .T0(low_outputs[9]), .T1(low_outputs[8]), .T2(low_outputs[7]),
    .B0(low_outputs[6]), .B1(low_outputs[5]), .B2(low_outputs[4]), .B3(low_outputs[3]),
    .B4(low_outputs[2]), .CLK(low_outputs[1]), .RDY(low_outputs[0])
  );

  kt_ctrl enable_high (
    .EN(1'b1), .BGOOD(bgood), .CMP(1'b1),
    .TRIM6(code[6]), .TRIM5(code[5]), .TRIM4(code[4]), .TRIM3(code[3]),
    .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]),
    .RUN(high_outputs[14]), .PA(high_outputs[13]), .PB(high_outputs[12]), .RA(high_outputs[11]),
    .RB(high_outputs[10]), .T0(high_outputs[9]), .T1(high_outputs[8]), .T2(high_outputs[7]),
    .B0(high_outputs[6]), .B1(high_outputs[5]), .B2(high_outputs[4]), .B3(high_outputs[3]),
    .B4(high_outputs[2]), .CLK(high_outputs[1]), .RDY(high_outputs[0])
  );

  // count the unknown bits of one copy
  task automatic count_unknowns(input string label, input logic [OUTPUTS-1:0] outputs);
    int found;
    found = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
    $display("reset test: %s, outputs %b, %0d unknown", label, outputs, found);
    unknowns += found;
  endtask

  initial begin
    $display("reset test: power-up with BGOOD low");
    #100;
    count_unknowns("EN low, BGOOD low", low_outputs);
    count_unknowns("EN high, BGOOD low", high_outputs);

    $display("reset test: BGOOD rises");
    bgood = 1'b1;
    #100;
    count_unknowns("EN low, BGOOD high", low_outputs);
    count_unknowns("EN high, BGOOD high", high_outputs);

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
