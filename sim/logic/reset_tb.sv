// Reset test of vioclk_logic: every output bit must be known during and after reset
`timescale 1ns/1ps

module reset_tb;

  localparam int RESET_CYCLES = 40;
  localparam int AFTER_CYCLES = 800;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        div16;
  logic [3:0]  addr;
  logic [15:0] wdata;
  logic        we;
  logic [15:0] rdata;
  logic        en, fast, stby, hold, preset, cal, boost;
  logic [3:0]  trim;
  logic [30:0] t;
  logic [4:0]  b;
  logic        locked;
  logic        fail;
  logic        duty_dec;
  logic [4:0]  dtp, dtn, dtp_b, dtn_b;
  logic        dclk, swap, swap_b;

  vioclk_logic dut (.*);

  always #2.0 ref_clk = ~ref_clk;

  // DIV16 held low, held high, or running at 6.25 GHz / 16 asynchronous to REF
  int   div16_mode;
  logic div16_run = 1'b0;

  always #1.28 div16_run = ~div16_run;

  always_comb
    case (div16_mode)
      0:       div16 = 1'b0;
      1:       div16 = 1'b1;
      default: div16 = div16_run;
    endcase

  // the duty detector's decision follows DIV16's mode
  assign duty_dec = div16;

  // register port: all low, all high, enable with standby and restart, N write, address sweep
  int port_mode;
  int cycle;

  always_comb
    case (port_mode)
      0: begin addr = 4'h0; wdata = 16'h0000; we = 1'b0; end
      1: begin addr = 4'hf; wdata = 16'hffff; we = 1'b1; end
      2: begin addr = 4'h0; wdata = 16'hffff; we = 1'b1; end
      3: begin addr = 4'h1; wdata = 16'h0014; we = 1'b1; end
      4: begin addr = 4'h3; wdata = 16'hffff; we = 1'b1; end
      default: begin addr = 4'(cycle); wdata = 16'h0000; we = 1'b0; end
    endcase

  int samples = 0;
  int unknowns = 0;
  string phase;

  task automatic report(input string name, input int index);
    unknowns++;
    $display("unknown %s[%0d] div16_mode %0d port_mode %0d %s cycle %0d",
             name, index, div16_mode, port_mode, phase, cycle);
  endtask

  task automatic check();
    samples++;
    for (int i = 0; i < 16; i++) if ($isunknown(rdata[i])) report("rdata", i);
    for (int i = 0; i < 31; i++) if ($isunknown(t[i]))     report("t", i);
    for (int i = 0; i < 5; i++)  if ($isunknown(b[i]))     report("b", i);
    for (int i = 0; i < 4; i++)  if ($isunknown(trim[i]))  report("trim", i);
    for (int i = 0; i < 5; i++) begin
      if ($isunknown(dtp[i]))   report("dtp", i);
      if ($isunknown(dtn[i]))   report("dtn", i);
      if ($isunknown(dtp_b[i])) report("dtp_b", i);
      if ($isunknown(dtn_b[i])) report("dtn_b", i);
    end
    if ($isunknown(en))     report("en", 0);
    if ($isunknown(fast))   report("fast", 0);
    if ($isunknown(stby))   report("stby", 0);
    if ($isunknown(hold))   report("hold", 0);
    if ($isunknown(preset)) report("preset", 0);
    if ($isunknown(cal))    report("cal", 0);
    if ($isunknown(boost))  report("boost", 0);
    if ($isunknown(locked)) report("locked", 0);
    if ($isunknown(fail))   report("fail", 0);
    if ($isunknown(dclk))   report("dclk", 0);
    if ($isunknown(swap))   report("swap", 0);
    if ($isunknown(swap_b)) report("swap_b", 0);
  endtask

  // reset asserted, checked every cycle, released on a REF edge, then checked twice a cycle
  task automatic reset_and_run(input int after_cycles);
    rst_n = 1'b0;
    #0.3;
    phase = "during";
    for (cycle = 0; cycle < RESET_CYCLES; cycle++) begin
      @(negedge ref_clk);
      check();
    end
    @(posedge ref_clk);
    #0.7 rst_n = 1'b1;
    phase = "after";
    for (cycle = 0; cycle < after_cycles; cycle++) begin
      @(negedge ref_clk);
      check();
      @(posedge ref_clk);
      #0.5;
      check();
    end
  endtask

  // One scenario a run, from power-up with every flop unknown. Reset comes a second time in the
  // middle of a REF cycle while the design runs.
  initial begin
    if (!$value$plusargs("div16_mode=%d", div16_mode) || !$value$plusargs("port_mode=%d", port_mode)) begin
      $display("reset_tb: +div16_mode and +port_mode are required");
      $finish;
    end
    cycle = 0;
    #0.3;
    reset_and_run(AFTER_CYCLES);
    #1.1;
    reset_and_run(AFTER_CYCLES / 2);
    $display("reset_tb done div16_mode %0d port_mode %0d samples %0d unknowns %0d",
             div16_mode, port_mode, samples, unknowns);
    $finish;
  end

endmodule
