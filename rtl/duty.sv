// Duty-cycle trim search of the output buffer.
// Each entry into LOCKED starts a search from the present trim, unless the override or the limit
// flag is set. After the detector's filters settle, the trim walks one LSB per majority decision
// until the decision turns, once with SWAP low and once with SWAP high, and ends on the mean of
// the two edges, where the comparator's offset cancels. A search that would leave the range, or
// one cut short by leaving LOCKED, returns to the trim it started from.
module duty (
  input  logic              clk,
  input  logic              rst_n,

  input  logic              locked,
  input  logic              override_enable,
  input  logic signed [5:0] forced,
  input  logic              limit_clear,
  input  logic              dec,

  output logic signed [5:0] trim,
  output logic              searching,
  output logic              limit,

  output logic [4:0]        dtp,
  output logic [4:0]        dtn,
  output logic [4:0]        dtp_b,
  output logic [4:0]        dtn_b,
  output logic              dclk,
  output logic              swap,
  output logic              swap_b
);

  timeunit 1ns;
  timeprecision 1ps;

  localparam int SETTLE_CYCLES = 512;
  localparam int STEP_CYCLES   = 256;
  localparam int SWAP_CYCLES   = 16;
  localparam int VOTES         = 7;
  localparam int STEPS_MAX     = 64;

  localparam logic signed [5:0] TRIM_MAX = 6'sd31;
  localparam logic signed [5:0] TRIM_MIN = -6'sd31;

  localparam logic [1:0] P_IDLE   = 2'd0;
  localparam logic [1:0] P_WAIT   = 2'd1;
  localparam logic [1:0] P_DECIDE = 2'd2;

  logic [1:0]        phase;
  logic [9:0]        timer;
  logic              locked_q;
  logic              start;
  logic signed [5:0] start_trim;
  logic signed [5:0] previous_trim;
  logic signed [6:0] edge_first;
  logic              second;
  logic              have_first;
  logic              first_decision;
  logic [6:0]        steps;

  logic [1:0]        beat;
  logic              dec_capture;
  logic              dec_meta;
  logic              dec_sync;
  logic              strobe_capture;
  logic              strobe_meta;
  logic              strobe_sync;
  logic [2:0]        votes;
  logic [2:0]        ones;

  logic              vote_done;
  logic              decision;
  logic              toward_dtn;
  logic              edge_found;
  logic              at_end;
  logic              step;
  logic              stopping;
  logic              limit_hit;
  logic signed [6:0] edge_second;
  logic signed [7:0] edge_sum;
  logic signed [5:0] centre;

  assign searching = phase != P_IDLE;
  assign start     = locked && !locked_q && !override_enable && !limit;

  // comparator clock and decision pipe
  // DCLK runs for the whole search, high two REF cycles of four, so that the comparator's
  // kickback into the filters is the same in every wait. DEC is taken in the middle of the high
  // phase, and two more flops give a comparator that resolves slowly near balance a full cycle
  // each to settle.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      beat <= '0;
      dclk <= 1'b0;
    end else if (!searching || stopping) begin
      beat <= '0;
      dclk <= 1'b0;
    end else begin
      beat <= beat + 2'd1;
      dclk <= beat == 2'd1 || beat == 2'd2;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dec_capture    <= 1'b0;
      dec_meta       <= 1'b0;
      dec_sync       <= 1'b0;
      strobe_capture <= 1'b0;
      strobe_meta    <= 1'b0;
      strobe_sync    <= 1'b0;
    end else begin
      if (dclk && beat == 2'd2) dec_capture <= dec;
      dec_meta       <= dec_capture;
      dec_sync       <= dec_meta;
      strobe_capture <= phase == P_DECIDE && dclk && beat == 2'd2;
      strobe_meta    <= strobe_capture;
      strobe_sync    <= strobe_meta;
    end

  // majority of the votes, and the step it asks for
  // With SWAP low DEC = 1 means OUTP's mean is above OUTN's, so the trim steps down toward DTN.
  // With SWAP high the same decision means the opposite and the trim steps up.
  assign vote_done  = phase == P_DECIDE && strobe_sync && votes == 3'(VOTES - 1);
  assign decision   = 4'(ones) + 4'(dec_sync) >= 4'((VOTES + 1) / 2);
  assign toward_dtn = decision ^ second;
  assign edge_found = have_first && decision != first_decision;
  assign at_end     = toward_dtn ? trim == TRIM_MIN : trim == TRIM_MAX;
  assign limit_hit  = vote_done && !edge_found && (at_end || steps == 7'(STEPS_MAX));
  assign step       = vote_done && !edge_found && !limit_hit;
  assign stopping   = searching && (override_enable || !locked || limit_hit ||
                                    (vote_done && edge_found && second));

  // The edges are sums of the two codes on either side of a turn, so their sum over four is the
  // balanced trim. Adding two before the arithmetic shift rounds a half code up.
  assign edge_second = 7'(previous_trim) + 7'(trim);
  assign edge_sum    = 8'(edge_first) + 8'(edge_second);
  assign centre      = 6'((edge_sum + 8'sd2) >>> 2);

  // search
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      locked_q       <= 1'b0;
      phase          <= P_IDLE;
      timer          <= '0;
      trim           <= '0;
      start_trim     <= '0;
      previous_trim  <= '0;
      edge_first     <= '0;
      second         <= 1'b0;
      have_first     <= 1'b0;
      first_decision <= 1'b0;
      steps          <= '0;
      votes          <= '0;
      ones           <= '0;
      swap           <= 1'b0;
      swap_b         <= 1'b1;
    end else begin
      locked_q <= locked;

      if (override_enable) begin
        trim   <= forced;
        phase  <= P_IDLE;
        swap   <= 1'b0;
        swap_b <= 1'b1;
      end else if (searching && !locked) begin
        trim   <= start_trim;
        phase  <= P_IDLE;
        swap   <= 1'b0;
        swap_b <= 1'b1;
      end else if (start) begin
        start_trim <= trim;
        phase      <= P_WAIT;
        timer      <= 10'(SETTLE_CYCLES - 1);
        second     <= 1'b0;
        have_first <= 1'b0;
        steps      <= '0;
        swap       <= 1'b0;
        swap_b     <= 1'b1;
      end else
        case (phase)
          P_WAIT:
            if (timer == '0) begin
              phase <= P_DECIDE;
              votes <= '0;
              ones  <= '0;
            end else
              timer <= timer - 10'd1;

          P_DECIDE:
            if (strobe_sync && !vote_done) begin
              votes <= votes + 3'd1;
              ones  <= ones + 3'(dec_sync);
            end else if (vote_done) begin
              if (!have_first) begin
                have_first     <= 1'b1;
                first_decision <= decision;
              end

              if (edge_found && !second) begin
                edge_first <= edge_second;
                second     <= 1'b1;
                have_first <= 1'b0;
                steps      <= '0;
                swap       <= 1'b1;
                swap_b     <= 1'b0;
                phase      <= P_WAIT;
                timer      <= 10'(SWAP_CYCLES - 1);
              end else if (edge_found) begin
                trim   <= centre;
                phase  <= P_IDLE;
                swap   <= 1'b0;
                swap_b <= 1'b1;
              end else if (limit_hit) begin
                trim   <= start_trim;
                phase  <= P_IDLE;
                swap   <= 1'b0;
                swap_b <= 1'b1;
              end else if (step) begin
                previous_trim <= trim;
                trim          <= toward_dtn ? trim - 6'sd1 : trim + 6'sd1;
                steps         <= steps + 7'd1;
                phase         <= P_WAIT;
                timer         <= 10'(STEP_CYCLES - 1);
              end
            end

          default: ;
        endcase
    end

  // sticky limit flag, cleared by the register port
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      limit <= 1'b0;
    else if (limit_hit && !override_enable && locked)
      limit <= 1'b1;
    else if (limit_clear)
      limit <= 1'b0;

  // bank lines, one signed trim split into its two banks
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dtp   <= '0;
      dtn   <= '0;
      dtp_b <= '1;
      dtn_b <= '1;
    end else begin
      dtp   <= trim > 6'sd0 ? trim[4:0] : 5'd0;
      dtn   <= trim < 6'sd0 ? 5'(-trim) : 5'd0;
      dtp_b <= trim > 6'sd0 ? ~trim[4:0] : 5'h1f;
      dtn_b <= trim < 6'sd0 ? ~5'(-trim) : 5'h1f;
    end

endmodule
