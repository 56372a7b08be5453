// Start-up and lock sequencer of vioclk.
// Enable runs BIAS for 256 cycles, then the search and the gain calibration in the fll, then
// ACQUIRE on the boosted pump until the monitor confirms lock by count and pattern. Lock faults
// and ACQUIRE time-outs go back to SEARCH, and the third failed attempt ends in FAIL. Standby
// is taken from LOCKED only, and wake-up goes straight to ACQUIRE unless N was written meanwhile.
// With the code override there is no search, and BIAS lasts 512 cycles longer so that C1 settles
// to VMID through R before the loop closes.
module sequencer
  import vioclk_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,

  input  logic       enable,
  input  logic       standby,
  input  logic       restart,
  input  logic       n_written,
  input  logic       code_override,

  input  logic       search_done,
  input  logic       calibrate_done,
  input  logic       fll_fail,

  input  logic       confirmed,
  input  logic       unconfirmed,
  input  logic       harmonic,
  input  logic       lost,
  input  logic       dead,

  output logic [2:0] state,
  output logic       enter
);

  timeunit 1ns;
  timeprecision 1ps;

  localparam int BIAS_CYCLES      = 256;
  localparam int OVERRIDE_CYCLES  = 768;
  localparam int ACQUIRE_WINDOWS  = 4;
  localparam int ATTEMPTS         = 3;

  logic [2:0] state_next;
  logic       reenter;
  logic [9:0] bias_timer;
  logic [9:0] bias_last;
  logic       bias_done;
  logic [2:0] retry_state;
  logic [1:0] windows;
  logic [1:0] attempts;
  logic       acquire_failed;
  logic       code_dropped;

  assign bias_last      = code_override ? 10'(OVERRIDE_CYCLES - 1) : 10'(BIAS_CYCLES - 1);
  assign bias_done      = (bias_timer >= bias_last) && !enter;
  assign retry_state    = code_override ? S_ACQUIRE : S_SEARCH;
  assign acquire_failed = (state == S_ACQUIRE) &&
                          (harmonic || (unconfirmed && windows == 2'(ACQUIRE_WINDOWS - 1)));

  // next state
  always_comb begin
    state_next = state;
    reenter    = 1'b0;
    if (!enable)
      state_next = S_OFF;
    else if (restart && state != S_OFF) begin
      state_next = S_BIAS;
      reenter    = 1'b1;
    end else
      case (state)
        S_OFF:
          state_next = S_BIAS;
        S_BIAS:
          if (bias_done) state_next = code_override ? S_ACQUIRE : S_SEARCH;
        S_SEARCH:
          if (fll_fail)         state_next = S_FAIL;
          else if (n_written)   reenter    = 1'b1;
          else if (search_done) state_next = S_CALIBRATE;
        S_CALIBRATE:
          if (fll_fail)            state_next = S_FAIL;
          else if (n_written)      state_next = S_SEARCH;
          else if (calibrate_done) state_next = S_ACQUIRE;
        S_ACQUIRE:
          if (dead)
            state_next = S_FAIL;
          else if (n_written) begin
            state_next = retry_state;
            reenter    = 1'b1;
          end else if (confirmed)
            state_next = S_LOCKED;
          else if (acquire_failed) begin
            state_next = (attempts == 2'(ATTEMPTS - 1)) ? S_FAIL : retry_state;
            reenter    = 1'b1;
          end
        S_LOCKED:
          if (dead)                               state_next = S_FAIL;
          else if (n_written || harmonic || lost) state_next = retry_state;
          else if (standby)                       state_next = S_STANDBY;
        S_STANDBY:
          if (!standby) state_next = (code_dropped && !code_override) ? S_SEARCH : S_ACQUIRE;
        default: ;
      endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= S_OFF;
      enter <= 1'b0;
    end else begin
      state <= state_next;
      enter <= reenter || (state_next != state);
    end

  // BIAS timer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                          bias_timer <= '0;
    else if (enter || state != S_BIAS)   bias_timer <= '0;
    else if (!bias_done)                 bias_timer <= bias_timer + 1'b1;

  // ACQUIRE windows and attempts
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      windows  <= '0;
      attempts <= '0;
    end else begin
      if (enter || state != S_ACQUIRE)
        windows <= '0;
      else if (unconfirmed)
        windows <= windows + 1'b1;

      if (state == S_OFF || state == S_BIAS || state == S_LOCKED)
        attempts <= '0;
      else if (acquire_failed && !n_written && !restart && enable)
        attempts <= attempts + 1'b1;
    end

  // kept code dropped by a write of N in standby
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                  code_dropped <= 1'b0;
    else if (state != S_STANDBY) code_dropped <= 1'b0;
    else if (n_written)          code_dropped <= 1'b1;

endmodule
