`timescale 1ns / 1ps

module model_sweep;

  parameter real I_UNTRIMMED = 1.0e-6;
  parameter real TEMP_EXPONENT = 0.0;
  parameter real TEMP_CURVATURE = 0.0;
  parameter real SUPPLY_SLOPE = 0.0;
  parameter real I_OFF = 0.0;
  parameter real T_SUPPLY = 10.0e-6;
  parameter real T_ENABLE = 10.0e-6;
  parameter real VDD = 1.8;
  parameter integer CODE = 16;

  real vdd = 0.0;
  real temp = 27.0;
  logic en = 1'b1;
  logic [4:0] trim = CODE;
  real sink [0:7];
  string path;
  integer file;
  integer count;
  real next;

  dentil #(
    .I_UNTRIMMED(I_UNTRIMMED), .TEMP_EXPONENT(TEMP_EXPONENT), .TEMP_CURVATURE(TEMP_CURVATURE),
    .SUPPLY_SLOPE(SUPPLY_SLOPE), .I_OFF(I_OFF), .T_SUPPLY(T_SUPPLY), .T_ENABLE(T_ENABLE)
  ) dut (
    .VDD(vdd), .TEMP(temp), .EN(en),
    .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .TRIM3(trim[3]), .TRIM4(trim[4]),
    .SINK0(sink[0]), .SINK1(sink[1]), .SINK2(sink[2]), .SINK3(sink[3]),
    .SINK4(sink[4]), .SINK5(sink[5]), .SINK6(sink[6]), .SINK7(sink[7])
  );

  initial begin
    if (CODE < 0 || CODE > 31)
      $fatal(1, "code %0d is out of range", CODE);
    if (!$value$plusargs("temps=%s", path))
      $fatal(1, "no +temps=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);

    // supply up, then past the start-up delay
    vdd = VDD;
    #((T_SUPPLY + 1.0e-6) * 1.0e9);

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
