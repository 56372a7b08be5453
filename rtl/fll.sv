// Frequency-locked helper: code search, fine-gain measurement, code correction and the
// frequency check in ACQUIRE.
// It counts both DIV16 edges against REF. SEARCH binary-searches the DAC code from the MSB down
// with short windows and ends with window A at the result c0. CALIBRATE takes the VCAL window
// at c0 with C1 held, window B eight codes toward the target for the LSB, moves the code by
// the error of A over that LSB, and verifies the new code with one or two more windows.
// In ACQUIRE, once an LSB is known, it sums the counts of the last two 128-cycle windows after
// each one. A sum 3 to 29 counts from 32 N asks for a code corrected by that error over the
// LSB. A sum within 2 counts of a whole channel off (30 to 34) asks for a search and flags a
// harmonic, and a larger error asks for a search alone.
//
// Timeline from EN in REF cycles (4 ns), N fixed:
//   BIAS, code 512, DIV16 ignored                          257
//   successive approximation, 10 x (8 settle + 64)         720
//   window A at c0, 8 + 512                                520
//   VCAL window at c0 with hold, 32 + 512                  544
//   window B at c0 +-8, 8 + 512                            520
//   division                                                18
//   verify window, 8 + 512                                 520
//   handshakes between the steps                            ~5
//   ACQUIRE after about 3100 cycles (12.4 us)
// A second verify window and the settle after it add up to 528 cycles (14.5 us). With both
// edges counted, one count is 31 MHz in a 64-cycle window and 3.9 MHz in a 512-cycle window,
// which is also the scale of GAIN and LSB. The check's 256-cycle sum counts 7.8 MHz a count.
module fll
  import vioclk_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,

  input  logic [3:0]            state,
  input  logic                  enter,
  input  logic [4:0]            n,
  input  logic [COUNT_BITS-1:0] count,
  input  logic                  check_enable,
  input  logic [7:0]            lsb_used,
  input  logic [9:0]            dac_code,

  output logic [9:0]            code,
  output logic                  cal_window,
  output logic                  search_done,
  output logic                  calibrate_done,
  output logic                  fail,

  output logic signed [15:0]    gain,
  output logic                  gain_valid,
  output logic [15:0]           lsb,
  output logic                  window_valid,
  output logic [COUNT_BITS-1:0] window_count,

  output logic                  correct_request,
  output logic                  correct_search,
  output logic [9:0]            correct_code,
  output logic                  check_harmonic
);

  timeunit 1ns;
  timeprecision 1ps;

  localparam int SAR_SETTLE = 8;
  localparam int SAR_WINDOW = 64;
  localparam int SETTLE     = 8;
  localparam int CAL_SETTLE = 32;
  localparam int WINDOW     = 512;
  localparam int LSB_STEP   = 8;

  // fault limits in counts of a long window
  localparam int REACH_COUNTS = 16;
  localparam int FINAL_COUNTS = 4;
  localparam int GAIN_MIN     = 8;
  localparam int SLOPE_MIN    = 4;
  localparam int SLOPE_SPARE  = 13;
  localparam int VERIFY_OK    = 2;

  localparam int DIVIDE_BITS  = 17;

  // frequency check in ACQUIRE, counts of a 256-cycle sum
  localparam int CHECK_SETTLE  = 16;
  localparam int CHECK_WINDOW  = 128;
  localparam int CHECK_MIN     = 3;
  localparam int CHECK_STEP    = 16;

  // A lock one channel away sums 32 counts off, give or take 2 at the window ends, so an error
  // of 30 to 34 counts searches and flags a harmonic. A larger one searches without the flag.
  localparam int CHECK_REACH    = 30;
  localparam int CHECK_HARMONIC = 34;

  typedef enum logic [4:0] {
    P_IDLE,
    P_SAR_SETTLE,
    P_SAR_COUNT,
    P_A_SETTLE,
    P_A_COUNT,
    P_WAIT,
    P_CAL_SETTLE,
    P_CAL_COUNT,
    P_B_SETTLE,
    P_B_COUNT,
    P_DIVIDE,
    P_VERIFY_SETTLE,
    P_VERIFY_COUNT,
    P_FINAL_SETTLE,
    P_CALIBRATE_DONE,
    P_CHECK_SETTLE,
    P_CHECK_COUNT,
    P_CHECK_DIVIDE
  } phase_t;

  phase_t phase;

  logic [9:0]            timer;
  logic [COUNT_BITS-1:0] start;
  logic [COUNT_BITS-1:0] measured;
  logic                  searching;
  logic                  checking;
  logic                  active;
  logic                  window_end;

  logic [3:0]            bit_index;
  logic [9:0]            bit_mask;
  logic                  too_high;

  logic [COUNT_BITS-1:0] target;
  logic [COUNT_BITS-1:0] count_a;
  logic [9:0]            search_code;
  logic                  step_up;
  logic [9:0]            step_code;
  logic signed [13:0]    from_a;
  logic signed [13:0]    slope;
  logic [12:0]           slope_used;

  logic signed [13:0]    error;
  logic                  count_low;
  logic [12:0]           error_size;
  logic [12:0]           error_a_size;
  logic                  count_a_low;

  logic [DIVIDE_BITS-1:0] quotient;
  logic [13:0]            remainder;
  logic [13:0]            divisor;
  logic [14:0]            remainder_shifted;
  logic                   subtract;
  logic [4:0]             divide_steps;
  logic [10:0]            delta;
  logic signed [12:0]     corrected;

  logic                  second_verify;
  logic [9:0]            best_code;
  logic [12:0]           best_size;
  logic                  at_end;

  logic [COUNT_BITS-1:0] previous;
  logic                  have_previous;
  logic [COUNT_BITS-1:0] check_sum;
  logic signed [13:0]    check_error;
  logic [12:0]           check_size;
  logic                  check_low;
  logic [4:0]            check_delta;
  logic signed [11:0]    check_code;

  assign searching = (state == S_SEARCH || state == S_CALIBRATE) && !enter;
  assign checking  = (state == S_ACQUIRE) && check_enable && !enter;
  assign active    = searching || checking;
  assign measured  = count - start;

  always_comb
    case (phase)
      P_SAR_SETTLE:    window_end = (timer == 10'(SAR_SETTLE - 1));
      P_SAR_COUNT:     window_end = (timer == 10'(SAR_WINDOW - 1));
      P_CAL_SETTLE:    window_end = (timer == 10'(CAL_SETTLE - 1));
      P_A_SETTLE,
      P_B_SETTLE,
      P_VERIFY_SETTLE,
      P_FINAL_SETTLE:  window_end = (timer == 10'(SETTLE - 1));
      P_A_COUNT,
      P_CAL_COUNT,
      P_B_COUNT,
      P_VERIFY_COUNT:  window_end = (timer == 10'(WINDOW - 1));
      P_CHECK_SETTLE:  window_end = (timer == 10'(CHECK_SETTLE - 1));
      P_CHECK_COUNT:   window_end = (timer == 10'(CHECK_WINDOW - 1));
      default:         window_end = 1'b0;
    endcase

  // both edges: N * W / 8 counts at the target
  assign bit_mask = 10'(1) << bit_index;
  assign too_high = measured > COUNT_BITS'(n * (SAR_WINDOW / 8));
  assign target   = COUNT_BITS'(n * (WINDOW / 8));

  // error of the window just counted, positive when the code must rise
  assign error      = $signed({2'b00, target}) - $signed({2'b00, measured});
  assign count_low  = !error[13];
  assign error_size = error[13] ? 13'(-error) : 13'(error);

  // against window A: the fine gain in the VCAL window, the slope over LSB_STEP codes in window B
  assign from_a = $signed({2'b00, measured}) - $signed({2'b00, count_a});
  assign slope  = step_up ? from_a : -from_a;

  // A backward DAC step inside window B can leave almost no slope. We then divide by the slope
  // of a typical LSB (6.5 MHz) and leave the rest to the verify windows.
  assign slope_used = (slope < $signed(14'(SLOPE_MIN))) ? 13'(SLOPE_SPARE) : slope[12:0];

  always_comb
    if (step_up) step_code = search_code + 10'(LSB_STEP);
    else         step_code = search_code - 10'(LSB_STEP);

  // restoring division: delta = round(error_a * LSB_STEP / slope)
  assign remainder_shifted = {remainder, quotient[DIVIDE_BITS-1]};
  assign subtract          = remainder_shifted >= {1'b0, divisor};
  assign delta             = (quotient > 17'd2047) ? 11'd2047 : quotient[10:0];
  assign corrected         = count_a_low ? $signed({3'b000, search_code}) + $signed({2'b00, delta})
                                         : $signed({3'b000, search_code}) - $signed({2'b00, delta});

  assign at_end = (code == 10'd0) || (code == 10'd1023);

  // check: error of the last two windows, positive when the code must rise
  // The divider then gives round(error * 32 / LSB), at most CHECK_STEP codes.
  assign check_sum   = previous + measured;
  assign check_error = $signed({2'b00, COUNT_BITS'({n, 5'd0})}) - $signed({2'b00, check_sum});
  assign check_size  = check_error[13] ? 13'(-check_error) : 13'(check_error);
  assign check_delta = (quotient > 17'(CHECK_STEP)) ? 5'(CHECK_STEP) : quotient[4:0];
  assign check_code  = check_low ? $signed({2'b00, dac_code}) + $signed({7'd0, check_delta})
                                 : $signed({2'b00, dac_code}) - $signed({7'd0, check_delta});

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase          <= P_IDLE;
      timer          <= '0;
      start          <= '0;
      bit_index      <= '0;
      code           <= 10'd512;
      search_code    <= 10'd512;
      cal_window     <= 1'b0;
      search_done    <= 1'b0;
      calibrate_done <= 1'b0;
      fail           <= 1'b0;
      count_a        <= '0;
      error_a_size   <= '0;
      count_a_low    <= 1'b0;
      gain           <= '0;
      gain_valid     <= 1'b0;
      lsb            <= '0;
      step_up        <= 1'b0;
      quotient       <= '0;
      remainder      <= '0;
      divisor        <= '0;
      divide_steps   <= '0;
      second_verify  <= 1'b0;
      best_code      <= '0;
      best_size      <= '0;
      window_valid   <= 1'b0;
      window_count   <= '0;
      previous       <= '0;
      have_previous  <= 1'b0;
      check_low      <= 1'b0;
      correct_request <= 1'b0;
      correct_search  <= 1'b0;
      correct_code    <= '0;
      check_harmonic  <= 1'b0;
    end else begin
      search_done    <= 1'b0;
      calibrate_done <= 1'b0;
      fail           <= 1'b0;
      window_valid   <= 1'b0;
      correct_request <= 1'b0;
      check_harmonic  <= 1'b0;
      timer          <= timer + 1'b1;

      if (window_end) begin
        timer <= '0;
        start <= count;
      end

      if (!active) begin
        phase      <= P_IDLE;
        cal_window <= 1'b0;
        timer      <= '0;
        if (state != S_SEARCH && state != S_CALIBRATE) code <= 10'd512;

        // The gain's valid bit is cleared on entering BIAS, so a run under the code override is
        // not trimmed from the gain of an earlier run.
        if (enter && state == S_BIAS) gain_valid <= 1'b0;

        if (enter && state == S_SEARCH) begin
          phase     <= P_SAR_SETTLE;
          bit_index <= 4'd9;
          code      <= 10'd512;
        end
        if (enter && state == S_CALIBRATE) begin
          phase      <= P_CAL_SETTLE;
          cal_window <= 1'b1;
        end
        if (enter && state == S_ACQUIRE && check_enable) begin
          phase         <= P_CHECK_SETTLE;
          have_previous <= 1'b0;
        end
      end else
        case (phase)
          P_SAR_SETTLE:
            if (window_end) phase <= P_SAR_COUNT;

          P_SAR_COUNT:
            if (window_end) begin
              window_valid <= 1'b1;
              window_count <= measured;
              if (measured == '0)
                fail <= 1'b1;
              else if (bit_index == 4'd0) begin
                code  <= too_high ? (code & ~bit_mask) : code;
                phase <= P_A_SETTLE;
              end else begin
                code      <= (too_high ? (code & ~bit_mask) : code) | (bit_mask >> 1);
                bit_index <= bit_index - 1'b1;
                phase     <= P_SAR_SETTLE;
              end
            end

          P_A_SETTLE:
            if (window_end) phase <= P_A_COUNT;

          // out of reach: the search ran into an end of the DAC far from the target
          P_A_COUNT:
            if (window_end) begin
              window_valid <= 1'b1;
              window_count <= measured;
              count_a      <= measured;
              error_a_size <= error_size;
              count_a_low  <= count_low;
              search_code  <= code;
              // window B goes toward the target and turns back at either end of the DAC
              step_up      <= count_low ? (code <= 10'(1023 - LSB_STEP)) : (code < 10'(LSB_STEP));
              if (measured == '0)
                fail <= 1'b1;
              else if (at_end && error_size > 13'(REACH_COUNTS) && (count_low == (code == 10'd1023)))
                fail <= 1'b1;
              else begin
                search_done <= 1'b1;
                phase       <= P_WAIT;
              end
            end

          P_CAL_SETTLE:
            if (window_end) phase <= P_CAL_COUNT;

          P_CAL_COUNT:
            if (window_end) begin
              window_valid <= 1'b1;
              window_count <= measured;
              gain         <= 16'(from_a);
              gain_valid   <= (from_a >= $signed(14'(GAIN_MIN)));
              if (from_a < $signed(14'(GAIN_MIN)))
                fail <= 1'b1;
              else begin
                cal_window <= 1'b0;
                code       <= step_code;
                phase      <= P_B_SETTLE;
              end
            end

          P_B_SETTLE:
            if (window_end) phase <= P_B_COUNT;

          P_B_COUNT:
            if (window_end) begin
              window_valid <= 1'b1;
              window_count <= measured;
              lsb          <= (slope < 14'sd0) ? 16'd0 : 16'(slope * (16 / LSB_STEP));
              if (measured == '0)
                fail <= 1'b1;
              else begin
                quotient     <= DIVIDE_BITS'(error_a_size * (2 * LSB_STEP)) + DIVIDE_BITS'(slope_used);
                remainder    <= '0;
                divisor      <= {slope_used, 1'b0};
                divide_steps <= '0;
                phase        <= P_DIVIDE;
              end
            end

          P_DIVIDE,
          P_CHECK_DIVIDE:
            if (divide_steps == 5'(DIVIDE_BITS)) begin
              timer <= '0;
              if (phase == P_DIVIDE) begin
                second_verify <= 1'b0;
                code          <= (corrected < 13'sd0) ? 10'd0
                               : (corrected > 13'sd1023) ? 10'd1023
                               : corrected[9:0];
                phase         <= P_VERIFY_SETTLE;
              end else begin
                correct_request <= 1'b1;
                correct_search  <= (check_code < 12'sd0) || (check_code > 12'sd1023);
                correct_code    <= check_code[9:0];
                phase           <= P_WAIT;
              end
            end else begin
              divide_steps <= divide_steps + 1'b1;
              quotient     <= {quotient[DIVIDE_BITS-2:0], subtract};
              remainder    <= subtract ? 14'(remainder_shifted - {1'b0, divisor})
                                       : remainder_shifted[13:0];
            end

          P_VERIFY_SETTLE:
            if (window_end) phase <= P_VERIFY_COUNT;

          // keep a code within VERIFY_OK counts, else try one code toward the target once
          P_VERIFY_COUNT:
            if (window_end) begin
              window_valid <= 1'b1;
              window_count <= measured;
              if (measured == '0)
                fail <= 1'b1;
              else if (!second_verify) begin
                best_code <= code;
                best_size <= error_size;
                if (error_size <= 13'(VERIFY_OK) ||
                    (count_low && code == 10'd1023) || (!count_low && code == 10'd0))
                  phase <= P_CALIBRATE_DONE;
                else begin
                  second_verify <= 1'b1;
                  code          <= count_low ? code + 1'b1 : code - 1'b1;
                  phase         <= P_VERIFY_SETTLE;
                end
              end else if (error_size < best_size) begin
                best_size <= error_size;
                phase     <= P_CALIBRATE_DONE;
              end else begin
                code  <= best_code;
                phase <= P_FINAL_SETTLE;
              end
            end

          P_FINAL_SETTLE:
            if (window_end) phase <= P_CALIBRATE_DONE;

          // out of reach: the kept code sits at an end of the DAC and still misses
          P_CALIBRATE_DONE: begin
            if (at_end && best_size > 13'(FINAL_COUNTS))
              fail <= 1'b1;
            else
              calibrate_done <= 1'b1;
            phase <= P_WAIT;
          end

          P_CHECK_SETTLE:
            if (window_end) phase <= P_CHECK_COUNT;

          // A count of zero is left to the monitor, which ends a dead divider in FAIL.
          P_CHECK_COUNT:
            if (window_end) begin
              previous      <= measured;
              have_previous <= 1'b1;
              if (have_previous && measured != '0) begin
                check_low <= !check_error[13];
                if (check_size >= 13'(CHECK_REACH)) begin
                  correct_request <= 1'b1;
                  correct_search  <= 1'b1;
                  check_harmonic  <= check_size <= 13'(CHECK_HARMONIC);
                  phase           <= P_WAIT;
                end else if (check_size >= 13'(CHECK_MIN)) begin
                  quotient     <= DIVIDE_BITS'(check_size * 64) + DIVIDE_BITS'(lsb_used);
                  remainder    <= '0;
                  divisor      <= {5'd0, lsb_used, 1'b0};
                  divide_steps <= '0;
                  phase        <= P_CHECK_DIVIDE;
                end
              end
            end

          default: ;
        endcase
    end

endmodule
