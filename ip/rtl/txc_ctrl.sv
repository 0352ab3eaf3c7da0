// ════════════════════════════════════════════════════════════════════════════
//  txc_ctrl.sv            clock multiplier control logic, top level
// ════════════════════════════════════════════════════════════════════════════

module txc_ctrl (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,

  input  logic        ref_clk,
  input  logic        fdiv,
  input  logic        early,
  input  logic        noedge,
  input  logic        tmo,

  output logic        en,
  output logic        divhold,
  output logic        inj_en,
  output logic        hold,
  output logic        pdrst,
  output logic [1:0]  divsel,
  output logic [6:0]  band,
  output logic [9:0]  fine,
  output logic        lock,
  output logic        lol
);

  localparam int LIVE_WIDTH = 63;
  localparam int SNAP_WIDTH = LIVE_WIDTH + 4;

  // ── Bus side ───────────────────────────────────────────────────────────────

  logic                  ctrl_en;
  logic                  ctrl_inj_en;
  logic                  ctrl_track_en;
  logic [1:0]            ctrl_divsel;
  logic                  ctrl_soft_rst;
  logic [6:0]            band_data;
  logic                  band_req;
  logic [9:0]            fine_data;
  logic                  fine_req;
  logic [9:0]            ki_data;
  logic                  ki_req;
  logic [2:0]            cmd_data;
  logic                  cmd_req;
  logic                  snap_req;
  logic [SNAP_WIDTH-1:0] snap_data;
  logic                  snap_ack;
  logic [3:0]            beat;
  logic                  ref_lost;

  txc_regs #(.SNAP_WIDTH(SNAP_WIDTH)) regs (
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata,
    .prdata, .pready, .pslverr,
    .ctrl_en, .ctrl_inj_en, .ctrl_track_en, .ctrl_divsel, .ctrl_soft_rst,
    .band_data, .band_req, .fine_data, .fine_req, .ki_data, .ki_req,
    .cmd_data, .cmd_req,
    .snap_req, .snap_data, .snap_ack,
    .beat, .ref_lost
  );

  // ── Resets ─────────────────────────────────────────────────────────────────

  logic block_rst_n;
  logic ref_rst_n;
  logic fdiv_rst_n;

  assign block_rst_n = presetn && !ctrl_soft_rst;

  txc_reset_sync ref_reset  (.clk(ref_clk), .arst_n(block_rst_n), .rst_n(ref_rst_n));
  txc_reset_sync fdiv_reset (.clk(fdiv),    .arst_n(block_rst_n), .rst_n(fdiv_rst_n));

  // ── Reference side of the crossings ────────────────────────────────────────

  logic [LIVE_WIDTH-1:0] live;
  logic                  en_level;
  logic                  inj_level;
  logic                  track_level;
  logic                  ref_lost_level;
  logic                  band_write;
  logic                  fine_write;
  logic                  ki_write;
  logic                  cmd_pulse;

  txc_bridge #(.LIVE_WIDTH(LIVE_WIDTH)) bridge (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .ctrl_en, .ctrl_inj_en, .ctrl_track_en, .ctrl_divsel, .ref_lost,
    .band_req, .fine_req, .ki_req, .cmd_req, .snap_ack,
    .snap_req, .snap_data, .beat,
    .live, .en_level, .inj_level, .track_level, .divsel, .ref_lost_level,
    .band_write, .fine_write, .ki_write, .cmd_pulse
  );

  // ── Frequency counter ──────────────────────────────────────────────────────

  logic [11:0] count_sync;
  logic [11:0] count_fall;

  txc_fcount fcount (
    .fdiv, .fdiv_rst_n, .ref_clk, .ref_rst_n,
    .count_sync, .count_fall
  );

  // ── Calibration and sequencer ──────────────────────────────────────────────

  logic        track;
  logic        load;
  logic        track_enter;
  logic [9:0]  filter_fine;
  logic [6:0]  band_value;
  logic [9:0]  preset_value;
  logic [9:0]  ki_value;
  logic [11:0] count_value;
  logic [12:0] gain_value;
  logic        busy;
  logic        band_done;
  logic        band_fail;
  logic        norm_done;
  logic        norm_fail;
  logic        searching;
  logic        normalizing;
  logic        off;

  // A window under hold waits for a reference edge, so a reference that
  // stops would leave the ring standing in it. ref_lost, from the pclk
  // domain, lowers hold and inj_en, and the ring then runs free.
  logic hold_ref;
  logic inj_ref;

  assign hold   = hold_ref && !ref_lost;
  assign inj_en = inj_ref && !ref_lost;

  txc_cal cal (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .en_level, .inj_level, .track_level,
    .cmd_pulse, .cmd_search(cmd_data[0]), .cmd_norm(cmd_data[1]),
    .band_write, .band_wdata(band_data),
    .fine_write, .fine_wdata(fine_data),
    .ki_write, .ki_wdata(ki_data),
    .count_now(count_sync), .filter_fine,
    .en, .divhold, .inj_en(inj_ref), .hold(hold_ref), .pdrst, .band, .fine,
    .track, .load, .track_enter,
    .band_value, .preset_value, .ki_value, .count_value, .gain_value,
    .busy, .band_done, .band_fail, .norm_done, .norm_fail,
    .searching, .normalizing, .off
  );

  // ── Detector capture ───────────────────────────────────────────────────────

  logic early_captured;
  logic noedge_captured;
  logic timeout_captured;

  txc_capture capture (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .early, .noedge, .tmo,
    .early_captured, .noedge_captured, .timeout_captured
  );

  // ── Filter ─────────────────────────────────────────────────────────────────

  logic slewing;
  logic rail;

  txc_filter filter (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .track, .load, .preset(preset_value), .ki(ki_value),
    .early(early_captured), .noedge(noedge_captured),
    .fine(filter_fine), .slewing, .rail
  );

  // ── Lock detector ──────────────────────────────────────────────────────────

  txc_lockdet lockdet (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .enter(track_enter), .tracking(track),
    .clear(cmd_pulse && cmd_data[2]), .ref_lost(ref_lost_level),
    .fine, .rail, .noedge(noedge_captured), .timeout(timeout_captured), .count_fall,
    .lock, .lol
  );

  // ── Snapshot contents ──────────────────────────────────────────────────────

  assign live = {
    off, normalizing, searching, slewing, lol, lock,
    norm_fail, norm_done, band_fail, band_done, busy,
    gain_value, count_value, ki_value, fine, band_value
  };

endmodule
