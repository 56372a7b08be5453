// The DCO alone at code 444 and VCTRL at VMID, at the fit's temperature and +offset K from it
`timescale 1ps/1fs

module dco_temperature_tb;
  import rnm_params::*;

  logic        en = 1'b1, fast = 1'b1, stby = 1'b0;
  logic [30:0] t = (31'd1 << 13) - 1;
  logic [4:0]  b = 5'd28;
  real         seg_a, seg_b = 0.0, seg_c = 0.0, seg_tau_s = 0.0, seg_int0 = 0.0, seg_t0_s = 0.0;
  real         phase_cycles, phase_time_s, freq_hz;
  real         step_t0_s, step_t1_s, step_phase0, step_phase1;
  logic        running, stepped;
  real         offset_k, at_fit_hz, time0_s, phase0;

  dco dut (.en, .fast, .stby, .t, .b, .settle(1.0), .seg_t0_s, .seg_a, .seg_b, .seg_c, .seg_tau_s,
           .seg_int0, .phase_cycles, .phase_time_s, .freq_hz, .running, .step_t0_s, .step_t1_s,
           .step_phase0, .step_phase1, .stepped);

  initial begin
    load();
    seg_a = vmid_v;
    if (!$value$plusargs("offset_k=%g", offset_k)) $fatal(1, "no +offset_k=KELVIN given");
    #20000;
    at_fit_hz = freq_hz;
    dut.temp_offset_k = offset_k;
    #20000;
    $display("dco_tc_per_k %.9e", dco_tc_per_k);
    $display("at_fit_hz %.9e", at_fit_hz);
    $display("offset_hz %.9e", freq_hz);

    // mean frequency from the phase over 100 ns, between two steps
    @(stepped);
    time0_s = step_t1_s;
    phase0 = step_phase1;
    #100000;
    @(stepped);
    $display("offset_phase_hz %.9e", (step_phase1 - phase0) / (step_t1_s - time0_s));
    $finish;
  end
endmodule
