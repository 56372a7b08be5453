// Start-up, lock and rate sequencer of vioclk.
// Enable runs BIAS, the search and gain calibration in the fll, then ACQUIRE on the boosted pump
// until the monitor confirms lock by count and pattern. A new N with a stored entry hops instead:
// HOP presets the filter at the entry's code for 64 cycles, and a frequency error that the fll
// finds in ACQUIRE goes back through HOP at a corrected code. Lock faults, errors beyond a
// correction and ACQUIRE time-outs go back to SEARCH, and the third failed attempt ends in FAIL.
// The every-rate calibration searches and locks N = 13 to 25 in turn, then returns to the
// written N.
module sequencer
  import vioclk_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,

  input  logic       enable,
  input  logic       standby,
  input  logic       restart,
  input  logic       calibrate,
  input  logic [4:0] n,
  input  logic       n_written,
  input  logic       code_override,
  input  logic       entry_valid,

  input  logic       search_done,
  input  logic       calibrate_done,
  input  logic       fll_fail,
  input  logic       correct_request,
  input  logic       correct_search,

  input  logic       confirmed,
  input  logic       unconfirmed,
  input  logic       harmonic,
  input  logic       lost,
  input  logic       dead,

  output logic [3:0] state,
  output logic       enter,
  output logic [4:0] n_active,
  output logic       hopping,
  output logic       calibrating,
  output logic       load_entry,
  output logic       load_correction,
  output logic       fill,
  output logic       invalidate,
  output logic       incomplete
);

  timeunit 1ns;
  timeprecision 1ps;

  // BIAS covers the DAC reference's start-up, 1.7 us to 0.1 % with ss devices at -40 C
  localparam int BIAS_CYCLES      = 512;
  localparam int OVERRIDE_CYCLES  = 1024;
  localparam int HOP_CYCLES       = 64;
  localparam int ACQUIRE_WINDOWS  = 4;
  localparam int ATTEMPTS         = 3;
  localparam int CORRECTIONS      = 3;

  logic [3:0] state_next;
  logic       reenter;
  logic [9:0] bias_timer;
  logic [9:0] bias_last;
  logic       bias_done;
  logic [5:0] hop_timer;
  logic       hop_done;
  logic [3:0] retry_state;
  logic [1:0] windows;
  logic [1:0] attempts;
  logic [1:0] corrections;
  logic       from_off;
  logic       code_dropped;
  logic [4:0] calibration_n;
  logic       hop_run;

  logic       calibrate_now;
  logic       acquire_failed;
  logic       correction;
  logic       attempt_failed;
  logic       rate_done;
  logic       rate_locked;

  // With the code override there is no search, so BIAS lasts 512 cycles longer for C1 to settle
  // to VMID before the loop closes.
  assign bias_last      = code_override ? 10'(OVERRIDE_CYCLES - 1) : 10'(BIAS_CYCLES - 1);
  assign bias_done      = (bias_timer >= bias_last) && !enter;
  assign hop_done       = hop_timer == 6'(HOP_CYCLES - 1);
  assign retry_state    = code_override ? S_ACQUIRE : S_SEARCH;
  assign calibrate_now  = calibrate && !code_override &&
                          state != S_OFF && state != S_FAIL && state != S_STANDBY;
  assign correction     = (state == S_ACQUIRE) && correct_request && !correct_search &&
                          corrections != 2'(CORRECTIONS);
  assign acquire_failed = (state == S_ACQUIRE) &&
                          (harmonic || (unconfirmed && windows == 2'(ACQUIRE_WINDOWS - 1)) ||
                           (correct_request && !correction));

  assign n_active = calibrating ? calibration_n : n;

  // next state
  always_comb begin
    state_next      = state;
    reenter         = 1'b0;
    load_entry      = 1'b0;
    load_correction = 1'b0;
    attempt_failed  = 1'b0;
    rate_done       = 1'b0;
    rate_locked     = 1'b0;
    if (!enable)
      state_next = S_OFF;
    else if (restart && state != S_OFF) begin
      state_next = S_BIAS;
      reenter    = 1'b1;
    end else if (calibrate_now && state != S_BIAS) begin
      state_next = S_SEARCH;
      reenter    = 1'b1;
    end else
      case (state)
        S_OFF:
          state_next = S_BIAS;
        S_BIAS:
          if (bias_done) begin
            if (code_override)
              state_next = S_ACQUIRE;
            else if (from_off && entry_valid && !calibrating && !calibrate_now) begin
              state_next = S_HOP;
              load_entry = 1'b1;
            end else
              state_next = S_SEARCH;
          end
        S_SEARCH:
          if (fll_fail) begin
            if (calibrating) rate_done  = 1'b1;
            else             state_next = S_FAIL;
          end else if (n_written && !calibrating)
            reenter = 1'b1;
          else if (search_done)
            state_next = S_CALIBRATE;
        S_CALIBRATE:
          if (fll_fail) begin
            if (calibrating) rate_done  = 1'b1;
            else             state_next = S_FAIL;
          end else if (n_written && !calibrating)
            state_next = S_SEARCH;
          else if (calibrate_done)
            state_next = S_ACQUIRE;
        S_HOP:
          if (hop_done) state_next = S_ACQUIRE;
        S_ACQUIRE:
          if (dead)
            state_next = S_FAIL;
          else if (n_written && !calibrating) begin
            state_next = retry_state;
            reenter    = 1'b1;
          end else if (confirmed) begin
            if (calibrating) begin
              rate_done   = 1'b1;
              rate_locked = 1'b1;
            end else
              state_next = S_LOCKED;
          end else if (acquire_failed) begin
            attempt_failed = 1'b1;
            if (attempts != 2'(ATTEMPTS - 1)) begin
              state_next = retry_state;
              reenter    = 1'b1;
            end else if (calibrating)
              rate_done = 1'b1;
            else
              state_next = S_FAIL;
          end else if (correction) begin
            state_next      = S_HOP;
            load_correction = 1'b1;
          end
        S_LOCKED:
          if (dead)
            state_next = S_FAIL;
          else if (harmonic || lost)
            state_next = retry_state;
          else if (n_written) begin
            if (entry_valid && !code_override) begin
              state_next = S_HOP;
              load_entry = 1'b1;
            end else
              state_next = retry_state;
          end else if (standby)
            state_next = S_STANDBY;
        // Standby is taken from LOCKED only, and wake-up goes straight to ACQUIRE unless N
        // was written meanwhile.
        S_STANDBY:
          if (!standby) begin
            if (!code_dropped || code_override)
              state_next = S_ACQUIRE;
            else if (entry_valid) begin
              state_next = S_HOP;
              load_entry = 1'b1;
            end else
              state_next = S_SEARCH;
          end
        default: ;
      endcase

    // every-rate calibration: next rate, or back to the written N
    // After the last rate the loop stays locked if N is 25, since that rate was just locked.
    if (rate_done) begin
      if (calibration_n != 5'(N_MAX)) begin
        state_next = S_SEARCH;
        reenter    = 1'b1;
      end else if (n == 5'(N_MAX) && rate_locked)
        state_next = S_LOCKED;
      else if (entry_valid && n != 5'(N_MAX)) begin
        state_next = S_HOP;
        load_entry = 1'b1;
      end else begin
        state_next = S_SEARCH;
        reenter    = 1'b1;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= S_OFF;
      enter <= 1'b0;
    end else begin
      state <= state_next;
      enter <= reenter || (state_next != state);
    end

  // BIAS and HOP timers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bias_timer <= '0;
      hop_timer  <= '0;
    end else begin
      if (enter || state != S_BIAS) bias_timer <= '0;
      else if (!bias_done)          bias_timer <= bias_timer + 1'b1;

      if (state != S_HOP) hop_timer <= '0;
      else                hop_timer <= hop_timer + 1'b1;
    end

  // ACQUIRE windows, attempts and code corrections
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      windows     <= '0;
      attempts    <= '0;
      corrections <= '0;
    end else begin
      if (enter || state != S_ACQUIRE)
        windows <= '0;
      else if (unconfirmed)
        windows <= windows + 1'b1;

      if (state == S_OFF || state == S_BIAS || state == S_LOCKED || rate_done || calibrate_now)
        attempts <= '0;
      else if (attempt_failed)
        attempts <= attempts + 1'b1;

      if (load_correction)
        corrections <= corrections + 1'b1;
      else if (load_entry || (enter && (state == S_SEARCH || state == S_LOCKED || state == S_BIAS)))
        corrections <= '0;
    end

  // flags: enable from OFF, hop in progress, kept code dropped by a write of N in standby
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      from_off     <= 1'b0;
      hop_run      <= 1'b0;
      code_dropped <= 1'b0;
    end else begin
      if (state == S_OFF)                  from_off <= 1'b1;
      else if (state != S_BIAS || reenter) from_off <= 1'b0;

      hop_run <= state_next == S_HOP || (hop_run && state_next == S_ACQUIRE && !reenter);

      if (state != S_STANDBY) code_dropped <= 1'b0;
      else if (n_written)     code_dropped <= 1'b1;
    end

  // every-rate calibration
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      calibrating   <= 1'b0;
      calibration_n <= 5'(N_MIN);
    end else if (state_next == S_OFF || state_next == S_FAIL || (restart && state != S_OFF)) begin
      calibrating   <= 1'b0;
      calibration_n <= 5'(N_MIN);
    end else if (calibrate_now) begin
      calibrating   <= 1'b1;
      calibration_n <= 5'(N_MIN);
    end else if (rate_done) begin
      if (calibration_n == 5'(N_MAX)) calibrating <= 1'b0;
      else                            calibration_n <= calibration_n + 1'b1;
    end

  // The hop counts from the cycle that decides it, so that a write of N in that cycle is refused.
  assign hopping = hop_run || load_entry || load_correction;

  // table updates
  // An entry is filled only from an attempt that made no code correction, so the table never
  // keeps a code that the pump's offset pushed to one side.
  assign fill       = ((state == S_ACQUIRE && state_next == S_LOCKED) || rate_locked) &&
                      !code_override && corrections == '0;
  assign invalidate = rate_done && !(rate_locked && corrections == '0);
  assign incomplete = invalidate;

endmodule
