// Directed smoke test of vioclk_logic around a behavioural DCO
`timescale 1ps/1ps

module logic_smoke_tb;

  localparam real F_ZERO   = 2.25e9;
  localparam real LSB_HZ   = 6.5e6;
  localparam real VCAL_HZ  = 220e6;
  localparam real PULL_HZ  = 20e6;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        div16 = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        we = 1'b0;
  logic [15:0] rdata;
  logic        en, fast, stby, hold, preset, cal, boost;
  logic [3:0]  trim;
  logic [30:0] t;
  logic [4:0]  b;
  logic        locked;
  logic        fail;
  logic        duty_dec = 1'b0;
  logic [4:0]  dtp, dtn, dtp_b, dtn_b;
  logic        dclk, swap, swap_b;

  vioclk_logic dut (.*);

  always #2000 ref_clk = ~ref_clk;

  // DCO knobs
  real    scale = 1.0;          // whole curve, for a target out of reach
  real    loop_offset = 0.0;    // added once the loop runs, so it never locks
  int     lock_offset = 0;      // locks onto N + lock_offset regardless of distance
  real    phase_ps = 0.0;       // DIV16 rising edge against a falling REF edge, in lock
  real    jitter_ps = 0.0;
  real    drift_hz = 0.0;       // error of the locked frequency
  bit     stuck = 1'b0;
  int     seed = 11;

  // the pump code whose scale (1.0 to 2.2, then 2.5 times that) lies nearest the wanted one
  function automatic int nearest_trim(input real wanted);
    int best = 0;
    real base, error, best_error = 1e9;
    for (int code = 0; code < 16; code++) begin
      base = (code >= 8 ? 2.5 : 1.0) * (1.0 + (code % 8) * 1.2 / 7.0);
      error = base > wanted ? base / wanted : wanted / base;
      if (error < best_error) begin best = code; best_error = error; end
    end
    return best;
  endfunction

  function automatic int code_of(input logic [30:0] units, input logic [4:0] binary);
    int sum = 0;
    for (int i = 0; i < 31; i++) sum += units[i];
    return 32 * sum + binary;
  endfunction

  // DIV16 at (F_ZERO + code * LSB) / 16; when the loop runs within PULL_HZ of N * 250 MHz it
  // locks in phase, with edges on an absolute schedule so that no rounding drift builds up
  bit  in_lock = 1'b0;
  int  edge_index;
  real f, f_lock, t_zero, half, t_edge;

  initial begin
    forever begin
      f      = scale * (F_ZERO + code_of(t, b) * LSB_HZ) + (cal ? VCAL_HZ : 0.0);
      f_lock = (dut.n + lock_offset) * 250e6;
      if (stuck) begin
        #1000;
      end else if (!en || stby) begin
        div16   = 1'b0;
        in_lock = 1'b0;
        #1000;
      end else if (!preset && !cal && loop_offset == 0.0 &&
                   (lock_offset != 0 || (f - f_lock < PULL_HZ && f_lock - f < PULL_HZ))) begin
        if (!in_lock) begin
          in_lock    = 1'b1;
          edge_index = 0;
          t_zero     = $ceil(($realtime + 10000.0) / 4000.0) * 4000.0 + phase_ps;
          half       = 8.0e12 / (f_lock + drift_hz);
        end
        t_edge = t_zero + edge_index * half + jitter_ps * $dist_normal(seed, 0, 1000) / 1000.0;
        if (t_edge > $realtime) #(t_edge - $realtime);
        div16 = ~div16;
        edge_index++;
      end else begin
        in_lock = 1'b0;
        #(8.0e12 / (f + ((!preset && !cal) ? loop_offset : 0.0))) div16 = ~div16;
      end
    end
  end

  // register port
  task automatic write(input logic [3:0] a, input logic [15:0] d);
    @(negedge ref_clk);
    addr = a; wdata = d; we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0; addr = '0; wdata = '0;
  endtask

  task automatic read(input logic [3:0] a, output logic [15:0] d);
    @(negedge ref_clk);
    addr = a;
    #1 d = rdata;
  endtask

  // results
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string name);
    checks++;
    if (!ok) failures++;
    $display("check %s: %s at %.2f us", name, ok ? "pass" : "fail", $realtime / 1e6);
  endtask

  task automatic wait_state(input logic [2:0] s, input real limit_us);
    real deadline = $realtime + limit_us * 1e6;
    while (dut.state != s && $realtime < deadline) @(posedge ref_clk);
  endtask

  // the code may move only while PRESET or CAL has been high for a cycle, or EN has been low
  logic [35:0] dac_before;
  logic        preset_before, cal_before, en_before;
  int          guard_violations = 0;

  always @(posedge ref_clk) begin
    #1;
    if ({t, b} !== dac_before &&
        !((preset_before && preset) || (cal_before && cal) || (!en_before && !en)))
      guard_violations++;
    dac_before    = {t, b};
    preset_before = preset;
    cal_before    = cal;
    en_before     = en;
  end

  logic [15:0] value;
  logic [15:0] other;
  real         t_enable;
  int          ideal;
  int          expected;
  int          k;

  initial begin
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    repeat (5) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (5) @(posedge ref_clk);

    // cold lock at N = 20
    write(4'd1, 16'd20);
    write(4'd0, 16'h0001);
    t_enable = $realtime;
    wait_state(3'd2, 3.0);
    repeat (2) @(posedge ref_clk);
    check(dut.state == 3'd2 && fast && preset, "DAC filter bypassed in SEARCH");
    wait_state(3'd4, 20.0);
    check(dut.state == 3'd4 && ($realtime - t_enable) / 4000.0 < 3376.0, "ACQUIRE within 3376 cycles");
    ideal = $rtoi((20 * 250e6 - F_ZERO) / LSB_HZ + 0.5);
    check(dut.code >= ideal - 1 && dut.code <= ideal + 1, "handover code within one of the ideal");
    wait_state(3'd5, 3.0);
    repeat (2) @(posedge ref_clk);
    check(locked && dut.state == 3'd5, "LOCKED");
    read(4'd2, value);
    check(value[2:0] == 3'd5 && value[4] && !value[7], "STATUS in lock");
    read(4'd9, value);
    check(value >= 16'd55 && value <= 16'd57, "GAIN near 56 counts");
    read(4'd11, value);
    check(value >= 16'd24 && value <= 16'd29, "LSB near 26.6 sixteenths");
    read(4'd10, value);
    check(value >= 16'd319 && value <= 16'd321, "COUNT 16N in lock");

    // refused writes
    write(4'd1, 16'd12);
    read(4'd1, value);
    read(4'd2, other);
    check(value == 16'd20 && other[8], "N of 12 refused");
    write(4'd2, 16'h0100);
    write(4'd1, 16'd26);
    read(4'd1, value);
    read(4'd2, other);
    check(value == 16'd20 && other[8], "N of 26 refused");
    write(4'd2, 16'h0100);
    read(4'd2, other);
    check(!other[8], "error cleared by writing 1");
    write(4'd15, 16'h0020);
    read(4'd2, other);
    check(other[8] && dut.state == 3'd5, "duty trim of -32 refused");
    write(4'd2, 16'h0100);
    write(4'd9, 16'h0005);
    read(4'd9, value);
    read(4'd2, other);
    check(other[8] && value != 16'h0005, "GAIN write refused");
    write(4'd2, 16'h0100);
    write(4'd3, 16'h8005);
    read(4'd3, value);
    read(4'd2, other);
    check(other[8] && value[15] == 1'b0 && value[9:0] == dut.code, "CODE write refused while running");
    write(4'd2, 16'h0100);
    write(4'd4, 16'h8003);
    read(4'd4, value);
    read(4'd2, other);
    check(other[8] && value[15] == 1'b0 && dut.state == 3'd5, "TRIM write refused while running");
    write(4'd2, 16'h0100);

    // trim law against the measured K in the band in use
    k = $signed(dut.gain);
    for (int g = 20; g < 140; g += 23) begin
      write(4'd5 + 4'(dut.code[9:8]), {g[7:0], g[7:0]});
      repeat (2) @(posedge ref_clk);
      expected = nearest_trim(real'(g) / k);
      check(trim + 1 >= expected && trim <= expected + 1, $sformatf("trim law at G %0d", g));
    end
    for (int i = 5; i <= 8; i++) write(4'(i), vioclk_pkg::TRIM_TABLE_RESET[16 * (i - 5) +: 16]);

    // edges next to either sampling instant, with jitter, stay locked
    jitter_ps = 2.0;
    for (int side = 0; side < 2; side++) begin
      write(4'd0, 16'h0000);
      phase_ps = side ? -65.0 : 0.0;
      write(4'd0, 16'h0001);
      wait_state(3'd5, 20.0);
      #12us;
      read(4'd2, value);
      check(dut.state == 3'd5 && !value[6], side ? "edge at the late sample" : "edge at the early sample");
    end

    // standby and wake-up without search
    write(4'd0, 16'h0003);
    #2us;
    check(dut.state == 3'd6 && stby && hold && en, "STANDBY from LOCKED");
    write(4'd0, 16'h0001);
    repeat (3) @(posedge ref_clk);
    check(dut.state == 3'd4 && boost && !stby && !hold && !fast, "wake-up enters ACQUIRE");
    wait_state(3'd5, 3.0);
    check(dut.state == 3'd5, "relocked after wake-up");

    // N written in standby: wake-up searches
    write(4'd0, 16'h0003);
    #2us;
    write(4'd1, 16'd14);
    write(4'd0, 16'h0001);
    repeat (3) @(posedge ref_clk);
    check(dut.state == 3'd2, "wake-up after N written searches");
    wait_state(3'd5, 20.0);
    ideal = $rtoi((14 * 250e6 - F_ZERO) / LSB_HZ + 0.5);
    check(dut.state == 3'd5 && dut.code >= ideal - 1 && dut.code <= ideal + 1, "locked at N 14");

    // slow drift in lock: count right, pattern broken
    jitter_ps = 1.0;
    phase_ps  = 30.0;
    drift_hz  = 3e6;
    in_lock   = 1'b0;
    wait_state(3'd2, 8.0);
    read(4'd2, value);
    check(value[6] && dut.state == 3'd2, "drift flags lost and searches");
    drift_hz = 0.0;
    write(4'd2, 16'h0160);

    // harmonic lock
    wait_state(3'd5, 20.0);
    lock_offset = 1;
    in_lock     = 1'b0;
    wait_state(3'd2, 4.0);
    read(4'd2, value);
    check(value[5] && dut.state == 3'd2, "harmonic in LOCKED flags and searches");
    wait_state(3'd4, 20.0);
    wait_state(3'd2, 4.0);
    read(4'd2, value);
    check(dut.state == 3'd2, "harmonic twice in ACQUIRE searches");
    lock_offset = 0;
    write(4'd2, 16'h0160);

    // never locks: three attempts, then FAIL with the OFF outputs
    write(4'd0, 16'h0000);
    loop_offset = 10e6;
    write(4'd0, 16'h0001);
    wait_state(3'd7, 80.0);
    repeat (4) @(posedge ref_clk);
    check(dut.state == 3'd7 && fail && !en && stby && t == '0 && b == '0 && trim == '0, "FAIL after three attempts");
    loop_offset = 0.0;
    write(4'd0, 16'h0005);
    repeat (3) @(posedge ref_clk);
    check(dut.state == 3'd1, "restart leaves FAIL");

    // code override: no search, longer BIAS
    write(4'd0, 16'h0000);
    write(4'd3, 16'h8000 | 16'(ideal));
    read(4'd3, value);
    check(value[15] && !dut.state, "CODE written in OFF");
    write(4'd0, 16'h0001);
    t_enable = $realtime;
    #200ns;
    check(dut.code == ideal && preset, "override code from BIAS on");
    wait (dut.state != 3'd1);
    check(dut.state == 3'd4 && ($realtime - t_enable) / 4000.0 > 1022.0, "override goes BIAS to ACQUIRE");
    wait_state(3'd5, 3.0);
    check(dut.state == 3'd5 && dut.code == ideal, "override locks");
    write(4'd0, 16'h0000);
    write(4'd3, 16'h0000);

    // DIV16 stuck in lock
    write(4'd0, 16'h0001);
    wait_state(3'd5, 20.0);
    stuck = 1'b1;
    wait_state(3'd7, 3.0);
    check(dut.state == 3'd7, "DIV16 stuck in LOCKED fails");
    stuck = 1'b0;

    // target out of reach
    write(4'd0, 16'h0000);
    scale = 0.5;
    write(4'd1, 16'd25);
    write(4'd0, 16'h0001);
    wait_state(3'd7, 20.0);
    check(dut.state == 3'd7, "target out of reach fails");
    scale = 1.0;

    check(guard_violations == 0, "code moved only under PRESET, CAL or EN low");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #1ms;
    $display("logic_smoke_tb: timed out");
    $finish;
  end

endmodule
