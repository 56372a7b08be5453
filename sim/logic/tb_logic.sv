// Logic testbench: the RTL around the real-number models, one case a run (+case=NAME)
`timescale 1ps/1fs

module tb_logic;
  import rnm_params::*;

  localparam real T_REF_S = 4e-9;
  localparam real TOLERANCE_S = 10e-12;
  localparam int  COLD_LOCK_CYCLES = 7500;
  // 13 searches and locks, about 4000 cycles each
  localparam int  CALIBRATION_CYCLES = 80000;

  localparam int OFF = 0, BIAS = 1, SEARCH = 2, CALIBRATE = 3, ACQUIRE = 4, LOCKED = 5,
                 STANDBY = 6, FAIL = 7, HOP = 8;

  localparam int A_CTRL = 0, A_NDIV = 1, A_STATUS = 2, A_COUNT = 10, A_RATE = 12, A_RATE_CODE = 13,
                 A_RATE_LSB = 14, A_DUTY = 15;

  // a duty search takes 512 cycles and about 290 a step, up to 62 steps in each of its two phases
  localparam int DUTY_SEARCH_CYCLES = 40000;
  // DUTY bits that the search moves itself: searching and the trim
  localparam int DUTY_MOVING = 16'h403f;

  // REF, stoppable
  logic ref_clk = 1'b0;
  bit   ref_running = 1;
  initial forever begin
    #2000;
    if (ref_running) ref_clk = ~ref_clk;
  end

  logic        rst_n = 1'b1;
  logic [3:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        we = 1'b0;
  logic [15:0] rdata;
  logic        en, fast, stby, hold, preset, cal, boost, locked, fail, div16;
  logic [3:0]  trim;
  logic [30:0] t;
  logic [4:0]  b;
  logic [4:0]  dtp, dtn, dtp_b, dtn_b;
  logic        dclk, swap, swap_b, duty_dec;

  vioclk_logic logic_i (.ref_clk, .rst_n, .div16, .addr, .wdata, .we, .rdata, .en, .fast, .stby,
                        .hold, .preset, .cal, .boost, .trim, .t, .b, .locked, .fail, .duty_dec,
                        .dtp, .dtn, .dtp_b, .dtn_b, .dclk, .swap, .swap_b);

  vioclk_rnm analog (.ref_clk, .en, .fast, .stby, .hold, .preset, .cal, .boost, .trim, .t, .b, .dtp, .dtn,
                     .dtp_b, .dtn_b, .dclk, .swap, .swap_b, .div16, .duty_dec);

  // state history
  int   visits[16];
  int   state_q = -1;
  int   harmonic_events = 0, monitor_harmonic_events = 0, lost_events = 0;
  real  en_time_s = -1.0, entered_s[16];
  int   code_at_entry[16];

  // duty searches: count, start trim and the span of trims they walk over
  int   duty_searches = 0, duty_start = 0, duty_low = 0, duty_high = 0;
  bit   duty_searching_q = 0;
  real  duty_ended_s = 0.0;

  function automatic int duty_trim();
    return int'(dtp) - int'(dtn);
  endfunction

  always @(posedge ref_clk) begin
    #1;
    if (logic_i.state !== state_q) begin
      state_q = logic_i.state;
      visits[state_q]++;
      entered_s[state_q] = $realtime * 1e-12;
      code_at_entry[state_q] = logic_i.code;
    end
    if (logic_i.duty_searching === 1'b1 && !duty_searching_q) begin
      duty_searches++;
      duty_start = logic_i.duty_trim;
      duty_low = duty_start;
      duty_high = duty_start;
    end
    if (logic_i.duty_searching === 1'b1) begin
      if (logic_i.duty_trim < duty_low) duty_low = logic_i.duty_trim;
      if (logic_i.duty_trim > duty_high) duty_high = logic_i.duty_trim;
    end
    if (logic_i.duty_searching !== 1'b1 && duty_searching_q) duty_ended_s = $realtime * 1e-12;
    duty_searching_q = logic_i.duty_searching === 1'b1;
    // every event that sets STATUS bit 5, and the monitor's own
    if (logic_i.u_regs.harmonic_event === 1'b1) harmonic_events++;
    if (logic_i.u_monitor.harmonic === 1'b1) monitor_harmonic_events++;
    if (logic_i.u_monitor.lost === 1'b1) lost_events++;
  end

  always @(posedge en) if (en_time_s < 0) en_time_s = $realtime * 1e-12;

  // phase error at every sampling instant
  int  trace_file = 0;
  real last_outside_s = 0.0;

  always @(negedge analog.smp) begin
    #1;
    if (trace_file != 0)
      $fwrite(trace_file, "%.6e %.6e\n", $realtime * 1e-12, analog.phase_error_s);
    if (analog.phase_error_s > TOLERANCE_S || analog.phase_error_s < -TOLERANCE_S)
      last_outside_s = $realtime * 1e-12;
  end

  // stand-in for the delay line's output, used only with +late_ps
  real  late_ps = 0.0;
  logic late_copy = 1'b0;
  always @(div16) late_copy <= #(late_ps) div16;

  // register port, driven away from the rising edge
  // written_s keeps the REF edge that latched the last write.
  real written_s = 0.0;

  task automatic write(input int address, input int data);
    @(negedge ref_clk);
    addr = address[3:0];
    wdata = data[15:0];
    we = 1'b1;
    @(posedge ref_clk);
    written_s = $realtime * 1e-12;
    @(negedge ref_clk);
    we = 1'b0;
    addr = 4'd0;
  endtask

  task automatic read(input int address, output int data);
    @(negedge ref_clk);
    addr = address[3:0];
    #1;
    data = rdata;
    addr = 4'd0;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  // waits for a state, up to a number of cycles
  task automatic wait_state(input int wanted, input int limit, output bit reached);
    reached = 0;
    for (int i = 0; i < limit && !reached; i++) begin
      @(posedge ref_clk);
      #2;
      reached = logic_i.state == wanted;
    end
  endtask

  // reset with a falling edge, since the DIV16-domain counter resets only on one
  task automatic reset();
    #1 rst_n = 1'b0;
    cycles(4);
    rst_n = 1'b1;
    cycles(4);
  endtask

  task automatic start(input int n);
    reset();
    write(1, n);
    write(0, 1);
  endtask

  // verdict
  string case_name, reason = "";
  task automatic miss(input string why);
    if (reason == "") reason = why;
  endtask

  bit expect_assertions = 0;

  task automatic verdict();
    if (expect_assertions && analog.assertion_count == 0)
      miss("the model raised no assertion");
    else if (!expect_assertions && analog.assertion_count != 0)
      miss($sformatf("%0d model assertions", analog.assertion_count));
    if (reason == "") $display("case %s: pass", case_name);
    else $display("case %s: fail (%s)", case_name, reason);
    if (trace_file != 0) $fclose(trace_file);
    $finish;
  endtask

  // the code whose pump scale lies nearest the wanted one: 1.0 to 2.2 in TRIM 0 to 7, and 2.5
  // times that in TRIM 8 to 15
  function automatic int ideal_trim(real wanted);
    int best = 0;
    real base, error, best_error = 1e9;
    for (int code = 0; code < 16; code++) begin
      base = (code >= 8 ? 2.5 : 1.0) * (1.0 + (code % 8) * 1.2 / 7.0);
      error = (base > wanted ? base / wanted : wanted / base);
      if (error < best_error) begin best = code; best_error = error; end
    end
    return best;
  endfunction

  function automatic real target_hz(int n);
    return n * 250e6;
  endfunction

  // DCO frequency once VCTRL has joined C1, which is where the loop starts from
  function automatic real handover_hz();
    return analog.dco.frequency(analog.lpf.v1, $realtime * 1e-12);
  endfunction

  // code whose free-running frequency at VMID is nearest the target
  function automatic int nearest_code(real hz);
    int best = 0;
    for (int c = 1; c < 1024; c++)
      if ($abs(dco_lookup(c, 0) - hz) < $abs(dco_lookup(best, 0) - hz)) best = c;
    return best;
  endfunction

  // checks shared by the cases
  task automatic expect_locked(input int n, input string what);
    if (logic_i.state != LOCKED) miss($sformatf("%s: state %0d, not LOCKED", what, logic_i.state));
    else if ($abs(analog.f_dco_hz - target_hz(n)) > 1e5)
      miss($sformatf("%s: DCO at %.3f MHz, not %0d x 250 MHz", what, analog.f_dco_hz / 1e6, n));
    else if (locked !== 1'b1) miss($sformatf("%s: locked pin low in LOCKED", what));
  endtask

  task automatic expect_phase_settled(input string what);
    if ($realtime * 1e-12 - last_outside_s < 1e-6)
      miss($sformatf("%s: phase error outside 10 ps %.2f us before the end", what,
                     ($realtime * 1e-12 - last_outside_s) * 1e6));
  endtask

  // a write of N on a window's last cycle: a relock at N with neither flag raised
  task automatic expect_clean_relock(input int n);
    bit reached;
    int word;
    wait_state(LOCKED, COLD_LOCK_CYCLES, reached);
    cycles(500);
    read(2, word);
    if (word[5] !== 1'b0) miss($sformatf("harmonic flag set by the write of N = %0d", n));
    if (word[6] !== 1'b0) miss($sformatf("lost flag set by the write of N = %0d", n));
    expect_locked(n, "after the write");
    expect_phase_settled("after the write");
  endtask

  // after a hop from 24 that the check sent to SEARCH: one HOP, then one SEARCH, and no FAIL
  task automatic expect_one_search(input int searches, input int hops);
    if (visits[HOP] != hops + 1) miss($sformatf("HOP entered %0d times, 1 expected", visits[HOP] - hops));
    if (visits[SEARCH] != searches + 1) miss($sformatf("SEARCH entered %0d times after the hop, 1 expected", visits[SEARCH] - searches));
    if (entered_s[SEARCH] < entered_s[HOP]) miss("SEARCH before HOP");
    if (visits[FAIL] != 0) miss("FAIL");
  endtask

  // entry 25 stored again from the search's lock
  task automatic expect_entry_25_relearned();
    int code_word, lsb_word;
    read_entry(25, code_word, lsb_word);
    if (!code_word[15] || code_word[9:0] != logic_i.code)
      miss($sformatf("entry 25 reads %h after the search's lock at code %0d", code_word, logic_i.code));
  endtask

  task automatic expect_off_outputs(input string what);
    if ({en, stby, hold, preset, cal, boost} !== 6'b010000 || trim !== 4'd0 || t !== '0 || b !== '0
        || locked !== 1'b0 || fail !== 1'b1)
      miss($sformatf("%s: outputs en %b stby %b hold %b preset %b cal %b boost %b trim %0d t %h b %0d locked %b fail %b",
                     what, en, stby, hold, preset, cal, boost, trim, t, b, locked, fail));
  endtask

  task automatic expect_fail(input int limit);
    bit reached;
    int word;
    wait_state(FAIL, limit, reached);
    if (!reached) begin
      miss($sformatf("no FAIL within %0d cycles (state %0d)", limit, logic_i.state));
      return;
    end
    if (visits[ACQUIRE] != 0 && case_name != "acquire_never_confirms"
        && case_name != "acquire_corrections_exhausted")
      miss("ACQUIRE entered before FAIL");
    cycles(4);
    read(2, word);
    if (word[7] !== 1'b1 || word[3:0] !== 4'd7) miss($sformatf("STATUS %h without the fail flag", word));
    expect_off_outputs("in FAIL");
    // nothing moves afterwards
    cycles(512);
    expect_off_outputs("512 cycles into FAIL");
    if (logic_i.state != FAIL) miss("left FAIL on its own");
  endtask

  // lock at N and wait for LOCKED
  task automatic lock_at(input int n, output bit reached);
    start(n);
    wait_state(LOCKED, COLD_LOCK_CYCLES, reached);
    if (!reached) miss($sformatf("no LOCKED at N = %0d within %0d cycles", n, COLD_LOCK_CYCLES));
  endtask

  // lock at N with the code override at the channel's nearest code
  task automatic lock_override(input int n, output bit reached);
    reset();
    write(1, n);
    write(3, 16'h8000 | nearest_code(target_hz(n)));
    write(0, 1);
    wait_state(LOCKED, 3000, reached);
    if (!reached) miss($sformatf("no LOCKED at N = %0d with the code override", n));
  endtask

  // lock at N from LOCKED at another N, by a write of N
  task automatic relock_at(input int n, output bit reached);
    write(A_NDIV, n);
    wait_state(LOCKED, COLD_LOCK_CYCLES, reached);
    if (!reached) miss($sformatf("no LOCKED at N = %0d after the write (state %0d)", n, logic_i.state));
  endtask

  // the frequency check's request held low, so that an ACQUIRE that slips times out
  // Its harmonic flag is held low too, so that a harmonic case tests the monitor alone.
  task automatic correction_off();
    force logic_i.u_fll.correct_request = 1'b0;
    force logic_i.u_fll.check_harmonic = 1'b0;
  endtask

  // entry 25 stored by a lock at 25, then written offset_mhz off, with the loop locked at 24
  task automatic spoil_entry_25(input real offset_mhz);
    bit reached;
    int code_word, lsb_word;
    lock_at(25, reached);
    cycles(300);
    relock_at(24, reached);
    cycles(300);
    read_entry(25, code_word, lsb_word);
    if (!code_word[15]) miss("entry 25 not stored by the lock at 25");
    write(A_RATE_CODE, (code_word & 16'hfc00) | nearest_code(target_hz(25) + offset_mhz * 1e6));
  endtask

  // one entry of the rate table through the register port
  task automatic read_entry(input int rate, output int code_word, output int lsb_word);
    write(A_RATE, rate);
    read(A_RATE_CODE, code_word);
    read(A_RATE_LSB, lsb_word);
  endtask

  // every register and every entry of the rate table, RATE restored afterwards
  // snapshot[k][0 to 15] are the registers, snapshot[k][16 + 2i] and [17 + 2i] entry 13 + i.
  int snapshot[2][42];

  task automatic take_snapshot(input int k);
    int value, code_word, lsb_word;
    for (int a = 0; a < 16; a++) begin
      read(a, value);
      snapshot[k][a] = value;
    end
    for (int i = 0; i < 13; i++) begin
      read_entry(13 + i, code_word, lsb_word);
      snapshot[k][16 + 2 * i] = code_word;
      snapshot[k][17 + 2 * i] = lsb_word;
    end
    write(A_RATE, snapshot[k][A_RATE]);
  endtask

  // A refused write: the error flag set, and nothing else changed but COUNT (and, during a hop,
  // the state, code and trim, which the hop moves itself)
  task automatic expect_refused(input int address, input int data, input string where,
                                input bit hop_moves);
    int status, searches;
    bit searched;
    write(A_STATUS, 16'h0100);
    searches = duty_searches;
    searched = logic_i.duty_searching;
    take_snapshot(0);
    write(address, data);
    read(A_STATUS, status);
    take_snapshot(1);
    if (status[8] !== 1'b1)
      miss($sformatf("write of %h to %0d %s not flagged", data, address, where));
    snapshot[1][A_STATUS] &= ~32'h0100;
    if (searched || logic_i.duty_searching || duty_searches != searches) begin
      snapshot[0][A_DUTY] &= ~DUTY_MOVING;
      snapshot[1][A_DUTY] &= ~DUTY_MOVING;
    end
    if (hop_moves) begin
      snapshot[0][A_STATUS] &= ~32'h001f;
      snapshot[1][A_STATUS] &= ~32'h001f;
    end
    for (int i = 0; i < 16; i++)
      if (i != A_COUNT && !(hop_moves && (i == 3 || i == 4)) && snapshot[1][i] !== snapshot[0][i])
        miss($sformatf("write of %h to %0d %s changed register %0d from %h to %h", data, address,
                       where, i, snapshot[0][i], snapshot[1][i]));
    for (int i = 16; i < 42; i++)
      if (snapshot[1][i] !== snapshot[0][i])
        miss($sformatf("write of %h to %0d %s changed table word %0d from %h to %h", data, address,
                       where, i - 16, snapshot[0][i], snapshot[1][i]));
    write(A_STATUS, 16'h0100);
  endtask

  // a write of N that must be refused: error flag set, N and state kept
  task automatic expect_n_refused(input int value, input string where);
    int status, kept_n, kept_state, now_n;
    write(2, 16'h0100);
    read(1, kept_n);
    kept_state = logic_i.state;
    write(1, value);
    read(2, status);
    read(1, now_n);
    if (status[8] !== 1'b1) miss($sformatf("write of N = %0d in %s not flagged", value, where));
    else if (now_n != kept_n) miss($sformatf("write of N = %0d in %s changed N from %0d to %0d", value, where, kept_n, now_n));
    else if (logic_i.state != kept_state || logic_i.enter)
      miss($sformatf("write of N = %0d in %s left the state", value, where));
    write(2, 16'h0100);
  endtask

  // the duty search that LOCKED starts, up to its end
  task automatic wait_duty_start(input int limit, output bit reached);
    reached = 0;
    for (int i = 0; i < limit && !reached; i++) begin
      @(posedge ref_clk);
      #2;
      reached = logic_i.duty_searching === 1'b1;
    end
  endtask

  task automatic wait_duty_end(output bit reached);
    reached = 0;
    for (int i = 0; i < DUTY_SEARCH_CYCLES && !reached; i++) begin
      @(posedge ref_clk);
      #2;
      reached = logic_i.duty_searching === 1'b0;
    end
    if (!reached) miss($sformatf("duty search still running after %0d cycles", DUTY_SEARCH_CYCLES));
    cycles(2);
  endtask

  // detector lines idle, and DUTY as the pins show it
  task automatic expect_duty_idle(input string what, input int flags);
    int word;
    read(A_DUTY, word);
    if (dclk !== 1'b0 || swap !== 1'b0 || swap_b !== 1'b1)
      miss($sformatf("%s: DCLK %b SWAP %b SWAPB %b after the search", what, dclk, swap, swap_b));
    if (word[15:13] != flags[2:0] || $signed(word[5:0]) != duty_trim())
      miss($sformatf("%s: DUTY reads %h with the trim at %0d, flags %b expected", what, word,
                     duty_trim(), flags[2:0]));
  endtask

  // the balanced trim of the model: within half a code of the crossing of d
  // The two edges each lie within half a code of their own crossing and the mean is rounded, so
  // the cases' d0 and offset are chosen where the bound holds. Elsewhere the search can miss by
  // up to one code.
  task automatic expect_duty_balanced(input string what);
    real zero_trim;
    zero_trim = analog.duty.crossing();
    $display("duty_trim = %0d", duty_trim());
    $display("duty_crossing = %.3f", zero_trim);
    if ($abs(duty_trim() - zero_trim) > 0.5)
      miss($sformatf("%s: duty trim %0d, d crosses zero at %.3f", what, duty_trim(), zero_trim));
  endtask

  int  n, word, earlier[16], later[16];
  bit  reached;
  real offset_hz, handover_error_hz, lsb_hz;
  string trace_path;

  initial begin
    load();
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case=NAME");
    if (!$value$plusargs("n=%d", n)) n = 25;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "cannot write %s", trace_path);
      $fwrite(trace_file, "time_s phase_error_s\n");
    end

    // cold lock at N, judged on states here and on the phase trace by the runner
    if (case_name == "cold_lock") begin
      start(n);
      wait_state(ACQUIRE, COLD_LOCK_CYCLES, reached);
      #10;
      if (reached) $display("handover_mhz = %.2f", (handover_hz() - target_hz(n)) / 1e6);
      while ($realtime * 1e-12 < COLD_LOCK_CYCLES * T_REF_S) @(posedge ref_clk);
      $display("en_time_s = %.9e", en_time_s);
      $display("locked_at_s = %.9e", visits[LOCKED] ? entered_s[LOCKED] : -1.0);
      $display("final_code = %0d", logic_i.code);
      $display("final_gain_counts = %0d", logic_i.gain);
      $display("final_trim = %0d", trim);
      $display("end_s = %.9e", $realtime * 1e-12);
      $display("final_state = %0d", logic_i.state);
      $display("search_entries = %0d", visits[SEARCH]);
      $display("locked_entries = %0d", visits[LOCKED]);
      $display("lost_events = %0d", lost_events);
      $display("harmonic_events = %0d", harmonic_events);
      expect_locked(n, "end of run");
      if (visits[SEARCH] != 1) miss($sformatf("SEARCH entered %0d times", visits[SEARCH]));
      if (harmonic_events || lost_events) miss("harmonic or lost flag raised");
      expect_phase_settled("end of run");
    end

    // target beyond the DAC at the top
    else if (case_name == "cal_out_of_reach_high") begin
      analog.dco.scale = 0.5;
      start(25);
      expect_fail(6000);
    end

    // target beyond the DAC at the bottom
    else if (case_name == "cal_out_of_reach_low") begin
      analog.dco.scale = 2.0;
      start(13);
      expect_fail(6000);
    end

    else if (case_name == "cal_dead_div16") begin
      analog.divider.stuck = 1;
      start(25);
      expect_fail(6000);
    end

    else if (case_name == "cal_dead_fine_path") begin
      analog.dco.fine_scale = 0.0;
      start(25);
      expect_fail(6000);
    end

    // sampling loop handed over one channel low
    // The frequency check would send a whole channel's error back to SEARCH before the monitor's
    // second window, so it is held off here to test the monitor's harmonic band.
    else if (case_name == "harmonic_handover") begin
      correction_off();
      start(25);
      wait_state(ACQUIRE, 6000, reached);
      if (!reached) miss("no ACQUIRE");
      analog.dco.offset_hz = -250e6;
      wait_state(SEARCH, 3000, reached);
      if (!reached) miss("harmonic not acted on: no return to SEARCH");
      wait_state(LOCKED, 6000, reached);
      cycles(500);
      read(2, word);
      if (word[5] !== 1'b1) miss("harmonic flag not set");
      if (monitor_harmonic_events == 0) miss("no harmonic event from the monitor");
      expect_locked(25, "after the second search");
      expect_phase_settled("after the second search");
    end

    // loss of lock by a stopped reference
    else if (case_name == "lost_ref_stopped") begin
      lock_at(25, reached);
      cycles(600);
      ref_running = 0;
      #(50 * 4000);
      ref_running = 1;
      wait_state(SEARCH, 2000, reached);
      if (!reached) miss("no return to SEARCH after the stop");
      wait_state(LOCKED, 6000, reached);
      cycles(500);
      read(2, word);
      if (word[6] !== 1'b1) miss("lost flag not set");
      expect_locked(25, "after the stop");
      expect_phase_settled("after the stop");
    end

    // loss of lock by a DCO step beyond the pull-in range
    else if (case_name == "lost_frequency_step") begin
      lock_at(25, reached);
      cycles(600);
      analog.dco.offset_hz = 150e6;
      wait_state(SEARCH, 2000, reached);
      if (!reached) miss("no return to SEARCH after the step");
      wait_state(LOCKED, 6000, reached);
      cycles(500);
      read(2, word);
      if (word[6] !== 1'b1) miss("lost flag not set");
      expect_locked(25, "after the step");
      expect_phase_settled("after the step");
    end

    // standby and wake-up with the monitor live
    // The relock bench sets +standby_cycles, the leakage of the filter and +wake_phase, the
    // ring's phase in cycles when it restarts, which the stopped ring does not keep.
    else if (case_name == "standby_wake") begin
      int standby_cycles;
      real wake_phase, wake_s, c1_held_v, c1_woken_v, vctrl_held_v, vctrl_woken_v;
      if (!$value$plusargs("standby_cycles=%d", standby_cycles)) standby_cycles = 2500;
      lock_at(n, reached);
      cycles(600);

      // Filter state once the last pump window before standby has closed, and as HOLD falls.
      // The pulser reads STBY before the edge that raises it, so one window still lands in hold.
      fork
        begin
          @(posedge hold);
          @(posedge ref_clk);
          #1 c1_held_v = analog.lpf.v1;
          vctrl_held_v = analog.lpf.v2;
          @(negedge hold);
          #1 c1_woken_v = analog.lpf.v1;
          vctrl_woken_v = analog.lpf.v2;
        end
      join_none

      write(0, 3);
      wait_state(STANDBY, 16, reached);
      if (!reached) miss("no STANDBY");
      cycles(standby_cycles);
      if ($value$plusargs("wake_phase=%g", wake_phase))
        analog.dco.phase_cycles = $floor(analog.dco.phase_cycles) + wake_phase;
      write(0, 1);
      // the write's first edge is a reference period before it returns
      wake_s = $realtime * 1e-12 - T_REF_S;
      wait_state(LOCKED, 3000, reached);
      if (!reached) miss("no LOCKED after wake-up");
      cycles(1000);
      $display("wake_s = %.9e", wake_s);
      $display("c1_droop_v = %.6e", c1_held_v - c1_woken_v);
      $display("vctrl_move_v = %.6e", vctrl_woken_v - vctrl_held_v);
      $display("relock_code = %0d", logic_i.code);
      $display("relock_trim = %0d", trim);
      $display("relock_gain_counts = %0d", logic_i.gain);
      if (visits[SEARCH] != 1) miss($sformatf("wake-up searched (SEARCH entered %0d times)", visits[SEARCH]));
      if (harmonic_events || lost_events) miss("harmonic or lost flag raised");
      expect_locked(n, "after wake-up");
      expect_phase_settled("after wake-up");
    end

    // N written in standby: wake-up searches
    else if (case_name == "standby_new_n") begin
      lock_at(25, reached);
      cycles(600);
      write(0, 3);
      wait_state(STANDBY, 16, reached);
      cycles(500);
      write(1, 13);
      cycles(500);
      write(0, 1);
      wait_state(LOCKED, COLD_LOCK_CYCLES, reached);
      cycles(500);
      if (visits[SEARCH] != 2) miss($sformatf("SEARCH entered %0d times, 2 expected", visits[SEARCH]));
      expect_locked(13, "after wake-up");
      expect_phase_settled("after wake-up");
    end

    // ACQUIRE that never confirms: back to SEARCH, FAIL on the third attempt
    // The frequency check is held off, since its correction would take the offset out.
    else if (case_name == "acquire_never_confirms") begin
      correction_off();
      fork
        forever begin
          @(posedge ref_clk);
          #3;
          analog.dco.offset_hz = logic_i.state == ACQUIRE ? 100e6 : 0.0;
        end
      join_none
      start(25);
      expect_fail(30000);
      if (visits[ACQUIRE] != 3) miss($sformatf("ACQUIRE entered %0d times, 3 expected", visits[ACQUIRE]));
    end

    // handover 15 MHz off the channel
    // The frequency check may correct the code through HOP, and then the lock stores no entry.
    else if (case_name == "handover_15mhz_high" || case_name == "handover_15mhz_low") begin
      int code_word, lsb_word;
      real handover_s;
      offset_hz = case_name == "handover_15mhz_high" ? 15e6 : -15e6;
      $display("pump_offset_v = %.3f", analog.sscp.offset_v);
      start(25);
      wait_state(ACQUIRE, 6000, reached);
      if (!reached) miss("no ACQUIRE");
      #10;
      analog.dco.offset_hz = target_hz(25) + offset_hz - handover_hz();
      handover_s = $realtime * 1e-12;
      wait_state(LOCKED, 3000, reached);
      cycles(1000);
      $display("pull_in_us = %.3f", (last_outside_s - handover_s) * 1e6);
      $display("corrections = %0d", visits[HOP]);
      if (visits[SEARCH] != 1) miss("more than one attempt");
      if (harmonic_events || lost_events) miss("harmonic or lost flag raised");
      expect_locked(25, "after the handover");
      expect_phase_settled("after the handover");
      read_entry(25, code_word, lsb_word);
      if (code_word[15] && visits[HOP] != 0)
        miss($sformatf("entry 25 stored after a lock with %0d corrections", visits[HOP]));
      else if (!code_word[15] && visits[HOP] == 0)
        miss("entry 25 not stored after a lock without a correction");
    end

    // backward DAC step of 20 MHz next to the channel's code
    else if (case_name == "dac_step_below" || case_name == "dac_step_above") begin
      int centre;
      centre = nearest_code(target_hz(25));
      analog.dco.step_code = case_name == "dac_step_below" ? centre : centre + 1;
      lsb_hz = dco_lookup(analog.dco.step_code, 0) - dco_lookup(analog.dco.step_code - 1, 0);
      analog.dco.step_hz = -20e6 - lsb_hz;
      start(25);
      wait_state(ACQUIRE, 6000, reached);
      if (!reached) miss("no ACQUIRE");
      #10;
      handover_error_hz = handover_hz() - target_hz(25);
      $display("handover_mhz = %.2f (code %0d, step at %0d)", handover_error_hz / 1e6, logic_i.code,
               analog.dco.step_code);
      if ($abs(handover_error_hz) > 15e6) miss($sformatf("handover %.2f MHz off", handover_error_hz / 1e6));
      wait_state(LOCKED, 3000, reached);
      cycles(1000);
      if (visits[SEARCH] != 1 || visits[ACQUIRE] != 1) miss("more than one attempt");
      expect_locked(25, "after the handover");
      expect_phase_settled("after the handover");
    end

    // search ending in a code correction, and the trim from the measured gain
    // The search ends within about two LSBs of the target, so some channels need no correction.
    // The case starts at N = 19 and writes the next N in ACQUIRE until a search needs one.
    else if (case_name == "search_correction") begin
      int ideal, final_code, n;
      logic [7:0] table_entry;
      real k_counts;
      n = 19;
      start(n);
      forever begin
        wait_state(ACQUIRE, 6000, reached);
        if (!reached) break;
        #10;
        final_code = logic_i.code;
        if (final_code != code_at_entry[CALIBRATE] || n == 25) break;
        $display("N = %0d: search %0d needed no correction", n, final_code);
        n++;
        write(1, n);
      end
      if (!reached) miss($sformatf("no ACQUIRE at N = %0d", n));
      else begin
        handover_error_hz = handover_hz() - target_hz(n);
        k_counts = dco_lookup(final_code, 1) * (vcal_v - vmid_v) * 1024 * T_REF_S / 16;
        // the band's entry of the trim table (code bits 9 to 7), as the logic holds it
        table_entry = logic_i.trim_table >> (8 * (final_code >> 7));
        ideal = ideal_trim(table_entry / k_counts);
        wait_state(LOCKED, 3000, reached);
        cycles(500);
        $display("N = %0d: search %0d, corrected %0d, handover %.2f MHz, gain %0d counts (true %.1f), trim %0d (%0d from the true gain)",
                 n, code_at_entry[CALIBRATE], final_code, handover_error_hz / 1e6, logic_i.gain, k_counts, trim, ideal);
        if (final_code == code_at_entry[CALIBRATE]) miss("no search from N = 19 to 25 needed a correction");
        if ($abs(handover_error_hz) > 15e6) miss($sformatf("handover %.2f MHz off", handover_error_hz / 1e6));
        if (trim > ideal + 1 || trim + 1 < ideal) miss($sformatf("trim %0d against %0d", trim, ideal));
        expect_locked(n, "after the handover");
      end
    end

    // refused writes set the error bit and change nothing else
    else if (case_name == "bad_register_writes") begin
      int bad_address[10], bad_data[10];
      lock_at(25, reached);
      cycles(300);
      bad_address = '{1, 1, 3, 4, 9, 10, 11, 12, 14, 15};
      bad_data = '{12, 26, 16'h8000 | 100, 16'h8003, 7, 7, 7, 1, 5, 16'h0020};
      for (int i = 0; i < 10; i++) begin
        for (int a = 0; a < 16; a++) read(a, earlier[a]);
        write(bad_address[i], bad_data[i]);
        for (int a = 0; a < 16; a++) read(a, later[a]);
        if (later[2][8] !== 1'b1) miss($sformatf("write of %h to %0d not flagged", bad_data[i], bad_address[i]));
        later[2][8] = 1'b0;
        // the duty search moves its own bits of DUTY meanwhile
        earlier[A_DUTY] &= ~DUTY_MOVING;
        later[A_DUTY] &= ~DUTY_MOVING;
        for (int a = 0; a < 16; a++)
          if (a != 10 && later[a] !== earlier[a])
            miss($sformatf("write of %h to %0d changed register %0d from %h to %h", bad_data[i],
                           bad_address[i], a, earlier[a], later[a]));
        if (logic_i.state != LOCKED) miss($sformatf("write to %0d left LOCKED", bad_address[i]));
        write(2, 16'h0100);
        read(2, word);
        if (word[8] !== 1'b0) miss("error bit not cleared by writing 1");
      end
    end

    // N written under the code override in ACQUIRE and in LOCKED: refused, lock at the old N kept
    else if (case_name == "override_write_n") begin
      reset();
      write(1, 25);
      write(3, 16'h8000 | nearest_code(target_hz(25)));
      write(0, 1);
      wait_state(ACQUIRE, 2000, reached);
      if (!reached) miss("no ACQUIRE with the code override");
      expect_n_refused(24, "ACQUIRE");
      wait_state(LOCKED, 3000, reached);
      if (!reached) miss("no LOCKED with the code override");
      cycles(300);
      expect_n_refused(24, "LOCKED");
      cycles(2000);
      if (visits[ACQUIRE] != 1) miss($sformatf("ACQUIRE entered %0d times", visits[ACQUIRE]));
      if (harmonic_events || lost_events) miss("harmonic or lost flag raised");
      expect_locked(25, "after the writes");
      expect_phase_settled("after the writes");
    end

    // N written under the code override in standby: refused, wake-up relocks at the old N
    else if (case_name == "override_standby_write_n") begin
      lock_override(25, reached);
      cycles(600);
      write(0, 3);
      wait_state(STANDBY, 16, reached);
      if (!reached) miss("no STANDBY");
      cycles(500);
      expect_n_refused(24, "STANDBY");
      cycles(500);
      write(0, 1);
      wait_state(LOCKED, 3000, reached);
      if (!reached) miss($sformatf("no LOCKED after wake-up (state %0d)", logic_i.state));
      cycles(1000);
      if (visits[FAIL] != 0) miss("FAIL after wake-up");
      if (visits[ACQUIRE] != 2) miss($sformatf("ACQUIRE entered %0d times, 2 expected", visits[ACQUIRE]));
      if (harmonic_events || lost_events) miss("harmonic or lost flag raised");
      expect_locked(25, "after wake-up");
      expect_phase_settled("after wake-up");
    end

    // code override after a locked run: the old measured gain must not set the trim
    else if (case_name == "override_after_lock") begin
      lock_at(13, reached);
      cycles(300);
      write(0, 0);
      wait_state(OFF, 16, reached);
      write(3, 16'h8000 | 445);
      write(1, 25);
      write(0, 1);
      wait_state(ACQUIRE, 2000, reached);
      if (!reached) miss("no ACQUIRE with the code override");
      cycles(4);
      if (trim !== 4'd7) miss($sformatf("TRIM %0d in ACQUIRE with the code override, 7 expected", trim));
      wait_state(LOCKED, 3000, reached);
      if (!reached) miss("no LOCKED with the code override");
      cycles(500);
      if (trim !== 4'd7) miss($sformatf("TRIM %0d in LOCKED with the code override, 7 expected", trim));
      expect_locked(25, "with the code override");
    end

    // N = +n written from 25 in LOCKED so that it lands on the first edge of a window's last cycle
    // That window counted at N = 25 and must be judged so, without a harmonic or lost flag.
    else if (case_name == "n_write_at_window_end") begin
      bit aligned;
      aligned = 0;
      lock_at(25, reached);
      cycles(600);
      do begin
        @(posedge ref_clk);
        #1;
      end while (logic_i.u_monitor.settling || logic_i.u_monitor.timer != 8'd254);
      fork
        begin
          @(posedge ref_clk);
          #1 aligned = logic_i.u_monitor.window_end === 1'b1 && logic_i.n == n;
        end
      join_none
      write(1, n);
      if (!aligned) miss("the write of N missed the window's last cycle");
      expect_clean_relock(n);
      if (harmonic_events || lost_events) miss("harmonic or lost event");
    end

    // N = +n written from 25 in ACQUIRE so that it lands on the last cycle of a check window
    // The check's sum was counted at N = 25 and must not raise HARMONIC on the way to SEARCH.
    else if (case_name == "n_write_at_check_end") begin
      bit aligned;
      aligned = 0;
      start(25);
      wait_state(ACQUIRE, COLD_LOCK_CYCLES, reached);
      if (!reached) miss("no ACQUIRE at 25");
      do begin
        @(posedge ref_clk);
        #1;
      end while (logic_i.u_fll.phase != logic_i.u_fll.P_CHECK_COUNT || !logic_i.u_fll.have_previous
                 || logic_i.u_fll.timer != 10'd126);
      fork
        begin
          @(posedge ref_clk);
          #1 aligned = logic_i.u_fll.window_end === 1'b1 && logic_i.n == n && logic_i.state == ACQUIRE;
        end
      join_none
      write(1, n);
      if (!aligned) miss("the write of N missed the check window's last cycle");
      expect_clean_relock(n);
      if (visits[SEARCH] != 2) miss($sformatf("SEARCH entered %0d times, 2 expected", visits[SEARCH]));
    end

    // divider delay swept over a DIV16 period in 10 ps steps, 2 ps rms jitter
    // +late_ps replaces the delay line's second sample, and +sweep_steps shortens the sweep.
    else if (case_name == "jitter_delay_sweep") begin
      int steps, step_cycles;
      real period_s;
      if (!$value$plusargs("sweep_cycles=%d", step_cycles)) step_cycles = 10000;
      if ($value$plusargs("late_ps=%f", late_ps)) begin
        force logic_i.u_monitor.div16_late = late_copy;
        $display("second_sample_ps = %.0f", late_ps);
      end
      lock_at(25, reached);
      cycles(600);
      analog.divider.jitter_rms_s = 2e-12;
      analog.divider.seed = 7;
      period_s = 16.0 / target_hz(25);
      steps = $rtoi(period_s / 10e-12);
      void'($value$plusargs("sweep_steps=%d", steps));
      for (int i = 0; i < steps && reason == ""; i++) begin
        analog.divider.delay_s = div_delay_s + i * 10e-12;
        cycles(step_cycles);
        if (lost_events || harmonic_events || logic_i.state != LOCKED)
          miss($sformatf("loss flagged at a divider delay of %.0f ps", analog.divider.delay_s * 1e12));
      end
      $display("delays = %0d, cycles each = %0d", steps, step_cycles);
    end

    // the model's own checks, each provoked once
    else if (case_name == "check_code_change" || case_name == "check_unknown_line"
             || case_name == "check_vctrl_range") begin
      expect_assertions = 1;
      reset();
      write(3, 16'h8000 | 443);
      write(0, 1);
      wait_state(ACQUIRE, 2000, reached);
      if (!reached) miss("no ACQUIRE with the code override");
      cycles(50);
      if (analog.assertion_count != 0) miss("assertion before the fault");
      if (case_name == "check_code_change") force t = t ^ 31'h1;
      else if (case_name == "check_unknown_line") force b = 5'bx;
      // a stuck pump current, moved by 1 nA a cycle so that the filter sees events
      else
        for (int i = 0; i < 1000; i++) begin
          force analog.i_pump = 20e-6 + 1e-9 * (i % 2);
          @(posedge ref_clk);
        end
      cycles(1000);
    end

    // hop to a stored rate: lock 25, lock 13 through a search, then 25 again from the table
    else if (case_name == "hop_valid") begin
      int searches, code_word, lsb_word;
      lock_at(25, reached);
      cycles(300);
      relock_at(13, reached);
      cycles(300);
      if (visits[SEARCH] != 2) miss($sformatf("SEARCH entered %0d times on the way to 13, 2 expected", visits[SEARCH]));
      read_entry(25, code_word, lsb_word);
      searches = visits[SEARCH];
      write(A_NDIV, 25);
      wait_state(HOP, 4, reached);
      if (!reached) miss("no HOP after the write of 25");
      cycles(4);
      if (logic_i.code != code_word[9:0]) miss($sformatf("code %0d in HOP, entry %0d", logic_i.code, code_word[9:0]));
      if (trim != code_word[13:10]) miss($sformatf("TRIM %0d in HOP, entry %0d", trim, code_word[13:10]));
      wait_state(LOCKED, 3000, reached);
      if (!reached) miss("no LOCKED after the hop");
      $display("hop_locked_us = %.3f", (entered_s[LOCKED] - written_s) * 1e6);
      cycles(1000);
      $display("hop_settled_us = %.3f", (last_outside_s - written_s) * 1e6);
      if (visits[SEARCH] != searches) miss("the hop searched");
      if (harmonic_events || lost_events) miss("harmonic or lost flag raised");
      expect_locked(25, "after the hop");
      expect_phase_settled("after the hop");
    end

    // write of N with no stored entry: a search, as without the table
    else if (case_name == "hop_invalid") begin
      int code_word, lsb_word;
      lock_at(25, reached);
      cycles(300);
      read_entry(13, code_word, lsb_word);
      if (code_word[15]) miss("entry 13 valid before any lock at 13");
      relock_at(13, reached);
      cycles(1000);
      if (visits[HOP] != 0) miss("HOP without a stored entry");
      if (visits[SEARCH] != 2) miss($sformatf("SEARCH entered %0d times, 2 expected", visits[SEARCH]));
      expect_locked(13, "after the write");
      expect_phase_settled("after the write");
      read_entry(13, code_word, lsb_word);
      if (!code_word[15] || code_word[9:0] != logic_i.code)
        miss($sformatf("entry 13 reads %h after the lock at code %0d", code_word, logic_i.code));
    end

    // a stored code 300 MHz low (or +offset_mhz): the check sends the hop to SEARCH, which relocks
    // hop_search prints the hop for the model bench, hop_beyond_correction judges it here.
    // With +harmonic=0 or 1, STATUS bit 5 must read so at the end.
    else if (case_name == "hop_beyond_correction" || case_name == "hop_search") begin
      int searches, hops, status, harmonic_expected;
      real hop_s, offset_mhz;
      if (!$value$plusargs("offset_mhz=%f", offset_mhz)) offset_mhz = -300.0;
      spoil_entry_25(offset_mhz);
      searches = visits[SEARCH];
      hops = visits[HOP];
      write(A_NDIV, 25);
      hop_s = written_s;
      wait_state(LOCKED, COLD_LOCK_CYCLES, reached);
      if (!reached) miss("no LOCKED at 25 after the hop");
      cycles(1000);
      $display("hop from 24 to 25 write_s %.9e searched %0d", hop_s, visits[SEARCH] != searches);
      expect_one_search(searches, hops);
      read(A_STATUS, status);
      $display("harmonic_flag = %0d", status[5]);
      if ($value$plusargs("harmonic=%d", harmonic_expected) && status[5] !== harmonic_expected[0])
        miss($sformatf("harmonic flag %b after the hop, %0d expected", status[5], harmonic_expected));
      expect_locked(25, "after the hop");
      expect_phase_settled("after the hop");
      expect_entry_25_relearned();
    end

    // a stored code +offset_mhz off (235 to 245, or -235 to -245): the hop locks one channel away,
    // and the check sends it to SEARCH before the monitor's second window, so the check must
    // raise HARMONIC
    else if (case_name == "hop_harmonic") begin
      int searches, hops, status, channel, first_check_counts;
      real offset_mhz, check_hz, check_s, acquire_s;
      if (!$value$plusargs("offset_mhz=%f", offset_mhz)) $fatal(1, "hop_harmonic needs +offset_mhz=X");
      channel = offset_mhz > 0 ? 26 : 24;
      check_s = -1.0;
      first_check_counts = -1;
      spoil_entry_25(offset_mhz);
      write(A_STATUS, 16'h0060);
      read(A_STATUS, status);
      if (status[5] !== 1'b0) miss("harmonic flag set before the hop");

      // the check's request for a search, and the DCO as it is made
      // The first sum that the check judges after the hop is kept as its distance from 32 N.
      fork
        begin
          do begin
            @(posedge ref_clk);
            #1;
          end while (logic_i.correct_request !== 1'b1 || logic_i.correct_search !== 1'b1);
          check_hz = analog.f_dco_hz;
          check_s = $realtime * 1e-12;
          acquire_s = entered_s[ACQUIRE];
        end
        begin
          do @(negedge ref_clk);
          while (logic_i.u_fll.phase != logic_i.u_fll.P_CHECK_COUNT || logic_i.u_fll.window_end !== 1'b1
                 || !logic_i.u_fll.have_previous || logic_i.u_fll.measured == 0);
          first_check_counts = logic_i.u_fll.check_size;
        end
      join_none

      searches = visits[SEARCH];
      hops = visits[HOP];
      write(A_NDIV, 25);
      wait_state(SEARCH, 3000, reached);
      $display("first_check_counts = %0d", first_check_counts);
      if (!reached) miss($sformatf("no SEARCH after the hop (state %0d)", logic_i.state));
      else if (check_s < 0) miss("SEARCH entered without the check's request");
      else begin
        read(A_STATUS, status);
        $display("check_dco_mhz = %.3f", check_hz / 1e6);
        $display("check_after_acquire_us = %.3f", (check_s - acquire_s) * 1e6);
        $display("monitor_harmonic_events = %0d", monitor_harmonic_events);
        // At 235 MHz the check acts while the loop still pulls in towards the neighbouring
        // channel (7 MHz short at +235), so the DCO is held to the hand-over's 15 MHz of it.
        if ($abs(check_hz - target_hz(channel)) > 15e6)
          miss($sformatf("DCO at %.3f MHz as the check asked for the search, not within 15 MHz of %0d x 250 MHz",
                         check_hz / 1e6, channel));
        if (status[5] !== 1'b1) miss("harmonic flag not set as the check sent the hop to SEARCH");
      end
      wait_state(LOCKED, COLD_LOCK_CYCLES, reached);
      if (!reached) miss("no LOCKED at 25 after the search");
      cycles(1000);
      expect_one_search(searches, hops);
      read(A_STATUS, status);
      if (status[5] !== 1'b1) miss("harmonic flag not kept through the relock");
      expect_locked(25, "after the search");
      expect_phase_settled("after the search");
      expect_entry_25_relearned();
    end

    // every rate calibrated from a lock at 19, then back to 19 by a hop
    else if (case_name == "calibrate_every_rate") begin
      int code_word, lsb_word, ideal, searches, status;
      lock_at(19, reached);
      cycles(300);
      write(A_CTRL, 16'h0009);
      wait_state(SEARCH, 4, reached);
      if (!reached || logic_i.calibrating !== 1'b1) miss("the command started no calibration");
      reached = 0;
      for (int i = 0; i < CALIBRATION_CYCLES && !reached; i++) begin
        @(posedge ref_clk);
        #2;
        reached = logic_i.calibrating == 1'b0;
      end
      if (!reached) miss($sformatf("calibration still running after %0d cycles", CALIBRATION_CYCLES));
      $display("calibration_us = %.3f", (($realtime * 1e-12) - written_s) * 1e6);
      if (logic_i.state != HOP) miss($sformatf("state %0d after the calibration, HOP expected", logic_i.state));
      searches = visits[SEARCH];
      wait_state(LOCKED, 3000, reached);
      if (!reached) miss("no LOCKED at 19 after the calibration");
      cycles(1000);
      if (visits[SEARCH] != searches) miss("searched on the way back to 19");
      if (visits[FAIL] != 0) miss("FAIL");
      expect_locked(19, "after the calibration");
      expect_phase_settled("after the calibration");
      read(A_STATUS, status);
      if (status[9] !== 1'b0) miss("calibration flagged incomplete");
      for (int rate = 13; rate <= 25; rate++) begin
        read_entry(rate, code_word, lsb_word);
        ideal = nearest_code(target_hz(rate));
        $display("N = %0d: entry %0d, nearest %0d, trim %0d, lsb %0d", rate, code_word[9:0], ideal,
                 code_word[13:10], lsb_word);
        if (!code_word[15]) miss($sformatf("entry %0d not valid", rate));
        else if (code_word[9:0] > ideal + 2 || code_word[9:0] + 2 < ideal)
          miss($sformatf("entry %0d holds code %0d, nearest %0d", rate, code_word[9:0], ideal));
        if (lsb_word < 8) miss($sformatf("entry %0d holds an LSB of %0d", rate, lsb_word));
      end
    end

    // every-rate calibration with N = 23 to 25 beyond the DAC: those entries left invalid and
    // flagged, the others stored, and the return to 19 by a hop
    else if (case_name == "calibrate_out_of_reach") begin
      int code_word, lsb_word, status;
      analog.dco.scale = 0.6;
      lock_at(19, reached);
      cycles(300);
      write(A_CTRL, 16'h0009);
      wait_state(SEARCH, 4, reached);
      reached = 0;
      for (int i = 0; i < CALIBRATION_CYCLES && !reached; i++) begin
        @(posedge ref_clk);
        #2;
        reached = logic_i.calibrating == 1'b0;
      end
      if (!reached) miss($sformatf("calibration still running after %0d cycles", CALIBRATION_CYCLES));
      wait_state(LOCKED, 3000, reached);
      cycles(1000);
      read(A_STATUS, status);
      if (status[9] !== 1'b1) miss("calibration not flagged incomplete");
      if (visits[HOP] != 1) miss($sformatf("HOP entered %0d times, 1 expected", visits[HOP]));
      if (visits[FAIL] != 0) miss("FAIL");
      expect_locked(19, "after the calibration");
      for (int rate = 13; rate <= 25; rate++) begin
        read_entry(rate, code_word, lsb_word);
        if (code_word[15] && rate >= 23) miss($sformatf("entry %0d valid beyond the DAC", rate));
        else if (!code_word[15] && rate < 23) miss($sformatf("entry %0d not valid", rate));
      end
      write(A_STATUS, 16'h0200);
      read(A_STATUS, status);
      if (status[9] !== 1'b0) miss("incomplete flag not cleared by writing 1");
    end

    // table writes: good ones read back, refused ones change nothing
    else if (case_name == "table_writes") begin
      int code_word, lsb_word, status, hops;
      lock_at(25, reached);
      cycles(300);
      write(A_STATUS, 16'h0100);
      write(A_RATE, 20);
      read(A_RATE, word);
      if (word != 20) miss($sformatf("RATE reads %0d after a write of 20", word));
      write(A_RATE_CODE, 16'h8000 | (3 << 10) | 300);
      write(A_RATE_LSB, 30);
      read_entry(20, code_word, lsb_word);
      if (code_word != (16'h8000 | (3 << 10) | 300) || lsb_word != 30)
        miss($sformatf("entry 20 reads %h and %0d after its writes", code_word, lsb_word));
      write(A_RATE_LSB, 8);
      read(A_RATE_LSB, lsb_word);
      if (lsb_word != 8) miss($sformatf("an LSB of 8 reads back as %0d", lsb_word));
      write(A_RATE_CODE, 16'h0000);
      read_entry(20, code_word, lsb_word);
      if (code_word != 0) miss($sformatf("entry 20 reads %h after it was cleared", code_word));
      read_entry(25, code_word, lsb_word);
      if (!code_word[15] || code_word[9:0] != logic_i.code || code_word[13:10] != trim)
        miss($sformatf("entry 25 reads %h in lock at code %0d, trim %0d", code_word, logic_i.code, trim));
      read(A_STATUS, status);
      if (status[8] !== 1'b0) miss("a good table write flagged");

      expect_refused(A_RATE, 12, "in LOCKED", 0);
      expect_refused(A_RATE, 26, "in LOCKED", 0);
      expect_refused(A_RATE_LSB, 5, "in LOCKED", 0);
      expect_refused(A_RATE_LSB, 16'h0100, "in LOCKED", 0);
      if (logic_i.state != LOCKED) miss("a refused write left LOCKED");

      // during a hop, in HOP itself and in the ACQUIRE after it
      relock_at(13, reached);
      cycles(300);
      write(A_RATE, 25);
      read(A_RATE_CODE, code_word);
      hops = visits[HOP];
      write(A_NDIV, 25);
      wait_state(HOP, 4, reached);
      if (!reached) miss("no HOP after the write of 25");
      write(A_RATE_CODE, 16'h8000 | 100);
      read(A_STATUS, status);
      read(A_RATE_CODE, word);
      if (logic_i.state != HOP) miss("the write in HOP came after HOP");
      if (status[8] !== 1'b1) miss("a table write in HOP not flagged");
      if (word != code_word) miss($sformatf("a table write in HOP changed entry 25 from %h to %h", code_word, word));
      write(A_STATUS, 16'h0100);
      wait_state(ACQUIRE, 100, reached);
      expect_refused(A_RATE_LSB, 40, "during the hop", 1);
      expect_refused(A_RATE_CODE, 16'h8000 | 100, "during the hop", 1);
      if (logic_i.state != ACQUIRE) miss("the writes during the hop outlasted its ACQUIRE");
      wait_state(LOCKED, 3000, reached);
      if (!reached) miss("no LOCKED after the hop");
      if (visits[HOP] != hops + 1) miss("the hop was not taken once");

      // calibration command in STANDBY and in OFF
      cycles(300);
      write(A_CTRL, 3);
      wait_state(STANDBY, 16, reached);
      if (!reached) miss("no STANDBY");
      cycles(100);
      expect_refused(A_CTRL, 16'h000b, "in STANDBY", 0);
      if (logic_i.state != STANDBY) miss("the calibration command left STANDBY");
      write(A_CTRL, 0);
      wait_state(OFF, 16, reached);
      // the command is flagged alone, so a write of bit 3 with enable low leaves the logic off
      expect_refused(A_CTRL, 16'h0008, "in OFF", 0);
      cycles(4);
      if (logic_i.state != OFF || en !== 1'b0) miss("the calibration command in OFF enabled the logic");
    end

    // write of N during a hop: refused, the hop ends locked at its own N
    else if (case_name == "hop_write_n_during_hop") begin
      int searches;
      lock_at(25, reached);
      cycles(300);
      relock_at(13, reached);
      cycles(300);
      searches = visits[SEARCH];
      write(A_NDIV, 25);
      wait_state(HOP, 4, reached);
      if (!reached) miss("no HOP after the write of 25");
      cycles(4);
      expect_n_refused(14, "HOP");
      wait_state(ACQUIRE, 100, reached);
      cycles(10);
      expect_n_refused(14, "the ACQUIRE after HOP");
      wait_state(LOCKED, 3000, reached);
      if (!reached) miss("no LOCKED after the hop");
      cycles(1000);
      read(A_NDIV, word);
      if (word != 25) miss($sformatf("N reads %0d after the hop to 25", word));
      if (visits[SEARCH] != searches) miss("the hop searched");
      expect_locked(25, "after the hop");
      expect_phase_settled("after the hop");
    end

    // standby requested during a hop: taken once the hop has locked, wake-up relocks there
    else if (case_name == "hop_standby_during_hop") begin
      int searches, hops, locks;
      lock_at(25, reached);
      cycles(300);
      relock_at(13, reached);
      cycles(300);
      searches = visits[SEARCH];
      hops = visits[HOP];
      locks = visits[LOCKED];
      write(A_NDIV, 25);
      wait_state(HOP, 4, reached);
      if (!reached) miss("no HOP after the write of 25");
      cycles(4);
      write(A_CTRL, 3);
      wait_state(STANDBY, 3000, reached);
      if (!reached) miss("no STANDBY after the hop");
      if (visits[LOCKED] != locks + 1 || entered_s[LOCKED] > entered_s[STANDBY])
        miss("STANDBY taken before the hop locked");
      if ($abs(analog.f_dco_hz - target_hz(25)) > 1e5 && !stby)
        miss($sformatf("DCO at %.3f MHz as standby begins", analog.f_dco_hz / 1e6));
      cycles(500);
      write(A_CTRL, 1);
      wait_state(LOCKED, 3000, reached);
      if (!reached) miss("no LOCKED after wake-up");
      cycles(1000);
      if (visits[SEARCH] != searches) miss("searched after the hop");
      if (visits[HOP] != hops + 1) miss("wake-up hopped again");
      if (harmonic_events || lost_events) miss("harmonic or lost flag raised");
      expect_locked(25, "after wake-up");
      expect_phase_settled("after wake-up");
    end

    // N written in standby with a stored entry: wake-up hops
    else if (case_name == "standby_hop") begin
      int searches, hops, status;
      lock_at(25, reached);
      cycles(300);
      relock_at(13, reached);
      cycles(300);
      searches = visits[SEARCH];
      hops = visits[HOP];
      write(A_CTRL, 3);
      wait_state(STANDBY, 16, reached);
      if (!reached) miss("no STANDBY");
      cycles(500);
      write(A_NDIV, 25);
      read(A_STATUS, status);
      if (status[8] !== 1'b0) miss("write of N in STANDBY refused");
      cycles(500);
      write(A_CTRL, 1);
      wait_state(HOP, 4, reached);
      if (!reached) miss($sformatf("wake-up went to state %0d, not HOP", logic_i.state));
      wait_state(LOCKED, 3000, reached);
      if (!reached) miss("no LOCKED after wake-up");
      cycles(1000);
      if (visits[SEARCH] != searches) miss("wake-up searched");
      if (visits[HOP] != hops + 1) miss($sformatf("HOP entered %0d times, 1 expected", visits[HOP] - hops));
      expect_locked(25, "after wake-up");
      expect_phase_settled("after wake-up");
    end

    // enable from OFF with a stored entry: BIAS, then a hop instead of the search
    else if (case_name == "enable_hop") begin
      int searches, code_word, lsb_word;
      lock_at(25, reached);
      cycles(300);
      read_entry(25, code_word, lsb_word);
      write(A_CTRL, 0);
      wait_state(OFF, 16, reached);
      cycles(100);
      searches = visits[SEARCH];
      write(A_CTRL, 1);
      wait_state(HOP, 656, reached);
      if (!reached) miss($sformatf("no HOP after enable (state %0d)", logic_i.state));
      cycles(4);
      if (logic_i.code != code_word[9:0]) miss($sformatf("code %0d in HOP, entry %0d", logic_i.code, code_word[9:0]));
      if (trim != code_word[13:10]) miss($sformatf("TRIM %0d in HOP, entry %0d", trim, code_word[13:10]));
      wait_state(LOCKED, 3000, reached);
      if (!reached) miss("no LOCKED after the hop");
      $display("enable_locked_us = %.3f", (entered_s[LOCKED] - written_s) * 1e6);
      cycles(1000);
      if (visits[SEARCH] != searches) miss("enable searched");
      expect_locked(25, "after enable");
      expect_phase_settled("after enable");
    end

    // ACQUIRE always 100 MHz high, whatever the code: three corrections, then SEARCH on the
    // fourth, and FAIL after the third attempt
    else if (case_name == "acquire_corrections_exhausted") begin
      int reference_code;
      fork
        forever begin
          @(posedge ref_clk);
          #3;
          if (logic_i.state != ACQUIRE && logic_i.state != HOP) reference_code = logic_i.code;
          analog.dco.offset_hz = logic_i.state != ACQUIRE ? 0.0
                               : 100e6 - dco_lookup(logic_i.code, 0) + dco_lookup(reference_code, 0);
        end
      join_none
      start(25);
      expect_fail(30000);
      if (visits[SEARCH] != 3) miss($sformatf("SEARCH entered %0d times, 3 expected", visits[SEARCH]));
      if (visits[HOP] != 9) miss($sformatf("HOP entered %0d times, 9 expected", visits[HOP]));
      if (visits[ACQUIRE] != 12) miss($sformatf("ACQUIRE entered %0d times, 12 expected", visits[ACQUIRE]));
    end

    // Model bench: hand-over with a set frequency error, after a search or a hop
    // The check's correction is held off unless +correction=1, so the figure is the boosted
    // loop's own pull-in. The pump runs only from ACQUIRE on, and for a hop its offset is
    // applied from the write of N, so that the locks which fill the table do not depend on it.
    else if (case_name == "pullin") begin
      string via;
      real handover_mhz, offset_v, handover_s;
      int correction, other_n, searches, hops;
      if (!$value$plusargs("handover_mhz=%f", handover_mhz)) $fatal(1, "pullin needs +handover_mhz=X");
      if (!$value$plusargs("via=%s", via) || (via != "search" && via != "hop"))
        $fatal(1, "pullin needs +via=search or +via=hop");
      if (!$value$plusargs("correction=%d", correction)) correction = 0;
      offset_v = analog.sscp.offset_v;
      if (via == "search") begin
        if (!correction) correction_off();
        start(n);
      end else begin
        analog.sscp.offset_v = 0.0;
        other_n = n == 13 ? 14 : n - 1;
        lock_at(n, reached);
        cycles(300);
        relock_at(other_n, reached);
        cycles(300);
        if (!correction) correction_off();
        analog.sscp.offset_v = offset_v;
        write(A_NDIV, n);
        wait_state(HOP, 4, reached);
        if (!reached) miss($sformatf("no HOP from %0d to %0d", other_n, n));
      end
      wait_state(ACQUIRE, COLD_LOCK_CYCLES, reached);
      if (!reached) miss("no ACQUIRE");
      #10;
      analog.dco.offset_hz = target_hz(n) + handover_mhz * 1e6 - handover_hz();
      handover_s = $realtime * 1e-12;
      searches = visits[SEARCH];
      hops = visits[HOP];
      reached = 0;
      for (int i = 0; i < 4000 && !reached && reason == ""; i++) begin
        @(posedge ref_clk);
        #2;
        if (visits[SEARCH] != searches) miss("SEARCH after the hand-over");
        else if (logic_i.state == FAIL) miss("FAIL after the hand-over");
        else reached = logic_i.state == LOCKED;
      end
      if (reason == "" && !reached) miss("no LOCKED within 4000 cycles of the hand-over");
      if (reached) begin
        cycles(250);
        if (logic_i.state != LOCKED) miss("LOCKED not held for 1 us");
        expect_phase_settled("1 us after LOCKED");
      end
      $display("pullin_us = %.3f", (last_outside_s > handover_s ? last_outside_s - handover_s : 0.0) * 1e6);
      $display("corrections = %0d", visits[HOP] - hops);
    end

    // Model bench: every rate calibrated K kelvin off, the drift back tracked in lock at 13,
    // then hops 13 to 25, 25 to 13 and 13 to 14
    else if (case_name == "hop_sequence") begin
      real stale_k;
      int route[4], searches, status, valid_entries, code_word, lsb_word;
      route = '{13, 25, 13, 14};
      if (!$value$plusargs("stale_k=%f", stale_k)) $fatal(1, "hop_sequence needs +stale_k=K");
      lock_at(13, reached);
      cycles(300);
      analog.dco.temp_offset_k = stale_k;
      write(A_CTRL, 16'h0009);
      reached = 0;
      for (int i = 0; i < CALIBRATION_CYCLES && !reached; i++) begin
        @(posedge ref_clk);
        #2;
        reached = logic_i.calibrating == 1'b0 && logic_i.state == LOCKED;
      end
      if (!reached) miss("the calibration did not end in LOCKED at 13");
      read(A_STATUS, status);
      if (status[9] !== 1'b0) miss("calibration flagged incomplete");
      valid_entries = 0;
      for (int rate = 13; rate <= 25; rate++) begin
        read_entry(rate, code_word, lsb_word);
        valid_entries += code_word[15];
      end
      write(A_RATE, 13);
      $display("calibrated %0d entries", valid_entries);

      // Back to the corner's temperature while in standby. A ramp of 20 K in 20 us while locked
      // at N = 13 (about 150 MHz at ff) lost lock in an earlier form of this case, and holding
      // lock over temperature is not what this case measures.
      write(A_CTRL, 3);
      wait_state(STANDBY, 16, reached);
      if (!reached) miss("no STANDBY after the calibration");
      cycles(250);
      analog.dco.temp_offset_k = 0.0;
      write(A_CTRL, 1);
      wait_state(LOCKED, COLD_LOCK_CYCLES, reached);
      if (!reached) miss("no LOCKED at 13 after the wake-up");
      cycles(500);
      expect_locked(13, "after the wake-up");

      // one write every 1250 cycles
      for (int i = 1; i < 4; i++) begin
        real hop_s;
        searches = visits[SEARCH];
        write(A_NDIV, route[i]);
        hop_s = written_s;
        cycles(1249);
        // an entry too far off goes through a search, which takes longer than the hop's 5 us
        if (visits[SEARCH] != searches && logic_i.state != LOCKED) begin
          wait_state(LOCKED, COLD_LOCK_CYCLES, reached);
          cycles(500);
        end
        $display("hop from %0d to %0d write_s %.9e searched %0d", route[i - 1], route[i], hop_s,
                 visits[SEARCH] != searches);
        expect_locked(route[i], $sformatf("after the hop to %0d", route[i]));
      end
    end

    // duty search after a cold lock, the detector offset by about 3 sigma
    else if (case_name == "duty_search") begin
      real locked_s;
      lock_at(25, reached);
      locked_s = entered_s[LOCKED];
      wait_duty_start(4, reached);
      if (!reached) miss("no duty search on the entry into LOCKED");
      wait_duty_end(reached);
      $display("duty_search_cycles = %0d", $rtoi((duty_ended_s - locked_s) / T_REF_S));
      $display("duty_span = %0d %0d", duty_low, duty_high);
      $display("duty_decisions = %0d", analog.duty.decisions);
      if (duty_searches != 1) miss($sformatf("%0d duty searches, 1 expected", duty_searches));
      expect_duty_idle("after the search", 0);
      expect_duty_balanced("after the search");
      cycles(1000);
      if (duty_searches != 1) miss("a second duty search in LOCKED");
      expect_locked(25, "after the search");
      expect_phase_settled("after the search");
    end

    // detector stuck: the search runs into an end, restores its start and sets the limit flag,
    // and no later entry into LOCKED searches until the flag is cleared
    else if (case_name == "duty_stuck") begin
      int stuck, end_trim, searches;
      if (!$value$plusargs("duty_stuck=%d", stuck)) $fatal(1, "duty_stuck needs +duty_stuck=0 or 1");
      end_trim = stuck ? -31 : 31;
      reset();
      write(A_DUTY, 16'h8005);
      write(A_DUTY, 16'h0005);
      if (duty_trim() != 5) miss($sformatf("trim %0d after the override of 5 was released", duty_trim()));
      write(A_NDIV, 25);
      write(A_CTRL, 1);
      wait_state(LOCKED, COLD_LOCK_CYCLES, reached);
      if (!reached) miss("no LOCKED at 25");
      wait_duty_start(4, reached);
      if (!reached) miss("no duty search on the entry into LOCKED");
      wait_duty_end(reached);
      $display("duty_span = %0d %0d", duty_low, duty_high);
      if ((stuck ? duty_low : duty_high) != end_trim)
        miss($sformatf("the search walked %0d to %0d, not to %0d", duty_low, duty_high, end_trim));
      if (duty_trim() != 5) miss($sformatf("trim %0d after the limit, start 5", duty_trim()));
      expect_duty_idle("after the limit", 3'b001);

      // relock through a search of the loop, then clear the flag
      searches = duty_searches;
      relock_at(24, reached);
      cycles(1500);
      if (duty_searches != searches) miss("a duty search with the limit flag set");
      if (duty_trim() != 5) miss($sformatf("trim %0d after the relock, 5 expected", duty_trim()));
      write(A_DUTY, 16'h2000);
      cycles(600);
      expect_duty_idle("after the flag was cleared", 3'b000);
      if (duty_searches != searches) miss("the clear started a duty search");

      // the next entry into LOCKED, by a hop, searches again
      write(A_NDIV, 25);
      wait_state(LOCKED, COLD_LOCK_CYCLES, reached);
      if (!reached) miss("no LOCKED after the hop to 25");
      wait_duty_start(4, reached);
      if (!reached || duty_start != 5) miss($sformatf("no duty search from 5 after the flag was cleared (from %0d)", duty_start));
      wait_duty_end(reached);
      if (duty_trim() != 5) miss($sformatf("trim %0d after the second limit, start 5", duty_trim()));
      expect_duty_idle("after the second limit", 3'b001);
      expect_locked(25, "at the end");
    end

    // forced trim: written during a search it stops the search, it holds through a relock, -32 is
    // refused, and the trim stays when the override is released until the next search
    else if (case_name == "duty_forced") begin
      int status, searches;
      lock_at(25, reached);
      wait_duty_start(4, reached);
      cycles(800);
      if (logic_i.duty_searching !== 1'b1) miss("no duty search running 800 cycles into LOCKED");
      write(A_STATUS, 16'h0100);
      write(A_DUTY, 16'h8039);
      cycles(2);
      read(A_STATUS, status);
      if (status[8] !== 1'b0) miss("the override refused during a search");
      if (duty_trim() != -7 || dtn !== 5'd7 || dtp !== 5'd0)
        miss($sformatf("trim %0d (dtp %0d dtn %0d) under the override of -7", duty_trim(), dtp, dtn));
      expect_duty_idle("under the override", 3'b100);

      searches = duty_searches;
      relock_at(24, reached);
      cycles(1500);
      if (duty_searches != searches) miss("a duty search under the override");
      if (duty_trim() != -7) miss($sformatf("trim %0d after the relock, -7 forced", duty_trim()));

      expect_refused(A_DUTY, 16'h8020, "with the override", 0);
      expect_refused(A_DUTY, 16'h0020, "without the override", 0);
      if (duty_trim() != -7) miss($sformatf("trim %0d after the refused writes, -7 forced", duty_trim()));

      write(A_DUTY, 16'h0000);
      cycles(600);
      if (duty_trim() != -7) miss($sformatf("trim %0d after the release, -7 kept", duty_trim()));
      if (duty_searches != searches) miss("the release started a duty search");
      expect_duty_idle("after the release", 3'b000);

      write(A_NDIV, 25);
      wait_state(LOCKED, COLD_LOCK_CYCLES, reached);
      if (!reached) miss("no LOCKED after the hop to 25");
      wait_duty_start(4, reached);
      if (!reached || duty_start != -7) miss($sformatf("no duty search from -7 after the hop (from %0d)", duty_start));
      wait_duty_end(reached);
      expect_duty_idle("after the search", 3'b000);
      expect_duty_balanced("after the search from -7");
      expect_locked(25, "at the end");
    end

    // a hop during a search: the start trim back as LOCKED is left, and a new search after the
    // hop's lock
    else if (case_name == "duty_cut_by_hop") begin
      int searches;
      lock_at(25, reached);
      wait_duty_start(4, reached);
      wait_duty_end(reached);
      write(A_DUTY, 16'h800c);
      write(A_DUTY, 16'h000c);
      relock_at(24, reached);
      wait_duty_start(4, reached);
      if (!reached || duty_start != 12) miss($sformatf("no duty search from 12 at 24 (from %0d)", duty_start));
      for (int i = 0; i < DUTY_SEARCH_CYCLES && duty_trim() > 10; i++) @(posedge ref_clk);
      if (duty_trim() != 10 || logic_i.duty_searching !== 1'b1)
        miss($sformatf("the search from 12 did not walk to 10 (trim %0d)", duty_trim()));
      searches = duty_searches;
      write(A_NDIV, 25);
      wait_state(HOP, 4, reached);
      if (!reached) miss("no HOP after the write of 25");
      cycles(3);
      #2;
      if (duty_trim() != 12) miss($sformatf("trim %0d in HOP, 12 expected", duty_trim()));
      expect_duty_idle("in HOP", 3'b000);
      wait_state(LOCKED, 3000, reached);
      if (!reached) miss("no LOCKED after the hop");
      wait_duty_start(4, reached);
      if (!reached || duty_searches != searches + 1 || duty_start != 12)
        miss($sformatf("no duty search from 12 after the hop (%0d searches, from %0d)",
                       duty_searches - searches, duty_start));
      wait_duty_end(reached);
      expect_duty_idle("after the search", 3'b000);
      expect_duty_balanced("after the search from 12");
      expect_locked(25, "at the end");
    end

    else $fatal(1, "unknown case %s", case_name);

    verdict();
  end

endmodule
