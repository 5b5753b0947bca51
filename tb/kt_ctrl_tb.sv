// KOHO-TICK control logic testbench
`timescale 1ns/1ps

// CLK pulse and RDY count watch of one oscillator
module kt_ctrl_tb_watch #(parameter string NAME = "main") (
  input logic CLK,
  input logic RDY,
  input logic RUN,
  input logic BGOOD
);

  localparam int MAX_PULSES = 1024;
  localparam int READY_RISE = 17;

  int failures = 0;
  int pulses = 0;
  int rises = 0;
  int ready_rises = 0;
  real width [0:MAX_PULSES-1];
  logic level [0:MAX_PULSES-1];
  real last_edge = 0.0;
  real last_rise = 0.0;
  logic in_reset;

  assign in_reset = !(RUN === 1'b1 && BGOOD === 1'b1);

  task automatic fail(input string text);
    failures++;
    $display("FAIL %s at %0.3f us: %s", NAME, $realtime / 1000.0, text);
  endtask

  // record every whole CLK pulse
  always @(CLK) begin
    if (CLK !== 1'b0 && CLK !== 1'b1)
      fail($sformatf("CLK is %b", CLK));
    else if ($realtime > 0.0) begin
      if (pulses < MAX_PULSES) begin
        width[pulses] = $realtime - last_edge;
        level[pulses] = ~CLK;
      end
      pulses++;
      last_edge = $realtime;
    end
  end

  // restart the count at every reset
  always @(posedge in_reset)
    rises = 0;

  // count CLK rises, then check RDY once the edge has settled
  always @(posedge CLK) begin : count_rise
    int number;
    if (!in_reset) rises++;
    number = rises;
    last_rise = $realtime;
    #1;
    if (number < READY_RISE && RDY !== 1'b0)
      fail($sformatf("RDY is %b after CLK rise %0d", RDY, number));
    if (number >= READY_RISE && RDY !== 1'b1)
      fail($sformatf("RDY is %b after CLK rise %0d", RDY, number));
  end

  // check each RDY edge against the count and the reset
  always @(RDY) begin
    #0.1;
    if (RDY === 1'b1) begin
      ready_rises++;
      $display("watch %s: RDY rose at %0.3f us, CLK rise %0d", NAME, $realtime / 1000.0, rises);
      if (rises != READY_RISE || $realtime - last_rise > 10.0)
        fail($sformatf("RDY rose at CLK rise %0d, %0.1f ns after it", rises, $realtime - last_rise));
    end else if (RDY === 1'b0) begin
      if (!in_reset && $realtime > 0.2)
        fail("RDY fell outside reset");
    end else if ($realtime > 0.2)
      fail($sformatf("RDY is %b", RDY));
  end

  // hold RDY low in reset
  always @(in_reset or RDY) begin
    #0.1;
    if (in_reset && RDY === 1'b1)
      fail("RDY is high in reset");
  end

  // compare every recorded pulse with the steady phase
  task automatic check_pulses(input real phase_ns);
    int shortest;
    shortest = 0;
    if (pulses > MAX_PULSES)
      fail($sformatf("%0d pulses, only %0d recorded", pulses, MAX_PULSES));
    for (int i = 0; i < pulses && i < MAX_PULSES; i++) begin
      if (width[i] < width[shortest]) shortest = i;
      if (width[i] < 0.9 * phase_ns)
        fail($sformatf("CLK pulse %0d (%s) is %0.3f us, phase %0.3f us", i, level[i] ? "high" : "low",
                       width[i] / 1000.0, phase_ns / 1000.0));
    end
    if (pulses > 0)
      $display("watch %s: %0d pulses, shortest %0.3f us (%s)", NAME, pulses, width[shortest] / 1000.0,
               level[shortest] ? "high" : "low");
  endtask

endmodule


module kt_ctrl_tb;

  localparam real US = 1000.0;
  localparam real WATCHDOG_US = 6000.0;

  int failures = 0;
  logic en = 1'b0;
  logic [6:0] code = 7'd53;
  logic clk, rdy;
  logic ramp_clk, ramp_rdy;
  real phase_ns = 0.0;
  bit ramp_done = 0;

  // oscillator with EN from the bench
  koho_tick_model dut (
    .EN(en),
    .TRIM6(code[6]), .TRIM5(code[5]), .TRIM4(code[4]), .TRIM3(code[3]),
    .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]),
    .CLK(clk), .RDY(rdy)
  );

  // oscillator with EN tied high under a supply ramp
  koho_tick_model ramp (
    .EN(1'b1),
    .TRIM6(1'b0), .TRIM5(1'b1), .TRIM4(1'b1), .TRIM3(1'b0),
    .TRIM2(1'b1), .TRIM1(1'b0), .TRIM0(1'b1),
    .CLK(ramp_clk), .RDY(ramp_rdy)
  );

  kt_ctrl_tb_watch #(.NAME("main")) main_watch (.CLK(clk), .RDY(rdy), .RUN(dut.ctrl.RUN), .BGOOD(dut.core.BGOOD));
  kt_ctrl_tb_watch #(.NAME("ramp")) ramp_watch (.CLK(ramp_clk), .RDY(ramp_rdy), .RUN(ramp.ctrl.RUN),
                                                 .BGOOD(ramp.core.BGOOD));

  task automatic fail(input string text);
    failures++;
    $display("FAIL bench at %0.3f us: %s", $realtime / US, text);
  endtask

  task automatic finish_run();
    main_watch.check_pulses(phase_ns);
    ramp_watch.check_pulses(phase_ns);
    failures += main_watch.failures + ramp_watch.failures;
    $display("failures = %0d", failures);
    $finish;
  endtask

  // wait for RDY, then check the CLK rises since the last EN rise
  task automatic wait_ready(input string label);
    @(posedge rdy);
    #1;
    $display("bench: %s, RDY after %0d CLK rises", label, main_watch.rises);
    if (main_watch.rises != 17)
      fail($sformatf("%s: RDY after %0d CLK rises", label, main_watch.rises));
  endtask

  // steady phase from the first start, the shorter of phases A and B
  task automatic measure_phase();
    real high_ns, low_ns;
    int last;
    last = main_watch.pulses - 1;
    high_ns = main_watch.level[last] ? main_watch.width[last] : main_watch.width[last - 1];
    low_ns = main_watch.level[last] ? main_watch.width[last - 1] : main_watch.width[last];
    phase_ns = high_ns < low_ns ? high_ns : low_ns;
    $display("bench: steady phase %0.3f us (high %0.3f us, low %0.3f us)", phase_ns / US, high_ns / US,
             low_ns / US);
    if (phase_ns < 5.0 * US || phase_ns > 50.0 * US)
      fail($sformatf("steady phase %0.3f us is not plausible", phase_ns / US));
  endtask

  // check that the first CLK pulse after a start is a whole phase B
  task automatic check_first_pulse(input string label);
    real rise_time;
    @(posedge clk);
    rise_time = $realtime;
    @(negedge clk);
    $display("bench: %s, first CLK pulse %0.3f us", label, ($realtime - rise_time) / US);
    if (phase_ns > 0.0 && $realtime - rise_time < 0.9 * phase_ns)
      fail($sformatf("%s: first CLK pulse %0.3f us", label, ($realtime - rise_time) / US));
  endtask

  // main sequence
  initial begin : main_sequence
    real rise_time;
    bit [2:0] thermometer;
    int coarse;

    $display("bench: power-up with EN low");
    #(2.0 * US);
    if (clk !== 1'b0 || rdy !== 1'b0 || dut.ctrl.RUN !== 1'b0)
      fail($sformatf("EN low from power-up gives CLK %b, RDY %b, RUN %b", clk, rdy, dut.ctrl.RUN));

    // start, then take the steady phase from the settled clock
    $display("bench: EN rises");
    en = 1'b1;
    fork
      wait_ready("first start");
      begin
        @(posedge clk);
        rise_time = $realtime;
        @(negedge clk);
        $display("bench: first start, first CLK pulse %0.3f us", ($realtime - rise_time) / US);
      end
    join
    measure_phase();
    if ($realtime - rise_time < 0.9 * phase_ns)
      fail("first start: first CLK pulse is not a whole phase");

    // EN falls in the middle of phase A and rises 5 us later
    @(negedge clk);
    #(0.5 * phase_ns);
    $display("bench: EN falls in phase A");
    en = 1'b0;
    #(5.0 * US);
    if (dut.ctrl.RUN !== 1'b0 || rdy !== 1'b0)
      fail($sformatf("EN low in phase A leaves RUN %b, RDY %b", dut.ctrl.RUN, rdy));
    en = 1'b1;
    fork
      check_first_pulse("restart after phase A");
      wait_ready("restart after phase A");
    join

    // EN falls 10 ns into phase B and rises 20 us later, after that phase
    @(posedge clk);
    #10;
    $display("bench: EN falls 10 ns into phase B, for 20 us");
    en = 1'b0;
    #(1.0 * US);
    if (dut.ctrl.RUN !== 1'b1 || clk !== 1'b1)
      fail($sformatf("EN low 1 us into phase B leaves RUN %b, CLK %b", dut.ctrl.RUN, clk));
    #(19.0 * US);
    if (dut.ctrl.RUN !== 1'b0 || rdy !== 1'b0)
      fail($sformatf("EN low after phase B leaves RUN %b, RDY %b", dut.ctrl.RUN, rdy));
    en = 1'b1;
    fork
      check_first_pulse("restart after phase B");
      wait_ready("restart after phase B");
    join

    // EN falls 10 ns into phase B and rises 3 us later, inside that phase
    @(posedge clk);
    #10;
    $display("bench: EN falls 10 ns into phase B, for 3 us");
    en = 1'b0;
    #(3.0 * US);
    en = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    if (rdy !== 1'b1 || dut.ctrl.RUN !== 1'b1)
      fail($sformatf("a 3 us EN low inside phase B leaves RDY %b, RUN %b", rdy, dut.ctrl.RUN));

    // stop, then sweep every trim code
    @(negedge clk);
    en = 1'b0;
    #(1.0 * US);
    $display("bench: trim decoding, 128 codes");
    for (int value = 0; value < 128; value++) begin
      code = value[6:0];
      #10;
      coarse = 2 * code[6] + code[5];
      thermometer = {coarse <= 2, coarse <= 1, coarse <= 0};
      if ({dut.core.T2, dut.core.T1, dut.core.T0} !== thermometer ||
          {dut.core.B4, dut.core.B3, dut.core.B2, dut.core.B1, dut.core.B0} !== code[4:0])
        fail($sformatf("code %0d gives T2..T0 %b%b%b, B4..B0 %b%b%b%b%b", value, dut.core.T2, dut.core.T1,
                       dut.core.T0, dut.core.B4, dut.core.B3, dut.core.B2, dut.core.B1, dut.core.B0));
    end

    wait (ramp_done);
    finish_run();
  end

  // ramp the supply with EN high, and hold RDY low until BGOOD
  initial begin : supply_ramp
    ramp.core.vdd = 0.0;
    $display("bench: supply ramp with EN tied high");
    for (int step = 1; step <= 120; step++) begin
      #(1.0 * US);
      ramp.core.vdd = 1.2 * step / 120.0;
      if (ramp.core.BGOOD !== 1'b1 && (ramp_rdy !== 1'b0 || ramp_clk !== 1'b0))
        fail($sformatf("supply %0.3f V before BGOOD gives RDY %b, CLK %b", ramp.core.vdd, ramp_rdy, ramp_clk));
    end
    if (ramp.core.BGOOD === 1'b1)
      fail("BGOOD rose during the supply ramp, before the bias start time");
    @(posedge ramp.core.BGOOD);
    $display("bench: supply ramp, BGOOD rose at %0.3f us", $realtime / US);
    if (ramp_rdy !== 1'b0)
      fail($sformatf("RDY is %b when BGOOD rises", ramp_rdy));
    @(posedge ramp_rdy);
    #1;
    $display("bench: supply ramp, RDY after %0d CLK rises", ramp_watch.rises);
    if (ramp_watch.rises != 17)
      fail($sformatf("supply ramp: RDY after %0d CLK rises", ramp_watch.rises));

    // dip the supply in phase A, which drops BGOOD and must restart the count
    // A dip in phase B would cut that CLK pulse short, and RDY falls with it.
    wait (phase_ns > 0.0);
    @(negedge ramp_clk);
    #(0.5 * phase_ns);
    $display("bench: supply dips to 0.8 V in phase A");
    ramp.core.vdd = 0.8;
    #(2.0 * US);
    if (ramp.core.BGOOD !== 1'b0 || ramp_rdy !== 1'b0 || ramp_clk !== 1'b0)
      fail($sformatf("supply dip leaves BGOOD %b, RDY %b, CLK %b", ramp.core.BGOOD, ramp_rdy, ramp_clk));
    ramp.core.vdd = 1.2;
    @(posedge ramp_rdy);
    #1;
    $display("bench: supply dip, RDY after %0d CLK rises", ramp_watch.rises);
    if (ramp_watch.rises != 17)
      fail($sformatf("supply dip: RDY after %0d CLK rises", ramp_watch.rises));
    ramp_done = 1;
  end

  // stop a run that hangs
  initial begin
    #(WATCHDOG_US * US);
    fail("watchdog: the sequence did not finish");
    finish_run();
  end

endmodule
