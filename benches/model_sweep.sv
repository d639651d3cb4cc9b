`timescale 1ns / 1ps

module model_sweep;

  parameter real I_UNTRIMMED = 1.0e-6;
  parameter real TEMP_EXPONENT = 0.0;
  parameter real TEMP_CURVATURE = 0.0;
  parameter real SUPPLY_SLOPE = 0.0;
  parameter real SUPPLY_KICK = 0.0;
  parameter real T_KICK = 1.0e-6;
  parameter real I_OFF = 0.0;
  parameter real I_STANDBY = 0.0;
  parameter real VDD_OFF = 1.0;
  parameter real VDD_ON = 1.1;
  parameter real T_SUPPLY_1V62 = 10.0e-6;
  parameter real T_SUPPLY_1V80 = 10.0e-6;
  parameter real T_SUPPLY_1V98 = 10.0e-6;
  parameter real T_ENABLE_1V62 = 10.0e-6;
  parameter real T_ENABLE_1V80 = 10.0e-6;
  parameter real T_ENABLE_1V98 = 10.0e-6;
  parameter real T_WAKE_1V62 = 1.0e-6;
  parameter real T_WAKE_1V80 = 1.0e-6;
  parameter real T_WAKE_1V98 = 1.0e-6;
  parameter real T_TRIM = 1.0e-6;
  parameter real VDD = 1.8;
  parameter integer CODE = 16;

  real vdd = 0.0;
  real temp = 27.0;
  logic en = 1'b1;
  logic stby = 1'b0;
  logic [4:0] trim = CODE;
  real sink [0:7];
  string path;
  integer file;
  integer count;
  real next;
  real at;
  real supply;
  integer enable;
  integer standby;
  integer code;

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

  // waveform: "TIME_NS VDD TEMP EN STBY CODE" lines in, the sinks out at every move
  task automatic run_stimulus;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %f %f %d %d %d\n", at, supply, next, enable, standby, code);
      if (count != 6 || at < $realtime || code < 0 || code > 31)
        $fatal(1, "%s holds a line that is not a later time, supply, temperature, EN, STBY and code", path);
      #(at - $realtime);
      vdd = supply;
      temp = next;
      en = enable[0];
      stby = standby[0];
      trim = code;
    end
    $fclose(file);
    #1 print_sinks();
    $finish(0);
  endtask

  task automatic print_sinks;
    $strobe("%.3f %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e", $realtime,
            sink[0], sink[1], sink[2], sink[3], sink[4], sink[5], sink[6], sink[7]);
  endtask

  always @(sink[0], sink[1], sink[2], sink[3], sink[4], sink[5], sink[6], sink[7])
    if ($test$plusargs("stimulus="))
      print_sinks();

  initial begin
    if (CODE < 0 || CODE > 31)
      $fatal(1, "code %0d is out of range", CODE);
    if ($value$plusargs("stimulus=%s", path)) begin
      en = 1'b0;
      run_stimulus();
    end
    if (!$value$plusargs("temps=%s", path))
      $fatal(1, "no +temps=FILE or +stimulus=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);

    // supply up, then past the start-up delay
    vdd = VDD;
    #((T_SUPPLY_1V62 + T_SUPPLY_1V80 + T_SUPPLY_1V98 + 1.0e-6) * 1.0e9);

    while (!$feof(file)) begin
      count = $fscanf(file, "%f\n", next);
      if (count != 1)
        $fatal(1, "%s holds something other than temperatures", path);
      temp = next;
      #1;
      $display("%.3f %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e", temp,
               sink[0], sink[1], sink[2], sink[3], sink[4], sink[5], sink[6], sink[7]);
    end
    $fclose(file);
    $finish(0);
  end

endmodule
