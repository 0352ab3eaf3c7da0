// ════════════════════════════════════════════════════════════════════════════
//  track_top.sv           tracking filter wrapper for d_cosim
// ════════════════════════════════════════════════════════════════════════════
// The preset code, ki and band are read at time zero from the plusargs
// +preset=N +ki=N +band=N, given as extra sim_args after the vvp file
// (sim_args=["./track_top.vvp" "+preset=600" "+ki=64" "+band=40"]). A value
// without a plusarg falls back to the define PRESET, KI or BAND given to
// iverilog (-DPRESET=600), and then to 512, 64 and 64.
// The filter loads the preset while track is low, so track must stay low for
// at least three reference edges after rst_n rises. Until track rises the
// DAC sees the preset itself, so the ring runs at the preset code from time
// zero, before the filter has come out of reset.

`timescale 1ps/1ps

`ifndef PRESET
`define PRESET 512
`endif
`ifndef KI
`define KI 64
`endif
`ifndef BAND
`define BAND 64
`endif

module track_top (
  input  logic       reference,
  input  logic       rst_n,
  input  logic       track,
  input  logic       early,
  input  logic       noedge,
  output logic [9:0] fine,
  output logic [6:0] band
);

  // ── Settings ───────────────────────────────────────────────────────────────

  logic [9:0] preset;
  logic [9:0] ki;
  logic [6:0] band_code;

  // Set the values in the initial block, not in the declarations, because
  // d_cosim only forwards an output once its value changes after time zero.
  initial begin
    int value;

    preset    = `PRESET;
    ki        = `KI;
    band_code = `BAND;
    if ($value$plusargs("preset=%d", value)) preset    = 10'(value);
    if ($value$plusargs("ki=%d",     value)) ki        = 10'(value);
    if ($value$plusargs("band=%d",   value)) band_code = 7'(value);
  end

  assign band = band_code;

  // ── Detector capture ───────────────────────────────────────────────────────

  // The filter takes no time-out count, so tmo is held still here and the
  // d_cosim decks keep their port lists.
  logic early_captured;
  logic noedge_captured;
  logic timeout_captured;

  txc_capture capture (
    .clk              (reference),
    .rst_n            (rst_n),
    .early            (early),
    .noedge           (noedge),
    .tmo              (1'b0),
    .early_captured   (early_captured),
    .noedge_captured  (noedge_captured),
    .timeout_captured (timeout_captured)
  );

  // ── Filter ─────────────────────────────────────────────────────────────────

  logic       slewing;
  logic       rail;
  logic [9:0] filter_fine;

  assign fine = track ? filter_fine : preset;

  txc_filter filter (
    .clk     (reference),
    .rst_n   (rst_n),
    .track   (track),
    .load    (!track),
    .preset  (preset),
    .ki      (ki),
    .early   (early_captured),
    .noedge  (noedge_captured),
    .fine    (filter_fine),
    .slewing (slewing),
    .rail    (rail)
  );

endmodule
