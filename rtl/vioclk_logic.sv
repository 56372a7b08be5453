// Control logic of vioclk, clocked by REF.
// The sequencer steps the states, the fll searches and calibrates the DAC code and checks the
// frequency in ACQUIRE, and the monitor judges lock from DIV16, whose edge counts cross from
// their own domains in Gray code. Each confirmed lock stores its code, trim and LSB in the rate
// table, from which a later change of N hops. Each entry into LOCKED also searches the output
// buffer's duty-cycle trim. Every line to the analog blocks is a register, and the code only
// moves while PRESET or CAL has been high for a cycle (or EN has been low), so the DAC never
// steps under a running loop.
module vioclk_logic
  import vioclk_pkg::*;
(
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        div16,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  output logic        en,
  output logic        fast,
  output logic        stby,
  output logic        hold,
  output logic        preset,
  output logic        cal,
  output logic        boost,
  output logic [3:0]  trim,
  output logic [30:0] t,
  output logic [4:0]  b,
  output logic        locked,
  output logic        fail,
  input  logic        duty_dec,
  output logic [4:0]  dtp,
  output logic [4:0]  dtn,
  output logic [4:0]  dtp_b,
  output logic [4:0]  dtn_b,
  output logic        dclk,
  output logic        swap,
  output logic        swap_b
);

  timeunit 1ns;
  timeprecision 1ps;

  logic [1:0]            reset_pipe;
  logic                  rst_sync_n;

  logic                  div16_n;
  logic [COUNT_BITS-1:0] gray_rise;
  logic [COUNT_BITS-1:0] gray_fall;
  logic [COUNT_BITS-1:0] sync_rise;
  logic [COUNT_BITS-1:0] sync_fall;
  logic [COUNT_BITS-1:0] count_rise;
  logic [COUNT_BITS-1:0] count_fall;
  logic [COUNT_BITS-1:0] count_both;

  logic                  enable;
  logic                  standby;
  logic                  restart;
  logic                  calibrate;
  logic [4:0]            n;
  logic [4:0]            n_active;
  logic                  n_written;
  logic                  code_override;
  logic [9:0]            code_value;
  logic                  trim_override;
  logic [3:0]            trim_value;
  logic [63:0]           trim_table;

  logic [4:0]            rate;
  logic                  rate_code_write;
  logic                  rate_lsb_write;
  logic [15:0]           rate_code_word;
  logic [7:0]            rate_lsb_word;
  logic                  entry_valid;
  logic [9:0]            entry_code;
  logic [3:0]            entry_trim;
  logic [7:0]            entry_lsb;

  logic                  duty_override;
  logic [5:0]            duty_forced;
  logic                  duty_limit_clear;
  logic signed [5:0]     duty_trim;
  logic                  duty_searching;
  logic                  duty_limit;
  logic                  in_locked;

  logic [3:0]            state;
  logic                  enter;
  logic                  hopping;
  logic                  calibrating;
  logic                  load_entry;
  logic                  load_correction;
  logic                  fill;
  logic                  invalidate;
  logic                  incomplete;

  logic [9:0]            fll_code;
  logic                  cal_window;
  logic                  search_done;
  logic                  calibrate_done;
  logic                  fll_fail;
  logic signed [15:0]    gain;
  logic                  gain_valid;
  logic [15:0]           lsb;
  logic                  fll_window_valid;
  logic [COUNT_BITS-1:0] fll_window_count;
  logic                  correct_request;
  logic                  correct_search;
  logic [9:0]            correct_code;
  logic                  check_harmonic;
  logic                  check_harmonic_event;

  logic                  confirmed;
  logic                  unconfirmed;
  logic                  harmonic;
  logic                  lost;
  logic                  dead;
  logic                  monitor_window_valid;
  logic [COUNT_BITS-1:0] monitor_window_count;
  logic [COUNT_BITS-1:0] last_count;

  logic [9:0]            code;
  logic [9:0]            code_next;
  logic                  code_may_move;
  logic [30:0]           t_next;
  logic [4:0]            b_next;
  logic [3:0]            band_trim;
  logic [3:0]            trim_next;
  logic [9:0]            hop_code;
  logic                  entry_trim_active;
  logic [3:0]            active_trim;
  logic [3:0]            trim_chosen;
  logic [3:0]            trim_in_use;
  logic [7:0]            lsb_active;
  logic                  lsb_known;
  logic                  check_enable;
  logic                  en_next;
  logic                  fast_next;
  logic                  stby_next;
  logic                  hold_next;
  logic                  preset_next;
  logic                  cal_next;
  logic                  boost_next;

  // reset: asynchronous assert, release on REF
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_pipe <= '0;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign rst_sync_n = reset_pipe[1];

  // DIV16 edge counts into the REF domain
  // A Gray word moves up to three steps a REF cycle at the top of the range. That is safe
  // because only one bit is in flight at any instant, as long as the bus skew into the
  // synchroniser stays well under a DIV16 period (1.8 ns).
  assign div16_n = ~div16;

  gray_counter #(.WIDTH(COUNT_BITS)) u_counter_rise (
    .clk   (div16),
    .rst_n (rst_n),
    .gray  (gray_rise)
  );

  gray_counter #(.WIDTH(COUNT_BITS)) u_counter_fall (
    .clk   (div16_n),
    .rst_n (rst_n),
    .gray  (gray_fall)
  );

  sync2 #(.WIDTH(COUNT_BITS)) u_sync_rise (
    .clk   (ref_clk),
    .rst_n (rst_sync_n),
    .d     (gray_rise),
    .q     (sync_rise)
  );

  sync2 #(.WIDTH(COUNT_BITS)) u_sync_fall (
    .clk   (ref_clk),
    .rst_n (rst_sync_n),
    .d     (gray_fall),
    .q     (sync_fall)
  );

  always_ff @(posedge ref_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      count_rise <= '0;
      count_fall <= '0;
    end else
      for (int i = 0; i < COUNT_BITS; i++) begin
        count_rise[i] <= ^(sync_rise >> i);
        count_fall[i] <= ^(sync_fall >> i);
      end

  assign count_both = count_rise + count_fall;

  // The check's harmonic counts only while the state is still ACQUIRE. A write of N in a
  // window's last cycle leaves the check a window counted at the old N, which the sequencer
  // ignores from SEARCH, and so must the flag.
  assign check_harmonic_event = check_harmonic && state == S_ACQUIRE;

  regs u_regs (
    .clk            (ref_clk),
    .rst_n          (rst_sync_n),
    .addr           (addr),
    .wdata          (wdata),
    .we             (we),
    .rdata          (rdata),
    .state            (state),
    .hopping          (hopping),
    .calibrating      (calibrating),
    .code             (code),
    .trim             (trim),
    .gain             (gain),
    .count            (last_count),
    .lsb              (lsb),
    .harmonic_event   (harmonic || check_harmonic_event),
    .lost_event       (lost),
    .incomplete_event (incomplete),
    .rate_code_word   (rate_code_word),
    .rate_lsb_word    (rate_lsb_word),
    .duty_trim        (duty_trim),
    .duty_searching   (duty_searching),
    .duty_limit       (duty_limit),
    .enable           (enable),
    .standby          (standby),
    .restart          (restart),
    .calibrate        (calibrate),
    .n                (n),
    .n_written        (n_written),
    .code_override    (code_override),
    .code_value       (code_value),
    .trim_override    (trim_override),
    .trim_value       (trim_value),
    .trim_table       (trim_table),
    .rate             (rate),
    .rate_code_write  (rate_code_write),
    .rate_lsb_write   (rate_lsb_write),
    .duty_override    (duty_override),
    .duty_forced      (duty_forced),
    .duty_limit_clear (duty_limit_clear)
  );

  rate_table u_rate_table (
    .clk         (ref_clk),
    .rst_n       (rst_sync_n),
    .rate        (rate),
    .code_write  (rate_code_write),
    .lsb_write   (rate_lsb_write),
    .write_word  ({wdata[15], wdata[13:0]}),
    .code_word   (rate_code_word),
    .lsb_word    (rate_lsb_word),
    .fill        (fill),
    .invalidate  (invalidate),
    .fill_n      (n_active),
    .fill_code   (code),
    .fill_trim   (trim_in_use),
    .fill_lsb    (lsb_active),
    .n           (n),
    .entry_valid (entry_valid),
    .entry_code  (entry_code),
    .entry_trim  (entry_trim),
    .entry_lsb   (entry_lsb)
  );

  sequencer u_sequencer (
    .clk             (ref_clk),
    .rst_n           (rst_sync_n),
    .enable          (enable),
    .standby         (standby),
    .restart         (restart),
    .calibrate       (calibrate),
    .n               (n),
    .n_written       (n_written),
    .code_override   (code_override),
    .entry_valid     (entry_valid),
    .search_done     (search_done),
    .calibrate_done  (calibrate_done),
    .fll_fail        (fll_fail),
    .correct_request (correct_request),
    .correct_search  (correct_search),
    .confirmed       (confirmed),
    .unconfirmed     (unconfirmed),
    .harmonic        (harmonic),
    .lost            (lost),
    .dead            (dead),
    .state           (state),
    .enter           (enter),
    .n_active        (n_active),
    .hopping         (hopping),
    .calibrating     (calibrating),
    .load_entry      (load_entry),
    .load_correction (load_correction),
    .fill            (fill),
    .invalidate      (invalidate),
    .incomplete      (incomplete)
  );

  fll u_fll (
    .clk             (ref_clk),
    .rst_n           (rst_sync_n),
    .state           (state),
    .enter           (enter),
    .n               (n_active),
    .count           (count_both),
    .check_enable    (check_enable),
    .lsb_used        (lsb_active),
    .dac_code        (code),
    .code            (fll_code),
    .cal_window      (cal_window),
    .search_done     (search_done),
    .calibrate_done  (calibrate_done),
    .fail            (fll_fail),
    .gain            (gain),
    .gain_valid      (gain_valid),
    .lsb             (lsb),
    .window_valid    (fll_window_valid),
    .window_count    (fll_window_count),
    .correct_request (correct_request),
    .correct_search  (correct_search),
    .correct_code    (correct_code),
    .check_harmonic  (check_harmonic)
  );

  monitor u_monitor (
    .clk            (ref_clk),
    .rst_n          (rst_sync_n),
    .div16          (div16),
    .state          (state),
    .enter          (enter),
    .n              (n_active),
    .count          (count_rise),
    .confirmed      (confirmed),
    .unconfirmed    (unconfirmed),
    .harmonic       (harmonic),
    .lost           (lost),
    .dead           (dead),
    .window_valid   (monitor_window_valid),
    .window_count   (monitor_window_count)
  );

  assign in_locked = state == S_LOCKED;

  duty u_duty (
    .clk             (ref_clk),
    .rst_n           (rst_sync_n),
    .locked          (in_locked),
    .override_enable (duty_override),
    .forced          (duty_forced),
    .limit_clear     (duty_limit_clear),
    .dec             (duty_dec),
    .trim            (duty_trim),
    .searching       (duty_searching),
    .limit           (duty_limit),
    .dtp             (dtp),
    .dtn             (dtn),
    .dtp_b           (dtp_b),
    .dtn_b           (dtn_b),
    .dclk            (dclk),
    .swap            (swap),
    .swap_b          (swap_b)
  );

  trim u_trim (
    .band       (code[9:7]),
    .gain       (gain),
    .gain_valid (gain_valid),
    .trim_table (trim_table),
    .value      (band_trim)
  );

  // code, trim and LSB in use
  // After a hop the trim is the entry's until the next search, since the measured gain belongs
  // to the rate searched last. A correction keeps the trim and LSB it started from.
  always_ff @(posedge ref_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      hop_code          <= '0;
      entry_trim_active <= 1'b0;
      active_trim       <= '0;
      lsb_active        <= '0;
      lsb_known         <= 1'b0;
    end else begin
      if (enter && (state == S_SEARCH || state == S_BIAS)) begin
        entry_trim_active <= 1'b0;
        lsb_known         <= 1'b0;
      end
      if (calibrate_done) begin
        lsb_active <= lsb_floor(lsb);
        lsb_known  <= 1'b1;
      end
      if (load_correction)
        hop_code <= correct_code;
      if (load_entry) begin
        hop_code          <= entry_code;
        entry_trim_active <= 1'b1;
        active_trim       <= entry_trim;
        lsb_active        <= lsb_floor({8'd0, entry_lsb});
        lsb_known         <= 1'b1;
      end
    end

  assign trim_chosen  = entry_trim_active ? active_trim : band_trim;
  assign check_enable = lsb_known && !code_override;

  // The trim that a lock stores is registered first, so that the table sees the trim divider
  // only through the same multicycle path as TRIM.
  always_ff @(posedge ref_clk or negedge rst_sync_n)
    if (!rst_sync_n) trim_in_use <= '0;
    else             trim_in_use <= trim_chosen;

  // control lines by state
  always_comb begin
    en_next     = 1'b1;
    fast_next   = 1'b0;
    stby_next   = 1'b0;
    hold_next   = 1'b0;
    preset_next = 1'b0;
    cal_next    = 1'b0;
    boost_next  = 1'b0;
    code_next   = code;
    trim_next   = trim_override ? trim_value : trim_chosen;
    case (state)
      S_BIAS: begin
        fast_next   = 1'b1;
        preset_next = 1'b1;
        code_next   = code_override ? code_value : 10'd512;
      end
      S_SEARCH: begin
        fast_next   = 1'b1;
        preset_next = 1'b1;
        code_next   = fll_code;
      end
      // C1 is held through the VCAL window, so CAL moves only VCTRL and C2
      S_CALIBRATE: begin
        fast_next   = 1'b1;
        hold_next   = cal_window;
        preset_next = !cal_window;
        cal_next    = cal_window;
        code_next   = fll_code;
      end
      // VCTRL and C1 return to VMID through PRESET while the DAC steps to the new code
      S_HOP: begin
        fast_next   = 1'b1;
        preset_next = 1'b1;
        code_next   = hop_code;
      end
      S_ACQUIRE:
        boost_next = 1'b1;
      S_LOCKED: ;
      S_STANDBY: begin
        stby_next = 1'b1;
        hold_next = 1'b1;
      end
      default: begin
        en_next   = 1'b0;
        fast_next = 1'b1;
        stby_next = 1'b1;
        code_next = 10'd0;
        trim_next = 4'd0;
      end
    endcase
  end

  assign code_may_move = (preset && preset_next) || (cal && cal_next) || (!en && !en_next);

  dac_decode u_decode (
    .code (code_may_move ? code_next : code),
    .t    (t_next),
    .b    (b_next)
  );

  always_ff @(posedge ref_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      en     <= 1'b0;
      fast   <= 1'b1;
      stby   <= 1'b1;
      hold   <= 1'b0;
      preset <= 1'b0;
      cal    <= 1'b0;
      boost  <= 1'b0;
      trim   <= 4'd0;
      code   <= 10'd0;
      t      <= '0;
      b      <= '0;
      locked <= 1'b0;
      fail   <= 1'b0;
    end else begin
      en     <= en_next;
      fast   <= fast_next;
      stby   <= stby_next;
      hold   <= hold_next;
      preset <= preset_next;
      cal    <= cal_next;
      boost  <= boost_next;
      trim   <= trim_next;
      locked <= (state == S_LOCKED);
      fail   <= (state == S_FAIL);
      if (code_may_move) code <= code_next;
      t <= t_next;
      b <= b_next;
    end

  // last window, from the fll or the monitor
  always_ff @(posedge ref_clk or negedge rst_sync_n)
    if (!rst_sync_n)               last_count <= '0;
    else if (fll_window_valid)     last_count <= fll_window_count;
    else if (monitor_window_valid) last_count <= monitor_window_count;

endmodule
