// Sampling aperture and pump window from the reference edge
`timescale 1ps/1fs

module pulser (
  input  logic ref_clk, en,
  input  logic stby,       // holds SMP and CPEN low, so the detector holds and the pump is off
  output logic smp,        // falls at the sampling instant
  output logic cpen
);
  import rnm_params::*;

  localparam real APERTURE_S = 40e-12;

  real open_ps, sample_ps, delay_ps, window_ps;

  initial begin
    load();
    smp = 1'b0;
    cpen = 1'b0;
    sample_ps = sample_delay_s * 1e12;
    open_ps = sample_ps > APERTURE_S * 1e12 ? sample_ps - APERTURE_S * 1e12 : 0.0;
    delay_ps = cp_delay_s * 1e12;
    window_ps = cp_window_s * 1e12;
  end

  always @(posedge ref_clk) if (en === 1'b1 && stby === 1'b0) begin
    smp <= #(open_ps) 1'b1;
    smp <= #(sample_ps) 1'b0;
    cpen <= #(sample_ps + delay_ps) 1'b1;
    cpen <= #(sample_ps + delay_ps + window_ps) 1'b0;
  end

endmodule
