`timescale 1ns / 1ps

module dentil_tb;

  // set apart from the model's defaults, which must not hide a fault
  localparam real I_UNTRIMMED = 0.98e-6;
  localparam real TEMP_EXPONENT = 0.3;
  localparam real TEMP_CURVATURE = 2.0;
  localparam real SUPPLY_SLOPE = 0.004;
  localparam real I_OFF = 0.25e-9;
  localparam real T_SUPPLY = 11.0e-6;
  localparam real T_ENABLE = 9.0e-6;
  localparam real VDD_MIN = 1.62;

  localparam real SECOND = 1.0e9;  // time units
  localparam real MARGIN = 1.0;
  localparam real TOLERANCE = 1.0e-9;
  localparam real GAIN_TOLERANCE = 1.0e-6;
  localparam real NOMINAL_TOLERANCE = 1.0e-4;

  real vdd = 0.0;
  real temp = 27.0;
  logic en = 1'b0;
  logic [4:0] trim = 5'd16;
  real sink [0:7];

  real held_vdd = 1.8;
  logic held_en = 1'b1;
  real held [0:7];

  integer failures = 0;
  real gains [0:31];
  real ratio [0:31];
  real reference [0:7];
  real measured;
  real crossing;
  real start;
  real restart;

  dentil #(
    .I_UNTRIMMED(I_UNTRIMMED),
    .TEMP_EXPONENT(TEMP_EXPONENT),
    .TEMP_CURVATURE(TEMP_CURVATURE),
    .SUPPLY_SLOPE(SUPPLY_SLOPE),
    .I_OFF(I_OFF),
    .T_SUPPLY(T_SUPPLY),
    .T_ENABLE(T_ENABLE),
    .VDD_MIN(VDD_MIN)
  ) dut (
    .VDD(vdd), .TEMP(temp), .EN(en),
    .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .TRIM3(trim[3]), .TRIM4(trim[4]),
    .SINK0(sink[0]), .SINK1(sink[1]), .SINK2(sink[2]), .SINK3(sink[3]),
    .SINK4(sink[4]), .SINK5(sink[5]), .SINK6(sink[6]), .SINK7(sink[7])
  );

  // a second model with the supply and EN up from time zero
  dentil #(
    .I_UNTRIMMED(I_UNTRIMMED),
    .TEMP_EXPONENT(TEMP_EXPONENT),
    .TEMP_CURVATURE(TEMP_CURVATURE),
    .SUPPLY_SLOPE(SUPPLY_SLOPE),
    .I_OFF(I_OFF),
    .T_SUPPLY(T_SUPPLY),
    .T_ENABLE(T_ENABLE),
    .VDD_MIN(VDD_MIN)
  ) held_dut (
    .VDD(held_vdd), .TEMP(temp), .EN(held_en),
    .TRIM0(1'b0), .TRIM1(1'b0), .TRIM2(1'b0), .TRIM3(1'b0), .TRIM4(1'b1),
    .SINK0(held[0]), .SINK1(held[1]), .SINK2(held[2]), .SINK3(held[3]),
    .SINK4(held[4]), .SINK5(held[5]), .SINK6(held[6]), .SINK7(held[7])
  );

  function automatic bit finite(input real value);
    return value == value && value - value == 0.0;
  endfunction

  function automatic real temp_law(input real celsius);
    real x;
    x = (celsius + 273.15) / 300.15;
    return $exp(TEMP_EXPONENT * $ln(x) + TEMP_CURVATURE * $ln(x) * $ln(x));
  endfunction

  function automatic real relative_error(input real value, input real expected);
    real error;
    error = value / expected - 1.0;
    return error < 0.0 ? -error : error;
  endfunction

  task automatic fail(input string message);
    $display("FAIL: %s at %0.3f us", message, $realtime / 1.0e3);
    failures = failures + 1;
  endtask

  task automatic expect_sinks(input string label, input real expected, input real tolerance);
    for (int index = 0; index < 8; index++) begin
      if (!finite(sink[index]))
        fail($sformatf("%s: SINK%0d is %g", label, index, sink[index]));
      else if (!(relative_error(sink[index], expected) <= tolerance))
        fail($sformatf("%s: SINK%0d is %g A, expected %g A", label, index, sink[index], expected));
    end
  endtask

  task automatic expect_off(input string label);
    for (int index = 0; index < 8; index++)
      if (sink[index] != I_OFF)
        fail($sformatf("%s: SINK%0d is %g A, expected I_OFF %g A", label, index, sink[index], I_OFF));
  endtask

  task automatic expect_nan(input string label);
    for (int index = 0; index < 8; index++)
      if (sink[index] == sink[index])
        fail($sformatf("%s: SINK%0d is %g A, expected NaN", label, index, sink[index]));
  endtask

  task automatic wait_until(input real time_ns);
    if (time_ns < $realtime)
      fail($sformatf("check time %0.3f us already passed", time_ns / 1.0e3));
    else
      #(time_ns - $realtime);
  endtask

  // a 10 us ramp in 50 ns steps, with the sinks off all along
  task automatic ramp_supply(input string label);
    crossing = -1.0;
    for (int step = 0; step <= 200; step++) begin
      vdd = 1.8 * step / 200.0;
      if (crossing < 0.0 && vdd >= VDD_MIN)
        crossing = $realtime;
      #1;
      expect_off($sformatf("%s at %0.3f V", label, vdd));
      #49;
    end
  endtask

  // expected gains, one "code gain" line for each code in order
  task automatic read_gains;
    string path;
    string line;
    integer channel;
    integer code;
    integer count;
    real gain;
    for (int index = 0; index < 32; index++)
      gains[index] = 0.0 / 0.0;
    if (!$value$plusargs("gains=%s", path)) begin
      fail("no +gains=FILE of expected trim gains");
      return;
    end
    channel = $fopen(path, "r");
    if (channel == 0) begin
      fail($sformatf("cannot open %s", path));
      return;
    end
    count = 0;
    while ($fgets(line, channel)) begin
      if ($sscanf(line, "%d %f", code, gain) != 2 || code != count || count > 31 || !(gain > 0.0)) begin
        fail($sformatf("%s: bad line \"%s\"", path, line));
        break;
      end
      gains[count] = gain;
      count = count + 1;
    end
    $fclose(channel);
    if (count != 32)
      fail($sformatf("%s holds %0d gains, not 32", path, count));
  endtask

  initial begin
    read_gains();

    // power-up with EN high
    en = 1'b1;
    #100;
    expect_off("supply down, EN high");
    ramp_supply("supply ramp, EN high");
    wait_until(crossing + T_SUPPLY * SECOND - MARGIN);
    expect_off("just before T_SUPPLY");
    #(2 * MARGIN);
    expect_sinks("just after T_SUPPLY", I_UNTRIMMED, TOLERANCE);

    // temperature law
    #1000 temp = 85.0;
    #1 expect_sinks("85 C", I_UNTRIMMED * temp_law(85.0), TOLERANCE);
    temp = 0.0;
    #1 expect_sinks("0 C", I_UNTRIMMED * temp_law(0.0), TOLERANCE);
    temp = 27.0;
    #1 expect_sinks("back at 27 C", I_UNTRIMMED, TOLERANCE);

    // supply law
    vdd = 1.98;
    #1 expect_sinks("1.98 V", I_UNTRIMMED * (1.0 + 0.18 * SUPPLY_SLOPE), TOLERANCE);
    vdd = 1.62;
    #1 expect_sinks("1.62 V", I_UNTRIMMED * (1.0 - 0.18 * SUPPLY_SLOPE), TOLERANCE);
    vdd = 1.8;
    #1 expect_sinks("back at 1.8 V", I_UNTRIMMED, TOLERANCE);

    // trim table, each sink against its own value at code 16
    trim = 5'd16;
    #1 expect_sinks("code 16", I_UNTRIMMED, TOLERANCE);
    for (int index = 0; index < 8; index++)
      reference[index] = sink[index];
    for (int code = 0; code < 32; code++) begin
      trim = code;
      #1;
      for (int index = 0; index < 8; index++) begin
        measured = sink[index] / reference[index];
        if (!finite(sink[index]))
          fail($sformatf("code %0d: SINK%0d is %g", code, index, sink[index]));
        else if (!(relative_error(measured, gains[code] / gains[16]) <= GAIN_TOLERANCE))
          fail($sformatf("code %0d: SINK%0d gain %f, table %f", code, index, measured, gains[code] / gains[16]));
        else if (!(relative_error(measured, (24.0 + code) / 40.0) <= NOMINAL_TOLERANCE))
          fail($sformatf("code %0d: SINK%0d gain %f, nominal %f", code, index, measured, (24.0 + code) / 40.0));
      end
      ratio[code] = sink[7] / reference[7];
    end
    if (!(relative_error(ratio[0], 0.600010) <= GAIN_TOLERANCE))
      fail($sformatf("code 0: gain %f, table 0.600010", ratio[0]));
    if (!(relative_error(ratio[31], 1.374987) <= GAIN_TOLERANCE))
      fail($sformatf("code 31: gain %f, table 1.374987", ratio[31]));
    trim = 5'd16;

    // EN low at several codes
    #1000 en = 1'b0;
    for (int code = 0; code < 32; code += 5) begin
      trim = code;
      #1 expect_off($sformatf("EN low, code %0d", code));
    end
    trim = 5'd31;
    #1 expect_off("EN low, code 31");
    trim = 5'd16;
    #1 expect_off("EN low, code 16");

    // EN rising on a good supply
    #1000 en = 1'b1;
    start = $realtime;
    #1 expect_off("EN just high");
    wait_until(start + T_ENABLE * SECOND - MARGIN);
    expect_off("just before T_ENABLE");
    #(2 * MARGIN);
    expect_sinks("just after T_ENABLE", I_UNTRIMMED, TOLERANCE);

    // an EN low pulse shorter than T_ENABLE restarts the count
    #1000 en = 1'b0;
    #1000 en = 1'b1;
    start = $realtime;
    #4000 en = 1'b0;
    #1 expect_off("EN pulsed low");
    #1999 en = 1'b1;
    restart = $realtime;
    wait_until(start + T_ENABLE * SECOND + MARGIN);
    expect_off("after T_ENABLE from the first edge");
    wait_until(start + T_SUPPLY * SECOND + MARGIN);
    expect_off("after T_SUPPLY from the first edge");
    wait_until(restart + T_ENABLE * SECOND - MARGIN);
    expect_off("just before T_ENABLE from the second edge");
    #(2 * MARGIN);
    expect_sinks("just after T_ENABLE from the second edge", I_UNTRIMMED, TOLERANCE);

    // supply dips below VDD_MIN twice, the second time during the count
    #1000 vdd = 1.5;
    #1 expect_off("supply dipped");
    #999 vdd = 1.8;
    start = $realtime;
    #1 expect_off("supply back");
    wait_until(start + T_ENABLE * SECOND + MARGIN);
    expect_off("after T_ENABLE from the supply coming back");
    #1000 vdd = 1.6;
    #1000 vdd = 1.8;
    restart = $realtime;
    wait_until(start + T_SUPPLY * SECOND + MARGIN);
    expect_off("after T_SUPPLY from the first return");
    wait_until(restart + T_SUPPLY * SECOND - MARGIN);
    expect_off("just before T_SUPPLY from the second return");
    #(2 * MARGIN);
    expect_sinks("just after T_SUPPLY from the second return", I_UNTRIMMED, TOLERANCE);

    // supply ramp with EN low, then EN rising
    #1000 vdd = 0.0;
    en = 1'b0;
    #1000;
    ramp_supply("supply ramp, EN low");
    wait_until(crossing + T_SUPPLY * SECOND + MARGIN);
    expect_off("after T_SUPPLY, EN low");
    #1000 en = 1'b1;
    start = $realtime;
    wait_until(start + T_ENABLE * SECOND - MARGIN);
    expect_off("just before T_ENABLE after a ramp with EN low");
    #(2 * MARGIN);
    expect_sinks("just after T_ENABLE after a ramp with EN low", I_UNTRIMMED, TOLERANCE);

    // unknown EN or trim bits while running
    #1000 en = 1'bx;
    #1 expect_nan("EN unknown");
    en = 1'bz;
    #1 expect_nan("EN floating");
    en = 1'b1;
    start = $realtime;
    wait_until(start + T_ENABLE * SECOND + MARGIN);
    expect_sinks("after T_ENABLE from EN known again", I_UNTRIMMED, TOLERANCE);
    trim[2] = 1'bx;
    #1 expect_nan("TRIM2 unknown");
    trim = 5'd16;
    #1 expect_sinks("TRIM2 known again", I_UNTRIMMED, TOLERANCE);
    trim[4] = 1'bz;
    #1 expect_nan("TRIM4 floating");
    trim = 5'd16;
    #1 expect_sinks("TRIM4 driven again", I_UNTRIMMED, TOLERANCE);

    if (failures == 0) begin
      $display("PASS");
      $finish;
    end
    $fatal(1, "%0d checks failed", failures);
  end

  initial begin
    #(T_SUPPLY * SECOND - MARGIN);
    for (int index = 0; index < 8; index++)
      if (held[index] != I_OFF)
        fail($sformatf("supply up from time zero, just before T_SUPPLY: SINK%0d is %g A, expected I_OFF", index, held[index]));
    #(2 * MARGIN);
    for (int index = 0; index < 8; index++)
      if (!finite(held[index]) || !(relative_error(held[index], I_UNTRIMMED) <= TOLERANCE))
        fail($sformatf("supply up from time zero, just after T_SUPPLY: SINK%0d is %g A, expected %g A", index, held[index], I_UNTRIMMED));
  end

  // runaway guard in simulated time
  initial begin
    #1.0e6;
    $display("FAIL: testbench still running at 1 ms");
    $fatal(1, "timeout");
  end

endmodule
