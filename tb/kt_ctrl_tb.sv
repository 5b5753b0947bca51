// KOHO-TICK control logic testbench
`timescale 1ns/1ps

package kt_ctrl_tb_checks;

  typedef enum int {
    KNOWN, POWER_UP, WHOLE_PHASE_A, PULSE_WIDTH, CLK_WITHOUT_BIAS,
    RDY_STOPPED, RDY_BEFORE_BGOOD, RDY_RISE_RELEASE, RDY_RISE_CLK_LOW,
    RDY_FALL_PHASE_A, RDY_FALL_CLK_LOW, STOP_PHASE_A, PHASE_B_HOLD, BGOOD_DIP,
    TRIM, SEQUENCE, CHECKS
  } check_t;

  localparam real US = 1000.0;
  localparam real SETTLE = 0.1;
  localparam real WHOLE = 0.9;

  function automatic bit unknown(input logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  function automatic string label(input check_t check);
    string text;
    text = check.name();
    for (int i = 0; i < text.len(); i++)
      if (text[i] >= "A" && text[i] <= "Z") text[i] = text[i] + 8'd32;
    return text;
  endfunction

endpackage


// CLK, RDY and release watch of one oscillator
module kt_ctrl_tb_watch #(parameter string NAME = "main") (
  input logic CLK,
  input logic RDY,
  input logic RUN,
  input logic BGOOD,
  input logic RA
);

  import kt_ctrl_tb_checks::*;

  localparam int MAX_PULSES = 256;

  int failures [CHECKS];
  int pulses = 0;
  int rises = 0;
  int ready_rises = 0;
  int ready_falls = 0;
  int run_falls = 0;
  real width [MAX_PULSES];
  real ending [MAX_PULSES];
  logic level [MAX_PULSES];
  real released [MAX_PULSES];
  real rise_time [MAX_PULSES];
  real last_edge = 0.0;
  real last_fall = -1.0;
  real run_fall = -1.0;
  real release_time = -1.0;
  real hold_time = -1.0;
  bit bias_waiting = 0;

  task automatic fail(input check_t check, input string text);
    failures[check]++;
    $display("FAIL %s %s at %0.4f us: %s", NAME, label(check), $realtime / US, text);
  endtask

  task automatic check_known();
    if (unknown(CLK) || unknown(RDY) || unknown(RUN) || unknown(RA))
      fail(KNOWN, $sformatf("CLK %b, RDY %b, RUN %b, RA %b", CLK, RDY, RUN, RA));
  endtask

  // no output unknown once the power-up values have settled
  initial begin
    #SETTLE;
    check_known();
  end

  always @(CLK or RDY or RUN or RA)
    if ($realtime > 0.0) begin
      #SETTLE;
      check_known();
    end

  // record every CLK pulse
  always @(CLK)
    if ($realtime > 0.0 && !unknown(CLK)) begin
      if (pulses < MAX_PULSES) begin
        width[pulses] = $realtime - last_edge;
        ending[pulses] = $realtime;
        level[pulses] = ~CLK;
      end
      pulses++;
      last_edge = $realtime;
      if (CLK === 1'b0) last_fall = $realtime;
    end

  // record how long C1 was released before each CLK rise
  // RA rises at the same instant as CLK, in either order, so a rise at this
  // instant still counts as released.
  always @(posedge CLK)
    if ($realtime > 0.0) begin
      if (rises < MAX_PULSES) begin
        released[rises] = (RA === 1'b0 || hold_time == $realtime) ? $realtime - release_time : -1.0;
        rise_time[rises] = $realtime;
      end
      rises++;
      if (BGOOD !== 1'b1)
        fail(CLK_WITHOUT_BIAS, $sformatf("CLK rose with BGOOD %b", BGOOD));
    end

  // release of C1
  always @(negedge RA) begin
    release_time = $realtime;
    #SETTLE;
    if (RDY !== 1'b1)
      fail(RDY_RISE_RELEASE, $sformatf("C1 released with RDY %b", RDY));
  end

  always @(posedge RA)
    hold_time = $realtime;

  // RDY edges
  always @(posedge RDY) begin : ready_rise
    real edge_time;
    edge_time = $realtime;
    ready_rises++;
    #SETTLE;
    $display("watch %s: RDY rose at %0.4f us", NAME, edge_time / US);
    if (CLK !== 1'b0)
      fail(RDY_RISE_CLK_LOW, $sformatf("RDY rose with CLK %b", CLK));
    if (release_time != edge_time)
      fail(RDY_RISE_RELEASE, "RDY rose without the release of C1");
  end

  always @(negedge RDY) begin
    ready_falls++;
    #SETTLE;
    if ($realtime > SETTLE && CLK !== 1'b0)
      fail(RDY_FALL_CLK_LOW, $sformatf("RDY fell with CLK %b", CLK));
  end

  // RUN and BGOOD starts
  always @(negedge RUN)
    if ($realtime > 0.0) begin
      run_falls++;
      run_fall = $realtime;
    end

  always @(posedge RUN)
    if (BGOOD !== 1'b1) bias_waiting = 1;

  always @(posedge BGOOD)
    bias_waiting = 0;

  // RDY low while stopped, before BGOOD, and in phase A without RUN and BGOOD
  always @(CLK or RDY or RUN or BGOOD) begin
    #SETTLE;
    if (RUN !== 1'b1 && RDY !== 1'b0)
      fail(RDY_STOPPED, $sformatf("RDY %b with RUN %b", RDY, RUN));
    if (bias_waiting && RDY !== 1'b0)
      fail(RDY_BEFORE_BGOOD, $sformatf("RDY %b before BGOOD", RDY));
    if (CLK === 1'b0 && (RUN !== 1'b1 || BGOOD !== 1'b1) && RDY !== 1'b0)
      fail(RDY_FALL_PHASE_A, $sformatf("RDY %b in phase A with RUN %b, BGOOD %b", RDY, RUN, BGOOD));
  end

  // compare the recorded pulses and phases A with the steady phase
  task automatic judge(input real phase_ns);
    int shortest;
    shortest = 0;
    if (pulses > MAX_PULSES || rises > MAX_PULSES)
      fail(SEQUENCE, $sformatf("%0d pulses, only %0d recorded", pulses, MAX_PULSES));
    for (int i = 0; i < pulses && i < MAX_PULSES; i++) begin
      if (width[i] < width[shortest]) shortest = i;
      if (width[i] < WHOLE * phase_ns)
        fail(PULSE_WIDTH, $sformatf("CLK pulse %0d (%s, ending at %0.4f us) is %0.4f us, phase %0.4f us", i,
                                    level[i] ? "high" : "low", ending[i] / US, width[i] / US, phase_ns / US));
    end
    for (int i = 0; i < rises && i < MAX_PULSES; i++)
      if (released[i] < 0.0)
        fail(WHOLE_PHASE_A, $sformatf("CLK rise %0d at %0.4f us with C1 held", i, rise_time[i] / US));
      else if (released[i] < WHOLE * phase_ns)
        fail(WHOLE_PHASE_A, $sformatf("CLK rise %0d at %0.4f us ends %0.4f us of C1 released", i, rise_time[i] / US,
                                      released[i] / US));
    if (pulses > 0)
      $display("watch %s: %0d pulses, %0d rises, shortest pulse %0.4f us (%s)", NAME, pulses, rises,
               width[shortest] / US, level[shortest] ? "high" : "low");
  endtask

endmodule


module kt_ctrl_tb;

  import kt_ctrl_tb_checks::*;

  localparam real WATCHDOG_US = 3000.0;
  localparam real START_US = 300.0;

  int failures [CHECKS];
  logic en = 1'b0;
  logic [6:0] code = 7'd53;
  logic clk, rdy;
  logic ramp_clk, ramp_rdy;
  real phase_ns = 0.0;
  bit main_done = 0;
  bit ramp_done = 0;

  // oscillator with EN from the bench
  koho_tick_model dut (
    .EN(en),
    .TRIM6(code[6]), .TRIM5(code[5]), .TRIM4(code[4]), .TRIM3(code[3]),
    .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]),
    .CLK(clk), .RDY(rdy)
  );

  // oscillator with EN tied high under a supply ramp, code 53
  koho_tick_model ramp (
    .EN(1'b1),
    .TRIM6(1'b0), .TRIM5(1'b1), .TRIM4(1'b1), .TRIM3(1'b0),
    .TRIM2(1'b1), .TRIM1(1'b0), .TRIM0(1'b1),
    .CLK(ramp_clk), .RDY(ramp_rdy)
  );

  kt_ctrl_tb_watch #(.NAME("main")) main_watch (
    .CLK(clk), .RDY(rdy), .RUN(dut.ctrl.RUN), .BGOOD(dut.core.BGOOD), .RA(dut.ctrl.RA)
  );
  kt_ctrl_tb_watch #(.NAME("ramp")) ramp_watch (
    .CLK(ramp_clk), .RDY(ramp_rdy), .RUN(ramp.ctrl.RUN), .BGOOD(ramp.core.BGOOD), .RA(ramp.ctrl.RA)
  );

  task automatic fail(input check_t check, input string text);
    failures[check]++;
    $display("FAIL bench %s at %0.4f us: %s", label(check), $realtime / US, text);
  endtask

  // judge the records, then print each check and the total
  task automatic finish_run();
    int total;
    check_t check;
    main_watch.judge(phase_ns);
    ramp_watch.judge(phase_ns);
    total = 0;
    for (int i = 0; i < CHECKS; i++) begin
      check = check_t'(i);
      failures[i] += main_watch.failures[i] + ramp_watch.failures[i];
      $display("check %-18s %0d", label(check), failures[i]);
      total += failures[i];
    end
    $display("failures = %0d", total);
    $finish;
  endtask

  // wait for RDY of the main oscillator, at most START_US
  task automatic wait_ready(input string text);
    fork
      wait (rdy === 1'b1);
      #(START_US * US) fail(SEQUENCE, $sformatf("%s: no RDY within %0.0f us", text, START_US));
    join_any
    disable fork;
    $display("bench: %s, RDY at %0.4f us", text, $realtime / US);
  endtask

  // steady phase from the model, the shorter of phases A and B
  task automatic measure_phase();
    phase_ns = dut.core.phase_ns_a < dut.core.phase_ns_b ? dut.core.phase_ns_a : dut.core.phase_ns_b;
    $display("bench: steady phase %0.4f us (A %0.4f us, B %0.4f us)", phase_ns / US, dut.core.phase_ns_a / US,
             dut.core.phase_ns_b / US);
    if (phase_ns < 5.0 * US || phase_ns > 50.0 * US)
      fail(SEQUENCE, $sformatf("steady phase %0.4f us is not plausible", phase_ns / US));
  endtask

  // main sequence
  initial begin : main_sequence
    bit [2:0] thermometer;
    int coarse, run_falls, ready_falls;

    $display("bench: power-up with EN low");
    #(2.0 * US);
    if (clk !== 1'b0 || rdy !== 1'b0 || dut.ctrl.RUN !== 1'b0 || dut.ctrl.RA !== 1'b1 || dut.ctrl.RB !== 1'b1)
      fail(POWER_UP, $sformatf("EN low gives CLK %b, RDY %b, RUN %b, RA %b, RB %b", clk, rdy, dut.ctrl.RUN,
                               dut.ctrl.RA, dut.ctrl.RB));

    // start, and take the steady phase once both phases have run
    $display("bench: first start");
    en = 1'b1;
    wait_ready("first start");
    repeat (3) @(posedge clk);
    measure_phase();

    // EN falls in the middle of phase A and rises 5 us later
    @(negedge clk);
    #(0.5 * phase_ns);
    $display("bench: EN falls in the middle of phase A");
    en = 1'b0;
    #(kt_ctrl_tb_checks::SETTLE);
    if (dut.ctrl.RUN !== 1'b0 || rdy !== 1'b0 || dut.ctrl.RA !== 1'b1)
      fail(STOP_PHASE_A, $sformatf("EN low in phase A leaves RUN %b, RDY %b, RA %b", dut.ctrl.RUN, rdy,
                                   dut.ctrl.RA));
    #(5.0 * US);
    en = 1'b1;
    wait_ready("restart after phase A");
    repeat (2) @(posedge clk);

    // EN falls 10 ns into phase B and rises 20 us later, after that phase
    @(posedge clk);
    #10;
    $display("bench: EN falls 10 ns into phase B, for 20 us");
    en = 1'b0;
    #(1.0 * US);
    if (dut.ctrl.RUN !== 1'b1 || clk !== 1'b1 || rdy !== 1'b1)
      fail(PHASE_B_HOLD, $sformatf("EN low 1 us into phase B leaves RUN %b, CLK %b, RDY %b", dut.ctrl.RUN, clk,
                                   rdy));
    #(19.0 * US);
    if (dut.ctrl.RUN !== 1'b0 || clk !== 1'b0 || rdy !== 1'b0)
      fail(PHASE_B_HOLD, $sformatf("EN low 20 us leaves RUN %b, CLK %b, RDY %b", dut.ctrl.RUN, clk, rdy));
    else if (main_watch.run_fall != main_watch.last_fall)
      fail(PHASE_B_HOLD, $sformatf("RUN fell at %0.4f us, the phase ended at %0.4f us", main_watch.run_fall / US,
                                   main_watch.last_fall / US));
    en = 1'b1;
    wait_ready("restart after phase B");
    repeat (2) @(posedge clk);

    // EN falls 10 ns into phase B and rises 3 us later, inside that phase
    @(posedge clk);
    #10;
    $display("bench: EN falls 10 ns into phase B, for 3 us");
    run_falls = main_watch.run_falls;
    ready_falls = main_watch.ready_falls;
    en = 1'b0;
    #(3.0 * US);
    en = 1'b1;
    @(negedge clk);
    #(kt_ctrl_tb_checks::SETTLE);
    repeat (2) @(posedge clk);
    if (main_watch.run_falls != run_falls || main_watch.ready_falls != ready_falls || rdy !== 1'b1)
      fail(PHASE_B_HOLD, $sformatf("a 3 us EN low inside phase B: %0d RUN falls, %0d RDY falls, RDY %b",
                                   main_watch.run_falls - run_falls, main_watch.ready_falls - ready_falls, rdy));

    // stop at the start of phase A, then sweep every trim code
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
        fail(TRIM, $sformatf("code %0d gives T2..T0 %b%b%b, B4..B0 %b%b%b%b%b", value, dut.core.T2, dut.core.T1,
                             dut.core.T0, dut.core.B4, dut.core.B3, dut.core.B2, dut.core.B1, dut.core.B0));
    end
    main_done = 1;
  end

  // supply ramp with EN tied high, then BGOOD dips in phase B and in phase A
  initial begin : supply_ramp
    real back;

    ramp.core.vdd = 0.0;
    $display("bench: supply ramp with EN tied high");
    for (int step = 1; step <= 120; step++) begin
      #(1.0 * US);
      ramp.core.vdd = 1.2 * step / 120.0;
      if (ramp.core.BGOOD !== 1'b1 && ramp_rdy !== 1'b0)
        fail(RDY_BEFORE_BGOOD, $sformatf("supply %0.2f V before BGOOD gives RDY %b", ramp.core.vdd, ramp_rdy));
      if (ramp.core.BGOOD !== 1'b1 && ramp_clk !== 1'b0)
        fail(CLK_WITHOUT_BIAS, $sformatf("supply %0.2f V before BGOOD gives CLK %b", ramp.core.vdd, ramp_clk));
    end
    wait (ramp_rdy === 1'b1 && phase_ns > 0.0);
    $display("bench: supply ramp, RDY at %0.4f us", $realtime / US);

    // BGOOD falls in the middle of phase B
    repeat (2) @(posedge ramp_clk);
    #(0.5 * phase_ns);
    $display("bench: supply dips to 0.8 V for 2 us in the middle of phase B");
    ramp.core.vdd = 0.8;
    #(2.0 * US);
    ramp.core.vdd = 1.2;
    if (ramp.core.BGOOD !== 1'b0 || ramp_clk !== 1'b1 || ramp_rdy !== 1'b1)
      fail(BGOOD_DIP, $sformatf("the dip in phase B leaves BGOOD %b, CLK %b, RDY %b", ramp.core.BGOOD, ramp_clk,
                                ramp_rdy));
    @(negedge ramp_clk);
    #(kt_ctrl_tb_checks::SETTLE);
    if (ramp_rdy !== 1'b0 || ramp.ctrl.RA !== 1'b1)
      fail(BGOOD_DIP, $sformatf("phase A after the dip starts with RDY %b, RA %b", ramp_rdy, ramp.ctrl.RA));
    @(posedge ramp.core.BGOOD);
    back = $realtime;
    #(kt_ctrl_tb_checks::SETTLE);
    if (ramp_rdy !== 1'b1)
      fail(BGOOD_DIP, $sformatf("RDY is %b when BGOOD returns", ramp_rdy));
    @(posedge ramp_clk);
    $display("bench: BGOOD back at %0.4f us, next CLK rise %0.4f us later", back / US, ($realtime - back) / US);
    if ($realtime - back < WHOLE * phase_ns)
      fail(BGOOD_DIP, $sformatf("first phase after BGOOD returns is %0.4f us", ($realtime - back) / US));

    // BGOOD falls in the middle of phase A
    @(negedge ramp_clk);
    #(0.5 * phase_ns);
    $display("bench: supply dips to 0.8 V for 2 us in the middle of phase A");
    ramp.core.vdd = 0.8;
    #(1.0 * US);
    if (ramp.core.BGOOD !== 1'b0 || ramp_clk !== 1'b0 || ramp_rdy !== 1'b0 || ramp.ctrl.RA !== 1'b1)
      fail(BGOOD_DIP, $sformatf("the dip in phase A leaves BGOOD %b, CLK %b, RDY %b, RA %b", ramp.core.BGOOD,
                                ramp_clk, ramp_rdy, ramp.ctrl.RA));
    #(1.0 * US);
    ramp.core.vdd = 1.2;
    wait (ramp_rdy === 1'b1);
    repeat (2) @(posedge ramp_clk);
    ramp_done = 1;
  end

  // finish when both sequences are done
  initial begin
    wait (main_done && ramp_done);
    finish_run();
  end

  // stop a run that hangs
  initial begin
    #(WATCHDOG_US * US);
    fail(SEQUENCE, $sformatf("watchdog: main %s, ramp %s", main_done ? "done" : "not done",
                             ramp_done ? "done" : "not done"));
    finish_run();
  end

endmodule
