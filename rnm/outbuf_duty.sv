// Output buffer's duty error against its trim, and the duty detector's filters and comparator
`timescale 1ps/1fs

module outbuf_duty (
  input  logic [4:0] dtp, dtn, dtp_b, dtn_b,
  input  logic       dclk, swap, swap_b,
  output logic       dec
);

  // mean(OUTP) - mean(OUTN) for 1 % of differential duty error at 0.7 V
  localparam real MV_PER_PERCENT = 14.0;
  localparam real RESOLVE_PS = 50.0;

  // buffer: d = d0 + k t / (1 + |t| / knee), in percent
  // Set by +duty_d0=PERCENT, +duty_k=PERCENT and +duty_knee=CODES.
  real d0_percent = 0.0;
  real k_percent = 0.3;
  real knee_codes = 60.0;

  // detector: filter time constant, comparator offset at its + input, and a stuck output
  // Set by +duty_tau_ns=NS, +duty_offset_mv=MV and +duty_stuck=0 or 1.
  real tau_s = 288e-9;
  real offset_mv = 0.0;
  int  stuck = -1;

  real mean_difference_mv = 0.0;
  real target_mv = 0.0;
  real updated_s = 0.0;
  int  decisions = 0;

  function automatic real duty_error(input real trim);
    return d0_percent + k_percent * trim / (1.0 + (trim < 0.0 ? -trim : trim) / knee_codes);
  endfunction

  // trim where d crosses zero, by bisection over the range
  function automatic real crossing();
    real low = -31.0, high = 31.0, middle;
    for (int i = 0; i < 60; i++) begin
      middle = (low + high) / 2.0;
      if ((duty_error(middle) > 0.0) == (duty_error(high) > 0.0)) high = middle;
      else low = middle;
    end
    return (low + high) / 2.0;
  endfunction

  function automatic int signed_trim();
    return int'(dtp) - int'(dtn);
  endfunction

  // The filtered means relax toward the present trim's value from the last update.
  task automatic advance();
    real now_s = $realtime * 1e-12;
    mean_difference_mv = target_mv + (mean_difference_mv - target_mv) * $exp(-(now_s - updated_s) / tau_s);
    updated_s = now_s;
  endtask

  initial begin
    real tau_ns;
    void'($value$plusargs("duty_d0=%g", d0_percent));
    void'($value$plusargs("duty_k=%g", k_percent));
    void'($value$plusargs("duty_knee=%g", knee_codes));
    void'($value$plusargs("duty_offset_mv=%g", offset_mv));
    void'($value$plusargs("duty_stuck=%d", stuck));
    if ($value$plusargs("duty_tau_ns=%g", tau_ns)) tau_s = tau_ns * 1e-9;
    target_mv = MV_PER_PERCENT * duty_error(0.0);
    mean_difference_mv = target_mv;
    dec = 1'b0;
  end

  always @(dtp or dtn) begin
    advance();
    if (!$isunknown({dtp, dtn})) target_mv = MV_PER_PERCENT * duty_error(signed_trim());
  end

  // StrongARM with a latch: decides on the rising edge of DCLK and holds through the low phase
  always @(posedge dclk) begin
    real input_mv;
    advance();
    input_mv = (swap === 1'b1 ? -mean_difference_mv : mean_difference_mv) + offset_mv;
    decisions++;
    if (stuck == 0 || stuck == 1) dec <= #(RESOLVE_PS) stuck[0];
    else                          dec <= #(RESOLVE_PS) input_mv > 0.0;
  end

endmodule
