// ════════════════════════════════════════════════════════════════════════════
//  txc_sync.sv            synchronisers, toggle handshake and Gray code
// ════════════════════════════════════════════════════════════════════════════

// ── Two-flop synchroniser ──────────────────────────────────────────────────

module txc_sync2 #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= '0;
      q    <= '0;
    end else begin
      meta <= d;
      q    <= meta;
    end

endmodule

// ── Reset synchroniser ─────────────────────────────────────────────────────

module txc_reset_sync (
  input  logic clk,
  input  logic arst_n,
  output logic rst_n
);

  logic [1:0] stages;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) stages <= '0;
    else         stages <= {stages[0], 1'b1};

  assign rst_n = stages[1];

endmodule

// ── Toggle handshake, sending end ──────────────────────────────────────────

// Writes made while a transfer is in flight are queued and sent once the
// far side has taken the previous one, so the holding register never moves
// while the far side may sample it. MERGE ors queued writes together (for
// command bits) instead of keeping the last one.
module txc_toggle_send #(
  parameter int               WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET = '0,
  parameter bit               MERGE = 1'b0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             clear,
  input  logic             write,
  input  logic [WIDTH-1:0] wdata,
  input  logic             ack,
  output logic [WIDTH-1:0] queued,
  output logic             dirty,
  output logic [WIDTH-1:0] data,
  output logic             req,
  output logic             in_flight,
  output logic             pending
);

  logic launch;

  assign in_flight = req != ack;
  assign launch    = dirty && !in_flight;
  assign pending   = dirty || in_flight;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      queued <= RESET;
      dirty  <= 1'b0;
      data   <= RESET;
      req    <= 1'b0;
    end else if (clear) begin
      queued <= RESET;
      dirty  <= 1'b0;
      data   <= RESET;
      req    <= 1'b0;
    end else begin
      if (launch) begin
        data  <= queued;
        req   <= !req;
        dirty <= 1'b0;
        if (MERGE)
          queued <= '0;
      end
      if (write) begin
        queued <= (MERGE && !launch) ? queued | wdata : wdata;
        dirty  <= 1'b1;
      end
    end

endmodule

// ── Toggle handshake, receiving end ────────────────────────────────────────

module txc_toggle_receive (
  input  logic clk,
  input  logic rst_n,
  input  logic clear,
  input  logic req,
  output logic pulse,
  output logic ack
);

  logic req_sync;
  logic meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta     <= 1'b0;
      req_sync <= 1'b0;
      ack      <= 1'b0;
    end else if (clear) begin
      meta     <= 1'b0;
      req_sync <= 1'b0;
      ack      <= 1'b0;
    end else begin
      meta     <= req;
      req_sync <= meta;
      ack      <= req_sync;
    end

  assign pulse = req_sync != ack;

endmodule

// ── Gray code ──────────────────────────────────────────────────────────────

module txc_gray_encode #(
  parameter int WIDTH = 4
) (
  input  logic [WIDTH-1:0] binary,
  output logic [WIDTH-1:0] gray
);

  assign gray = binary ^ (binary >> 1);

endmodule

module txc_gray_decode #(
  parameter int WIDTH = 4
) (
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] binary
);

  for (genvar i = 0; i < WIDTH; i++) begin : g_bit
    assign binary[i] = ^gray[WIDTH-1:i];
  end

endmodule
