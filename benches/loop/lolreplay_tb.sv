// ════════════════════════════════════════════════════════════════════════════
//  lolreplay_tb.sv        lock detector fed with a run's window levels
// ════════════════════════════════════════════════════════════════════════════

`timescale 1ps/1ps

module lolreplay_tb;

  localparam int PERIOD = 4000;
  localparam int DRIVE  = 1000;
  localparam int CLEAN  = 300;
  localparam int AFTER  = 20;

  // ── Device under test ──────────────────────────────────────────────────────

  logic        clk        = 1'b0;
  logic        rst_n      = 1'b0;
  logic        enter      = 1'b0;
  logic        tracking   = 1'b0;
  logic        noedge     = 1'b0;
  logic        tmo        = 1'b0;
  logic [11:0] count_fall = '0;
  logic        early_captured;
  logic        noedge_captured;
  logic        timeout_captured;
  logic        lock;
  logic        lol;

  txc_capture capture (
    .clk, .rst_n, .early(1'b0), .noedge, .tmo,
    .early_captured, .noedge_captured, .timeout_captured
  );

  txc_lockdet lockdet (
    .clk, .rst_n, .enter, .tracking, .clear(1'b0), .ref_lost(1'b0),
    .fine(10'd512), .rail(1'b0), .noedge(noedge_captured), .timeout(timeout_captured),
    .count_fall, .lock, .lol
  );

  always #(PERIOD / 2) clk = !clk;

  // one fdiv edge a reference cycle, as in lock
  always @(negedge clk) count_fall <= count_fall + 1'b1;

  // ── Counts over the replay ─────────────────────────────────────────────────

  bit counting;
  int misses;
  int events;

  always @(posedge clk)
    if (counting) begin
      events += timeout_captured;
      misses += lockdet.missed && !lol;
    end

  // ── Replay ─────────────────────────────────────────────────────────────────

  task automatic drive(input bit noedge_level, input bit tmo_level);
    @(posedge clk);
    #DRIVE;
    noedge = noedge_level;
    tmo    = tmo_level;
  endtask

  string path;
  int    file;
  int    noedge_level;
  int    tmo_level;
  int    entries;

  initial begin
    if (!$value$plusargs("levels=%s", path)) $fatal(1, "no +levels");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    if ($fscanf(file, "%d %d\n", noedge_level, tmo_level) != 2) $fatal(1, "no first level");

    // lock on clean cycles, tmo resting at the first entry's level
    tmo = tmo_level[0];
    repeat (3) @(posedge clk);
    #DRIVE rst_n = 1'b1;
    @(posedge clk);
    #DRIVE enter = 1'b1;
    @(posedge clk);
    #DRIVE enter = 1'b0;
    tracking = 1'b1;
    repeat (CLEAN) drive(1'b0, tmo_level[0]);
    $display("lock_before %0d", lock);

    counting = 1'b1;
    do begin
      drive(noedge_level[0], tmo_level[0]);
      entries++;
    end while ($fscanf(file, "%d %d\n", noedge_level, tmo_level) == 2);
    $fclose(file);
    repeat (AFTER) drive(1'b0, tmo_level[0]);
    @(posedge clk);
    #DRIVE;

    $display("entries %0d", entries);
    $display("events %0d", events);
    $display("misses %0d", misses);
    $display("lol %0d", lol);
    $finish;
  end

endmodule
