// Loop filter: R in series with C1, C2 across, with hold, preset and calibration switches
`timescale 1ps/1fs

// Between events VCTRL(t) = a + c (t - t0) + b exp(-(t - t0) / tau) exactly, so the filter
// publishes that segment and the running integral of VCTRL at t0. The DCO integrates its
// phase from them, which keeps the proportional kick of each pump window exact.
module lpf (
  input  logic en, hold, preset, cal,
  input  real  i_in,            // pump current into VCTRL
  output real  vctrl_v,
  output real  seg_t0_s, seg_a, seg_b, seg_c, seg_tau_s, seg_int0,
  output int   range_errors
);
  import rnm_params::*;

  // Preset and calibration gates, two fins of each polarity near 0.33 V. Not fitted yet.
  // C1 presets through R and this value, about 0.56 us at tt. The circuit's direct gate on C1
  // pulls VMID along through the bias divider, and the lpf_preset block deck leaves 64 % of
  // C1's offset after 256 ns at tt (71 % at ss, 54 % at ff), about the same time constant, so
  // the direct gate is not modelled.
  localparam real SWITCH_OHM = 2e3;

  // Leakage from the filter's own bench (A, positive discharges the node), given as
  // +c1_leak_a and +vctrl_leak_a. C1 leaks only while HOLD isolates it, since in track its
  // leakage joins the pump current and only moves the static phase. VCTRL leaks whenever EN is high.
  real c1_leak_a = 0.0;
  real vctrl_leak_a = 0.0;

  real v1, v2, last_s, current_a;
  real r, c1, c2, ct;
  logic hold_q, preset_q, cal_q, en_q;
  bit  outside = 0;

  function real segment_integral(real age);
    return seg_int0 + seg_a * age + 0.5 * seg_c * age * age
           + (seg_tau_s > 0 ? seg_b * seg_tau_s * (1.0 - $exp(-age / seg_tau_s)) : 0.0);
  endfunction

  // state at now under the mode and current held since last_s
  task advance();
    real now, age, tau, d0, dss, q0, vs;
    now = $realtime * 1e-12;
    age = now - last_s;
    if (age <= 0) return;
    vs = cal_q === 1'b1 ? vcal_v : vmid_v;
    if (preset_q === 1'b1 || cal_q === 1'b1) begin
      if (hold_q !== 1'b1) v1 = vs + (v1 - vs) * $exp(-age / ((r + SWITCH_OHM) * c1));
      v2 = hold_q === 1'b1 ? vs : (vs * r + v1 * SWITCH_OHM) / (r + SWITCH_OHM);
    end else if (hold_q === 1'b1) begin
      v1 = v1 - c1_leak_a * age / c1;
      v2 = v2 + current_a * age / c2;
    end else begin
      tau = r * c1 * c2 / ct;
      q0 = c1 * v1 + c2 * v2 + current_a * age;
      dss = current_a * r * c1 / ct;
      d0 = dss + (v2 - v1 - dss) * $exp(-age / tau);
      v2 = (q0 + c1 * d0) / ct;
      v1 = (q0 - c2 * d0) / ct;
    end
    last_s = now;
  endtask

  // segment from now under the present mode and current
  task publish();
    real vs, dss, tau;
    seg_int0 = segment_integral($realtime * 1e-12 - seg_t0_s);
    seg_t0_s = $realtime * 1e-12;
    vs = cal_q === 1'b1 ? vcal_v : vmid_v;
    if (preset_q === 1'b1 || cal_q === 1'b1) begin
      if (hold_q === 1'b1) begin
        seg_a = vs; seg_b = 0; seg_c = 0; seg_tau_s = 0;
      end else begin
        seg_a = vs; seg_c = 0;
        seg_b = SWITCH_OHM / (r + SWITCH_OHM) * (v1 - vs);
        seg_tau_s = (r + SWITCH_OHM) * c1;
        v2 = vs + seg_b;
      end
    end else if (hold_q === 1'b1) begin
      seg_a = v2; seg_b = 0; seg_c = current_a / c2; seg_tau_s = 0;
    end else begin
      tau = r * c1 * c2 / ct;
      dss = current_a * r * c1 / ct;
      seg_a = (c1 * v1 + c2 * v2 + c1 * dss) / ct;
      seg_b = c1 * (v2 - v1 - dss) / ct;
      seg_c = current_a / ct;
      seg_tau_s = tau;
    end
    vctrl_v = v2;
  endtask

  // The real pump can't drive VCTRL past its output range, so we clamp there and flag it.
  task check_range();
    bit active;
    active = en_q === 1'b1 && preset_q !== 1'b1 && cal_q !== 1'b1;
    if (active && (v2 < vctrl_min_v || v2 > vctrl_max_v)) begin
      if (!outside) begin
        $error("lpf: VCTRL %0.4f V outside the pump's range %0.3f to %0.3f V",
               v2, vctrl_min_v, vctrl_max_v);
        range_errors++;
      end
      outside = 1;
      v2 = v2 < vctrl_min_v ? vctrl_min_v : vctrl_max_v;
      if (hold_q !== 1'b1) v1 = v2;
    end else outside = 0;
  endtask

  initial begin
    load();
    void'($value$plusargs("c1_leak_a=%g", c1_leak_a));
    void'($value$plusargs("vctrl_leak_a=%g", vctrl_leak_a));
    r = lpf_r_ohm; c1 = lpf_c1_f; c2 = lpf_c2_f; ct = c1 + c2;
    v1 = 0.0; v2 = 0.0; last_s = 0.0; current_a = 0.0;
    hold_q = 0; preset_q = 0; cal_q = 0; en_q = 0;
    range_errors = 0;
    seg_t0_s = 0.0; seg_int0 = 0.0; seg_a = 0.0; seg_b = 0.0; seg_c = 0.0; seg_tau_s = 0.0;
    vctrl_v = 0.0;
  end

  always @(i_in or en or hold or preset or cal) begin
    advance();
    en_q = en; hold_q = hold; preset_q = preset; cal_q = cal;
    current_a = en === 1'b1 ? i_in - vctrl_leak_a : 0.0;
    check_range();
    publish();
  end

endmodule
