`timescale 1ns / 1ps

module dentil_tb;

  // set apart from the model's defaults, which must not hide a fault
  localparam real I_UNTRIMMED = 0.98e-6;
  localparam real TEMP_EXPONENT = 0.3;
  localparam real TEMP_CURVATURE = 2.0;
  localparam real SUPPLY_SLOPE = 0.004;
  localparam real SUPPLY_KICK = 0.25;
  localparam real T_KICK = 2.1823e-6;  // no whole number of picoseconds in T_KICK / 16
  localparam real I_OFF = 0.25e-9;
  localparam real I_STANDBY = 0.1e-9;
  localparam real VDD_OFF = 1.1;
  localparam real VDD_ON = 1.3;
  localparam real T_SUPPLY_1V62 = 13.0e-6;
  localparam real T_SUPPLY_1V80 = 11.0e-6;
  localparam real T_SUPPLY_1V98 = 10.0e-6;
  localparam real T_ENABLE_1V62 = 15.0e-6;
  localparam real T_ENABLE_1V80 = 9.0e-6;
  localparam real T_ENABLE_1V98 = 8.0e-6;
  localparam real T_WAKE_1V62 = 0.8e-6;
  localparam real T_WAKE_1V80 = 0.6e-6;
  localparam real T_WAKE_1V98 = 0.5e-6;
  localparam real T_TRIM = 1.6137e-6;  // nor in T_TRIM / 16

  localparam real SECOND = 1.0e9;  // time units
  localparam real MARGIN = 1.0;
  localparam real TOLERANCE = 1.0e-9;
  localparam real GAIN_TOLERANCE = 1.0e-6;
  localparam real STEP_TOLERANCE = 1.0e-6;  // ticks fall on whole picoseconds
  localparam real NOMINAL_TOLERANCE = 1.0e-3;  // the sink source switches bend the law by 0.08% at code 31
  localparam real SETTLED = 60.0e-6;  // past every kick and code change

  real vdd = 0.0;
  real temp = 27.0;
  logic en = 1'b0;
  logic stby = 1'b0;
  logic [4:0] trim = 5'd16;
  real sink [0:7];

  real held_vdd = 1.8;
  logic held_en = 1'b1;
  real held [0:7];
  real open_temp [0:7];

  integer failures = 0;
  real gains [0:31];
  real ratio [0:31];
  real reference [0:7];
  real measured;
  real crossing;
  real start;
  real restart;
  real at_16;
  real at_24;

  dentil #(
    .I_UNTRIMMED(I_UNTRIMMED), .TEMP_EXPONENT(TEMP_EXPONENT), .TEMP_CURVATURE(TEMP_CURVATURE),
    .SUPPLY_SLOPE(SUPPLY_SLOPE), .SUPPLY_KICK(SUPPLY_KICK), .T_KICK(T_KICK),
    .I_OFF(I_OFF), .I_STANDBY(I_STANDBY), .VDD_OFF(VDD_OFF), .VDD_ON(VDD_ON),
    .T_SUPPLY_1V62(T_SUPPLY_1V62), .T_SUPPLY_1V80(T_SUPPLY_1V80), .T_SUPPLY_1V98(T_SUPPLY_1V98),
    .T_ENABLE_1V62(T_ENABLE_1V62), .T_ENABLE_1V80(T_ENABLE_1V80), .T_ENABLE_1V98(T_ENABLE_1V98),
    .T_WAKE_1V62(T_WAKE_1V62), .T_WAKE_1V80(T_WAKE_1V80), .T_WAKE_1V98(T_WAKE_1V98),
    .T_TRIM(T_TRIM)
  ) dut (
    .VDD(vdd), .TEMP(temp), .EN(en), .STBY(stby),
    .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .TRIM3(trim[3]), .TRIM4(trim[4]),
    .SINK0(sink[0]), .SINK1(sink[1]), .SINK2(sink[2]), .SINK3(sink[3]),
    .SINK4(sink[4]), .SINK5(sink[5]), .SINK6(sink[6]), .SINK7(sink[7])
  );

  // a second model with the supply and EN up from time zero
  dentil #(
    .I_UNTRIMMED(I_UNTRIMMED), .TEMP_EXPONENT(TEMP_EXPONENT), .TEMP_CURVATURE(TEMP_CURVATURE),
    .SUPPLY_SLOPE(SUPPLY_SLOPE), .SUPPLY_KICK(SUPPLY_KICK), .T_KICK(T_KICK),
    .I_OFF(I_OFF), .I_STANDBY(I_STANDBY), .VDD_OFF(VDD_OFF), .VDD_ON(VDD_ON),
    .T_SUPPLY_1V62(T_SUPPLY_1V62), .T_SUPPLY_1V80(T_SUPPLY_1V80), .T_SUPPLY_1V98(T_SUPPLY_1V98),
    .T_ENABLE_1V62(T_ENABLE_1V62), .T_ENABLE_1V80(T_ENABLE_1V80), .T_ENABLE_1V98(T_ENABLE_1V98),
    .T_WAKE_1V62(T_WAKE_1V62), .T_WAKE_1V80(T_WAKE_1V80), .T_WAKE_1V98(T_WAKE_1V98),
    .T_TRIM(T_TRIM)
  ) held_dut (
    .VDD(held_vdd), .TEMP(temp), .EN(held_en), .STBY(1'b0),
    .TRIM0(1'b0), .TRIM1(1'b0), .TRIM2(1'b0), .TRIM3(1'b0), .TRIM4(1'b1),
    .SINK0(held[0]), .SINK1(held[1]), .SINK2(held[2]), .SINK3(held[3]),
    .SINK4(held[4]), .SINK5(held[5]), .SINK6(held[6]), .SINK7(held[7])
  );

  // a third with TEMP left unconnected, which is an error
  dentil #(
    .I_UNTRIMMED(I_UNTRIMMED), .TEMP_EXPONENT(TEMP_EXPONENT), .TEMP_CURVATURE(TEMP_CURVATURE),
    .SUPPLY_SLOPE(SUPPLY_SLOPE), .SUPPLY_KICK(SUPPLY_KICK), .T_KICK(T_KICK),
    .I_OFF(I_OFF), .I_STANDBY(I_STANDBY), .VDD_OFF(VDD_OFF), .VDD_ON(VDD_ON),
    .T_SUPPLY_1V62(T_SUPPLY_1V62), .T_SUPPLY_1V80(T_SUPPLY_1V80), .T_SUPPLY_1V98(T_SUPPLY_1V98),
    .T_ENABLE_1V62(T_ENABLE_1V62), .T_ENABLE_1V80(T_ENABLE_1V80), .T_ENABLE_1V98(T_ENABLE_1V98),
    .T_WAKE_1V62(T_WAKE_1V62), .T_WAKE_1V80(T_WAKE_1V80), .T_WAKE_1V98(T_WAKE_1V98),
    .T_TRIM(T_TRIM)
  ) open_dut (
    .VDD(held_vdd), .EN(held_en), .STBY(1'b0),
    .TRIM0(1'b0), .TRIM1(1'b0), .TRIM2(1'b0), .TRIM3(1'b0), .TRIM4(1'b1),
    .SINK0(open_temp[0]), .SINK1(open_temp[1]), .SINK2(open_temp[2]), .SINK3(open_temp[3]),
    .SINK4(open_temp[4]), .SINK5(open_temp[5]), .SINK6(open_temp[6]), .SINK7(open_temp[7])
  );

  function automatic bit finite(input real value);
    return value == value && value - value == 0.0;
  endfunction

  function automatic real temp_law(input real celsius);
    real x;
    x = (celsius + 273.15) / 300.15;
    return $exp(TEMP_EXPONENT * $ln(x) + TEMP_CURVATURE * $ln(x) * $ln(x));
  endfunction

  function automatic real supply_law(input real volts);
    return 1.0 + SUPPLY_SLOPE * (volts - 1.8);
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

  task automatic expect_level(input string label, input real level, input string name);
    for (int index = 0; index < 8; index++)
      if (sink[index] != level)
        fail($sformatf("%s: SINK%0d is %g A, expected %s %g A", label, index, sink[index], name, level));
  endtask

  task automatic expect_off(input string label);
    expect_level(label, I_OFF, "I_OFF");
  endtask

  task automatic expect_standby(input string label);
    expect_level(label, I_STANDBY, "I_STANDBY");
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
  task automatic ramp_supply(input string label, input real top);
    crossing = -1.0;
    for (int step = 0; step <= 200; step++) begin
      vdd = top * step / 200.0;
      if (crossing < 0.0 && vdd >= VDD_ON)
        crossing = $realtime;
      #1;
      expect_off($sformatf("%s at %0.3f V", label, vdd));
      #49;
    end
  endtask

  // the sinks just before and just after DELAY from START
  task automatic expect_start(input string label, input real delay, input real expected);
    wait_until(start + delay * SECOND - MARGIN);
    expect_off($sformatf("just before %s", label));
    #(2 * MARGIN);
    expect_sinks($sformatf("just after %s", label), expected, TOLERANCE);
  endtask

  task automatic expect_wake(input string label, input real delay, input real expected);
    stby = 1'b1;
    #1 expect_standby($sformatf("%s, STBY high", label));
    #999 stby = 1'b0;
    start = $realtime;
    #1 expect_standby($sformatf("%s, STBY just low", label));
    wait_until(start + delay * SECOND - MARGIN);
    expect_standby($sformatf("%s, just before the wake", label));
    #(2 * MARGIN);
    expect_sinks($sformatf("%s, just after the wake", label), expected, TOLERANCE);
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

    // power-up with EN high, the delay taken at the supply reached
    en = 1'b1;
    #100;
    expect_off("supply down, EN high");
    ramp_supply("supply ramp, EN high", 1.8);
    start = crossing;
    expect_start("T_SUPPLY at 1.8 V", T_SUPPLY_1V80, I_UNTRIMMED);

    // temperature law
    #1000 temp = 85.0;
    #1 expect_sinks("85 C", I_UNTRIMMED * temp_law(85.0), TOLERANCE);
    temp = 0.0;
    #1 expect_sinks("0 C", I_UNTRIMMED * temp_law(0.0), TOLERANCE);
    temp = 27.0;
    #1 expect_sinks("back at 27 C", I_UNTRIMMED, TOLERANCE);

    // supply law, with the kick of a step that decays over T_KICK
    vdd = 1.98;
    start = $realtime;
    wait_until(start + T_KICK * SECOND + MARGIN);
    expect_sinks("one T_KICK after a step to 1.98 V",
                 I_UNTRIMMED * supply_law(1.98) * (1.0 + SUPPLY_KICK * 0.18 * $exp(-1.0)), STEP_TOLERANCE);
    wait_until(start + SETTLED * SECOND);
    expect_sinks("1.98 V", I_UNTRIMMED * supply_law(1.98), TOLERANCE);
    vdd = 1.62;
    start = $realtime;
    wait_until(start + 2.0 * T_KICK * SECOND + MARGIN);
    expect_sinks("two T_KICK after a step to 1.62 V",
                 I_UNTRIMMED * supply_law(1.62) * (1.0 - SUPPLY_KICK * 0.36 * $exp(-2.0)), STEP_TOLERANCE);
    wait_until(start + SETTLED * SECOND);
    expect_sinks("1.62 V", I_UNTRIMMED * supply_law(1.62), TOLERANCE);
    vdd = 1.8;
    #(SETTLED * SECOND);
    expect_sinks("back at 1.8 V", I_UNTRIMMED, TOLERANCE);

    // trim table, each sink against its own value at code 16, every code settled
    trim = 5'd16;
    #1 expect_sinks("code 16", I_UNTRIMMED, TOLERANCE);
    for (int index = 0; index < 8; index++)
      reference[index] = sink[index];
    for (int code = 0; code < 32; code++) begin
      trim = code;
      #(12.0 * T_TRIM * SECOND + 1);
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
    if (!(relative_error(ratio[0], 0.600420) <= GAIN_TOLERANCE))
      fail($sformatf("code 0: gain %f, table 0.600420", ratio[0]));
    if (!(relative_error(ratio[31], 1.373925) <= GAIN_TOLERANCE))
      fail($sformatf("code 31: gain %f, table 1.373925", ratio[31]));

    // a code change settles to first order over T_TRIM, up and down
    trim = 5'd16;
    #(12.0 * T_TRIM * SECOND + 1);
    at_16 = sink[0];
    at_24 = at_16 * gains[24] / gains[16];
    trim = 5'd24;
    start = $realtime;
    #1 expect_sinks("just after 16 to 24", at_16, 1.0e-3);
    wait_until(start + T_TRIM * SECOND + MARGIN);
    expect_sinks("one T_TRIM after 16 to 24", at_24 + (at_16 - at_24) * $exp(-1.0), STEP_TOLERANCE);
    wait_until(start + 12.0 * T_TRIM * SECOND + MARGIN);
    expect_sinks("12 T_TRIM after 16 to 24", at_24, TOLERANCE);
    trim = 5'd16;
    start = $realtime;
    wait_until(start + 2.0 * T_TRIM * SECOND + MARGIN);
    expect_sinks("two T_TRIM after 24 to 16", at_16 + (at_24 - at_16) * $exp(-2.0), STEP_TOLERANCE);

    // a change during another starts from the present value
    wait_until(start + 12.0 * T_TRIM * SECOND + MARGIN);
    trim = 5'd24;
    start = $realtime;
    wait_until(start + T_TRIM * SECOND + MARGIN);
    measured = sink[0];
    trim = 5'd16;
    #1 expect_sinks("a change back after one T_TRIM", measured, 1.0e-3);
    #(12.0 * T_TRIM * SECOND);
    expect_sinks("settled back at code 16", at_16, TOLERANCE);

    // EN low at several codes
    #1000 en = 1'b0;
    for (int code = 0; code < 32; code += 5) begin
      trim = code;
      #1 expect_off($sformatf("EN low, code %0d", code));
    end
    trim = 5'd31;
    #1 expect_off("EN low, code 31");

    // a code set while EN is low applies at once when the core starts
    trim = 5'd24;
    #1000 en = 1'b1;
    start = $realtime;
    #1 expect_off("EN just high");
    expect_start("T_ENABLE at code 24", T_ENABLE_1V80, I_UNTRIMMED * gains[24] / gains[16]);
    trim = 5'd16;
    #(12.0 * T_TRIM * SECOND);

    // an EN low pulse shorter than T_ENABLE restarts the count
    #1000 en = 1'b0;
    #1000 en = 1'b1;
    start = $realtime;
    #4000 en = 1'b0;
    #1 expect_off("EN pulsed low");
    #1999 en = 1'b1;
    restart = $realtime;
    wait_until(start + T_ENABLE_1V80 * SECOND + MARGIN);
    expect_off("after T_ENABLE from the first edge");
    start = restart;
    expect_start("T_ENABLE from the second edge", T_ENABLE_1V80, I_UNTRIMMED);

    // enable delays by supply: at the ends, between them and beyond
    #1000 vdd = 1.62;
    #(SETTLED * SECOND);
    en = 1'b0;
    #1000 en = 1'b1;
    start = $realtime;
    expect_start("T_ENABLE at 1.62 V", T_ENABLE_1V62, I_UNTRIMMED * supply_law(1.62));
    en = 1'b0;
    vdd = 1.71;
    #1000 en = 1'b1;
    start = $realtime;
    expect_start("T_ENABLE at 1.71 V", 0.5 * (T_ENABLE_1V62 + T_ENABLE_1V80), I_UNTRIMMED * supply_law(1.71));
    en = 1'b0;
    vdd = 1.98;
    #1000 en = 1'b1;
    start = $realtime;
    expect_start("T_ENABLE at 1.98 V", T_ENABLE_1V98, I_UNTRIMMED * supply_law(1.98));
    en = 1'b0;
    vdd = 2.1;
    #1000 en = 1'b1;
    start = $realtime;
    expect_start("T_ENABLE at 2.1 V", T_ENABLE_1V98, I_UNTRIMMED * supply_law(2.1));
    vdd = 1.8;
    #(SETTLED * SECOND);

    // standby and the wake by supply
    expect_wake("standby at 1.8 V", T_WAKE_1V80, I_UNTRIMMED);
    vdd = 1.62;
    #(SETTLED * SECOND);
    expect_wake("standby at 1.62 V", T_WAKE_1V62, I_UNTRIMMED * supply_law(1.62));
    vdd = 1.89;
    #(SETTLED * SECOND);
    expect_wake("standby at 1.89 V", 0.5 * (T_WAKE_1V80 + T_WAKE_1V98), I_UNTRIMMED * supply_law(1.89));
    vdd = 1.98;
    #(SETTLED * SECOND);
    expect_wake("standby at 1.98 V", T_WAKE_1V98, I_UNTRIMMED * supply_law(1.98));
    vdd = 1.8;
    #(SETTLED * SECOND);

    // STBY raised again during the wake
    stby = 1'b1;
    #1000 stby = 1'b0;
    #100 stby = 1'b1;
    start = $realtime;
    wait_until(start + T_WAKE_1V80 * SECOND + MARGIN);
    expect_standby("STBY raised again during the wake");
    stby = 1'b0;
    start = $realtime;
    wait_until(start + T_WAKE_1V80 * SECOND - MARGIN);
    expect_standby("just before the wake from the second fall");
    #(2 * MARGIN);
    expect_sinks("just after the wake from the second fall", I_UNTRIMMED, TOLERANCE);

    // EN low overrides STBY, and the core starts in standby
    stby = 1'b1;
    #1000 en = 1'b0;
    #1 expect_off("EN low in standby");
    #1000 en = 1'b1;
    start = $realtime;
    wait_until(start + T_ENABLE_1V80 * SECOND - MARGIN);
    expect_off("just before T_ENABLE in standby");
    #(2 * MARGIN);
    expect_standby("just after T_ENABLE in standby");
    stby = 1'b0;
    start = $realtime;
    wait_until(start + T_WAKE_1V80 * SECOND + MARGIN);
    expect_sinks("after the wake that follows a start in standby", I_UNTRIMMED, TOLERANCE);

    // STBY falling while the core starts: the start sets the time
    en = 1'b0;
    stby = 1'b1;
    #1000 en = 1'b1;
    start = $realtime;
    #2000 stby = 1'b0;
    expect_start("T_ENABLE with STBY falling during the start", T_ENABLE_1V80, I_UNTRIMMED);

    // a dip between the thresholds rides through
    #1000 vdd = 1.5;
    #1 expect_sinks("dip to 1.5 V", I_UNTRIMMED * supply_law(1.5) * (1.0 - SUPPLY_KICK * 0.3), 1.0e-3);
    #(SETTLED * SECOND);
    expect_sinks("held at 1.5 V", I_UNTRIMMED * supply_law(1.5), TOLERANCE);
    vdd = VDD_OFF + 0.01;
    #(SETTLED * SECOND);
    expect_sinks("held just above VDD_OFF", I_UNTRIMMED * supply_law(VDD_OFF + 0.01), TOLERANCE);

    // below VDD_OFF the core stops, and it starts again only above VDD_ON
    vdd = VDD_OFF - 0.01;
    #1 expect_off("just below VDD_OFF");
    vdd = VDD_ON - 0.01;
    #(SETTLED * SECOND);
    expect_off("back up, just below VDD_ON");
    vdd = VDD_ON + 0.01;
    start = $realtime;
    expect_start("T_SUPPLY from just above VDD_ON", T_SUPPLY_1V62, I_UNTRIMMED * supply_law(VDD_ON + 0.01));

    // a second drop during the count restarts it
    vdd = 1.8;
    #(SETTLED * SECOND);
    vdd = 1.0;
    #1000 vdd = 1.8;
    start = $realtime;
    #4000 vdd = 1.0;
    #1 expect_off("supply dropped during the count");
    #1000 vdd = 1.8;
    restart = $realtime;
    wait_until(start + T_SUPPLY_1V80 * SECOND + MARGIN);
    expect_off("after T_SUPPLY from the first return");
    start = restart;
    expect_start("T_SUPPLY from the second return", T_SUPPLY_1V80, I_UNTRIMMED);

    // supply ramps to either end of the range, the delay of the supply reached
    vdd = 0.0;
    #1000;
    ramp_supply("ramp to 1.62 V", 1.62);
    start = crossing;
    expect_start("T_SUPPLY after a ramp to 1.62 V", T_SUPPLY_1V62, I_UNTRIMMED * supply_law(1.62));
    vdd = 0.0;
    #1000;
    ramp_supply("ramp to 1.98 V", 1.98);
    start = crossing;
    expect_start("T_SUPPLY after a ramp to 1.98 V", T_SUPPLY_1V98, I_UNTRIMMED * supply_law(1.98));
    vdd = 1.8;
    #(SETTLED * SECOND);

    // supply ramp with EN low, then EN rising
    #1000 vdd = 0.0;
    en = 1'b0;
    #1000;
    ramp_supply("supply ramp, EN low", 1.8);
    wait_until(crossing + T_SUPPLY_1V80 * SECOND + MARGIN);
    expect_off("after T_SUPPLY, EN low");
    #1000 en = 1'b1;
    start = $realtime;
    expect_start("T_ENABLE after a ramp with EN low", T_ENABLE_1V80, I_UNTRIMMED);

    // unknown EN, STBY or trim bits while running
    #1000 en = 1'bx;
    #1 expect_nan("EN unknown");
    en = 1'bz;
    #1 expect_nan("EN floating");
    en = 1'b1;
    start = $realtime;
    wait_until(start + T_ENABLE_1V80 * SECOND + MARGIN);
    expect_sinks("after T_ENABLE from EN known again", I_UNTRIMMED, TOLERANCE);
    stby = 1'bx;
    #1 expect_nan("STBY unknown");
    en = 1'b0;
    #1 expect_off("STBY unknown, EN low");
    en = 1'b1;
    stby = 1'b0;
    start = $realtime;
    wait_until(start + T_ENABLE_1V80 * SECOND + MARGIN);
    expect_sinks("after T_ENABLE from STBY known again", I_UNTRIMMED, TOLERANCE);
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
    #(T_SUPPLY_1V80 * SECOND - MARGIN);
    for (int index = 0; index < 8; index++)
      if (held[index] != I_OFF)
        fail($sformatf("supply up from time zero, just before T_SUPPLY: SINK%0d is %g A, expected I_OFF", index, held[index]));
    #(2 * MARGIN);
    for (int index = 0; index < 8; index++) begin
      if (!finite(held[index]) || !(relative_error(held[index], I_UNTRIMMED) <= TOLERANCE))
        fail($sformatf("supply up from time zero, just after T_SUPPLY: SINK%0d is %g A, expected %g A", index, held[index], I_UNTRIMMED));
      if (open_temp[index] == open_temp[index])
        fail($sformatf("TEMP unconnected: SINK%0d is %g A, expected NaN", index, open_temp[index]));
    end
  end

  // runaway guard in simulated time
  initial begin
    #1.0e7;
    $display("FAIL: testbench still running at 10 ms");
    $fatal(1, "timeout");
  end

endmodule
