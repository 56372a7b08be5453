// Divide-by-16 of the ring, with its delay
`timescale 1ps/1fs

// DIV16 toggles every eighth ring cycle. Each toggle is placed by interpolating the DCO's
// phase over its step and is held in a short queue until its delay has passed.
module div16 (
  input  logic en,
  input  real  step_t0_s, step_t1_s, step_phase0, step_phase1,
  input  logic stepped,
  output logic div16
);
  import rnm_params::*;

  localparam int DEPTH = 64;

  // test hooks
  bit  stuck = 0;             // DIV16 held low
  real delay_s = -1.0;        // ring edge to DIV16 edge, negative: div_delay_s
  real jitter_rms_s = 0.0;    // Gaussian jitter on every DIV16 edge
  int  seed = 1;

  real  edge_s[DEPTH];
  logic level[DEPTH];
  int   head = 0, count = 0, generation = 0;

  function automatic real gaussian();
    real u1, u2;
    u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    u2 = ($random(seed) & 32'h7fffffff) / 2147483648.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  initial begin
    load();
    div16 = 1'b0;
  end

  // reset while EN is low
  always @(en) if (en !== 1'b1) begin
    generation++;
    count = 0;
    div16 = 1'b0;
  end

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
      if (count == DEPTH) $fatal(1, "div16: edge queue full");
      edge_s[(head + count) % DEPTH] = at;
      level[(head + count) % DEPTH] = (m - 2.0 * $floor(m / 2.0)) == 0.0;
      count++;
    end
  end

  // release queued edges in time
  initial forever begin
    int mine;
    real wait_ps;
    wait (count > 0);
    mine = generation;
    wait_ps = edge_s[head] * 1e12 - $realtime;
    if (wait_ps > 0) #(wait_ps);
    if (mine == generation && count > 0) begin
      div16 = stuck ? 1'b0 : level[head];
      head = (head + 1) % DEPTH;
      count--;
    end
  end

endmodule
