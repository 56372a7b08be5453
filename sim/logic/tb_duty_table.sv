// Duty search alone, against a settled detector read from a table of mean differences
`timescale 1ns/1ps

module tb_duty_table;

  localparam int CODES = 63;
  localparam int CYCLE_LIMIT = 80000;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              locked = 1'b0;
  logic              override_enable = 1'b0;
  logic signed [5:0] forced = '0;
  logic              dec = 1'b0;
  logic signed [5:0] trim;
  logic              searching, limit, dclk, swap, swap_b;
  logic [4:0]        dtp, dtn, dtp_b, dtn_b;

  duty dut (.clk, .rst_n, .locked, .override_enable, .forced, .limit_clear(1'b0), .dec, .trim,
            .searching, .limit, .dtp, .dtn, .dtp_b, .dtn_b, .dclk, .swap, .swap_b);

  always #2 clk = ~clk;

  // table of mean(OUTP) - mean(OUTN) in mV by code, and the detector's thresholds
  // A line reads `CODE MV`. SWAP low decides 1 above f0, SWAP high decides 1 below f1.
  real   difference_mv[CODES];
  bit    known[CODES];
  real   f0_mv, f1_mv;
  string table_path;
  int    start_trim;

  task automatic read_table();
    int file, code, count;
    real value;
    file = $fopen(table_path, "r");
    if (file == 0) $fatal(1, "cannot read %s", table_path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%d %f\n", code, value);
      if (count == 2) begin
        if (code < -31 || code > 31) $fatal(1, "code %0d outside -31..31 in %s", code, table_path);
        difference_mv[code + 31] = value;
        known[code + 31] = 1'b1;
      end else if (count > 0)
        $fatal(1, "garbled line in %s", table_path);
      else
        break;
    end
    $fclose(file);
  endtask

  // comparator, one decision a rising edge of DCLK
  // It reads the trim after the edge's own updates, since DCLK and the trim move on one REF edge.
  int code_now;
  always @(posedge dclk) begin
    #0.1;
    code_now = trim;
    if (!known[code_now + 31]) begin
      $display("need %0d", code_now);
      $finish;
    end
    dec = swap ? difference_mv[code_now + 31] < f1_mv : difference_mv[code_now + 31] > f0_mv;
  end

  // record of the votes and the steps
  int  steps = 0;
  int  visited[$];
  bit  seen[CODES];

  always @(posedge clk) begin
    if (dut.vote_done) begin
      $display("decision %0d %0d %0d", trim, swap, dut.decision);
      if (!seen[trim + 31]) begin
        seen[trim + 31] = 1'b1;
        visited.push_back(trim);
      end
    end
    if (dut.step) steps++;
  end

  string line;
  initial begin
    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no +table=FILE");
    if (!$value$plusargs("f0_mv=%f", f0_mv)) $fatal(1, "no +f0_mv=X");
    if (!$value$plusargs("f1_mv=%f", f1_mv)) $fatal(1, "no +f1_mv=X");
    if (!$value$plusargs("start=%d", start_trim)) start_trim = 0;
    if (start_trim < -31 || start_trim > 31) $fatal(1, "start trim %0d outside -31..31", start_trim);
    read_table();

    // reset, then the start trim through the override
    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    forced = 6'(start_trim);
    override_enable = 1'b1;
    repeat (4) @(posedge clk);
    override_enable = 1'b0;
    repeat (4) @(posedge clk);
    if (trim != 6'(start_trim)) $fatal(1, "trim %0d, not the start %0d", trim, start_trim);

    // one entry into LOCKED
    @(negedge clk);
    locked = 1'b1;
    @(posedge clk);
    #0.1;
    if (!searching) $fatal(1, "no search on the entry into LOCKED");
    for (int i = 0; i < CYCLE_LIMIT && searching; i++) @(posedge clk);
    #0.1;
    if (searching) $fatal(1, "search still running after %0d cycles", CYCLE_LIMIT);

    $display("done %0d %0d %0d", trim, limit, steps);
    line = "visited";
    foreach (visited[i]) line = $sformatf("%s %0d", line, visited[i]);
    $display("%s", line);
    $finish;
  end

endmodule
