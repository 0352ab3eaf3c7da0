// ════════════════════════════════════════════════════════════════════════════
//  txc_filter.sv          bang-bang integral filter with gear
// ════════════════════════════════════════════════════════════════════════════

module txc_filter #(
  parameter int RUN_LENGTH   = 16,
  parameter int QUIET_CYCLES = 64,
  parameter int RAIL_CYCLES  = 32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       track,
  input  logic       load,
  input  logic [9:0] preset,
  input  logic [9:0] ki,
  input  logic       early,
  input  logic       noedge,
  output logic [9:0] fine,
  output logic       slewing,
  output logic       rail
);

  localparam int RUN_WIDTH   = $clog2(RUN_LENGTH + 2);
  localparam int QUIET_WIDTH = $clog2(QUIET_CYCLES + 1);
  localparam int RAIL_WIDTH  = $clog2(RAIL_CYCLES + 1);

  localparam logic [RUN_WIDTH-1:0]   RUN_LAST   = RUN_WIDTH'(RUN_LENGTH);
  localparam logic [QUIET_WIDTH-1:0] QUIET_LOAD = QUIET_WIDTH'(QUIET_CYCLES);
  localparam logic [RAIL_WIDTH-1:0]  RAIL_LAST  = RAIL_WIDTH'(RAIL_CYCLES);

  localparam logic [17:0] ACC_MID = {10'd512, 8'h80};
  localparam logic [17:0] ACC_MAX = '1;

  // ── Reset synchronizer ─────────────────────────────────────────────────────

  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // ── Decision capture ───────────────────────────────────────────────────────

  // early and noedge come from txc_capture, which took the decision of the
  // window at edge n on the falling edge after it. It enters here at edge
  // n+1 and reaches acc and fine at edge n+2.
  logic tracking;
  logic decision_valid;
  logic decision_early;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      tracking       <= 1'b0;
      decision_valid <= 1'b0;
      decision_early <= 1'b0;
    end else begin
      tracking       <= track && !load;
      decision_valid <= track && !load && !noedge;
      decision_early <= early;
    end

  // ── Gear ───────────────────────────────────────────────────────────────────

  // A window without a reference edge leaves the run and the last decision
  // as they were, while the hold-off after a reversal keeps counting cycles.

  logic [RUN_WIDTH-1:0]   run;
  logic [RUN_WIDTH-1:0]   run_next;
  logic [QUIET_WIDTH-1:0] quiet;
  logic                   last_early;
  logic                   reversal;
  logic                   gear;
  logic [11:0]            step;

  assign reversal = decision_valid && run != 0 && decision_early != last_early;

  always_comb
    if (!decision_valid)       run_next = run;
    else if (reversal)         run_next = RUN_WIDTH'(1);
    else if (run > RUN_LAST)   run_next = run;
    else                       run_next = run + 1'b1;

  assign gear = run_next > RUN_LAST && quiet == 0;
  assign step = gear ? {ki, 2'b00} : {2'b00, ki};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      run        <= '0;
      quiet      <= '0;
      last_early <= 1'b0;
    end else if (load || !tracking) begin
      run        <= '0;
      quiet      <= '0;
    end else begin
      run <= run_next;
      if (decision_valid)
        last_early <= decision_early;
      if (reversal)
        quiet <= QUIET_LOAD;
      else if (quiet != 0)
        quiet <= quiet - 1'b1;
    end

  assign slewing = run > RUN_LAST;

  // ── Accumulator ────────────────────────────────────────────────────────────

  logic [17:0]        acc;
  logic signed [19:0] sum;

  assign sum = decision_early ? $signed({2'b00, acc}) - $signed({8'd0, step})
                              : $signed({2'b00, acc}) + $signed({8'd0, step});

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      acc <= ACC_MID;
    else if (load)
      acc <= {preset, 8'h80};
    else if (decision_valid) begin
      if (sum < 0)
        acc <= '0;
      else if (sum > $signed({2'b00, ACC_MAX}))
        acc <= ACC_MAX;
      else
        acc <= sum[17:0];
    end

  assign fine = acc[17:8];

  // ── Rail detect ────────────────────────────────────────────────────────────

  logic [RAIL_WIDTH-1:0] rail_count;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      rail_count <= '0;
    else if (!tracking || (fine != 10'd0 && fine != 10'd1023))
      rail_count <= '0;
    else if (rail_count != RAIL_LAST)
      rail_count <= rail_count + 1'b1;

  assign rail = rail_count == RAIL_LAST;

endmodule

// ── Detector capture ───────────────────────────────────────────────────────

// The detector launches early and noedge from J 37 to 71 ps after the rising
// reference edge, every window launching noedge again from its own J, and
// the window toggles tmo as a time-out raises J. All three are taken on the
// falling edge, close to half a period from any change, so that the
// insertion delay of the rising-edge clock tree cannot move a decision into
// the wrong cycle. The module is kept in this file because the loop bench
// compiles track_top.sv with it alone.
module txc_capture (
  input  logic clk,
  input  logic rst_n,
  input  logic early,
  input  logic noedge,
  input  logic tmo,
  output logic early_captured,
  output logic noedge_captured,
  output logic timeout_captured
);

  logic       tmo_sample;
  logic       tmo_previous;
  logic [1:0] primed;

  // tmo is read by one flop only, so a toggle caught as it changes is
  // counted at this edge or the next, never twice. The first sample after
  // reset only loads the comparison, since tmo can rest at either level.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      early_captured  <= 1'b0;
      noedge_captured <= 1'b0;
      tmo_sample      <= 1'b0;
      tmo_previous    <= 1'b0;
      primed          <= '0;
    end else begin
      early_captured  <= early;
      noedge_captured <= noedge;
      tmo_sample      <= tmo;
      tmo_previous    <= tmo_sample;
      primed          <= {primed[0], 1'b1};
    end

  assign timeout_captured = primed[1] && tmo_sample != tmo_previous;

endmodule
