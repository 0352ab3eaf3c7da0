// ════════════════════════════════════════════════════════════════════════════
//  txc_bridge.sv          reference-side ends of the register crossings
// ════════════════════════════════════════════════════════════════════════════

module txc_bridge #(
  parameter int LIVE_WIDTH = 63
) (
  input  logic                    clk,
  input  logic                    rst_n,

  // from the bus side
  input  logic                    ctrl_en,
  input  logic                    ctrl_inj_en,
  input  logic                    ctrl_track_en,
  input  logic [1:0]              ctrl_divsel,
  input  logic                    ref_lost,
  input  logic                    band_req,
  input  logic                    fine_req,
  input  logic                    ki_req,
  input  logic                    cmd_req,
  input  logic                    snap_ack,

  // to the bus side
  output logic                    snap_req,
  output logic [LIVE_WIDTH+3:0]   snap_data,
  output logic [3:0]              beat,

  // reference domain
  input  logic [LIVE_WIDTH-1:0]   live,
  output logic                    en_level,
  output logic                    inj_level,
  output logic                    track_level,
  output logic [1:0]              divsel,
  output logic                    ref_lost_level,
  output logic                    band_write,
  output logic                    fine_write,
  output logic                    ki_write,
  output logic                    cmd_pulse
);

  // ── Control levels ─────────────────────────────────────────────────────────

  txc_sync2 #(.WIDTH(6)) levels (
    .clk, .rst_n,
    .d({ref_lost, ctrl_divsel, ctrl_track_en, ctrl_inj_en, ctrl_en}),
    .q({ref_lost_level, divsel, track_level, inj_level, en_level})
  );

  // ── Writes and commands ────────────────────────────────────────────────────

  logic band_ack;
  logic fine_ack;
  logic ki_ack;
  logic cmd_ack;

  txc_toggle_receive band_port (.clk, .rst_n, .clear(1'b0), .req(band_req), .pulse(band_write), .ack(band_ack));
  txc_toggle_receive fine_port (.clk, .rst_n, .clear(1'b0), .req(fine_req), .pulse(fine_write), .ack(fine_ack));
  txc_toggle_receive ki_port   (.clk, .rst_n, .clear(1'b0), .req(ki_req),   .pulse(ki_write),   .ack(ki_ack));
  txc_toggle_receive cmd_port  (.clk, .rst_n, .clear(1'b0), .req(cmd_req),  .pulse(cmd_pulse),  .ack(cmd_ack));

  // ── Snapshot ───────────────────────────────────────────────────────────────

  // The acknowledges travel in the snapshot, so the bus side sees a write
  // taken in the same snapshot that shows its effect.
  logic ack_sync;

  txc_sync2 #(.WIDTH(1)) snap_sync (.clk, .rst_n, .d(snap_ack), .q(ack_sync));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      snap_req  <= 1'b0;
      snap_data <= '0;
    end else if (ack_sync == snap_req) begin
      snap_req  <= !snap_req;
      snap_data <= {cmd_ack, ki_ack, fine_ack, band_ack, live};
    end

  // ── Heartbeat ──────────────────────────────────────────────────────────────

  logic [7:0] cycles;
  logic [7:0] cycles_next;
  logic [3:0] beat_next;

  assign cycles_next = cycles + 1'b1;

  txc_gray_encode #(.WIDTH(4)) beat_code (.binary(cycles_next[7:4]), .gray(beat_next));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycles <= '0;
      beat   <= '0;
    end else begin
      cycles <= cycles_next;
      beat   <= beat_next;
    end

endmodule
