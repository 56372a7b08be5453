// vioclk analog blocks as real-number models, with the control checks of the whole IP
`timescale 1ps/1fs

module vioclk_rnm (
  input  logic        ref_clk, en, fast, stby, hold, preset, cal, boost,
  input  logic [3:0]  trim,
  input  logic [30:0] t,
  input  logic [4:0]  b,
  input  logic [4:0]  dtp, dtn, dtp_b, dtn_b,
  input  logic        dclk, swap, swap_b,
  output logic        div16,
  output logic        duty_dec
);
  import rnm_params::*;

  // observables
  real phase_error_s, vctrl_v, f_dco_hz;
  int  assertion_count = 0;

  real settle, i_pump, vd;
  real seg_t0_s, seg_a, seg_b, seg_c, seg_tau_s, seg_int0;
  real phase_cycles, phase_time_s, step_t0_s, step_t1_s, step_phase0, step_phase1;
  logic running, stepped, smp, cpen;
  int range_errors;

  initial load();

  bias bias (.en, .settle);

  pulser pulser (.ref_clk, .en, .stby, .smp, .cpen);

  sspd sspd (.smp, .phase_cycles, .phase_time_s, .freq_hz(f_dco_hz), .running, .vd, .phase_error_s);

  sscp sscp (.en, .cpen, .boost, .trim, .vd, .i_out(i_pump));

  lpf lpf (.en, .hold, .preset, .cal, .i_in(i_pump), .vctrl_v,
           .seg_t0_s, .seg_a, .seg_b, .seg_c, .seg_tau_s, .seg_int0, .range_errors);

  dco dco (.en, .fast, .stby, .t, .b, .settle, .seg_t0_s, .seg_a, .seg_b, .seg_c, .seg_tau_s, .seg_int0,
           .phase_cycles, .phase_time_s, .freq_hz(f_dco_hz), .running,
           .step_t0_s, .step_t1_s, .step_phase0, .step_phase1, .stepped);

  div16 divider (.en, .step_t0_s, .step_t1_s, .step_phase0, .step_phase1, .stepped, .div16);

  outbuf_duty duty (.dtp, .dtn, .dtp_b, .dtn_b, .dclk, .swap, .swap_b, .dec(duty_dec));

  // no unknown control line while EN is high
  task check_known();
    if (en === 1'b1 && ^{stby, hold, preset, cal, boost, trim, t, b} === 1'bx) begin
      $error("vioclk_rnm: unknown control line while EN is high (stby %b hold %b preset %b cal %b boost %b trim %b t %b b %b)",
             stby, hold, preset, cal, boost, trim, t, b);
      assertion_count++;
    end
  endtask

  always @(negedge ref_clk) check_known();
  always @(posedge en) #1 check_known();

  // duty trim lines once EN is known: never unknown, one bank at a time, exact complements
  always @(negedge ref_clk)
    if (!$isunknown(en) && (^{dtp, dtn, dtp_b, dtn_b, dclk, swap, swap_b} === 1'bx
                            || (dtp != 5'd0 && dtn != 5'd0)
                            || dtp_b !== ~dtp || dtn_b !== ~dtn || swap_b !== ~swap)) begin
      $error("vioclk_rnm: bad duty trim lines (dtp %b dtn %b dtp_b %b dtn_b %b dclk %b swap %b swap_b %b)",
             dtp, dtn, dtp_b, dtn_b, dclk, swap, swap_b);
      assertion_count++;
    end

  // The code may change only while preset or cal has been high for a cycle, or with EN low.
  logic steady_q = 1'b0, en_q = 1'b0;
  real  flagged_ps = -1.0;

  // Blocking on purpose: this reads the controls as they were before the edge's updates.
  always @(posedge ref_clk) begin
    steady_q = (preset === 1'b1 || cal === 1'b1);
    en_q = en === 1'b1;
  end

  always @(t or b) begin
    if (en === 1'b1 && en_q && !((preset === 1'b1 || cal === 1'b1) && steady_q) && $realtime != flagged_ps) begin
      $error("vioclk_rnm: DAC code changed while the loop runs (t %b b %b)", t, b);
      assertion_count++;
      flagged_ps = $realtime;
    end
  end

  always @(range_errors) assertion_count++;

endmodule
