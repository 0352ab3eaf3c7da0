// ════════════════════════════════════════════════════════════════════════════
//  txc_regs.sv            APB3 registers, supervisor and watchdog
// ════════════════════════════════════════════════════════════════════════════

module txc_regs #(
  parameter int SNAP_WIDTH = 67
) (
  input  logic                  pclk,
  input  logic                  presetn,
  input  logic                  psel,
  input  logic                  penable,
  input  logic                  pwrite,
  input  logic [3:0]            paddr,
  input  logic [15:0]           pwdata,
  output logic [15:0]           prdata,
  output logic                  pready,
  output logic                  pslverr,

  output logic                  ctrl_en,
  output logic                  ctrl_inj_en,
  output logic                  ctrl_track_en,
  output logic [1:0]            ctrl_divsel,
  output logic                  ctrl_soft_rst,

  output logic [6:0]            band_data,
  output logic                  band_req,
  output logic [9:0]            fine_data,
  output logic                  fine_req,
  output logic [9:0]            ki_data,
  output logic                  ki_req,
  output logic [2:0]            cmd_data,
  output logic                  cmd_req,

  input  logic                  snap_req,
  input  logic [SNAP_WIDTH-1:0] snap_data,
  output logic                  snap_ack,

  input  logic [3:0]            beat,
  output logic                  ref_lost
);

  localparam logic [3:0] CTRL   = 4'h0;
  localparam logic [3:0] CMD    = 4'h1;
  localparam logic [3:0] STATUS = 4'h2;
  localparam logic [3:0] BAND   = 4'h3;
  localparam logic [3:0] FINE   = 4'h4;
  localparam logic [3:0] KI     = 4'h5;
  localparam logic [3:0] COUNT  = 4'h6;
  localparam logic [3:0] GAIN   = 4'h7;

  // ── Bus decode ─────────────────────────────────────────────────────────────

  logic setup;
  logic write;
  logic cmd_write;
  logic search_write;
  logic norm_write;
  logic clear_write;

  assign setup        = psel && !penable;
  assign write        = psel && penable && pwrite && !paddr[3];
  assign cmd_write    = write && paddr == CMD && pwdata[2:0] != 3'b000;
  assign search_write = cmd_write && pwdata[0];
  assign norm_write   = cmd_write && pwdata[1];
  assign clear_write  = cmd_write && pwdata[2];
  assign pready       = 1'b1;

  // ── Control register ───────────────────────────────────────────────────────

  logic [5:0] ctrl;

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn)                   ctrl <= '0;
    else if (write && paddr == CTRL) ctrl <= pwdata[5:0];

  assign {ctrl_soft_rst, ctrl_divsel, ctrl_track_en, ctrl_inj_en, ctrl_en} = ctrl;

  // ── Snapshot from the reference domain ─────────────────────────────────────

  logic [6:0]  snap_band;
  logic [9:0]  snap_fine;
  logic [9:0]  snap_ki;
  logic [11:0] snap_count;
  logic [12:0] snap_gain;
  logic        snap_busy;
  logic        snap_band_done;
  logic        snap_band_fail;
  logic        snap_norm_done;
  logic        snap_norm_fail;
  logic        snap_lock;
  logic        snap_lol;
  logic        snap_slewing;
  logic        snap_searching;
  logic        snap_normalizing;
  logic        snap_off;
  logic        band_ack;
  logic        fine_ack;
  logic        ki_ack;
  logic        cmd_ack;

  localparam logic [SNAP_WIDTH-1:0] SNAP_RESET = {
    4'b0000, 1'b1, 10'b0, 13'd0, 12'd0, 10'd128, 10'd512, 7'd64
  };

  logic [SNAP_WIDTH-1:0] snapshot;
  logic                  snap_pulse;

  txc_toggle_receive snap_port (
    .clk(pclk), .rst_n(presetn), .clear(ctrl_soft_rst),
    .req(snap_req), .pulse(snap_pulse), .ack(snap_ack)
  );

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn)           snapshot <= SNAP_RESET;
    else if (ctrl_soft_rst) snapshot <= SNAP_RESET;
    else if (snap_pulse)    snapshot <= snap_data;

  assign {cmd_ack, ki_ack, fine_ack, band_ack,
          snap_off, snap_normalizing, snap_searching, snap_slewing, snap_lol, snap_lock,
          snap_norm_fail, snap_norm_done, snap_band_fail, snap_band_done, snap_busy,
          snap_gain, snap_count, snap_ki, snap_fine, snap_band} = snapshot;

  // ── Writes and commands to the reference domain ────────────────────────────

  logic [6:0] band_queued;
  logic [9:0] fine_queued;
  logic [9:0] ki_queued;
  logic [2:0] cmd_queued;
  logic       band_pending;
  logic       fine_pending;
  logic       ki_pending;
  logic       cmd_dirty;
  logic       cmd_in_flight;
  logic       cmd_pending;

  txc_toggle_send #(.WIDTH(7), .RESET(7'd64)) band_port (
    .clk(pclk), .rst_n(presetn), .clear(ctrl_soft_rst),
    .write(write && paddr == BAND), .wdata(pwdata[6:0]), .ack(band_ack),
    .queued(band_queued), .dirty(), .data(band_data), .req(band_req),
    .in_flight(), .pending(band_pending)
  );

  txc_toggle_send #(.WIDTH(10), .RESET(10'd512)) fine_port (
    .clk(pclk), .rst_n(presetn), .clear(ctrl_soft_rst),
    .write(write && paddr == FINE), .wdata(pwdata[9:0]), .ack(fine_ack),
    .queued(fine_queued), .dirty(), .data(fine_data), .req(fine_req),
    .in_flight(), .pending(fine_pending)
  );

  txc_toggle_send #(.WIDTH(10), .RESET(10'd128)) ki_port (
    .clk(pclk), .rst_n(presetn), .clear(ctrl_soft_rst),
    .write(write && paddr == KI), .wdata(pwdata[9:0]), .ack(ki_ack),
    .queued(ki_queued), .dirty(), .data(ki_data), .req(ki_req),
    .in_flight(), .pending(ki_pending)
  );

  txc_toggle_send #(.WIDTH(3), .MERGE(1'b1)) cmd_port (
    .clk(pclk), .rst_n(presetn), .clear(ctrl_soft_rst),
    .write(cmd_write), .wdata(pwdata[2:0]), .ack(cmd_ack),
    .queued(cmd_queued), .dirty(cmd_dirty), .data(cmd_data), .req(cmd_req),
    .in_flight(cmd_in_flight), .pending(cmd_pending)
  );

  // ── Watchdog ───────────────────────────────────────────────────────────────

  logic [3:0] beat_sync;
  logic [3:0] beat_last;
  logic [6:0] stall;

  txc_sync2 #(.WIDTH(4)) beat_port (.clk(pclk), .rst_n(presetn), .d(beat), .q(beat_sync));

  // 62 cycles here and two in beat_port: ref_lost comes 64 pclk cycles after
  // the count last moved, so hold, which ref_lost lowers, never waits longer
  localparam logic [6:0] STALL_LAST = 7'd62;

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      beat_last <= '0;
      stall     <= '0;
    end else if (beat_sync != beat_last) begin
      beat_last <= beat_sync;
      stall     <= '0;
    end else if (stall != STALL_LAST)
      stall <= stall + 1'b1;

  assign ref_lost = stall == STALL_LAST;

  // ── Supervisor ─────────────────────────────────────────────────────────────

  // A step that was running or still on its way when the reference stopped
  // is failed here, because the reference domain cannot report it.
  logic search_pending;
  logic norm_pending;
  logic clear_pending;
  logic lol_lost;
  logic band_fail_lost;
  logic norm_fail_lost;

  assign search_pending = snap_searching || search_write
                       || (cmd_dirty && cmd_queued[0]) || (cmd_in_flight && cmd_data[0]);
  assign norm_pending   = snap_normalizing || norm_write
                       || (cmd_dirty && cmd_queued[1]) || (cmd_in_flight && cmd_data[1]);
  assign clear_pending  = (cmd_dirty && cmd_queued[2]) || (cmd_in_flight && cmd_data[2]);

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      lol_lost       <= 1'b0;
      band_fail_lost <= 1'b0;
      norm_fail_lost <= 1'b0;
    end else begin
      lol_lost       <= ref_lost || (lol_lost && !clear_write && !ctrl_soft_rst);
      band_fail_lost <= (ref_lost && search_pending)
                     || (band_fail_lost && !search_write && !ctrl_soft_rst);
      norm_fail_lost <= (ref_lost && norm_pending)
                     || (norm_fail_lost && !norm_write && !ctrl_soft_rst);
    end

  // ── Read data ──────────────────────────────────────────────────────────────

  logic [8:0]  status;
  logic [15:0] gain_extended;
  logic [15:0] read_value;

  assign gain_extended = 16'($signed(snap_gain));

  // lock and lol from the reference domain are hidden while a clear_lol is
  // on its way, since they are stale until the snapshot shows it taken.
  assign status = {
    ref_lost,
    snap_slewing,
    (snap_lol && !clear_pending) || lol_lost || ref_lost,
    snap_lock && !clear_pending && !lol_lost && !ref_lost,
    snap_norm_fail || norm_fail_lost || (ref_lost && norm_pending),
    snap_norm_done,
    snap_band_fail || band_fail_lost || (ref_lost && search_pending),
    snap_band_done,
    !ref_lost && (snap_busy || cmd_pending || (ctrl_en && snap_off))
  };

  always_comb
    case (paddr)
      CTRL:    read_value = {10'd0, ctrl};
      STATUS:  read_value = {7'd0, status};
      BAND:    read_value = {9'd0, band_pending ? band_queued : snap_band};
      FINE:    read_value = {6'd0, fine_pending ? fine_queued : snap_fine};
      KI:      read_value = {6'd0, ki_pending ? ki_queued : snap_ki};
      COUNT:   read_value = {4'd0, snap_count};
      GAIN:    read_value = gain_extended;
      default: read_value = '0;
    endcase

  // Read data and the error are registered at the end of the setup phase,
  // so both are driven from flops in the access phase.
  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      prdata  <= '0;
      pslverr <= 1'b0;
    end else begin
      prdata  <= setup && !pwrite ? read_value : '0;
      pslverr <= setup && paddr[3];
    end

endmodule
