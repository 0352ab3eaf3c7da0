// ════════════════════════════════════════════════════════════════════════════
//  tb_filter.sv           self-checking testbench for txc_filter
// ════════════════════════════════════════════════════════════════════════════

`timescale 1ps/1ps

module tb_filter;

  localparam int PERIOD   = 4000;
  localparam int SETTLE   = 700;
  localparam int WINDOWS  = 4096;
  localparam int ACC_TOP  = 262143;
  localparam int ACC_MID  = 512 * 256 + 128;

  // ── Device under test ──────────────────────────────────────────────────────

  logic       clk    = 1'b0;
  logic       rst_n  = 1'b1;
  logic       track  = 1'b0;
  logic       load   = 1'b0;
  logic [9:0] preset = '0;
  logic [9:0] ki     = '0;
  logic       early  = 1'b0;
  logic       noedge = 1'b0;
  logic [9:0] fine;
  logic       slewing;
  logic       rail;

  txc_filter dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // ── Window history ─────────────────────────────────────────────────────────

  // Index n is the clock edge after which the inputs of window n are driven.
  int   edge_index;
  int   acc_history     [WINDOWS];
  bit   track_history   [WINDOWS];
  bit   load_history    [WINDOWS];
  bit   early_history   [WINDOWS];
  bit   noedge_history  [WINDOWS];

  int   failures;
  int   checks;

  // Icarus 13 returns 1 from $isunknown on a concatenation, so every output
  // is tested on its own.
  function automatic bit outputs_unknown();
    return $isunknown(fine) || $isunknown(slewing) || $isunknown(rail);
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL edge %0d t=%0t: %s", edge_index, $time, what);
  endtask

  // ── Reference model ────────────────────────────────────────────────────────

  bit model_on;
  int model_acc;
  int model_run;
  int model_quiet;
  bit model_last;
  int model_rail;
  int last_reversal;

  task automatic model_reset();
    model_acc     = ACC_MID;
    model_run     = 0;
    model_quiet   = 0;
    model_last    = 0;
    model_rail    = 0;
    last_reversal = -1000;
  endtask

  // Edge m applies the decision of window m-2 with the ki present at edge m.
  task automatic model_edge(input int m);
    int  n;
    bit  tracking;
    bit  valid;
    bit  reversal;
    int  step;
    int  old_fine;

    n        = m - 2;
    tracking = track_history[n] && !load_history[n];
    valid    = tracking && !noedge_history[n];
    old_fine = model_acc >> 8;

    if (!tracking || (old_fine != 0 && old_fine != 1023))
      model_rail = 0;
    else if (model_rail < 32)
      model_rail++;

    if (load_history[m - 1]) begin
      model_acc     = preset * 256 + 128;
      model_run     = 0;
      model_quiet   = 0;
      last_reversal = -1000;
    end else if (!tracking) begin
      model_run     = 0;
      model_quiet   = 0;
      last_reversal = -1000;
    end else begin
      reversal = valid && model_run > 0 && early_history[n] != model_last;
      if (valid) begin
        model_run = reversal ? 1 : (model_run > 16 ? model_run : model_run + 1);
        step = (model_run > 16 && model_quiet == 0) ? 4 * ki : ki;
        model_acc += early_history[n] ? -step : step;
        if (model_acc < 0)       model_acc = 0;
        if (model_acc > ACC_TOP) model_acc = ACC_TOP;
        model_last = early_history[n];
      end
      if (reversal) begin
        model_quiet   = 64;
        last_reversal = m;
      end else if (model_quiet > 0) begin
        model_quiet--;
      end
    end
  endtask

  // ── Window driver ──────────────────────────────────────────────────────────

  task automatic window(input bit is_track, input bit is_early,
                        input bit is_noedge = 1'b0, input bit is_load = 1'b0);
    @(posedge clk);
    edge_index++;
    #1;
    acc_history[edge_index] = dut.acc;

    if (outputs_unknown())
      fail("unknown output");
    if (model_on) begin
      model_edge(edge_index);
      checks++;
      if (dut.acc !== model_acc)
        fail($sformatf("acc %0d, model %0d", dut.acc, model_acc));
      if (slewing !== (model_run > 16))
        fail($sformatf("slewing %b, model run %0d", slewing, model_run));
      if (rail !== (model_rail == 32))
        fail($sformatf("rail %b, model count %0d", rail, model_rail));
      if (acc_history[edge_index] - acc_history[edge_index - 1] == -4 * ki
          || acc_history[edge_index] - acc_history[edge_index - 1] == 4 * ki)
        if (ki != 0 && edge_index - last_reversal <= 64)
          fail($sformatf("gear %0d edges after a reversal",
                         edge_index - last_reversal));
    end

    #(SETTLE - 1);
    track  = is_track;
    early  = is_early;
    noedge = is_noedge;
    load   = is_load;
    track_history[edge_index]  = is_track;
    early_history[edge_index]  = is_early;
    noedge_history[edge_index] = is_noedge;
    load_history[edge_index]   = is_load;
  endtask

  task automatic load_preset(input int code, input int gain);
    preset = code;
    ki     = gain;
    repeat (3) window(1'b0, 1'b0, 1'b0, 1'b1);
    window(1'b0, 1'b0);
  endtask

  function automatic int step_at(input int m);
    return acc_history[m] - acc_history[m - 1];
  endfunction

  // ── Cases ──────────────────────────────────────────────────────────────────

  int start;
  int reversal_edge;
  int gear_edge;

  initial begin
    model_reset();

    // Reset asserted between clock edges
    #100 rst_n = 1'b0;
    #100;
    if (outputs_unknown() || fine !== 10'd512)
      fail("outputs after asynchronous reset");
    repeat (3) window(1'b0, 1'b0);
    rst_n = 1'b1;
    repeat (3) window(1'b0, 1'b0);
    model_on = 1'b1;

    // Ramp at ki, then 4*ki after 16 decisions
    load_preset(800, 64);
    start = edge_index + 1;
    repeat (40) window(1'b1, 1'b1);
    if (acc_history[start + 1] != 800 * 256 + 128)
      fail("acc moved one edge after the first decision");
    for (int m = start + 2; m <= start + 17; m++)
      if (step_at(m) != -64) fail($sformatf("ramp step %0d at edge %0d", step_at(m), m));
    for (int m = start + 18; m <= start + 39; m++)
      if (step_at(m) != -256) fail($sformatf("geared step %0d at edge %0d", step_at(m), m));
    if (acc_history[start + 17] >> 8 != 796)
      fail("fine after 16 decisions");

    // Latency of a single reversed decision
    load_preset(500, 64);
    repeat (8) window(1'b1, 1'b0);
    start = edge_index + 1;
    window(1'b1, 1'b1);
    repeat (4) window(1'b1, 1'b0);
    if (step_at(start + 1) <= 0) fail("step before the decision edge");
    if (step_at(start + 2) != -64) fail("reversed step not at edge n+2");
    if (step_at(start + 3) <= 0) fail("step after the decision edge");

    // Missing edges give no step and keep the run
    load_preset(300, 64);
    start = edge_index + 1;
    repeat (10) window(1'b1, 1'b0);
    repeat (5) window(1'b1, 1'b1, 1'b1);
    repeat (10) window(1'b1, 1'b0);
    for (int m = start + 12; m <= start + 16; m++)
      if (step_at(m) != 0) fail($sformatf("step %0d on a missing edge", step_at(m)));
    if (step_at(start + 22) != 64 || step_at(start + 23) != 256)
      fail("noedge cycles changed the run count");

    // Gear held off after a reversal
    load_preset(200, 32);
    repeat (20) window(1'b1, 1'b0);
    reversal_edge = edge_index + 3;
    window(1'b1, 1'b1);
    repeat (100) window(1'b1, 1'b0);
    gear_edge = 0;
    for (int m = reversal_edge + 1; m <= reversal_edge + 100; m++)
      if (gear_edge == 0 && step_at(m) == 128) gear_edge = m;
    if (gear_edge != reversal_edge + 1 + 65)
      fail($sformatf("gear returned %0d edges after the reversal", gear_edge - reversal_edge));
    for (int i = 0; i < 300; i++)
      window(1'b1, (i % 7) < 3, i % 11 == 5);

    // Rails
    load_preset(1020, 1023);
    repeat (50) window(1'b1, 1'b0);
    if (fine !== 10'd1023 || dut.acc !== 18'h3ffff) fail("upper rail");
    if (rail !== 1'b1) fail("rail flag at 1023");
    load_preset(3, 1023);
    repeat (50) window(1'b1, 1'b1);
    if (fine !== 10'd0 || dut.acc !== 18'h0) fail("lower rail");
    if (rail !== 1'b1) fail("rail flag at 0");
    repeat (5) window(1'b1, 1'b0);
    if (rail !== 1'b0) fail("rail flag held after leaving the rail");

    // Tracking stopped
    window(1'b0, 1'b1);
    repeat (4) window(1'b0, 1'b1);
    if (step_at(edge_index) != 0) fail("step while not tracking");

    // Reset in the middle of tracking
    load_preset(700, 200);
    repeat (30) window(1'b1, 1'b1);
    #300 rst_n = 1'b0;
    #10;
    model_on = 1'b0;
    if (outputs_unknown() || fine !== 10'd512 || slewing || rail)
      fail("outputs after reset while tracking");
    repeat (2) window(1'b1, 1'b1);
    rst_n = 1'b1;
    repeat (3) window(1'b0, 1'b0);
    if (fine !== 10'd512) fail("fine moved during reset release");

    $display("tb_filter checks = %0d", checks);
    $display("tb_filter failures = %0d", failures);
    if (failures == 0)
      $display("PASS tb_filter");
    else
      $display("FAIL tb_filter");
    $finish;
  end

endmodule
