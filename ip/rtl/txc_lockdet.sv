// ════════════════════════════════════════════════════════════════════════════
//  txc_lockdet.sv         lock and loss-of-lock detector
// ════════════════════════════════════════════════════════════════════════════

module txc_lockdet (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enter,
  input  logic        tracking,
  input  logic        clear,
  input  logic        ref_lost,
  input  logic [9:0]  fine,
  input  logic        rail,
  input  logic        noedge,
  input  logic        timeout,
  input  logic [11:0] count_fall,
  output logic        lock,
  output logic        lol
);

  localparam logic [11:0] WINDOW_EDGES = 12'd256;
  localparam logic [7:0]  WINDOW_LAST  = 8'd255;
  localparam logic [10:0] FINE_SPAN    = 11'd4;
  localparam logic [1:0]  RUN_LAST     = 2'd3;

  logic [7:0]  timer;
  logic [11:0] count_start;
  logic [9:0]  fine_start;
  logic [1:0]  misses;
  logic [1:0]  timeout_run;
  logic        missed;
  logic        stuck;

  logic [11:0] window_count;
  logic        window_end;
  logic        drifted;
  logic        missed_twice;

  assign window_count = count_fall - count_start;
  assign window_end   = timer == WINDOW_LAST;
  assign drifted      = {1'b0, fine} > {1'b0, fine_start} + FINE_SPAN
                     || {1'b0, fine} + FINE_SPAN < {1'b0, fine_start};

  // ── Missed injections ──────────────────────────────────────────────────────

  // A run of cycles that each hold a time-out is one missed injection, and
  // noedge left high without a new time-out counts nothing. A fourth
  // time-out in a row is a reference that the ring no longer meets.
  assign missed       = timeout && timeout_run == 2'd0;
  assign stuck        = timeout && timeout_run == RUN_LAST;
  assign missed_twice = missed && misses != 2'd0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      timeout_run <= '0;
    else if (!timeout)
      timeout_run <= '0;
    else if (timeout_run != RUN_LAST)
      timeout_run <= timeout_run + 1'b1;

  // ── Count window ───────────────────────────────────────────────────────────

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timer       <= '0;
      count_start <= '0;
      fine_start  <= '0;
      misses      <= '0;
    end else if (clear || enter
                 || (tracking && !lol && (window_end || (!lock && (noedge || timeout || drifted))))) begin
      timer       <= '0;
      count_start <= count_fall;
      fine_start  <= fine;
      misses      <= {1'b0, lock && missed};
    end else if (tracking && !lol && timeout) begin
      // a time-out can come with reference edges left out, so the count
      // starts again from here and the miss is kept
      timer       <= '0;
      count_start <= count_fall;
      if (missed)
        misses <= misses + 1'b1;
    end else if (tracking && !lol) begin
      timer <= timer + 1'b1;
    end

  // ── Lock and loss of lock ──────────────────────────────────────────────────

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock <= 1'b0;
      lol  <= 1'b0;
    end else if (clear) begin
      lock <= 1'b0;
      lol  <= 1'b0;
    end else if (enter || !tracking) begin
      lock <= 1'b0;
    end else if (rail) begin
      lock <= 1'b0;
      lol  <= 1'b1;
    end else if (lol) begin
      lock <= 1'b0;
    end else if (!lock) begin
      if (!noedge && !timeout && !drifted && window_end && window_count == WINDOW_EDGES)
        lock <= 1'b1;
    end else if (ref_lost || missed_twice || stuck
                 || (window_end && !timeout && window_count != WINDOW_EDGES)) begin
      lock <= 1'b0;
      lol  <= 1'b1;
    end

endmodule
