// Divide-by-16 of the ring, with its delay
`timescale 1ps/1fs

// DIV16 toggles every eighth ring cycle. Each toggle is placed by interpolating the DCO's
// phase over its step and is scheduled as a transport delay, so it may land after later ones
// are computed.
module div16 (
  input  logic en,
  input  real  step_t0_s, step_t1_s, step_phase0, step_phase1,
  input  logic stepped,
  output logic div16
);
  import rnm_params::*;

  // test hooks
  bit  stuck = 0;             // DIV16 held low
  real delay_s = -1.0;        // ring edge to DIV16 edge, negative: div_delay_s
  real jitter_rms_s = 0.0;    // Gaussian jitter on every DIV16 edge
  int  seed = 1;

  logic toggled = 1'b0;

  function automatic real gaussian();
    real u1, u2;
    u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    u2 = ($random(seed) & 32'h7fffffff) / 2147483648.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  initial load();

  // Edges still in flight when EN falls land while EN is low and are masked. EN stays low for
  // far longer than the longest delay, so none is left when it rises and clears the divider.
  always @(en) toggled <= 1'b0;

  assign div16 = en === 1'b1 && !stuck && toggled;

  // toggles inside the last DCO step
  always @(stepped) if (en === 1'b1 && step_phase1 > step_phase0) begin
    real first, last, at, delay;
    delay = delay_s >= 0 ? delay_s : div_delay_s;
    first = $floor(step_phase0 / 8.0) + 1.0;
    last = $floor(step_phase1 / 8.0);
    for (real m = first; m <= last; m += 1.0) begin
      at = step_t0_s + (8.0 * m - step_phase0) / (step_phase1 - step_phase0) * (step_t1_s - step_t0_s);
      at += delay;
      if (jitter_rms_s > 0) at += jitter_rms_s * gaussian();
      at = at * 1e12 - $realtime;
      toggled <= #(at > 0 ? at : 0.0) (m - 2.0 * $floor(m / 2.0)) == 0.0;
    end
  end

endmodule
