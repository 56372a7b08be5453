// Bias and DAC reference settling after EN
`timescale 1ps/1fs

module bias (
  input  logic en,
  output real  settle      // DAC current over its final value
);
  import rnm_params::*;

  localparam real UPDATE_S = 2e-9;

  real tau_s, started_s, age_s;

  // first-order rise that reaches 0.1 % at dac_settle_s
  // EN falling inside the rise is seen at the next update, at most 2 ns late.
  initial begin
    load();
    tau_s = dac_settle_s / $ln(1000.0);
    settle = 0.0;
    forever begin
      wait (en === 1'b1);
      started_s = $realtime * 1e-12;
      age_s = 0.0;
      while (en === 1'b1 && age_s < 12.0 * tau_s) begin
        #(UPDATE_S * 1e12);
        age_s = $realtime * 1e-12 - started_s;
        settle = 1.0 - $exp(-age_s / tau_s);
      end
      if (en === 1'b1) settle = 1.0;
      wait (en !== 1'b1);
      settle = 0.0;
    end
  end

endmodule
