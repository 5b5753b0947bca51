// KOHO-TICK analog core model
`timescale 1ns/1ps

module kt_osc (
  input  logic RUN, PA, PB, RA, RB,
  input  logic T0, T1, T2,
  input  logic B0, B1, B2, B3, B4,
  output logic CMP,
  output logic BGOOD
);

  // operating conditions, set by a bench through hierarchical reference
  real temp_c = 27.0;
  real vdd = 1.2;

  // parameters at temp_ref, tt defaults
  real temp_ref = 27.0;
  real r_base = 5.296e6;      // shorted string
  real r_seg0 = 0.922e6;      // coarse segments in thermometer order
  real r_seg1 = 1.083e6;
  real r_seg2 = 1.272e6;
  real tc_r = 0.0;            // 1/K
  real c_base = 2.167e-12;    // whole node at fine code 0, mirror drain included
  real c_lsb = 12.0e-15;
  real tc_c = 0.0;
  real i_r = 40.0e-9;
  real tc_i_r = 3.3e-3;
  real v_r_shift = 0.0;       // resistor node at the decisions, relative to I_R * R
  real tc_v_r_shift = 0.0;
  real ratio = 1.0;           // I_C / I_R with the ramp at 0 V
  real tc_ratio = 0.0;
  real ic_slope = 0.0;        // relative change of I_C per volt on the ramp
  real r_on = 4.0e3;          // reset switch, sets the residue I_C * r_on
  real tc_r_on = 0.0;
  real q_release = 0.0;       // charge that the reset switch leaves on the node as it opens
  real tc_q_release = 0.0;    // C/K
  real v_os = 0.0;            // effective offset, lengthens phase A
  real tc_v_os = 0.0;         // V/K
  real t_d = 90.0e-9;         // comparator, Schmitt trigger and drivers
  real tc_t_d = 0.0;
  real t_release = 0.0;       // logic release delay not in the gate models
  real bias_start = 80.0e-6;
  real bgood_fall = 0.6e-9;   // RUN fall or supply loss to the BGOOD fall
  real vdd_min = 0.9;

  // per-phase scratch
  real phase_ns_a, phase_ns_b;

  // read the parameter file
  initial begin : read_params
    string path, line, name, text;
    real value;
    integer fd, count, number;
    bit ok;

    CMP = 1'b1;
    BGOOD = 1'b0;
    if ($value$plusargs("params=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "kt_osc: cannot open parameter file %s", path);
      number = 0;
      while (!$feof(fd)) begin
        line = "";
        count = $fgets(line, fd);
        number = number + 1;
        if (count > 0 && !is_blank(line)) begin
          split(line, ok, name, text);
          if (!ok) $fatal(1, "kt_osc: %s:%0d is not 'name = value': %s", path, number, line);
          count = $sscanf(text, "%f", value);
          if (count != 1) $fatal(1, "kt_osc: %s:%0d has no number: %s", path, number, line);
          set_param(name, value, path, number);
        end
      end
      $fclose(fd);
      $display("kt_osc: parameters from %s", path);
    end
  end

  function automatic bit is_space(input byte character);
    return character == " " || character == "\t" || character == "\n" || character == 8'd13;
  endfunction

  function automatic bit is_blank(input string line);
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == "#") return 1;
      if (!is_space(line[i])) return 0;
    end
    return 1;
  endfunction

  // split "name = value" at the one equals sign, the name being a single word
  task automatic split(input string line, output bit ok, output string name, output string text);
    byte character;
    int words, equals;
    bit within_word;
    ok = 0;
    name = "";
    text = "";
    words = 0;
    equals = -1;
    within_word = 0;
    for (int i = 0; i < line.len(); i++) begin
      character = line[i];
      if (equals >= 0) begin
        if (character == "=") return;
        text = {text, character};
      end else if (character == "=") begin
        equals = i;
      end else if (is_space(character)) begin
        within_word = 0;
      end else begin
        if (!within_word) words = words + 1;
        within_word = 1;
        name = {name, character};
      end
    end
    ok = equals >= 0 && words == 1;
  endtask

  task automatic set_param(input string name, input real value, input string path, input integer number);
    if (name == "temp_ref") temp_ref = value;
    else if (name == "r_base") r_base = value;
    else if (name == "r_seg0") r_seg0 = value;
    else if (name == "r_seg1") r_seg1 = value;
    else if (name == "r_seg2") r_seg2 = value;
    else if (name == "tc_r") tc_r = value;
    else if (name == "c_base") c_base = value;
    else if (name == "c_lsb") c_lsb = value;
    else if (name == "tc_c") tc_c = value;
    else if (name == "i_r") i_r = value;
    else if (name == "tc_i_r") tc_i_r = value;
    else if (name == "v_r_shift") v_r_shift = value;
    else if (name == "tc_v_r_shift") tc_v_r_shift = value;
    else if (name == "ratio") ratio = value;
    else if (name == "tc_ratio") tc_ratio = value;
    else if (name == "ic_slope") ic_slope = value;
    else if (name == "r_on") r_on = value;
    else if (name == "tc_r_on") tc_r_on = value;
    else if (name == "q_release") q_release = value;
    else if (name == "tc_q_release") tc_q_release = value;
    else if (name == "v_os") v_os = value;
    else if (name == "tc_v_os") tc_v_os = value;
    else if (name == "t_d") t_d = value;
    else if (name == "tc_t_d") tc_t_d = value;
    else if (name == "t_release") t_release = value;
    else if (name == "bias_start") bias_start = value;
    else if (name == "bgood_fall") bgood_fall = value;
    else if (name == "vdd_min") vdd_min = value;
    else $fatal(1, "kt_osc: %s:%0d names no parameter: %s", path, number, name);
  endtask

  // time of one phase in ns, from release to the CMP edge
  // The charging current changes linearly with the ramp voltage by ic_slope,
  // so the ramp time is the integral of C/I(v) from the ramp start to the threshold.
  function automatic real phase_ns(input bit phase_b);
    real warm, resistance, capacitance, current_r, current_c, level, start, slope, ramp;
    warm = temp_c - temp_ref;
    resistance = r_base + (T0 ? 0.0 : r_seg0) + (T1 ? 0.0 : r_seg1) + (T2 ? 0.0 : r_seg2);
    resistance = resistance * (1.0 + tc_r * warm);
    capacitance = (c_base + c_lsb * (B0 + 2 * B1 + 4 * B2 + 8 * B3 + 16 * B4)) * (1.0 + tc_c * warm);
    current_r = i_r * (1.0 + tc_i_r * warm);
    current_c = current_r * ratio * (1.0 + tc_ratio * warm);
    level = current_r * resistance * (1.0 + v_r_shift + tc_v_r_shift * warm)
          + (phase_b ? -1.0 : 1.0) * (v_os + tc_v_os * warm);
    start = current_c * r_on * (1.0 + tc_r_on * warm) + (q_release + tc_q_release * warm) / capacitance;
    slope = ic_slope;
    if (slope * slope * level * level < 1.0e-12)
      ramp = capacitance * (level - start) / current_c * (1.0 - 0.5 * slope * (level + start));
    else
      ramp = capacitance / (current_c * slope) * $ln((1.0 + slope * level) / (1.0 + slope * start));
    return 1.0e9 * (ramp + t_release + t_d * (1.0 + tc_t_d * warm));
  endfunction

  // phase A: C1 released with PA high, CMP falls at the end
  // The ramps wait on levels, so a release that is already present when RUN
  // rises, or at time zero, starts its ramp too.
  always begin : ramp_a
    wait (RA === 1'b0 && PA === 1'b1 && RUN === 1'b1);
    phase_ns_a = phase_ns(1'b0);
    #(phase_ns_a) CMP = 1'b0;
    wait (RA !== 1'b0 || PA !== 1'b1 || RUN !== 1'b1);
  end

  always @(posedge RA or negedge PA or negedge RUN)
    disable ramp_a;

  // phase B: C2 released with PB high, CMP rises at the end
  always begin : ramp_b
    wait (RB === 1'b0 && PB === 1'b1 && RUN === 1'b1);
    phase_ns_b = phase_ns(1'b1);
    #(phase_ns_b) CMP = 1'b1;
    wait (RB !== 1'b0 || PB !== 1'b1 || RUN !== 1'b1);
  end

  always @(posedge RB or negedge PB or negedge RUN)
    disable ramp_b;

  // stopped: CMP high, as in phase A
  always @(RUN)
    if (RUN !== 1'b1) CMP = 1'b1;

  // bias start and supply watch
  always begin : bias_timer
    wait (RUN === 1'b1 && vdd >= vdd_min);
    #(1.0e9 * bias_start) BGOOD = 1'b1;
    wait (RUN !== 1'b1 || vdd < vdd_min);
  end

  // drop BGOOD after its own delay
  always @(RUN or vdd)
    if (RUN !== 1'b1 || vdd < vdd_min) begin
      disable bias_timer;
      BGOOD <= #(1.0e9 * bgood_fall) 1'b0;
    end

endmodule
