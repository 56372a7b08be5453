// Pump trim of the band from the trim table and the measured fine gain.
// The wanted pump scale is the band's entry over the gain count, relative to TRIM 0. The pump
// steps its degeneration from 1.0 to 2.2 in TRIM[2:0] and multiplies by 2.5 with TRIM[3], so the
// codes rise monotonically in scale from 1.0 to 5.5. We pick the segment by the scale's place
// against 2.35 (between 2.2 and 2.5) and round the step within it.
module trim (
  input  logic [2:0]         band,
  input  logic signed [15:0] gain,
  input  logic               gain_valid,
  input  logic [63:0]        trim_table,
  output logic [3:0]         value
);

  timeunit 1ns;
  timeprecision 1ps;

  // TRIM when no gain has been measured, near the middle of the range in scale
  localparam logic [3:0] UNTRIMMED = 4'd7;

  logic [7:0]         entry;
  logic [11:0]        k_counts;
  logic               upper;
  logic signed [19:0] numerator;
  logic [19:0]        denominator;
  logic [19:0]        step;

  assign entry = trim_table[8*band +: 8];

  // the divider sees at least one count even before the first valid measurement
  assign k_counts = (gain < 16'sd1) ? 12'd1
                  : (gain > 16'sd4095) ? 12'd4095
                  : gain[11:0];

  // scale = entry / k; upper segment from 2.35 (20 entry >= 47 k)
  assign upper = 20'(20 * entry) >= 20'(47 * k_counts);

  // step = round((scale / base - 1) * 35 / 6), base 1.0 or 2.5, rounded half up
  assign numerator   = upper ? 20'sd14 * $signed({12'd0, entry}) - 20'sd35 * $signed({8'd0, k_counts})
                             : 20'sd35 * $signed({12'd0, entry}) - 20'sd35 * $signed({8'd0, k_counts});
  assign denominator = 20'(6 * k_counts);
  assign step        = (numerator <= 0) ? 20'd0
                     : (20'(2 * numerator) + denominator) / 20'(2 * denominator);

  always_comb
    if (!gain_valid)       value = UNTRIMMED;
    else if (step >= 20'd7) value = {upper, 3'd7};
    else                    value = {upper, step[2:0]};

endmodule
