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
  input  logic [11:0] count_fall,
  output logic        lock,
  output logic        lol
);

  localparam logic [11:0] WINDOW_EDGES = 12'd256;
  localparam logic [7:0]  WINDOW_LAST  = 8'd255;
  localparam logic [10:0] FINE_SPAN    = 11'd4;

  logic [7:0]  timer;
  logic [11:0] count_start;
  logic [9:0]  fine_start;
  logic [1:0]  misses;
  logic [1:0]  noedge_run;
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
  // A time-out restarts the next window, which reports noedge as well, so
  // a run of windows with noedge is one missed injection. A restart shows
  // at most two in a row, so a third is a reference that the ring no
  // longer meets, as at half its frequency.
  assign missed       = noedge && noedge_run == 2'd0;
  assign stuck        = noedge && noedge_run == 2'd2;
  assign missed_twice = missed && misses != 2'd0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock        <= 1'b0;
      lol         <= 1'b0;
      timer       <= '0;
      count_start <= '0;
      fine_start  <= '0;
      misses      <= '0;
      noedge_run  <= '0;
    end else begin
      if (!noedge)
        noedge_run <= '0;
      else if (noedge_run != 2'd2)
        noedge_run <= noedge_run + 1'b1;

      // new window
      if (clear || enter || (tracking && !lol && (window_end || (!lock && (noedge || drifted))))) begin
        timer       <= '0;
        count_start <= count_fall;
        fine_start  <= fine;
        misses      <= {1'b0, lock && missed};
      end else if (tracking && !lol && noedge) begin
        // the reference or the ring left out edges in a restart, so the
        // count starts again once the ring is back, with the miss kept
        timer       <= '0;
        count_start <= count_fall;
        if (missed)
          misses <= misses + 1'b1;
      end else if (tracking && !lol) begin
        timer <= timer + 1'b1;
      end

      // lock and loss of lock
      if (clear) begin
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
        if (!noedge && !drifted && window_end && window_count == WINDOW_EDGES)
          lock <= 1'b1;
      end else if (ref_lost || missed_twice || stuck
                   || (window_end && !noedge && window_count != WINDOW_EDGES)) begin
        lock <= 1'b0;
        lol  <= 1'b1;
      end

    end

endmodule
