// The DCO alone at code 444 and VCTRL at VMID while FAST falls, rises and falls again
`timescale 1ps/1fs

module dco_drift_tb;
  import rnm_params::*;

  logic        en = 1'b1, fast = 1'b1, stby = 1'b0;
  logic [30:0] t = (31'd1 << 13) - 1;
  logic [4:0]  b = 5'd28;
  real         seg_a, seg_b = 0.0, seg_c = 0.0, seg_tau_s = 0.0, seg_int0 = 0.0, seg_t0_s = 0.0;
  real         phase_cycles, phase_time_s, freq_hz;
  real         step_t0_s, step_t1_s, step_phase0, step_phase1;
  logic        running, stepped;

  dco dut (.en, .fast, .stby, .t, .b, .settle(1.0), .seg_t0_s, .seg_a, .seg_b, .seg_c, .seg_tau_s,
           .seg_int0, .phase_cycles, .phase_time_s, .freq_hz, .running, .step_t0_s, .step_t1_s,
           .step_phase0, .step_phase1, .stepped);

  // the last step's time, frequency and phase, which the model keeps together
  task automatic sample(input string name);
    $display("sample %s %.12e %.12e %.12e", name, phase_time_s, freq_hz, phase_cycles);
  endtask

  task automatic set_fast(input logic level, input string name);
    fast = level;
    $display("edge %s %.12e", name, $realtime * 1e-12);
  endtask

  initial begin
    load();
    seg_a = vmid_v;
    #1000000 sample("fast_high");
    set_fast(1'b0, "first_fall");
    #500000 sample("first_0u5");
    #1500000 sample("first_2u0");
    #4000000 sample("first_6u0");
    #1000000 set_fast(1'b1, "rise");
    #500000 sample("risen");
    #500000 set_fast(1'b0, "second_fall");
    #2000000 sample("second_2u0");
    $finish;
  end
endmodule
