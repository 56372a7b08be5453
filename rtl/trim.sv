// pump trim of the band from the trim table and the measured fine gain
module trim (
  input  logic [2:0]         band,
  input  logic signed [15:0] gain,
  input  logic               gain_valid,
  input  logic [63:0]        trim_table,
  output logic [3:0]         value
);

  timeunit 1ns;
  timeprecision 1ps;

  logic [7:0]  entry;
  logic [11:0] k_counts;
  logic [13:0] numerator;
  logic [12:0] denominator;
  logic [13:0] rounded;

  assign entry = trim_table[8*band +: 8];

  // the divider sees at least one count even before the first valid measurement
  assign k_counts = (gain < 16'sd1) ? 12'd1
                  : (gain > 16'sd4095) ? 12'd4095
                  : gain[11:0];

  // TRIM = clamp(round(10 * G / K) - 5, 0, 15), rounded half up
  assign numerator   = 14'(20 * entry) + 14'(k_counts);
  assign denominator = {k_counts, 1'b0};
  assign rounded     = numerator / 14'(denominator);

  always_comb
    if (!gain_valid)            value = 4'd5;
    else if (rounded <= 14'd5)  value = 4'd0;
    else if (rounded >= 14'd20) value = 4'd15;
    else                        value = 4'(rounded - 14'd5);

endmodule
