// Lock monitor: DIV16 count and 16-cycle pattern over 256-cycle windows.
// DIV16 is sampled on the falling REF edge directly and through the delay line, so the two
// samples sit about 65 ps apart and a DIV16 edge can sit next to only one of them. Each
// sequence is compared with itself 16 cycles earlier. Windows start 64 cycles after every
// change of state, so no window straddles one and the ring restart after standby is skipped.
module monitor
  import vioclk_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  div16,

  input  logic [3:0]            state,
  input  logic                  enter,
  input  logic [4:0]            n,
  input  logic [COUNT_BITS-1:0] count,

  output logic                  confirmed,
  output logic                  unconfirmed,
  output logic                  harmonic,
  output logic                  lost,
  output logic                  dead,
  output logic                  window_valid,
  output logic [COUNT_BITS-1:0] window_count
);

  timeunit 1ns;
  timeprecision 1ps;

  localparam int SETTLE = 64;
  localparam int WINDOW = 256;

  logic                  div16_late;
  logic [1:0]            sample_fall;
  logic [1:0]            sample;
  logic [15:0]           history_early;
  logic [15:0]           history_late;
  logic                  changed_early;
  logic                  changed_late;

  logic                  active;
  logic                  settling;
  logic [7:0]            timer;
  logic                  window_end;
  logic [COUNT_BITS-1:0] start;
  logic [4:0]            window_n;
  logic [COUNT_BITS-1:0] measured;
  logic                  early_now;
  logic                  late_now;
  logic                  early_previous;
  logic                  late_previous;
  logic                  harmonic_previous;

  logic [COUNT_BITS-1:0] expected;
  logic                  count_ok;
  logic                  count_harmonic;
  logic                  pattern_kept;
  logic                  pattern_broken;

  delay_line u_delay (.in(div16), .out(div16_late));

  // two samples on the falling edge, resampled on the rising edge
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) sample_fall <= '0;
    else        sample_fall <= {div16_late, div16};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sample        <= '0;
      history_early <= '0;
      history_late  <= '0;
    end else begin
      sample        <= sample_fall;
      history_early <= {history_early[14:0], sample[0]};
      history_late  <= {history_late[14:0], sample[1]};
    end

  assign changed_early = sample[0] != history_early[15];
  assign changed_late  = sample[1] != history_late[15];

  // windows
  assign active     = (state == S_ACQUIRE || state == S_LOCKED) && !enter;
  assign window_end = active && !settling && (timer == 8'(WINDOW - 1));
  assign measured   = count - start;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      settling       <= 1'b1;
      timer          <= '0;
      start          <= '0;
      window_n       <= '0;
      early_now      <= 1'b0;
      late_now       <= 1'b0;
      early_previous    <= 1'b0;
      late_previous     <= 1'b0;
      harmonic_previous <= 1'b0;
    end else if (!active) begin
      settling       <= 1'b1;
      timer          <= '0;
      early_now      <= 1'b0;
      late_now       <= 1'b0;
      early_previous    <= 1'b0;
      late_previous     <= 1'b0;
      harmonic_previous <= 1'b0;
    end else if (settling) begin
      timer <= timer + 1'b1;
      if (timer == 8'(SETTLE - 1)) begin
        settling <= 1'b0;
        timer    <= '0;
        start    <= count;
        window_n <= n;
      end
    end else if (window_end) begin
      timer          <= '0;
      start          <= count;
      window_n       <= n;
      early_now      <= 1'b0;
      late_now       <= 1'b0;
      early_previous    <= early_now || changed_early;
      late_previous     <= late_now || changed_late;
      harmonic_previous <= count_harmonic;
    end else begin
      timer     <= timer + 1'b1;
      early_now <= early_now || changed_early;
      late_now  <= late_now || changed_late;
    end

  // judgement at the end of a window; ACQUIRE acts on a harmonic only when two windows in a row show it
  // A window is judged against the N it started with, because a write of N on its last cycle
  // would otherwise turn a good count into a harmonic or a loss.
  assign expected       = COUNT_BITS'({window_n, 4'd0});
  assign count_ok       = (measured + 1'b1 >= expected) && (measured <= expected + 1'b1);
  assign count_harmonic = ((measured + 1'b1 >= expected - 12'd16) && (measured <= expected - 12'd15)) ||
                          ((measured + 1'b1 >= expected + 12'd16) && (measured <= expected + 12'd17));
  assign pattern_kept   = !(early_now || changed_early) || !(late_now || changed_late);
  assign pattern_broken = (early_now || changed_early || early_previous) &&
                          (late_now || changed_late || late_previous);

  always_comb begin
    confirmed   = 1'b0;
    unconfirmed = 1'b0;
    harmonic    = 1'b0;
    lost        = 1'b0;
    dead        = 1'b0;
    if (window_end) begin
      if (measured == '0)
        dead = 1'b1;
      else if (state == S_ACQUIRE) begin
        harmonic    = count_harmonic && harmonic_previous;
        confirmed   = count_ok && pattern_kept;
        unconfirmed = !(count_ok && pattern_kept) && !harmonic;
      end else if (count_harmonic)
        harmonic = 1'b1;
      else
        lost = !count_ok || pattern_broken;
    end
  end

  assign window_valid = window_end;
  assign window_count = measured;

endmodule
