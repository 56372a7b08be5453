// Sampling charge pump, gated by the pump window
`timescale 1ps/1fs

module sscp (
  input  logic       en, cpen, boost,
  input  logic [3:0] trim,
  input  real        vd,
  output real        i_out        // into VCTRL
);
  import rnm_params::*;

  // input offset of the pump for the logic bench, given as +cp_offset_v
  real offset_v = 0.0;

  initial begin
    load();
    void'($value$plusargs("cp_offset_v=%g", offset_v));
    i_out = 0.0;
  end

  always @(cpen or en) begin
    if (en === 1'b1 && cpen === 1'b1 && !$isunknown(trim))
      i_out = cp_lookup(vd - offset_v) * cp_scale[trim] * (boost === 1'b1 ? cp_boost : 1.0);
    else
      i_out = 0.0;
  end

endmodule
