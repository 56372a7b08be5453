// Frequency-locked helper: code search, fine-gain measurement and code correction.
// In SEARCH it counts DIV16 against REF and binary-searches the DAC code from the MSB down with
// short windows, then takes one long window at VMID. In CALIBRATE it takes the VCAL window at
// that same code, measures the LSB with a short window 64 codes away, and only then moves the
// code by the measured error over the measured LSB. VCTRL sits at VMID throughout except in the
// VCAL window.
//
// Timeline from EN in REF cycles (4 ns), N fixed:
//   0     BIAS, code 512, DIV16 ignored                     256 (+1 entry cycle)
//   257   SEARCH, 10 steps of 8 settle + 64 counted           720
//   977   long VMID window, 8 settle + 1024                  1032
//   2009  CALIBRATE, VCAL 128 settle + 1024                  1152
//   3161  LSB window at code +-64, 64 settle + 256            320
//   3481  division and correction, 20 + 8 settle               ~30
//   3511  ACQUIRE (14.0 us), then about 0.5 us of pull-in; the first
//         monitor window ends 288 cycles later
// One count is 62.5 MHz in a 64-cycle window and 3.9 MHz in the long one. The search ends
// within about 11 codes of the target, and the correction then leaves 3.9 MHz of counting,
// half an LSB of rounding and the LSB error times the correction.
module fll
  import vioclk_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,

  input  logic [2:0]            state,
  input  logic                  enter,
  input  logic [4:0]            n,
  input  logic [COUNT_BITS-1:0] count,

  output logic [9:0]            code,
  output logic                  cal_window,
  output logic                  search_done,
  output logic                  calibrate_done,
  output logic                  fail,

  output logic signed [15:0]    gain,
  output logic [15:0]           lsb,
  output logic                  window_valid,
  output logic [COUNT_BITS-1:0] window_count
);

  timeunit 1ns;
  timeprecision 1ps;

  // window lengths in REF cycles; SAR_WINDOW and LSB_WINDOW must divide 1024
  localparam int SAR_SETTLE   = 8;
  localparam int SAR_WINDOW   = 64;
  localparam int LONG_SETTLE  = 8;
  localparam int LONG_WINDOW  = 1024;
  localparam int CAL_SETTLE   = 128;
  localparam int LSB_SETTLE   = 64;
  localparam int LSB_WINDOW   = 256;
  localparam int LSB_STEP     = 64;
  localparam int FINAL_SETTLE = 8;

  // fault limits: counts of the long window, codes, counts per LSB_STEP codes
  localparam int REACH_COUNTS = 16;
  localparam int REACH_CODES  = 3;
  localparam int GAIN_MIN     = 8;
  localparam int SLOPE_MIN    = 16;

  localparam int DIVIDE_BITS  = 20;

  typedef enum logic [3:0] {
    P_IDLE,
    P_SAR_SETTLE,
    P_SAR_COUNT,
    P_LONG_SETTLE,
    P_LONG_COUNT,
    P_SEARCH_DONE,
    P_CAL_SETTLE,
    P_CAL_COUNT,
    P_LSB_SETTLE,
    P_LSB_COUNT,
    P_DIVIDE,
    P_FINAL_SETTLE,
    P_CALIBRATE_DONE
  } phase_t;

  phase_t phase;

  logic [10:0]           timer;
  logic [COUNT_BITS-1:0] start;
  logic [COUNT_BITS-1:0] measured;
  logic                  active;
  logic                  window_end;

  logic [3:0]            bit_index;
  logic [9:0]            bit_mask;
  logic [9:0]            decided;
  logic                  too_high;
  logic [9:0]            search_code;

  logic [COUNT_BITS-1:0] vmid_count;
  logic signed [13:0]    gain_next;
  logic                  step_up;
  logic [14:0]           scaled;
  logic signed [14:0]    slope_raw;
  logic signed [14:0]    slope;
  logic signed [13:0]    error_counts;
  logic [12:0]           error_magnitude;
  logic                  error_negative;

  logic [DIVIDE_BITS-1:0] quotient;
  logic [14:0]            remainder;
  logic [14:0]            divisor;
  logic [15:0]            remainder_shifted;
  logic                   subtract;
  logic [4:0]             divide_steps;
  logic [10:0]            delta;
  logic signed [12:0]     corrected;

  assign active   = (state == S_SEARCH || state == S_CALIBRATE) && !enter;
  assign measured = count - start;

  // end of the current settle or count phase
  always_comb
    case (phase)
      P_SAR_SETTLE:   window_end = (timer == 11'(SAR_SETTLE - 1));
      P_SAR_COUNT:    window_end = (timer == 11'(SAR_WINDOW - 1));
      P_LONG_SETTLE:  window_end = (timer == 11'(LONG_SETTLE - 1));
      P_LONG_COUNT:   window_end = (timer == 11'(LONG_WINDOW - 1));
      P_CAL_SETTLE:   window_end = (timer == 11'(CAL_SETTLE - 1));
      P_CAL_COUNT:    window_end = (timer == 11'(LONG_WINDOW - 1));
      P_LSB_SETTLE:   window_end = (timer == 11'(LSB_SETTLE - 1));
      P_LSB_COUNT:    window_end = (timer == 11'(LSB_WINDOW - 1));
      P_FINAL_SETTLE: window_end = (timer == 11'(FINAL_SETTLE - 1));
      default:        window_end = 1'b0;
    endcase

  // search decision: a count above N * W / 16 means the trial code is too high
  assign bit_mask = 10'(1) << bit_index;
  assign too_high = measured > COUNT_BITS'(n * (SAR_WINDOW / 16));
  assign decided  = too_high ? (code & ~bit_mask) : code;

  // fine gain and slope, both in counts of a long window
  assign gain_next = $signed({2'b00, measured}) - $signed({2'b00, vmid_count});
  assign scaled    = 15'(measured) * 15'(LONG_WINDOW / LSB_WINDOW);
  assign slope_raw = $signed(scaled) - $signed(15'(vmid_count));
  assign slope     = step_up ? slope_raw : -slope_raw;

  // frequency error of the long VMID window, positive when the code must rise
  assign error_counts    = $signed({2'b00, COUNT_BITS'(n * (LONG_WINDOW / 16))})
                         - $signed({2'b00, vmid_count});
  assign error_negative  = error_counts[13];
  assign error_magnitude = error_negative ? 13'(-error_counts) : 13'(error_counts);

  // restoring division, one quotient bit a cycle
  assign remainder_shifted = {remainder, quotient[DIVIDE_BITS-1]};
  assign subtract          = remainder_shifted >= {1'b0, divisor};
  assign delta             = (quotient > 20'd2047) ? 11'd2047 : quotient[10:0];
  assign corrected         = error_negative ? $signed({3'b000, search_code}) - $signed({2'b00, delta})
                                            : $signed({3'b000, search_code}) + $signed({2'b00, delta});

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
      vmid_count     <= '0;
      gain           <= 16'sd56;
      lsb            <= '0;
      step_up        <= 1'b0;
      quotient       <= '0;
      remainder      <= '0;
      divisor        <= '0;
      divide_steps   <= '0;
      window_valid   <= 1'b0;
      window_count   <= '0;
    end else begin
      search_done    <= 1'b0;
      calibrate_done <= 1'b0;
      fail           <= 1'b0;
      window_valid   <= 1'b0;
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

        if (enter && state == S_SEARCH) begin
          phase     <= P_SAR_SETTLE;
          bit_index <= 4'd9;
          code      <= 10'd512;
        end
        if (enter && state == S_CALIBRATE) begin
          phase      <= P_CAL_SETTLE;
          cal_window <= 1'b1;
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
                code  <= decided;
                phase <= P_LONG_SETTLE;
              end else begin
                code      <= decided | (bit_mask >> 1);
                bit_index <= bit_index - 1'b1;
                phase     <= P_SAR_SETTLE;
              end
            end

          P_LONG_SETTLE:
            if (window_end) phase <= P_LONG_COUNT;

          // out of reach when the search ends at either end of the DAC far from the target
          P_LONG_COUNT:
            if (window_end) begin
              window_valid <= 1'b1;
              window_count <= measured;
              vmid_count   <= measured;
              search_code  <= code;
              step_up      <= !code[9];
              if (measured == '0)
                fail <= 1'b1;
              else if (code == 10'd1023 &&
                       measured + COUNT_BITS'(REACH_COUNTS) < COUNT_BITS'(n * (LONG_WINDOW / 16)))
                fail <= 1'b1;
              else if (code == 10'd0 &&
                       measured > COUNT_BITS'(n * (LONG_WINDOW / 16)) + COUNT_BITS'(REACH_COUNTS))
                fail <= 1'b1;
              else begin
                search_done <= 1'b1;
                phase       <= P_SEARCH_DONE;
              end
            end

          P_CAL_SETTLE:
            if (window_end) phase <= P_CAL_COUNT;

          P_CAL_COUNT:
            if (window_end) begin
              window_valid <= 1'b1;
              window_count <= measured;
              gain         <= 16'(gain_next);
              if (gain_next < $signed(14'(GAIN_MIN)))
                fail <= 1'b1;
              else begin
                cal_window <= 1'b0;
                code       <= step_up ? search_code + 10'(LSB_STEP) : search_code - 10'(LSB_STEP);
                phase      <= P_LSB_SETTLE;
              end
            end

          P_LSB_SETTLE:
            if (window_end) phase <= P_LSB_COUNT;

          // delta = round(error * LSB_STEP / slope)
          P_LSB_COUNT:
            if (window_end) begin
              window_valid <= 1'b1;
              window_count <= measured;
              lsb          <= (slope < 15'sd0) ? 16'd0 : 16'(slope[14:0] * 16 / LSB_STEP);
              if (measured == '0 || slope < $signed(15'(SLOPE_MIN)))
                fail <= 1'b1;
              else begin
                quotient     <= DIVIDE_BITS'({error_magnitude, 1'b0} * LSB_STEP) + DIVIDE_BITS'(slope[13:0]);
                remainder    <= '0;
                divisor      <= {slope[13:0], 1'b0};
                divide_steps <= '0;
                phase        <= P_DIVIDE;
              end
            end

          P_DIVIDE:
            if (divide_steps == 5'(DIVIDE_BITS)) begin
              timer <= '0;
              if (corrected < -$signed(13'(REACH_CODES)) || corrected > $signed(13'(1023 + REACH_CODES)))
                fail <= 1'b1;
              else begin
                code  <= (corrected < 13'sd0) ? 10'd0
                       : (corrected > 13'sd1023) ? 10'd1023
                       : corrected[9:0];
                phase <= P_FINAL_SETTLE;
              end
            end else begin
              divide_steps <= divide_steps + 1'b1;
              quotient     <= {quotient[DIVIDE_BITS-2:0], subtract};
              remainder    <= subtract ? 15'(remainder_shifted - {1'b0, divisor})
                                       : remainder_shifted[14:0];
            end

          P_FINAL_SETTLE:
            if (window_end) begin
              calibrate_done <= 1'b1;
              phase          <= P_CALIBRATE_DONE;
            end

          default: ;
        endcase
    end

endmodule
