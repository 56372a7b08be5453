// about 65 ps of delay for the second DIV16 sample
module delay_line (
  input  logic in,
  output logic out
);

  timeunit 1ns;
  timeprecision 1ps;

`ifdef SYNTHESIS

  // four BUFx2 of about 16 ps each at tt; keep stops synthesis from merging the chain
  localparam int STAGES = 4;

  (* keep *) logic [STAGES:0] tap;

  assign tap[0] = in;

  for (genvar i = 0; i < STAGES; i++) begin : g_stage
    (* keep *) BUFx2_ASAP7_75t_L u_buf (.A(tap[i]), .Y(tap[i+1]));
  end

  assign out = tap[STAGES];

`else

  localparam realtime DELAY = 65ps;

  assign #(DELAY) out = in;

`endif

endmodule
