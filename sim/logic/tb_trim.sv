// The trim module alone: the trim at one code and gain with the table's reset value, or a sweep
// of gains with every band set to one entry
module tb_trim;
  import vioclk_pkg::*;

  logic [2:0]         band;
  logic signed [15:0] gain;
  logic               gain_valid;
  logic [63:0]        table_value;
  logic [3:0]         value;
  int                 code, counts, entry;

  trim dut (.band, .gain, .gain_valid, .trim_table(table_value), .value);

  initial begin
    gain_valid = 1'b1;
    if ($value$plusargs("entry=%d", entry)) begin
      table_value = {8{entry[7:0]}};
      band = 3'd0;
      for (counts = 1; counts <= 400; counts++) begin
        gain = 16'(counts);
        #1 $display("%0d %0d %0d", entry, counts, value);
      end
    end else begin
      if (!$value$plusargs("code=%d", code) || !$value$plusargs("gain=%d", counts))
        $fatal(1, "give +code=C +gain=G, or +entry=E");
      table_value = TRIM_TABLE_RESET;
      band = 3'(code >> 7);
      gain = 16'(counts);
      gain_valid = counts > 0;
      #1 $display("trim = %0d", value);
    end
    $finish;
  end

endmodule
