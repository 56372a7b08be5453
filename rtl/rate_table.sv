// per-rate table of stored codes, one entry for each N, cleared by reset only
module rate_table
  import vioclk_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,

  input  logic [4:0]  rate,
  input  logic        code_write,
  input  logic        lsb_write,
  input  logic [14:0] write_word,   // {valid, trim, code}, or the LSB count in [7:0]
  output logic [15:0] code_word,
  output logic [7:0]  lsb_word,

  input  logic        fill,
  input  logic        invalidate,
  input  logic [4:0]  fill_n,
  input  logic [9:0]  fill_code,
  input  logic [3:0]  fill_trim,
  input  logic [7:0]  fill_lsb,

  input  logic [4:0]  n,
  output logic        entry_valid,
  output logic [9:0]  entry_code,
  output logic [3:0]  entry_trim,
  output logic [7:0]  entry_lsb
);

  timeunit 1ns;
  timeprecision 1ps;

  logic       valid [RATES];
  logic [9:0] code  [RATES];
  logic [3:0] trim  [RATES];
  logic [7:0] lsb   [RATES];

  // entries
  // A fill wins over a register write to the same entry in the same cycle.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      for (int i = 0; i < RATES; i++) begin
        valid[i] <= 1'b0;
        code[i]  <= '0;
        trim[i]  <= '0;
        lsb[i]   <= '0;
      end
    else
      for (int i = 0; i < RATES; i++) begin
        if (fill && fill_n == 5'(N_MIN + i)) begin
          valid[i] <= 1'b1;
          code[i]  <= fill_code;
          trim[i]  <= fill_trim;
          lsb[i]   <= fill_lsb;
        end else if (invalidate && fill_n == 5'(N_MIN + i))
          valid[i] <= 1'b0;
        else if (code_write && rate == 5'(N_MIN + i)) begin
          valid[i] <= write_word[14];
          trim[i]  <= write_word[13:10];
          code[i]  <= write_word[9:0];
        end else if (lsb_write && rate == 5'(N_MIN + i))
          lsb[i] <= write_word[7:0];
      end

  // register read at RATE, lookup at N
  always_comb begin
    code_word   = '0;
    lsb_word    = '0;
    entry_valid = 1'b0;
    entry_code  = '0;
    entry_trim  = '0;
    entry_lsb   = '0;
    for (int i = 0; i < RATES; i++) begin
      if (rate == 5'(N_MIN + i)) begin
        code_word = {valid[i], 1'b0, trim[i], code[i]};
        lsb_word  = lsb[i];
      end
      if (n == 5'(N_MIN + i)) begin
        entry_valid = valid[i];
        entry_code  = code[i];
        entry_trim  = trim[i];
        entry_lsb   = lsb[i];
      end
    end
  end

endmodule
