// register port: control, status, code and trim overrides, trim table, rate table, duty trim and
// measurements
module regs
  import vioclk_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,

  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  input  logic [3:0]  state,
  input  logic        hopping,
  input  logic        calibrating,
  input  logic [9:0]  code,
  input  logic [3:0]  trim,
  input  logic [15:0] gain,
  input  logic [COUNT_BITS-1:0] count,
  input  logic [15:0] lsb,
  input  logic        harmonic_event,
  input  logic        lost_event,
  input  logic        incomplete_event,
  input  logic [15:0] rate_code_word,
  input  logic [7:0]  rate_lsb_word,
  input  logic [5:0]  duty_trim,
  input  logic        duty_searching,
  input  logic        duty_limit,

  output logic        enable,
  output logic        standby,
  output logic        restart,
  output logic        calibrate,
  output logic [4:0]  n,
  output logic        n_written,
  output logic        code_override,
  output logic [9:0]  code_value,
  output logic        trim_override,
  output logic [3:0]  trim_value,
  output logic [63:0] trim_table,
  output logic [4:0]  rate,
  output logic        rate_code_write,
  output logic        rate_lsb_write,
  output logic        duty_override,
  output logic [5:0]  duty_forced,
  output logic        duty_limit_clear
);

  timeunit 1ns;
  timeprecision 1ps;

  logic running;
  logic harmonic;
  logic lost;
  logic error;
  logic incomplete;
  logic refused;
  logic calibrate_refused;
  logic n_ok;
  logic lsb_ok;
  logic calibrate_ok;
  logic duty_ok;
  logic [15:0] table_word [4];

  assign running = (state != S_OFF) && (state != S_FAIL);
  assign n_ok    = (wdata >= 16'(N_MIN)) && (wdata <= 16'(N_MAX));
  assign lsb_ok  = (wdata >= 16'(LSB_MIN)) && (wdata <= 16'd255);
  assign duty_ok = wdata[5:0] != 6'b100000;

  assign calibrate_ok = running && state != S_STANDBY && !code_override;

  // refused writes
  // N is refused under the code override while the logic runs, since the kept code belongs to
  // the old rate. The host disables, writes CODE and N, and enables again. N is also refused
  // during a hop, whose entry must not change under it, but not during the every-rate
  // calibration, where it only sets the rate it returns to.
  always_comb begin
    refused = 1'b0;
    if (we)
      case (addr)
        A_CTRL:                                   refused = 1'b0;
        A_STATUS:                                 refused = 1'b0;
        A_TRIMTAB, A_TRIMTAB + 4'd1,
        A_TRIMTAB + 4'd2, A_TRIMTAB + 4'd3:       refused = 1'b0;
        A_NDIV:                                   refused = !n_ok || (code_override && running) ||
                                                            (hopping && !calibrating);
        A_CODE, A_TRIM:                           refused = running;
        A_RATE:                                   refused = !n_ok;
        A_RATE_CODE:                              refused = hopping || calibrating;
        A_RATE_LSB:                               refused = hopping || calibrating || !lsb_ok;
        A_DUTY:                                   refused = !duty_ok;
        default:                                  refused = 1'b1;
      endcase
  end

  // A calibrate command that can't run is flagged alone; the other CTRL bits still take effect.
  assign calibrate_refused = we && addr == A_CTRL && wdata[3] && !calibrate_ok;

  assign rate_code_write = we && !refused && addr == A_RATE_CODE;
  assign rate_lsb_write  = we && !refused && addr == A_RATE_LSB;

  // control, N and overrides
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable           <= 1'b0;
      standby          <= 1'b0;
      restart          <= 1'b0;
      calibrate        <= 1'b0;
      n                <= 5'd25;
      n_written        <= 1'b0;
      code_override    <= 1'b0;
      code_value       <= 10'd0;
      trim_override    <= 1'b0;
      trim_value       <= 4'd0;
      trim_table       <= TRIM_TABLE_RESET;
      rate             <= 5'(N_MIN);
      duty_override    <= 1'b0;
      duty_forced      <= 6'd0;
      duty_limit_clear <= 1'b0;
    end else begin
      restart          <= 1'b0;
      calibrate        <= 1'b0;
      n_written        <= 1'b0;
      duty_limit_clear <= 1'b0;
      if (we && !refused)
        case (addr)
          A_CTRL: begin
            enable    <= wdata[0];
            standby   <= wdata[1];
            restart   <= wdata[2];
            calibrate <= wdata[3] && calibrate_ok;
          end
          A_NDIV: begin
            n         <= wdata[4:0];
            n_written <= 1'b1;
          end
          A_CODE: begin
            code_value    <= wdata[9:0];
            code_override <= wdata[15];
          end
          A_TRIM: begin
            trim_value    <= wdata[3:0];
            trim_override <= wdata[15];
          end
          A_TRIMTAB:        trim_table[15:0]  <= wdata;
          A_TRIMTAB + 4'd1: trim_table[31:16] <= wdata;
          A_TRIMTAB + 4'd2: trim_table[47:32] <= wdata;
          A_TRIMTAB + 4'd3: trim_table[63:48] <= wdata;
          A_RATE:           rate              <= wdata[4:0];
          A_DUTY: begin
            duty_override    <= wdata[15];
            duty_forced      <= wdata[5:0];
            duty_limit_clear <= wdata[13];
          end
          default: ;
        endcase
    end

  // sticky status flags, cleared by writing 1
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      harmonic   <= 1'b0;
      lost       <= 1'b0;
      error      <= 1'b0;
      incomplete <= 1'b0;
    end else begin
      if (we && addr == A_STATUS) begin
        if (wdata[5]) harmonic   <= 1'b0;
        if (wdata[6]) lost       <= 1'b0;
        if (wdata[8]) error      <= 1'b0;
        if (wdata[9]) incomplete <= 1'b0;
      end
      if (harmonic_event)   harmonic   <= 1'b1;
      if (lost_event)       lost       <= 1'b1;
      if (refused || calibrate_refused) error <= 1'b1;
      if (incomplete_event) incomplete <= 1'b1;
    end

  // read
  for (genvar i = 0; i < 4; i++) begin : g_table
    assign table_word[i] = trim_table[16*i +: 16];
  end

  always_comb
    case (addr)
      A_CTRL:           rdata = {14'd0, standby, enable};
      A_NDIV:           rdata = {11'd0, n};
      A_STATUS:         rdata = {6'd0, incomplete, error, state == S_FAIL, lost, harmonic,
                                 state == S_LOCKED, state};
      A_CODE:           rdata = {code_override, 5'd0, code};
      A_TRIM:           rdata = {trim_override, 11'd0, trim};
      A_TRIMTAB:        rdata = table_word[0];
      A_TRIMTAB + 4'd1: rdata = table_word[1];
      A_TRIMTAB + 4'd2: rdata = table_word[2];
      A_TRIMTAB + 4'd3: rdata = table_word[3];
      A_GAIN:           rdata = gain;
      A_COUNT:          rdata = {{(16-COUNT_BITS){1'b0}}, count};
      A_LSB:            rdata = lsb;
      A_RATE:           rdata = {11'd0, rate};
      A_RATE_CODE:      rdata = rate_code_word;
      A_RATE_LSB:       rdata = {8'd0, rate_lsb_word};
      A_DUTY:           rdata = {duty_override, duty_searching, duty_limit, 7'd0, duty_trim};
      default:          rdata = 16'd0;
    endcase

endmodule
