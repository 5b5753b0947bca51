// KOHO-TICK wake-up error record
`timescale 1ns/1ps

module kt_wake_tb;

  localparam real TARGET_HZ = 32768.0;
  localparam real RECORD_S = 3600.0;
  localparam real STEP_S = 1.0e-3;
  localparam integer STEPS_PER_ROW = 10000;
  localparam integer REFERENCE_PERIODS = 8192;
  localparam real PI = 3.14159265358979;

  logic EN = 1'b0;
  logic [6:0] code;
  logic CLK, RDY;

  koho_tick_model dut (
    .EN(EN),
    .TRIM6(code[6]), .TRIM5(code[5]), .TRIM4(code[4]), .TRIM3(code[3]),
    .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]),
    .CLK(CLK), .RDY(RDY)
  );

  string profile, output_path;
  integer handle, code_value, rows;
  longint periods;
  real start_ns, last_rise_ns, reference_hz;
  bit counting = 0;

  // temperature of the profile at a time into the record
  function automatic real profile_temp(input real seconds);
    if (profile == "ramp")
      return seconds < 0.5 * RECORD_S ? 70.0 * seconds / (0.5 * RECORD_S)
                                      : 70.0 * (RECORD_S - seconds) / (0.5 * RECORD_S);
    return 31.5 - 3.5 * $cos(2.0 * PI * seconds / RECORD_S);
  endfunction

  // count periods at each rising edge
  always @(posedge CLK)
    if (counting) begin
      periods = periods + 1;
      last_rise_ns = $realtime;
    end

  task automatic write_row;
    real elapsed, error_s, drift_s;
    elapsed = 1.0e-9 * (last_rise_ns - start_ns);
    error_s = elapsed - periods / TARGET_HZ;
    drift_s = elapsed - periods / reference_hz;
    $fdisplay(handle, "%s,%.3f,%.3f,%.3f,%.6f,%.3f,%.6f", profile, elapsed, dut.core.temp_c,
              1.0e6 * error_s / elapsed, 1.0e3 * error_s, 1.0e6 * drift_s / elapsed, 1.0e3 * drift_s);
  endtask

  initial begin : record
    real first_ns;

    if (!$value$plusargs("profile=%s", profile) || (profile != "ramp" && profile != "day"))
      $fatal(1, "kt_wake_tb: +profile=ramp or +profile=day is needed");
    if (!$value$plusargs("code=%d", code_value) || code_value < 0 || code_value > 127)
      $fatal(1, "kt_wake_tb: +code=0..127 is needed");
    if (!$value$plusargs("out=%s", output_path))
      $fatal(1, "kt_wake_tb: +out=FILE is needed");
    code = code_value[6:0];
    handle = $fopen(output_path, "w");
    if (handle == 0) $fatal(1, "kt_wake_tb: cannot write %s", output_path);

    // start at 27 C and wait for RDY
    dut.core.temp_c = 27.0;
    #1000 EN = 1'b1;
    fork
      wait (RDY === 1'b1);
      begin
        #(10.0e6);
        $fatal(1, "kt_wake_tb: RDY not high 10 ms after EN");
      end
    join_any
    disable fork;

    // measure the trimmed frequency at 27 C
    @(posedge CLK) first_ns = $realtime;
    repeat (REFERENCE_PERIODS) @(posedge CLK);
    reference_hz = REFERENCE_PERIODS / (1.0e-9 * ($realtime - first_ns));
    $display("kt_wake_tb: code %0d gives %.4f Hz at 27 C, %s profile", code_value, reference_hz, profile);

    // run the profile from a rising edge
    dut.core.temp_c = profile_temp(0.0);
    @(posedge CLK);
    start_ns = $realtime;
    last_rise_ns = start_ns;
    periods = 0;
    counting = 1;
    rows = 0;
    for (int step = 1; step <= $rtoi(RECORD_S / STEP_S); step++) begin
      #(1.0e9 * STEP_S);
      dut.core.temp_c = profile_temp(step * STEP_S);
      if (step % STEPS_PER_ROW == 0) begin
        write_row();
        rows = rows + 1;
        if (rows % 36 == 0) $display("kt_wake_tb: %0d s of %0d", step / 1000, $rtoi(RECORD_S));
      end
    end
    $fclose(handle);
    $display("kt_wake_tb: reference_hz = %.6f", reference_hz);
    $display("kt_wake_tb: periods = %0d", periods);
    $finish;
  end

endmodule
