// ════════════════════════════════════════════════════════════════════════════
//  txc_fcount.sv          fdiv edge counter and its reference samples
// ════════════════════════════════════════════════════════════════════════════

module txc_fcount (
  input  logic        fdiv,
  input  logic        fdiv_rst_n,
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  output logic [11:0] count_sync,
  output logic [11:0] count_fall
);

  // ── Counter on fdiv ────────────────────────────────────────────────────────

  logic [11:0] binary;
  logic [11:0] binary_next;
  logic [11:0] gray_next;
  logic [11:0] gray;

  assign binary_next = binary + 1'b1;

  txc_gray_encode #(.WIDTH(12)) encode (.binary(binary_next), .gray(gray_next));

  always_ff @(posedge fdiv or negedge fdiv_rst_n)
    if (!fdiv_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= gray_next;
    end

  // ── Synchronised sample for calibration ───────────────────────────────────

  logic [11:0] gray_sync;

  txc_sync2 #(.WIDTH(12)) sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(gray), .q(gray_sync));
  txc_gray_decode #(.WIDTH(12)) decode_sync (.gray(gray_sync), .binary(count_sync));

  // ── Falling-edge sample for the lock rule ─────────────────────────────────

  // In lock fdiv rises near the rising reference edge, so this single flop
  // samples half a period away from it. The path from gray is a timed path
  // constrained at both corners, not a synchroniser.
  logic [11:0] gray_fall;

  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) gray_fall <= '0;
    else            gray_fall <= gray;

  txc_gray_decode #(.WIDTH(12)) decode_fall (.gray(gray_fall), .binary(count_fall));

endmodule
