`timescale 1ns / 1ps

`include "dentil_corners.svh"

// a coefficient of the set that CORNER names; an unknown name stops the model at time zero
`define DENTIL_COEFFICIENT(NAME) (CORNER == "ss" ? `DENTIL_SS_``NAME : CORNER == "ff" ? `DENTIL_FF_``NAME : `DENTIL_TT_``NAME)

module dentil #(
  parameter string CORNER = "tt",
  parameter real I_UNTRIMMED = `DENTIL_COEFFICIENT(I_UNTRIMMED),       // sink current at code 16, 27 C, 1.8 V (A)
  parameter real TEMP_EXPONENT = `DENTIL_COEFFICIENT(TEMP_EXPONENT),   // d ln I / d ln T at 27 C
  parameter real TEMP_CURVATURE = `DENTIL_COEFFICIENT(TEMP_CURVATURE), // change of that exponent per unit of ln(T / 300.15 K)
  parameter real SUPPLY_SLOPE = `DENTIL_COEFFICIENT(SUPPLY_SLOPE),     // relative change of I per volt about 1.8 V (1/V)
  parameter real SUPPLY_KICK = `DENTIL_COEFFICIENT(SUPPLY_KICK),       // relative change of I per volt of fast supply change (1/V)
  parameter real T_KICK = `DENTIL_COEFFICIENT(T_KICK),                 // decay of that change (s)
  parameter real I_OFF = `DENTIL_COEFFICIENT(I_OFF),                   // sink current while the core is off (A)
  parameter real I_STANDBY = `DENTIL_COEFFICIENT(I_STANDBY),           // sink current in standby (A)
  parameter real VDD_OFF = `DENTIL_COEFFICIENT(VDD_OFF),               // falling supply that stops the core (V)
  parameter real VDD_ON = `DENTIL_COEFFICIENT(VDD_ON),                 // rising supply that lets it start (V)
  parameter real T_SUPPLY_1V62 = `DENTIL_COEFFICIENT(T_SUPPLY_1V62),   // VDD_ON crossing to the sinks within 2% (s)
  parameter real T_SUPPLY_1V80 = `DENTIL_COEFFICIENT(T_SUPPLY_1V80),
  parameter real T_SUPPLY_1V98 = `DENTIL_COEFFICIENT(T_SUPPLY_1V98),
  parameter real T_ENABLE_1V62 = `DENTIL_COEFFICIENT(T_ENABLE_1V62),   // EN rising to the sinks within 2% (s)
  parameter real T_ENABLE_1V80 = `DENTIL_COEFFICIENT(T_ENABLE_1V80),
  parameter real T_ENABLE_1V98 = `DENTIL_COEFFICIENT(T_ENABLE_1V98),
  parameter real T_WAKE_1V62 = `DENTIL_COEFFICIENT(T_WAKE_1V62),       // STBY falling to the sinks within 1% (s)
  parameter real T_WAKE_1V80 = `DENTIL_COEFFICIENT(T_WAKE_1V80),
  parameter real T_WAKE_1V98 = `DENTIL_COEFFICIENT(T_WAKE_1V98),
  parameter real T_TRIM = `DENTIL_COEFFICIENT(T_TRIM)                  // time constant of a code change (s)
) (
  input  real  VDD,
  input  real  TEMP = 0.0 / 0.0,  // unconnected, it reads NaN and so does every sink
  input  logic EN,
  input  logic STBY,
  input  logic TRIM0, TRIM1, TRIM2, TRIM3, TRIM4,
  output real  SINK0, SINK1, SINK2, SINK3, SINK4, SINK5, SINK6, SINK7
);

  `include "dentil_gains.svh"

  localparam real T_NOMINAL = 300.15;
  localparam real VDD_NOMINAL = 1.8;
  localparam real NS = 1.0e9;
  localparam real SLACK = 1.0e-3;  // ns, the rounding of a scheduled delay to 1 ps
  localparam real NAN = 0.0 / 0.0;

  logic [4:0] code;
  logic [4:0] previous_code = 5'bxxxxx;
  logic previous_stby = 1'b0;
  bit supply_good = 1'b0;
  bit good_before;
  bit running = 1'b0;
  bit enable_start = 1'b0;
  bit awake;
  real start_at = -1.0;
  real wake_at = -1.0;
  real trim_at = -1.0;
  real gain = NAN;
  real gain_from;
  real gain_to;
  real slow_vdd = NAN;
  real held_vdd;
  real updated_at = -1.0;
  real tick = -1.0;
  real next_tick;
  real pending = -1.0;
  real sink;
  bit temp_reported = 1'b0;

  initial
    if (CORNER != "tt" && CORNER != "ss" && CORNER != "ff")
      $fatal(1, "dentil: no coefficient set for corner \"%s\"", CORNER);

  // piecewise linear through the three supplies, held outside them
  function automatic real by_supply(input real low, input real middle, input real high);
    if (!(VDD > 1.62))
      return low;
    if (VDD < 1.8)
      return low + (middle - low) * (VDD - 1.62) / 0.18;
    if (VDD < 1.98)
      return middle + (high - middle) * (VDD - 1.8) / 0.18;
    return high;
  endfunction

  // ln I quadratic in ln(T / 300.15 K) through 0 C, 27 C and 85 C, an
  // empirical fit and not the mu phi_t^2 law of the core
  function automatic real temperature_factor(input real celsius);
    real ratio;
    ratio = (celsius + 273.15) / T_NOMINAL;
    return $pow(ratio, TEMP_EXPONENT + TEMP_CURVATURE * $ln(ratio));
  endfunction

  task automatic evaluate_at(input real at);
    if (at > $realtime + SLACK && (next_tick <= $realtime || at < next_tick))
      next_tick = at;
  endtask

  task automatic evaluate;
    real now;
    real deadline;
    real target;
    real elapsed;
    real kick;
    now = $realtime;
    next_tick = -1.0;
    code = {TRIM4, TRIM3, TRIM2, TRIM1, TRIM0};

    // slow supply, held at the last value between events; it follows VDD at
    // once while the core is off, because a start from a ramp shows no kick
    if (!running || slow_vdd != slow_vdd || updated_at < 0.0 || !(T_KICK > 0.0))
      slow_vdd = VDD;
    else
      slow_vdd = held_vdd + (slow_vdd - held_vdd) * $exp(-(now - updated_at) / (T_KICK * NS));
    held_vdd = VDD;
    updated_at = now;
    kick = SUPPLY_KICK * (VDD - slow_vdd);
    if (kick < 1.0e-7 && kick > -1.0e-7) begin
      slow_vdd = VDD;
      kick = 0.0;
    end

    // supply with hysteresis
    good_before = supply_good;
    if (VDD >= VDD_ON)
      supply_good = 1'b1;
    else if (!(VDD >= VDD_OFF))
      supply_good = 1'b0;

    // start from the supply or from EN; a change of either restarts the count
    if (EN !== 1'b1 || !supply_good) begin
      running = 1'b0;
      start_at = -1.0;
    end else if (!running && start_at < 0.0) begin
      start_at = now;
      enable_start = good_before;
    end
    if (start_at >= 0.0) begin
      if (enable_start)
        deadline = start_at + by_supply(T_ENABLE_1V62, T_ENABLE_1V80, T_ENABLE_1V98) * NS;
      else
        deadline = start_at + by_supply(T_SUPPLY_1V62, T_SUPPLY_1V80, T_SUPPLY_1V98) * NS;
      if (now >= deadline - SLACK) begin
        running = 1'b1;
        start_at = -1.0;
      end else
        evaluate_at(deadline);
    end

    // standby, and the wake after STBY falls
    if (STBY === 1'b0 && previous_stby !== 1'b0)
      wake_at = now;
    else if (STBY !== 1'b0)
      wake_at = -1.0;
    previous_stby = STBY;
    if (wake_at >= 0.0) begin
      deadline = wake_at + by_supply(T_WAKE_1V62, T_WAKE_1V80, T_WAKE_1V98) * NS;
      if (now >= deadline - SLACK)
        wake_at = -1.0;
      else
        evaluate_at(deadline);
    end
    awake = STBY === 1'b0 && wake_at < 0.0;

    // trim gain, first order towards a new code while the core runs
    if (trim_at >= 0.0) begin
      elapsed = now - trim_at;
      if (elapsed >= 12.0 * T_TRIM * NS - SLACK) begin
        gain = gain_to;
        trim_at = -1.0;
      end else begin
        gain = gain_to + (gain_from - gain_to) * $exp(-elapsed / (T_TRIM * NS));
        evaluate_at(trim_at + ($floor(elapsed / (T_TRIM * NS / 16.0) + 0.5) + 1.0) * T_TRIM * NS / 16.0);
      end
    end
    if (code !== previous_code) begin
      target = trim_gain(code) / trim_gain(5'd16);
      if (running && T_TRIM > 0.0 && gain == gain && target == target) begin
        gain_from = gain;
        gain_to = target;
        trim_at = now;
        evaluate_at(now + T_TRIM * NS / 16.0);
      end else begin
        gain = target;
        trim_at = -1.0;
      end
      previous_code = code;
    end

    // sinks
    if (EN === 1'b0)
      sink = I_OFF;
    else if (EN !== 1'b1)
      sink = NAN;
    else if (!running)
      sink = I_OFF;
    else if (STBY !== 1'b0 && STBY !== 1'b1)
      sink = NAN;
    else if (!awake)
      sink = I_STANDBY;
    else begin
      sink = I_UNTRIMMED * temperature_factor(TEMP)
           * (1.0 + SUPPLY_SLOPE * (VDD - VDD_NOMINAL)) * (1.0 + kick) * gain;
      if (kick != 0.0)
        evaluate_at(now + T_KICK * NS / 16.0);
      if (TEMP != TEMP && !temp_reported) begin
        $error("dentil: TEMP is not a number or not connected, so every sink is NaN");
        temp_reported = 1'b1;
      end
    end

    // a real variable triggers only on a change, so every tick carries its own
    // time; a tick already due no later keeps the chain single
    if (next_tick > now && !(pending > now + SLACK && pending <= next_tick)) begin
      pending = next_tick;
      tick <= #(next_tick - now) next_tick;
    end
  endtask

  // the wait comes last, so inputs already set at time zero are seen
  always begin
    evaluate();
    @(VDD, TEMP, EN, STBY, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, tick);
  end

  assign SINK0 = sink;
  assign SINK1 = sink;
  assign SINK2 = sink;
  assign SINK3 = sink;
  assign SINK4 = sink;
  assign SINK5 = sink;
  assign SINK6 = sink;
  assign SINK7 = sink;

endmodule
