// KOHO-TICK control logic reset test
`timescale 1ns/1ps

module kt_ctrl_reset_tb;

  localparam int OUTPUTS = 10;
  localparam int LATCHES = 2;
  localparam int COPIES = 4;

  int unknowns = 0;
  int failures = 0;
  logic bgood = 1'b0;
  logic [1:0] trim = 2'b01;
  logic [OUTPUTS-1:0] outputs [COPIES];
  logic [LATCHES-1:0] latches [COPIES];

  // one copy for each level of EN and CMP at power-up, copy = 2 * EN + CMP
  // With CMP low the hold latch is transparent and the ready latch opaque,
  // with CMP high the other way round, so each latch is read in both states.
  for (genvar copy = 0; copy < COPIES; copy++) begin : power_up
    kt_ctrl ctrl (
      .EN(copy[1] ? 1'b1 : 1'b0), .BGOOD(bgood), .CMP(copy[0] ? 1'b1 : 1'b0),
      .TRIM6(trim[1]), .TRIM5(trim[0]),
      .RUN(outputs[copy][9]), .PA(outputs[copy][8]), .PB(outputs[copy][7]), .RA(outputs[copy][6]),
      .RB(outputs[copy][5]), .T0(outputs[copy][4]), .T1(outputs[copy][3]), .T2(outputs[copy][2]),
      .CLK(outputs[copy][1]), .RDY(outputs[copy][0])
    );
    assign latches[copy] = {ctrl.hold, ctrl.ready};
  end

  // count the unknown bits of every copy, outputs and latches
  task automatic count_unknowns(input string stage);
    int found;
    for (int copy = 0; copy < COPIES; copy++) begin
      found = 0;
      for (int i = 0; i < OUTPUTS; i++)
        if (outputs[copy][i] !== 1'b0 && outputs[copy][i] !== 1'b1) found++;
      for (int i = 0; i < LATCHES; i++)
        if (latches[copy][i] !== 1'b0 && latches[copy][i] !== 1'b1) found++;
      $display("reset test: %s, EN %0d, CMP %0d, RUN PA PB RA RB T0 T1 T2 CLK RDY %b, hold ready %b, %0d unknown",
               stage, copy / 2, copy % 2, outputs[copy], latches[copy], found);
      unknowns += found;
    end
  endtask

  // RDY must be low in every copy while BGOOD is low
  task automatic check_ready_low();
    for (int copy = 0; copy < COPIES; copy++)
      if (outputs[copy][0] !== 1'b0) begin
        failures++;
        $display("FAIL reset test: EN %0d, CMP %0d gives RDY %b with BGOOD low", copy / 2, copy % 2,
                 outputs[copy][0]);
      end
  endtask

  initial begin
    $display("reset test: power-up with BGOOD low");
    #100;
    count_unknowns("BGOOD low");
    check_ready_low();

    $display("reset test: BGOOD rises");
    bgood = 1'b1;
    #100;
    count_unknowns("BGOOD high");

    $display("reset_unknowns = %0d", unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
