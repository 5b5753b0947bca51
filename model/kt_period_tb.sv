// KOHO-TICK model period testbench
`timescale 1ns/1ps

module kt_period_tb;

  logic EN = 1'b0;
  logic [6:0] code = 7'd53;
  logic CLK, RDY;
  integer rises = 6, count = 0, value;
  real temp_c = 27.0, vdd = 1.2;

  koho_tick_model dut (
    .EN(EN),
    .TRIM6(code[6]), .TRIM5(code[5]), .TRIM4(code[4]), .TRIM3(code[3]),
    .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]),
    .CLK(CLK), .RDY(RDY)
  );

  // set the corner, then enable at 2 us as the transistor fixture does
  initial begin
    if ($value$plusargs("code=%d", value)) code = value;
    if ($value$plusargs("rises=%d", value)) rises = value;
    if ($value$plusargs("temp=%f", temp_c)) ;
    if ($value$plusargs("vdd=%f", vdd)) ;
    dut.core.temp_c = temp_c;
    dut.core.vdd = vdd;
    $display("kt_period_tb: code %0d, %0.2f C, %0.3f V", code, temp_c, vdd);
    #2000 EN = 1'b1;
  end

  // print each rising CLK edge
  always @(posedge CLK) begin
    $display("kt_period_tb: rise %0d at %0.4f ns", count, $realtime);
    count = count + 1;
    if (count == rises) begin
      $display("kt_period_tb: done");
      $finish;
    end
  end

  // give up after 200 us and 200 us more for each rising edge
  initial begin
    #(1000.0 * (200.0 + 200.0 * rises));
    $fatal(1, "kt_period_tb: %0d of %0d rising edges", count, rises);
  end

endmodule
