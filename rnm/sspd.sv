// Sampling phase detector: track-and-hold of ring phase 0
`timescale 1ps/1fs

// The held value follows a triangle in the ring's phase through the falling zero crossing,
// with slope kpd_v_per_rad, clipped at the detector's swing. A stopped ring holds both
// outputs low, so the detector then gives zero.
module sspd (
  input  logic smp,
  input  real  phase_cycles, phase_time_s, freq_hz,
  input  logic running,
  output real  vd,               // VSP - VSN
  output real  phase_error_s     // falling zero crossing minus the sampling instant
);
  import rnm_params::*;

  real last_freq_hz = 6.25e9;

  initial begin
    load();
    vd = 0.0;
    phase_error_s = 0.0;
  end

  always @(negedge smp) begin
    real now, phase, offset, theta, v;
    now = $realtime * 1e-12;
    phase = phase_cycles + freq_hz * (now - phase_time_s);
    offset = phase - $floor(phase + 0.5);        // -0.5 to 0.5 cycle from the nearest crossing
    if (freq_hz > 0) last_freq_hz = freq_hz;
    phase_error_s = -offset / last_freq_hz;
    if (running !== 1'b1) vd = 0.0;
    else begin
      theta = 6.283185307179586 * (offset > 0.25 ? offset - 0.5 : (offset < -0.25 ? offset + 0.5 : -offset));
      v = kpd_v_per_rad * theta;
      vd = v > pd_swing_v ? pd_swing_v : (v < -pd_swing_v ? -pd_swing_v : v);
    end
  end

endmodule
