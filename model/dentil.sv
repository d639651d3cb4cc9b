`timescale 1ns / 1ps

module dentil #(
  // measured by the model bench; the defaults are its tt figures at 1.8 V
  // (signoff sim signoff/dentil.toml model --corner tt_1v80_27C, extracted core)
  parameter real I_UNTRIMMED = 0.996766e-6,   // sink current at code 16, 27 C, 1.8 V (A)
  parameter real TEMP_EXPONENT = 0.0217092,   // d ln I / d ln T at 27 C
  parameter real TEMP_CURVATURE = 0.457926,   // change of that exponent per unit of ln(T / 300.15 K)
  parameter real SUPPLY_SLOPE = 0.00151915,   // relative change of I per volt about 1.8 V
  parameter real I_OFF = 0.363378e-9,         // sink current while the core is off (A)
  parameter real T_SUPPLY = 14.339e-6,        // VDD reaching VDD_MIN to the sinks within 2% (s)
  parameter real T_ENABLE = 15.056e-6,        // EN rising to the sinks within 2% (s)
  parameter real VDD_MIN = 1.62             // least supply of the operating range (V)
) (
  input  real  VDD,
  input  real  TEMP,
  input  logic EN,
  input  logic TRIM0, TRIM1, TRIM2, TRIM3, TRIM4,
  output real  SINK0, SINK1, SINK2, SINK3, SINK4, SINK5, SINK6, SINK7
);

  `include "dentil_gains.svh"

  localparam real T_NOMINAL = 300.15;
  localparam real VDD_NOMINAL = 1.8;

  logic [4:0] code;
  logic supply_good;
  logic was_good = 1'b0;
  integer attempt = 0;
  integer started = -1;
  real ratio;
  real on_current;
  real sink;

  assign code = {TRIM4, TRIM3, TRIM2, TRIM1, TRIM0};
  assign supply_good = VDD >= VDD_MIN;

  // the core starts T_SUPPLY after the supply comes up with EN high, or
  // T_ENABLE after EN rises on a good supply; any change restarts the count
  // the wait comes last, so a supply and EN already up at time zero start it
  always begin
    attempt = attempt + 1;
    if (supply_good === 1'b1 && EN === 1'b1)
      started <= #((was_good ? T_ENABLE : T_SUPPLY) * 1.0e9) attempt;
    was_good = supply_good === 1'b1;
    @(supply_good, EN);
  end

  // mu phi_t^2 of the SCM pair, a power of T whose exponent runs with ln T
  always @* begin
    ratio = (TEMP + 273.15) / T_NOMINAL;
    on_current = I_UNTRIMMED
               * $pow(ratio, TEMP_EXPONENT + TEMP_CURVATURE * $ln(ratio))
               * (1.0 + SUPPLY_SLOPE * (VDD - VDD_NOMINAL))
               * trim_gain(code) / trim_gain(5'd16);
  end

  // an undriven EN, or trim bits unknown while running, give NaN
  always @* begin
    if (EN === 1'b0)
      sink = I_OFF;
    else if (EN !== 1'b1)
      sink = 0.0 / 0.0;
    else if (supply_good && started == attempt)
      sink = on_current;
    else
      sink = I_OFF;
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
