// KOHO-TICK control logic testbench
`timescale 1ns/1ps

package kt_ctrl_tb_checks;

  typedef enum int {
    KNOWN, POWER_UP, WHOLE_PHASE_A, PULSE_WIDTH, CLK_WITHOUT_BIAS,
    RDY_STOPPED, RDY_BEFORE_BGOOD, RDY_RISE_RELEASE, RDY_RISE_CLK_LOW,
    RDY_FALL_PHASE_A, RDY_FALL_CLK_LOW, RDY_BGOOD_LOW, RUN_FALL,
    STOP_PHASE_A, EN_PULSE_A, SWAP_RACE, STOP_FIRST_PHASE_A, PHASE_B_HOLD,
    BGOOD_DIP, BGOOD_END_A, STARTUP_PHASE_B, POWER_UP_CMP_LOW,
    TRIM, SEQUENCE, CHECKS
  } check_t;

  localparam real US = 1000.0;
  localparam real PS = 0.001;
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


// CLK, RDY, RUN and release watch of one oscillator
module kt_ctrl_tb_watch #(parameter string NAME = "main") (
  input logic CLK,
  input logic RDY,
  input logic RUN,
  input logic BGOOD,
  input logic RA
);

  // Icarus does not resolve a wildcard import inside a delay, so every delay
  // names the package.
  import kt_ctrl_tb_checks::*;

  localparam int MAX_PULSES = 512;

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
  real last_rise = -1.0;
  real run_fall = -1.0;
  real ready_rise = -1.0;
  real ready_fall = -1.0;
  real bgood_fall = -1.0;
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
    #(kt_ctrl_tb_checks::SETTLE);
    check_known();
  end

  always @(CLK or RDY or RUN or RA)
    if ($realtime > 0.0) begin
      #(kt_ctrl_tb_checks::SETTLE);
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
      else last_rise = $realtime;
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
    #(kt_ctrl_tb_checks::SETTLE);
    if (RDY !== 1'b1)
      fail(RDY_RISE_RELEASE, $sformatf("C1 released with RDY %b", RDY));
  end

  always @(posedge RA)
    hold_time = $realtime;

  // RDY rises with CLK low, at the release of C1 or at the start of phase A
  always @(posedge RDY)
    if ($realtime > 0.0) begin : ready_rise_edge
      real edge_time;
      edge_time = $realtime;
      ready_rises++;
      ready_rise = edge_time;
      #(kt_ctrl_tb_checks::SETTLE);
      $display("watch %s: RDY rose at %0.4f us", NAME, edge_time / US);
      if (CLK !== 1'b0)
        fail(RDY_RISE_CLK_LOW, $sformatf("RDY rose with CLK %b", CLK));
      if (release_time != edge_time && last_fall != edge_time)
        fail(RDY_RISE_RELEASE, "RDY rose without the release of C1 or the start of phase A");
    end

  // RDY falls with CLK low, or at once when BGOOD falls
  always @(negedge RDY)
    if ($realtime > 0.0) begin : ready_fall_edge
      real edge_time;
      edge_time = $realtime;
      ready_falls++;
      ready_fall = edge_time;
      #(kt_ctrl_tb_checks::SETTLE);
      if (CLK !== 1'b0 && bgood_fall != edge_time)
        fail(RDY_FALL_CLK_LOW, $sformatf("RDY fell with CLK %b and BGOOD %b", CLK, BGOOD));
    end

  // RUN falls only at a CMP rise or while BGOOD is low
  always @(negedge RUN)
    if ($realtime > 0.0) begin : run_fall_edge
      real edge_time;
      logic bias;
      edge_time = $realtime;
      bias = BGOOD;
      run_falls++;
      run_fall = edge_time;
      #(kt_ctrl_tb_checks::SETTLE);
      if (last_fall != edge_time && bias === 1'b1 && bgood_fall != edge_time)
        fail(RUN_FALL, $sformatf("RUN fell with CLK %b and BGOOD high", CLK));
    end

  // bias starts and falls
  always @(posedge RUN)
    if (BGOOD !== 1'b1) bias_waiting = 1;

  always @(posedge BGOOD)
    bias_waiting = 0;

  always @(negedge BGOOD)
    if ($realtime > 0.0) bgood_fall = $realtime;

  // RDY low while stopped, before BGOOD, while BGOOD is low, and in phase A without RUN
  always @(CLK or RDY or RUN or BGOOD) begin
    #(kt_ctrl_tb_checks::SETTLE);
    if (RUN !== 1'b1 && RDY !== 1'b0)
      fail(RDY_STOPPED, $sformatf("RDY %b with RUN %b", RDY, RUN));
    if (bias_waiting && RDY !== 1'b0)
      fail(RDY_BEFORE_BGOOD, $sformatf("RDY %b before BGOOD", RDY));
    if (BGOOD !== 1'b1 && RDY !== 1'b0)
      fail(RDY_BGOOD_LOW, $sformatf("RDY %b with BGOOD %b", RDY, BGOOD));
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

  localparam real WATCHDOG_US = 8000.0;
  localparam real START_US = 300.0;
  localparam real DIRECT_PHASE_US = 15.0;

  int failures [CHECKS];
  logic en = 1'b0;
  logic [6:0] code = 7'd53;
  logic clk, rdy;
  logic ramp_clk, ramp_rdy;
  real phase_ns = 0.0;
  bit main_done = 0;
  bit ramp_done = 0;
  bit direct_done = 0;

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

  // logic alone with CMP from the bench, powered up with CMP high and with CMP low
  logic direct_cmp = 1'b1;
  logic direct_bgood = 1'b0;
  logic direct_run, direct_pa, direct_pb, direct_ra, direct_rb, direct_clk, direct_rdy;
  logic direct_t0, direct_t1, direct_t2;
  kt_ctrl direct (
    .EN(1'b1), .BGOOD(direct_bgood), .CMP(direct_cmp), .TRIM6(1'b0), .TRIM5(1'b1),
    .RUN(direct_run), .PA(direct_pa), .PB(direct_pb), .RA(direct_ra), .RB(direct_rb),
    .T0(direct_t0), .T1(direct_t1), .T2(direct_t2), .CLK(direct_clk), .RDY(direct_rdy)
  );

  logic low_cmp = 1'b0;
  logic low_bgood = 1'b0;
  logic low_run, low_pa, low_pb, low_ra, low_rb, low_clk, low_rdy;
  logic low_t0, low_t1, low_t2;
  kt_ctrl direct_low (
    .EN(1'b1), .BGOOD(low_bgood), .CMP(low_cmp), .TRIM6(1'b0), .TRIM5(1'b1),
    .RUN(low_run), .PA(low_pa), .PB(low_pb), .RA(low_ra), .RB(low_rb),
    .T0(low_t0), .T1(low_t1), .T2(low_t2), .CLK(low_clk), .RDY(low_rdy)
  );

  // logic alone with EN low while CMP lags a supply ramp low
  logic lag_cmp = 1'b0;
  logic lag_run, lag_pa, lag_pb, lag_ra, lag_rb, lag_clk, lag_rdy;
  logic lag_t0, lag_t1, lag_t2;
  kt_ctrl direct_lag (
    .EN(1'b0), .BGOOD(1'b0), .CMP(lag_cmp), .TRIM6(1'b0), .TRIM5(1'b1),
    .RUN(lag_run), .PA(lag_pa), .PB(lag_pb), .RA(lag_ra), .RB(lag_rb),
    .T0(lag_t0), .T1(lag_t1), .T2(lag_t2), .CLK(lag_clk), .RDY(lag_rdy)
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
      $display("check %-20s %0d", label(check), failures[i]);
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

  // equal times, to the time precision
  function automatic bit same_time(input real first, input real second);
    return first - second < 0.5 * PS && second - first < 0.5 * PS;
  endfunction

  // time limit of a wait, START_US until the steady phase is known
  function automatic real bound(input real phases);
    return phase_ns > 0.0 ? phases * phase_ns : START_US * US;
  endfunction

  // wait for RUN of the main oscillator to fall, at most three phases
  task automatic wait_stop(input string text);
    fork
      wait (dut.ctrl.RUN === 1'b0);
      #(bound(3.0)) fail(SEQUENCE, $sformatf("%s: RUN still high after three phases", text));
    join_any
    disable fork;
  endtask

  // wait for the next CLK edge of the main oscillator, at most three phases
  task automatic next_clk(input logic rising, input string text);
    fork
      if (rising) @(posedge clk);
      else @(negedge clk);
      #(bound(3.0)) fail(SEQUENCE, $sformatf("%s: no CLK %s within three phases", text, rising ? "rise" : "fall"));
    join_any
    disable fork;
  endtask

  // restart the main oscillator and run two steady periods
  task automatic restart(input string text);
    #(5.0 * US);
    en = 1'b1;
    wait_ready(text);
    repeat (2) next_clk(1'b1, text);
  endtask

  // steady phase from the model, the shorter of phases A and B
  task automatic measure_phase();
    phase_ns = dut.core.phase_ns_a < dut.core.phase_ns_b ? dut.core.phase_ns_a : dut.core.phase_ns_b;
    $display("bench: steady phase %0.4f us (A %0.4f us, B %0.4f us)", phase_ns / US, dut.core.phase_ns_a / US,
             dut.core.phase_ns_b / US);
    if (phase_ns < 5.0 * US || phase_ns > 50.0 * US)
      fail(SEQUENCE, $sformatf("steady phase %0.4f us is not plausible", phase_ns / US));
  endtask

  // check that RUN stays high up to the CLK fall that ends the next phase B,
  // and falls there with RDY
  task automatic expect_stop_after_phase_b(input check_t check, input string text);
    int run_falls;
    real fall_time;
    run_falls = main_watch.run_falls;
    if (clk !== 1'b1) next_clk(1'b1, text);
    #(kt_ctrl_tb_checks::SETTLE);
    if (dut.ctrl.RUN !== 1'b1 || clk !== 1'b1 || rdy !== 1'b1 || main_watch.run_falls != run_falls)
      fail(check, $sformatf("%s: phase B starts with RUN %b, CLK %b, RDY %b after %0d RUN falls", text,
                            dut.ctrl.RUN, clk, rdy, main_watch.run_falls - run_falls));
    next_clk(1'b0, text);
    fall_time = $realtime;
    #(kt_ctrl_tb_checks::SETTLE);
    if (dut.ctrl.RUN !== 1'b0 || rdy !== 1'b0 || main_watch.run_falls != run_falls + 1)
      fail(check, $sformatf("%s: phase B ends with RUN %b, RDY %b after %0d RUN falls", text, dut.ctrl.RUN, rdy,
                            main_watch.run_falls - run_falls));
    else if (main_watch.run_fall != fall_time || main_watch.ready_fall != fall_time)
      fail(check, $sformatf("%s: phase B ended at %0.4f us, RUN fell at %0.4f us, RDY at %0.4f us", text,
                            fall_time / US, main_watch.run_fall / US, main_watch.ready_fall / US));
    else
      $display("bench: %s, RUN and RDY fell at the end of phase B, %0.4f us", text, fall_time / US);
  endtask

  // time in whole ps
  function automatic longint to_ps(input real time_ns);
    return longint'(time_ns / PS);
  endfunction

  // EN falls at a phase swap plus an offset
  // RELEASE times the swap from the release that starts its phase, with the
  // model's own phase time, so an offset of zero falls in the time step of the
  // CMP edge. AHEAD schedules the fall from the phase before, so that it runs
  // ahead of the CMP edge in that time step, and EVENT waits for the edge.
  localparam int RELEASE = 0, AHEAD = 1, EVENT = 2;

  task automatic fall_at_swap(input logic into_b, input real offset, input int mode, input string text,
                              output real swap);
    real fall, edge_time;
    longint start, target;

    // find the swap
    if (into_b ^ (mode == AHEAD)) begin
      if (clk !== 1'b0) next_clk(1'b0, text);
      wait (dut.ctrl.RA === 1'b0);
    end else begin
      if (clk !== 1'b1) next_clk(1'b1, text);
      wait (dut.ctrl.RB === 1'b0);
    end
    start = to_ps($realtime);
    target = start + to_ps(dut.core.phase_ns(~into_b));
    if (mode == AHEAD) target += to_ps(dut.core.phase_ns(into_b));
    swap = target * PS;

    // drop EN
    if (mode == EVENT) begin
      if (into_b) @(negedge dut.core.CMP);
      else @(posedge dut.core.CMP);
      if (offset > 0.0) #(offset);
    end else begin
      #((target - start) * PS + offset);
    end
    en = 1'b0;
    fall = $realtime;
    $display("bench: %s, EN fell %0.3f ns from the CMP %s, CMP %b at the fall", text, fall - swap,
             into_b ? "fall" : "rise", dut.core.CMP);
    if (!same_time(fall - swap, offset))
      fail(SEQUENCE, $sformatf("%s: EN fell %0.4f ns from the swap, %0.4f ns intended", text, fall - swap, offset));
    if (mode == AHEAD && dut.core.CMP !== into_b)
      fail(SEQUENCE, $sformatf("%s: EN fell after the CMP edge", text));

    // check that the swap came at the time it was predicted
    if (swap > $realtime) #(swap - $realtime);
    #(kt_ctrl_tb_checks::SETTLE);
    edge_time = into_b ? main_watch.last_rise : main_watch.last_fall;
    if (!same_time(edge_time, swap) && edge_time > swap - 1.0 && edge_time < swap + 1.0)
      fail(SEQUENCE, $sformatf("%s: the swap came at %0.6f us, %0.6f us predicted", text, edge_time / US, swap / US));
  endtask

  // EN low across a swap from phase A into phase B
  task automatic race_into_b(input real offset, input int mode, input string text);
    real swap;
    $display("bench: %s", text);
    fall_at_swap(1'b1, offset, mode, text, swap);
    expect_stop_after_phase_b(SWAP_RACE, text);
    restart(text);
  endtask

  // EN low across a swap from phase B into phase A
  // RUN falls at this swap if EN fell in phase B and at the next one if EN
  // fell in phase A. In the same time step either is right.
  task automatic race_into_a(input real offset, input int mode, input string text);
    int run_falls;
    real swap;
    $display("bench: %s", text);
    run_falls = main_watch.run_falls;
    fall_at_swap(1'b0, offset, mode, text, swap);
    if (clk === 1'b1) next_clk(1'b0, text);
    #(kt_ctrl_tb_checks::SETTLE);
    if (dut.ctrl.RUN === 1'b0) begin
      if (offset > 0.0 || !same_time(main_watch.run_fall, swap) || main_watch.run_falls != run_falls + 1)
        fail(SWAP_RACE, $sformatf("%s: RUN fell at %0.4f us, the swap was at %0.4f us", text,
                                  main_watch.run_fall / US, swap / US));
      else
        $display("bench: %s, RUN fell at this swap", text);
    end else if (offset < 0.0 || mode == AHEAD) begin
      fail(SWAP_RACE, $sformatf("%s: RUN %b after the swap, EN fell in phase B", text, dut.ctrl.RUN));
    end else begin
      expect_stop_after_phase_b(SWAP_RACE, text);
    end
    restart(text);
  endtask

  // EN falls a delay after the release of C1 in the first phase A of a run
  // This phase A follows no phase B in which EN was taken, and the same rules
  // must hold in it. AHEAD schedules the fall from the rise of EN, with the
  // model's bias start, so that it runs ahead of a CMP edge in its time step.
  task automatic first_phase_a(input real delay, input int mode, input string text);
    #(5.0 * US);
    $display("bench: %s", text);
    en = 1'b1;
    if (mode == AHEAD) begin
      #((to_ps(1.0e9 * dut.core.bias_start) + to_ps(delay)) * PS);
      if (dut.ctrl.RA !== 1'b0 || !same_time($realtime - main_watch.release_time, delay))
        fail(SEQUENCE, $sformatf("%s: C1 released at %0.4f us, %0.4f us expected", text,
                                 main_watch.release_time / US, ($realtime - delay) / US));
    end else begin
      wait_ready(text);
      wait (dut.ctrl.RA === 1'b0);
      #(delay);
    end
    en = 1'b0;
    $display("bench: %s, EN fell %0.4f us after the release, CMP %b at the fall", text,
             ($realtime - main_watch.release_time) / US, dut.core.CMP);
    #(kt_ctrl_tb_checks::SETTLE);
    if (dut.ctrl.RUN !== 1'b1 || rdy !== 1'b1)
      fail(STOP_FIRST_PHASE_A, $sformatf("%s: RUN %b, RDY %b, CLK %b", text, dut.ctrl.RUN, rdy, clk));
    else
      expect_stop_after_phase_b(STOP_FIRST_PHASE_A, text);
    wait_stop(text);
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
    repeat (3) next_clk(1'b1, "first start");
    measure_phase();

    // EN low for 5 us in the middle of phase A, back before phase B
    next_clk(1'b0, "EN pulse in phase A");
    #(0.5 * phase_ns);
    $display("bench: EN low for 5 us in the middle of phase A");
    run_falls = main_watch.run_falls;
    ready_falls = main_watch.ready_falls;
    en = 1'b0;
    #(5.0 * US);
    en = 1'b1;
    #(kt_ctrl_tb_checks::SETTLE);
    if (dut.ctrl.RUN !== 1'b1 || rdy !== 1'b1 || dut.ctrl.RA !== 1'b0 || clk !== 1'b0)
      fail(EN_PULSE_A, $sformatf("EN low for 5 us in phase A leaves RUN %b, RDY %b, RA %b, CLK %b", dut.ctrl.RUN,
                                 rdy, dut.ctrl.RA, clk));
    repeat (2) next_clk(1'b1, "EN pulse in phase A");
    if (main_watch.run_falls != run_falls || main_watch.ready_falls != ready_falls || rdy !== 1'b1)
      fail(EN_PULSE_A, $sformatf("EN low for 5 us in phase A: %0d RUN falls, %0d RDY falls, RDY %b",
                                 main_watch.run_falls - run_falls, main_watch.ready_falls - ready_falls, rdy));

    // EN falls in the middle of phase A and stays low
    next_clk(1'b0, "stop in phase A");
    #(0.5 * phase_ns);
    $display("bench: EN falls in the middle of phase A");
    en = 1'b0;
    #(kt_ctrl_tb_checks::SETTLE);
    if (dut.ctrl.RUN !== 1'b1 || rdy !== 1'b1 || dut.ctrl.RA !== 1'b0)
      fail(STOP_PHASE_A, $sformatf("EN low in phase A leaves RUN %b, RDY %b, RA %b", dut.ctrl.RUN, rdy,
                                   dut.ctrl.RA));
    expect_stop_after_phase_b(STOP_PHASE_A, "stop in phase A");
    restart("restart after phase A");

    // EN falls 10 ns into phase B and rises 20 us later, after that phase
    next_clk(1'b1, "stop in phase B");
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
    repeat (2) next_clk(1'b1, "restart after phase B");

    // EN falls 10 ns into phase B and rises 3 us later, inside that phase
    next_clk(1'b1, "EN pulse in phase B");
    #10;
    $display("bench: EN falls 10 ns into phase B, for 3 us");
    run_falls = main_watch.run_falls;
    ready_falls = main_watch.ready_falls;
    en = 1'b0;
    #(3.0 * US);
    en = 1'b1;
    next_clk(1'b0, "EN pulse in phase B");
    #(kt_ctrl_tb_checks::SETTLE);
    repeat (2) next_clk(1'b1, "EN pulse in phase B");
    if (main_watch.run_falls != run_falls || main_watch.ready_falls != ready_falls || rdy !== 1'b1)
      fail(PHASE_B_HOLD, $sformatf("a 3 us EN low inside phase B: %0d RUN falls, %0d RDY falls, RDY %b",
                                   main_watch.run_falls - run_falls, main_watch.ready_falls - ready_falls, rdy));

    // EN falls around the swap from phase A into phase B
    race_into_b(-1.0, RELEASE, "EN falls 1 ns before CMP falls");
    race_into_b(-PS, RELEASE, "EN falls 1 ps before CMP falls");
    race_into_b(0.0, AHEAD, "EN falls in the time step of the CMP fall, ahead of it");
    race_into_b(0.0, RELEASE, "EN falls in the time step of the CMP fall");
    race_into_b(0.0, EVENT, "EN falls in the time step of the CMP fall, after it");
    race_into_b(PS, EVENT, "EN falls 1 ps after CMP falls");
    race_into_b(1.0, EVENT, "EN falls 1 ns after CMP falls");

    // EN falls around the swap from phase B into phase A
    race_into_a(-1.0, RELEASE, "EN falls 1 ns before CMP rises");
    race_into_a(-PS, RELEASE, "EN falls 1 ps before CMP rises");
    race_into_a(0.0, AHEAD, "EN falls in the time step of the CMP rise, ahead of it");
    race_into_a(0.0, RELEASE, "EN falls in the time step of the CMP rise");
    race_into_a(0.0, EVENT, "EN falls in the time step of the CMP rise, after it");
    race_into_a(PS, EVENT, "EN falls 1 ps after CMP rises");
    race_into_a(1.0, EVENT, "EN falls 1 ns after CMP rises");

    // EN falls in the first phase A of a run, in its middle and at its end
    next_clk(1'b1, "first phase A");
    next_clk(1'b0, "first phase A");
    en = 1'b0;
    wait_stop("first phase A");
    first_phase_a(0.5 * phase_ns, RELEASE, "EN falls in the middle of the first phase A");
    first_phase_a(dut.core.phase_ns(1'b0) - PS, RELEASE, "EN falls 1 ps before the first CMP fall");
    first_phase_a(dut.core.phase_ns(1'b0), AHEAD, "EN falls in the time step of the first CMP fall, ahead of it");
    first_phase_a(dut.core.phase_ns(1'b0), RELEASE, "EN falls in the time step of the first CMP fall");
    restart("restart after the first phase A");

    // stop, then sweep every trim code
    en = 1'b0;
    wait_stop("stop for the trim sweep");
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

  // BGOOD of the ramp copy falls at a phase swap plus an offset
  // The supply is cut bgood_fall earlier, so an offset of zero puts the BGOOD
  // fall in the time step of the CMP fall. The supply returns 2 us later.
  task automatic bgood_at_swap(input real offset, input string text);
    real swap, cut, back;
    int rises;
    $display("bench: %s", text);
    @(negedge ramp_clk);
    wait (ramp.ctrl.RA === 1'b0);
    swap = $realtime + ramp.core.phase_ns(1'b0);
    #(swap - $realtime + offset - 1.0e9 * ramp.core.bgood_fall);
    ramp.core.vdd = 0.8;
    cut = $realtime;
    wait (ramp.core.BGOOD === 1'b0);
    if (!same_time($realtime - swap, offset))
      fail(SEQUENCE, $sformatf("%s: BGOOD fell %0.4f ns from the swap, %0.4f ns intended", text, $realtime - swap,
                               offset));
    #(kt_ctrl_tb_checks::SETTLE);
    rises = ramp_watch.ready_rises;
    if (ramp_rdy !== 1'b0)
      fail(BGOOD_END_A, $sformatf("%s: RDY %b after BGOOD fell", text, ramp_rdy));
    #(cut + 2.0 * US - $realtime);
    ramp.core.vdd = 1.2;
    fork
      wait (ramp.core.BGOOD === 1'b1);
      #(START_US * US) fail(SEQUENCE, $sformatf("%s: BGOOD not back within %0.0f us", text, START_US));
    join_any
    disable fork;
    back = $realtime;
    if (ramp_watch.ready_rises != rises || ramp_rdy !== 1'b0)
      fail(BGOOD_END_A, $sformatf("%s: RDY %b and %0d RDY rises before BGOOD returned", text, ramp_rdy,
                                  ramp_watch.ready_rises - rises));
    fork
      wait (ramp_rdy === 1'b1);
      #(bound(3.0)) fail(SEQUENCE, $sformatf("%s: no RDY within three phases of BGOOD", text));
    join_any
    disable fork;
    #(kt_ctrl_tb_checks::SETTLE);
    if (ramp_clk !== 1'b0 || ramp.core.BGOOD !== 1'b1 || ramp_watch.ready_rises != rises + 1 ||
        (ramp_watch.ready_rise != ramp_watch.release_time && ramp_watch.ready_rise != ramp_watch.last_fall))
      fail(BGOOD_END_A, $sformatf("%s: RDY rose at %0.4f us with CLK %b, BGOOD %b, C1 released at %0.4f us", text,
                                  ramp_watch.ready_rise / US, ramp_clk, ramp.core.BGOOD,
                                  ramp_watch.release_time / US));
    else
      $display("bench: %s, RDY back %0.4f us after BGOOD", text, (ramp_watch.ready_rise - back) / US);
    repeat (2) @(posedge ramp_clk);
  endtask

  // supply ramp with EN tied high, then BGOOD dips
  initial begin : supply_ramp
    real back, fall;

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
    wait (ramp.core.BGOOD === 1'b0);
    fall = $realtime;
    #(kt_ctrl_tb_checks::SETTLE);
    if (ramp_clk !== 1'b1 || ramp_rdy !== 1'b0 || ramp.ctrl.RB !== 1'b1)
      fail(BGOOD_DIP, $sformatf("BGOOD low in phase B gives CLK %b, RDY %b, RB %b", ramp_clk, ramp_rdy,
                                ramp.ctrl.RB));
    #(fall + 2.0 * US - $realtime);
    ramp.core.vdd = 1.2;
    if (ramp.core.BGOOD !== 1'b0 || ramp_clk !== 1'b1 || ramp_rdy !== 1'b0 || ramp.ctrl.RB !== 1'b1)
      fail(BGOOD_DIP, $sformatf("the dip in phase B leaves BGOOD %b, CLK %b, RDY %b, RB %b", ramp.core.BGOOD,
                                ramp_clk, ramp_rdy, ramp.ctrl.RB));
    fork
      wait (ramp.core.BGOOD === 1'b1);
      #(START_US * US) fail(SEQUENCE, $sformatf("BGOOD not back within %0.0f us", START_US));
    join_any
    disable fork;
    back = $realtime;
    #(kt_ctrl_tb_checks::SETTLE);
    if (ramp_clk !== 1'b1 || ramp_rdy !== 1'b0 || ramp.ctrl.RB !== 1'b0)
      fail(BGOOD_DIP, $sformatf("BGOOD back in phase B gives CLK %b, RDY %b, RB %b", ramp_clk, ramp_rdy,
                                ramp.ctrl.RB));
    @(negedge ramp_clk);
    $display("bench: BGOOD back at %0.4f us, CLK fell %0.4f us later", back / US, ($realtime - back) / US);
    if ($realtime - back < WHOLE * phase_ns)
      fail(BGOOD_DIP, $sformatf("CLK fell %0.4f us after BGOOD returned", ($realtime - back) / US));
    if ($realtime - back > ramp.core.phase_ns(1'b1) + 1.0)
      fail(BGOOD_DIP, $sformatf("phase B ran %0.4f us after BGOOD returned, the ramp takes %0.4f us",
                                ($realtime - back) / US, ramp.core.phase_ns(1'b1) / US));
    #(kt_ctrl_tb_checks::SETTLE);
    if (ramp_rdy !== 1'b1 || ramp_watch.ready_rise != ramp_watch.last_fall)
      fail(BGOOD_DIP, $sformatf("phase A after the dip starts with RDY %b, RDY rose at %0.4f us", ramp_rdy,
                                ramp_watch.ready_rise / US));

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

    // BGOOD falls around the end of phase A
    bgood_at_swap(-1.0, "BGOOD falls 1 ns before the end of phase A");
    bgood_at_swap(-PS, "BGOOD falls 1 ps before the end of phase A");
    bgood_at_swap(0.0, "BGOOD falls in the time step of the CMP fall");
    bgood_at_swap(PS, "BGOOD falls 1 ps after the CMP fall");
    bgood_at_swap(1.0, "BGOOD falls 1 ns after the CMP fall");
    ramp_done = 1;
  end

  // RDY of the logic alone rises only with CLK low and BGOOD high
  always @(posedge direct_rdy)
    if ($realtime > 0.0) begin
      #(kt_ctrl_tb_checks::SETTLE);
      if (direct_clk !== 1'b0 || direct_bgood !== 1'b1)
        fail(RDY_RISE_CLK_LOW, $sformatf("RDY of the logic alone rose with CLK %b, BGOOD %b", direct_clk,
                                         direct_bgood));
    end

  always @(posedge low_rdy)
    if ($realtime > 0.0) begin
      #(kt_ctrl_tb_checks::SETTLE);
      if (low_clk !== 1'b0 || low_bgood !== 1'b1)
        fail(RDY_RISE_CLK_LOW, $sformatf("RDY of the logic alone rose with CLK %b, BGOOD %b", low_clk, low_bgood));
    end

  // BGOOD of the logic alone falls while the comparator swaps into phase B
  // The model cannot give a swap that the comparator began before BGOOD fell.
  task automatic direct_swap(input real lead, input bit cmp_first, input string text);
    $display("bench: logic alone, %s", text);
    #(DIRECT_PHASE_US * US);
    if (cmp_first) begin
      direct_cmp = 1'b0;
      direct_bgood = 1'b0;
    end else begin
      direct_bgood = 1'b0;
      #(lead);
      direct_cmp = 1'b0;
    end
    #(kt_ctrl_tb_checks::SETTLE);
    if (direct_rdy !== 1'b0 || direct_rb !== 1'b1 || direct_clk !== 1'b1)
      fail(BGOOD_END_A, $sformatf("logic alone, %s: RDY %b, RB %b, CLK %b", text, direct_rdy, direct_rb, direct_clk));
    #(5.0 * US);
    direct_bgood = 1'b1;
    #(kt_ctrl_tb_checks::SETTLE);
    if (direct_rdy !== 1'b0 || direct_rb !== 1'b0)
      fail(BGOOD_END_A, $sformatf("logic alone, %s: BGOOD back in phase B gives RDY %b, RB %b", text, direct_rdy,
                                  direct_rb));
    #(DIRECT_PHASE_US * US - 5.0 * US - lead - 2.0 * kt_ctrl_tb_checks::SETTLE);
    if (direct_rdy !== 1'b0)
      fail(BGOOD_END_A, $sformatf("logic alone, %s: RDY %b at the end of phase B", text, direct_rdy));
    direct_cmp = 1'b1;
    #(kt_ctrl_tb_checks::SETTLE);
    if (direct_rdy !== 1'b1 || direct_ra !== 1'b0)
      fail(BGOOD_END_A, $sformatf("logic alone, %s: phase A starts with RDY %b, RA %b", text, direct_rdy, direct_ra));
  endtask

  // start-up phases B before BGOOD, and swaps that BGOOD cuts, on the logic alone
  initial begin : logic_alone
    #(1.0 * US);
    $display("bench: logic alone, power-up with CMP low and BGOOD low");
    if (low_rdy !== 1'b0 || low_rb !== 1'b1 || low_ra !== 1'b1 || low_run !== 1'b1 || low_clk !== 1'b1)
      fail(POWER_UP_CMP_LOW, $sformatf("CMP low and BGOOD low give RDY %b, RB %b, RA %b, RUN %b, CLK %b", low_rdy,
                                       low_rb, low_ra, low_run, low_clk));
    if (lag_clk !== 1'b0 || lag_rdy !== 1'b0 || lag_ra !== 1'b1 || lag_rb !== 1'b1)
      fail(POWER_UP_CMP_LOW, $sformatf("EN low with CMP lagging low gives CLK %b, RDY %b, RA %b, RB %b", lag_clk,
                                       lag_rdy, lag_ra, lag_rb));
    lag_cmp = 1'b1;
    #(kt_ctrl_tb_checks::SETTLE);
    if (lag_clk !== 1'b0 || lag_rdy !== 1'b0 || lag_run !== 1'b0)
      fail(POWER_UP_CMP_LOW, $sformatf("EN low once CMP is up gives CLK %b, RDY %b, RUN %b", lag_clk, lag_rdy,
                                       lag_run));
    if (direct_rdy !== 1'b0 || direct_ra !== 1'b1 || direct_rb !== 1'b1)
      fail(STARTUP_PHASE_B, $sformatf("CMP high and BGOOD low give RDY %b, RA %b, RB %b", direct_rdy, direct_ra,
                                      direct_rb));

    // CMP falls while C1 is held, before BGOOD
    $display("bench: logic alone, CMP falls while C1 is held");
    direct_cmp = 1'b0;
    #(2.0 * US);
    low_bgood = 1'b1;
    direct_bgood = 1'b1;
    #(kt_ctrl_tb_checks::SETTLE);
    if (direct_rdy !== 1'b0 || direct_rb !== 1'b0 || low_rdy !== 1'b0 || low_rb !== 1'b0)
      fail(STARTUP_PHASE_B, $sformatf("BGOOD in that phase B gives RDY %b, RB %b, and %b, %b after CMP low",
                                      direct_rdy, direct_rb, low_rdy, low_rb));
    #(DIRECT_PHASE_US * US);
    if (direct_rdy !== 1'b0 || low_rdy !== 1'b0)
      fail(STARTUP_PHASE_B, $sformatf("RDY %b and %b at the end of that phase B", direct_rdy, low_rdy));
    direct_cmp = 1'b1;
    low_cmp = 1'b1;
    #(kt_ctrl_tb_checks::SETTLE);
    if (direct_rdy !== 1'b1 || direct_ra !== 1'b0 || low_rdy !== 1'b1 || low_ra !== 1'b0)
      fail(STARTUP_PHASE_B, $sformatf("the next phase A starts with RDY %b, RA %b, and %b, %b after CMP low",
                                      direct_rdy, direct_ra, low_rdy, low_ra));

    // one steady period, then BGOOD falls as the comparator swaps
    #(DIRECT_PHASE_US * US);
    direct_cmp = 1'b0;
    #(DIRECT_PHASE_US * US);
    direct_cmp = 1'b1;
    direct_swap(0.5, 0, "BGOOD falls 0.5 ns before CMP falls");
    direct_swap(0.0, 0, "BGOOD falls in the time step of the CMP fall, before it");
    direct_swap(0.0, 1, "BGOOD falls in the time step of the CMP fall, after it");
    direct_done = 1;
  end

  // finish when every sequence is done
  initial begin
    wait (main_done && ramp_done && direct_done);
    finish_run();
  end

  // stop a run that hangs
  initial begin
    #(WATCHDOG_US * US);
    fail(SEQUENCE, $sformatf("watchdog: main %s, ramp %s, logic alone %s", main_done ? "done" : "not done",
                             ramp_done ? "done" : "not done", direct_done ? "done" : "not done"));
    finish_run();
  end

endmodule
