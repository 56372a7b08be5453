// DAC code to 31 thermometer lines and 5 binary lines
module dac_decode (
  input  logic [9:0]  code,
  output logic [30:0] t,
  output logic [4:0]  b
);

  timeunit 1ns;
  timeprecision 1ps;

  for (genvar i = 0; i < 31; i++) begin : g_unit
    assign t[i] = (code[9:5] > 5'(i));
  end

  assign b = code[4:0];

endmodule
