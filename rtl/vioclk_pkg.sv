// vioclk logic states and register addresses
package vioclk_pkg;

  timeunit 1ns;
  timeprecision 1ps;

  localparam logic [2:0] S_OFF       = 3'd0;
  localparam logic [2:0] S_BIAS      = 3'd1;
  localparam logic [2:0] S_SEARCH    = 3'd2;
  localparam logic [2:0] S_CALIBRATE = 3'd3;
  localparam logic [2:0] S_ACQUIRE   = 3'd4;
  localparam logic [2:0] S_LOCKED    = 3'd5;
  localparam logic [2:0] S_STANDBY   = 3'd6;
  localparam logic [2:0] S_FAIL      = 3'd7;

  localparam logic [3:0] A_CTRL    = 4'd0;
  localparam logic [3:0] A_NDIV    = 4'd1;
  localparam logic [3:0] A_STATUS  = 4'd2;
  localparam logic [3:0] A_CODE    = 4'd3;
  localparam logic [3:0] A_TRIM    = 4'd4;
  localparam logic [3:0] A_TRIMTAB = 4'd5;
  localparam logic [3:0] A_GAIN    = 4'd9;
  localparam logic [3:0] A_COUNT   = 4'd10;
  localparam logic [3:0] A_LSB     = 4'd11;

  // width of the DIV16 count and of every window count
  localparam int COUNT_BITS = 12;

  // reset value of the trim table, one entry a band (code bits 9 to 7), band 0 lowest
  localparam logic [63:0] TRIM_TABLE_RESET = {8{8'd56}};

endpackage
