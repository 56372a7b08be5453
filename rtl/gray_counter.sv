// DIV16 edge counter in Gray code, clocked by DIV16 itself
module gray_counter #(
  parameter int WIDTH = 12
) (
  input  logic             clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  timeunit 1ns;
  timeprecision 1ps;

  logic [1:0]       reset_pipe;
  logic             local_rst_n;
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;

  // reset released on DIV16 edges; with DIV16 stopped the counter just stays at zero
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= '0;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign local_rst_n = reset_pipe[1];
  assign binary_next = binary + 1'b1;

  // the Gray word is registered so that exactly one bit changes per DIV16 edge
  always_ff @(posedge clk or negedge local_rst_n)
    if (!local_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

endmodule
