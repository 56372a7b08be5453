// register port: control, status, code and trim overrides, trim table and measurements
module regs
  import vioclk_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,

  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  input  logic [2:0]  state,
  input  logic [9:0]  code,
  input  logic [3:0]  trim,
  input  logic [15:0] gain,
  input  logic [COUNT_BITS-1:0] count,
  input  logic [15:0] lsb,
  input  logic        harmonic_event,
  input  logic        lost_event,

  output logic        enable,
  output logic        standby,
  output logic        restart,
  output logic [4:0]  n,
  output logic        n_written,
  output logic        code_override,
  output logic [9:0]  code_value,
  output logic        trim_override,
  output logic [3:0]  trim_value,
  output logic [63:0] trim_table
);

  timeunit 1ns;
  timeprecision 1ps;

  logic running;
  logic harmonic;
  logic lost;
  logic error;
  logic refused;
  logic n_ok;
  logic [15:0] table_word [4];

  assign running = (state != S_OFF) && (state != S_FAIL);
  assign n_ok    = (wdata >= 16'd13) && (wdata <= 16'd25);

  // refused writes
  // N is refused under the code override while the logic runs, since the kept code belongs to
  // the old rate. The host disables, writes CODE and N, and enables again.
  always_comb begin
    refused = 1'b0;
    if (we)
      case (addr)
        A_CTRL, A_STATUS:                         refused = 1'b0;
        A_TRIMTAB, A_TRIMTAB + 4'd1,
        A_TRIMTAB + 4'd2, A_TRIMTAB + 4'd3:       refused = 1'b0;
        A_NDIV:                                   refused = !n_ok || (code_override && running);
        A_CODE, A_TRIM:                           refused = running;
        default:                                  refused = 1'b1;
      endcase
  end

  // control, N and overrides
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable        <= 1'b0;
      standby       <= 1'b0;
      restart       <= 1'b0;
      n             <= 5'd25;
      n_written     <= 1'b0;
      code_override <= 1'b0;
      code_value    <= 10'd0;
      trim_override <= 1'b0;
      trim_value    <= 4'd0;
      trim_table    <= TRIM_TABLE_RESET;
    end else begin
      restart   <= 1'b0;
      n_written <= 1'b0;
      if (we && !refused)
        case (addr)
          A_CTRL: begin
            enable  <= wdata[0];
            standby <= wdata[1];
            restart <= wdata[2];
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
          default: ;
        endcase
    end

  // sticky status flags, cleared by writing 1
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      harmonic <= 1'b0;
      lost     <= 1'b0;
      error    <= 1'b0;
    end else begin
      if (we && addr == A_STATUS) begin
        if (wdata[5]) harmonic <= 1'b0;
        if (wdata[6]) lost     <= 1'b0;
        if (wdata[8]) error    <= 1'b0;
      end
      if (harmonic_event) harmonic <= 1'b1;
      if (lost_event)     lost     <= 1'b1;
      if (refused)        error    <= 1'b1;
    end

  // read
  for (genvar i = 0; i < 4; i++) begin : g_table
    assign table_word[i] = trim_table[16*i +: 16];
  end

  always_comb
    case (addr)
      A_CTRL:   rdata = {14'd0, standby, enable};
      A_NDIV:   rdata = {11'd0, n};
      A_STATUS: rdata = {7'd0, error, state == S_FAIL, lost, harmonic, state == S_LOCKED, 1'b0, state};
      A_CODE:   rdata = {code_override, 5'd0, code};
      A_TRIM:   rdata = {trim_override, 11'd0, trim};
      A_TRIMTAB:        rdata = table_word[0];
      A_TRIMTAB + 4'd1: rdata = table_word[1];
      A_TRIMTAB + 4'd2: rdata = table_word[2];
      A_TRIMTAB + 4'd3: rdata = table_word[3];
      A_GAIN:   rdata = gain;
      A_COUNT:  rdata = {{(16-COUNT_BITS){1'b0}}, count};
      A_LSB:    rdata = lsb;
      default:  rdata = 16'd0;
    endcase

endmodule
