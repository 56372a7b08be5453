// DCO: DAC, mirror, gm and ring as one phase-domain oscillator
`timescale 1ps/1fs

// The DAC current, the 1:4 mirror, the fine transconductor and the ring are one block here,
// because only their joint f(code, VCTRL) is fitted (the dco table). The phase is kept in ring
// cycles and integrated exactly over the VCTRL segments of the filter, in steps of at most a
// reference period and at every eighth cycle, where DIV16 toggles. When FAST falls, the DAC's
// gate line drifts toward its leakage-loaded level and takes drift_v of VCTRL off the fine path
// with the line's time constant. FAST high or EN low holds the line at the bias level.
module dco (
  input  logic        en, fast, stby,
  input  logic [30:0] t,
  input  logic [4:0]  b,
  input  real         settle,
  input  real         seg_t0_s, seg_a, seg_b, seg_c, seg_tau_s, seg_int0,
  output real         phase_cycles,   // falling zero crossing of P0 - N0 at every integer
  output real         phase_time_s,
  output real         freq_hz,
  output logic        running,
  output real         step_t0_s, step_t1_s, step_phase0, step_phase1,
  output logic        stepped         // toggles after every step
);
  import rnm_params::*;

  localparam real MAX_STEP_S = 4e-9;
  localparam real WAKE_MARGIN_S = 0.5e-12;
  // The restart time can sit a rounding error after the present step, and a shorter wait
  // rounds to zero, so the loop would never leave that instant. Every wait is one fs or more.
  localparam real MIN_STEP_S = 1e-15;

  // test hooks
  real offset_hz = 0.0;     // added to the frequency
  int  step_code = -1;      // codes from here up get step_hz (negative: a backward step)
  real step_hz = 0.0;
  real scale = 1.0;         // whole tuning curve, for a target out of reach
  real fine_scale = 1.0;    // fine gain, 0 for a dead fine path
  real temp_offset_k = 0.0; // kelvin away from the fit's temperature

  int  code, code_q;
  logic run_q, stby_q, drifting;
  real integral_q, restart_s, released_s;

  function automatic int dac_code(logic [30:0] unary, logic [4:0] binary);
    int units = 0;
    for (int i = 0; i < 31; i++) units += unary[i];
    return 32 * units + binary;
  endfunction

  function real vctrl_integral(real now);
    real age;
    age = now - seg_t0_s;
    return seg_int0 + seg_a * age + 0.5 * seg_c * age * age
           + (seg_tau_s > 0 ? seg_b * seg_tau_s * (1.0 - $exp(-age / seg_tau_s)) : 0.0);
  endfunction

  function real vctrl_at(real now);
    real age;
    age = now - seg_t0_s;
    return seg_a + seg_c * age + (seg_tau_s > 0 ? seg_b * $exp(-age / seg_tau_s) : 0.0);
  endfunction

  // free-running frequency at VMID, fine gain and gate-line drift of the code in use
  real table_f_hz, table_k_hz_per_v, table_drift_v;

  // share of the drift reached at now, and its integral over a step from t0 to t1
  function real drift_fraction(real now);
    return drifting ? 1.0 - $exp(-(now - released_s) / dac_drift_tau_s) : 0.0;
  endfunction

  function real drift_integral(real t0, real t1);
    if (!drifting) return 0.0;
    return (t1 - t0) - dac_drift_tau_s * ($exp(-(t0 - released_s) / dac_drift_tau_s)
                                        - $exp(-(t1 - released_s) / dac_drift_tau_s));
  endfunction

  function real coarse_hz();
    return step_code >= 0 && code_q >= step_code ? table_f_hz + step_hz : table_f_hz;
  endfunction

  function real gain_hz_per_v();
    return fine_scale * table_k_hz_per_v;
  endfunction

  // One fractional coefficient for every code is a simplification: the drift's size, and even
  // its sign, change with the code and the corner. The fit takes it at the code nearest 6.25 GHz.
  function real temperature_factor();
    return 1.0 + dco_tc_per_k * temp_offset_k;
  endfunction

  function real frequency(real vctrl, real now);
    real f;
    f = scale * temperature_factor() * settle
        * (coarse_hz() + gain_hz_per_v() * (vctrl - vmid_v - table_drift_v * drift_fraction(now)))
        + offset_hz;
    return f > 0 ? f : 0.0;
  endfunction

  // phase from the last step to now under the controls held since then
  task advance();
    real now, from, span, integral_now, cycles;
    now = $realtime * 1e-12;
    if (now <= phase_time_s) return;
    integral_now = vctrl_integral(now);
    cycles = 0.0;
    from = phase_time_s > restart_s ? phase_time_s : restart_s;
    if (run_q === 1'b1 && now > from) begin
      span = now - from;
      cycles = scale * temperature_factor() * settle * (coarse_hz() * span
               + gain_hz_per_v() * ((integral_now - integral_q - vmid_v * (now - phase_time_s))
                                    * span / (now - phase_time_s)
                                    - table_drift_v * drift_integral(from, now)))
               + offset_hz * span;
      if (cycles < 0) cycles = 0.0;
    end
    step_t0_s = phase_time_s;
    step_phase0 = phase_cycles;
    phase_cycles = phase_cycles + cycles;
    phase_time_s = now;
    step_t1_s = now;
    step_phase1 = phase_cycles;
    integral_q = integral_now;
    stepped = ~stepped;
  endtask

  // STBY falling restarts the ring, which takes ring_restart_s to reach full swing
  task refresh();
    real now;
    now = $realtime * 1e-12;
    if (stby_q === 1'b1 && stby === 1'b0 && en === 1'b1) restart_s = now + ring_restart_s;
    stby_q = stby;
    run_q = en === 1'b1 && stby === 1'b0;
    if (en === 1'b1 && fast === 1'b0 && !drifting) released_s = now;
    drifting = en === 1'b1 && fast === 1'b0;
    if (code != code_q) begin
      code_q = code;
      table_f_hz = dco_lookup(code_q, 0);
      table_k_hz_per_v = dco_lookup(code_q, 1);
      table_drift_v = drift_lookup(code_q);
    end
    running = run_q && now >= restart_s;
    freq_hz = running ? frequency(vctrl_at(now), now) : 0.0;
  endtask

  assign code = dac_code(t, b);

  initial begin
    load();
    phase_cycles = 0.0; phase_time_s = 0.0; freq_hz = 0.0; running = 0; stepped = 0;
    integral_q = 0.0; restart_s = 0.0; run_q = 0; stby_q = 0; code_q = 0;
    drifting = 0; released_s = 0.0;
    table_f_hz = dco_lookup(0, 0); table_k_hz_per_v = dco_lookup(0, 1); table_drift_v = drift_lookup(0);
    step_t0_s = 0; step_t1_s = 0; step_phase0 = 0; step_phase1 = 0;
  end

  // controls
  always @(en or fast or stby or code or settle) begin
    advance();
    refresh();
  end

  // timed steps, and a wake just after the next eighth cycle
  initial begin
    real wait_s, to_edge;
    #0;
    forever begin
      advance();
      refresh();
      wait_s = MAX_STEP_S;
      if (restart_s > phase_time_s && restart_s - phase_time_s < wait_s) wait_s = restart_s - phase_time_s;
      if (freq_hz > 0) begin
        to_edge = (8.0 * ($floor(phase_cycles / 8.0) + 1.0) - phase_cycles) / freq_hz + WAKE_MARGIN_S;
        if (to_edge < wait_s) wait_s = to_edge;
      end
      if (wait_s < MIN_STEP_S) wait_s = MIN_STEP_S;
      #(wait_s * 1e12);
    end
  end

endmodule
