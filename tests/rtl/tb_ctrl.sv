// ════════════════════════════════════════════════════════════════════════════
//  tb_ctrl.sv             self-checking testbench for txc_ctrl
// ════════════════════════════════════════════════════════════════════════════

`timescale 1ps/1fs

module tb_ctrl;

  localparam real REF_PERIOD  = 4000.0;
  parameter  real PCLK_PERIOD = 10000.0;

  // Fine slope that moves fdiv by exactly 46 counts in 1024 cycles over 448
  // codes, so normalization reads a gain of exactly 92.
  localparam real FINE_SLOPE = 46.0 / (448.0 * 1024.0);

  localparam logic [3:0] CTRL   = 4'h0;
  localparam logic [3:0] CMD    = 4'h1;
  localparam logic [3:0] STATUS = 4'h2;
  localparam logic [3:0] BAND   = 4'h3;
  localparam logic [3:0] FINE   = 4'h4;
  localparam logic [3:0] KI     = 4'h5;
  localparam logic [3:0] COUNT  = 4'h6;
  localparam logic [3:0] GAIN   = 4'h7;

  localparam int BUSY      = 0;
  localparam int BAND_DONE = 1;
  localparam int BAND_FAIL = 2;
  localparam int NORM_DONE = 3;
  localparam int NORM_FAIL = 4;
  localparam int LOCK      = 5;
  localparam int LOL       = 6;
  localparam int REF_LOST  = 8;

  // ── Device under test ──────────────────────────────────────────────────────

  logic        pclk    = 1'b0;
  logic        presetn = 1'b1;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [3:0]  paddr   = '0;
  logic [15:0] pwdata  = '0;
  logic [15:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        ref_clk = 1'b0;
  logic        fdiv    = 1'b0;
  logic        early   = 1'b0;
  logic        noedge  = 1'b0;
  logic        tmo     = 1'b1;
  logic        en;
  logic        divhold;
  logic        inj_en;
  logic        hold;
  logic        pdrst;
  logic [1:0]  divsel;
  logic [6:0]  band;
  logic [9:0]  fine;
  logic        lock;
  logic        lol;

  txc_ctrl dut (.*);

  int failures;
  int checks;

  task automatic fail(input string what);
    failures++;
    if (failures <= 30)
      $display("FAIL t=%0t: %s", $time, what);
  endtask

  task automatic expect_value(input string what, input int got, input int want);
    checks++;
    if (got != want)
      fail($sformatf("%s = %0d, expected %0d", what, got, want));
  endtask

  task automatic expect_range(input string what, input int got, input int low, input int high);
    checks++;
    if (got < low || got > high)
      fail($sformatf("%s = %0d, expected %0d to %0d", what, got, low, high));
  endtask

  // ── Clocks ─────────────────────────────────────────────────────────────────

  bit  ref_run;
  bit  pclk_run;
  bit  fdiv_run;
  real fdiv_offset;
  real band_slope;
  real band_center;
  real fine_slope;
  real fine_center;

  always begin
    if (!ref_run) @(posedge ref_run);
    #(REF_PERIOD / 2.0) ref_clk = !ref_clk;
  end

  always begin
    if (!pclk_run) @(posedge pclk_run);
    #(PCLK_PERIOD / 2.0) pclk = !pclk;
  end

  int pclk_edges;

  always @(posedge pclk) pclk_edges++;

  // fdiv frequency over f_ref follows the band and fine codes on every edge
  function automatic real fdiv_ratio();
    return fdiv_offset + band_slope * (band_center - real'(int'(band)))
                       + fine_slope * (real'(int'(fine)) - fine_center);
  endfunction

  always begin
    if (!fdiv_run) @(posedge fdiv_run);
    #(REF_PERIOD / (2.0 * fdiv_ratio())) fdiv = !fdiv;
  end

  task automatic set_plant(input real offset, input real slope_band, input real center_band,
                           input real slope_fine, input real center_fine);
    fdiv_offset = offset;
    band_slope  = slope_band;
    band_center = center_band;
    fine_slope  = slope_fine;
    fine_center = center_fine;
  endtask

  // ── Detector stand-in ──────────────────────────────────────────────────────

  // A bang-bang plant around code target, driven 1 ns after each reference
  // edge; tmo rests high from time zero, so a first sample that made an
  // event would show in the count below
  bit follow;
  int target;
  int noedge_wanted;
  int timeouts_wanted;
  int timeouts_driven;
  int timeouts_seen;

  always @(posedge ref_clk) begin
    #1000;
    early  = follow && int'(fine) > target;
    noedge = noedge_wanted > 0;
    if (noedge_wanted > 0)
      noedge_wanted--;
    if (timeouts_wanted > 0) begin
      tmo = !tmo;
      timeouts_wanted--;
      timeouts_driven++;
    end
  end

  always @(posedge ref_clk)
    if (presetn && dut.capture.timeout_captured === 1'b1)
      timeouts_seen++;

  // tmo changes on the next edges, noedge high over noedge_edges
  task automatic time_out(input int edges, input int noedge_edges);
    noedge_wanted   = noedge_edges;
    timeouts_wanted = edges;
  endtask

  // ── APB ────────────────────────────────────────────────────────────────────

  task automatic apb_write(input logic [3:0] address, input logic [15:0] value);
    @(posedge pclk);
    #1000;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = address;
    pwdata  = value;
    @(posedge pclk);
    #1000;
    penable = 1'b1;
    #1000;
    if (pready !== 1'b1) fail("pready low in a write");
    if (pslverr !== address[3]) fail($sformatf("pslverr %b on a write to %0h", pslverr, address));
    @(posedge pclk);
    #1000;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_read(input logic [3:0] address, output logic [15:0] value);
    @(posedge pclk);
    #1000;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = address;
    @(posedge pclk);
    #1000;
    penable = 1'b1;
    #1000;
    value = prdata;
    if (pready !== 1'b1) fail("pready low in a read");
    if (pslverr !== address[3]) fail($sformatf("pslverr %b on a read of %0h", pslverr, address));
    if ($isunknown(prdata)) fail($sformatf("unknown read data from %0h", address));
    @(posedge pclk);
    #1000;
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  function automatic string register_name(input logic [3:0] address);
    return $sformatf("register %0h", address);
  endfunction

  task automatic expect_register(input logic [3:0] address, input int want);
    logic [15:0] value;
    apb_read(address, value);
    expect_value(register_name(address), int'(value), want);
  endtask

  task automatic read_status(output logic [15:0] status);
    apb_read(STATUS, status);
  endtask

  task automatic expect_status(input string what, input int bit_index, input bit want);
    logic [15:0] status;
    read_status(status);
    expect_value($sformatf("%s (STATUS bit %0d)", what, bit_index), int'(status[bit_index]), int'(want));
  endtask

  // Polls STATUS until busy is low, a bounded number of times
  task automatic wait_idle(input string what, output logic [15:0] status);
    for (int i = 0; i < 2000; i++) begin
      read_status(status);
      if (!status[BUSY]) return;
    end
    fail($sformatf("%s: busy never cleared", what));
  endtask

  task automatic command(input logic [15:0] bits, output logic [15:0] status);
    logic [15:0] first;
    apb_write(CMD, bits);
    read_status(first);
    checks++;
    if (!first[BUSY] && bits[1:0] != 0) fail("busy low on the read after a command");
    wait_idle("command", status);
  endtask

  // ── Normalization reference ────────────────────────────────────────────────

  task automatic expect_norm(input string what, input int count_high, input int gain,
                             input int ki, input int preset);
    int count_low;
    int num;
    int quotient;
    int ki_want;
    int preset_want;

    count_low   = count_high - gain;
    num         = (1024 - count_low) * 896;
    quotient    = (2 * (num < 0 ? -num : num) + gain) / (2 * gain);
    ki_want     = 8832 / gain;
    ki_want     = ki_want < 77 ? 77 : ki_want > 169 ? 169 : ki_want;
    preset_want = num < 0 ? 64 - quotient : 64 + quotient;
    preset_want = preset_want < 0 ? 0 : preset_want > 1023 ? 1023 : preset_want;
    expect_value({what, " KI"}, ki, ki_want);
    expect_value({what, " FINE"}, preset, preset_want);
  endtask

  task automatic normalize(input string what, output int count_high, output int gain,
                           output int ki, output int preset);
    logic [15:0] status;
    logic [15:0] value;
    command(16'h0002, status);
    expect_value({what, " norm_done"}, int'(status[NORM_DONE]), 1);
    expect_value({what, " norm_fail"}, int'(status[NORM_FAIL]), 0);
    apb_read(COUNT, value); count_high = int'(value);
    apb_read(GAIN, value);  gain       = int'($signed(value));
    apb_read(KI, value);    ki         = int'(value);
    apb_read(FINE, value);  preset     = int'(value);
    $display("%s normalization: COUNT %0d GAIN %0d KI %0d FINE %0d", what, count_high, gain, ki, preset);
    expect_norm(what, count_high, gain, ki, preset);
  endtask

  // ── Restart monitor ────────────────────────────────────────────────────────

  realtime hold_rise;
  realtime hold_fall;
  realtime pdrst_fall;
  realtime lock_rise;
  realtime band_changes [$];

  always @(posedge hold)  hold_rise  = $realtime;
  always @(negedge hold)  hold_fall  = $realtime;
  always @(negedge pdrst) pdrst_fall = $realtime;
  always @(posedge lock)  lock_rise  = $realtime;
  always @(band)          band_changes.push_back($realtime);

  // ── Cases ──────────────────────────────────────────────────────────────────

  logic [15:0] value;
  logic [15:0] status;
  int          cycles;
  int          count_high;
  int          gain;
  int          ki;
  int          preset;
  realtime     started;

  initial begin
    set_plant(1.0, 0.0, 64.0, 0.0, 512.0);

    // Reset with every clock idle
    #100 presetn = 1'b0;
    #1000;
    checks++;
    if ($isunknown(prdata) || $isunknown(pready) || $isunknown(pslverr) || $isunknown(en)
        || $isunknown(divhold) || $isunknown(inj_en) || $isunknown(hold) || $isunknown(pdrst)
        || $isunknown(divsel) || $isunknown(band) || $isunknown(fine) || $isunknown(lock)
        || $isunknown(lol))
      fail("unknown output after reset with idle clocks");
    expect_value("en after reset", en, 0);
    expect_value("divhold after reset", divhold, 1);
    expect_value("pdrst after reset", pdrst, 1);
    expect_value("inj_en after reset", inj_en, 0);
    expect_value("band after reset", band, 64);
    expect_value("fine after reset", fine, 512);
    expect_value("pready after reset", pready, 1);
    #1000 presetn = 1'b1;

    // Registers at reset, reference absent
    pclk_run = 1'b1;
    expect_register(CTRL, 0);
    expect_register(CMD, 0);
    expect_register(STATUS, 0);
    expect_register(BAND, 64);
    expect_register(FINE, 512);
    expect_register(KI, 128);
    expect_register(COUNT, 0);
    expect_register(GAIN, 0);
    expect_register(4'h8, 0);
    expect_register(4'hf, 0);

    for (int i = 0; i < 40; i++) begin
      read_status(status);
      if (status[REF_LOST]) break;
    end
    cycles = pclk_edges - 2;
    $display("pclk cycles from reset to ref_lost: %0d", cycles);
    expect_range("pclk cycles from reset to ref_lost", cycles, 64, 75);
    expect_value("busy with the reference absent", int'(status[BUSY]), 0);
    expect_value("lol with the reference absent", int'(status[LOL]), 1);

    // Writes and reads with the reference absent
    apb_write(CTRL, 16'h0018);
    expect_register(CTRL, 16'h0018);
    apb_write(BAND, 16'h002a);
    expect_register(BAND, 16'h2a);
    apb_write(KI, 16'h00c8);
    expect_register(KI, 200);

    // Reference starts
    ref_run     = 1'b1;
    #1234 fdiv_run = 1'b1;
    #200000;
    expect_status("ref_lost after the reference starts", REF_LOST, 0);
    expect_status("lol before clear_lol", LOL, 1);
    apb_write(CMD, 16'h0004);
    expect_status("lol after clear_lol", LOL, 0);
    expect_value("divsel", divsel, 3);
    expect_value("band follows BAND while off", band, 42);
    expect_register(BAND, 42);
    expect_register(KI, 200);
    apb_write(FINE, 16'd300);
    expect_register(FINE, 300);
    #100000;
    expect_register(FINE, 512);
    apb_write(CTRL, 16'h0000);
    apb_write(BAND, 16'd64);
    apb_write(KI, 16'd128);

    // Start-up
    apb_write(CTRL, 16'h0001);
    started = $realtime;
    expect_status("busy after en", BUSY, 1);
    wait_idle("start-up", status);
    expect_range("start-up time (ns)", int'(($realtime - started) / 1000.0), 1000, 1400);
    expect_value("en", en, 1);
    expect_value("divhold", divhold, 0);
    expect_register(FINE, 300);
    expect_value("fine is the preset in idle", fine, 300);
    apb_write(FINE, 16'd512);

    // Band search, fdiv at f_ref at every band: the first of equal counts wins
    command(16'h0001, status);
    expect_value("flat band_done", int'(status[BAND_DONE]), 1);
    expect_value("flat band_fail", int'(status[BAND_FAIL]), 0);
    expect_register(BAND, 0);
    expect_register(COUNT, 256);

    // Band search, 3 % a band, f_ref at band 40
    set_plant(1.0, 0.03, 40.0, 0.0, 512.0);
    band_changes.delete();
    command(16'h0001, status);
    checks++;
    if (band_changes.size() < 3)
      fail("band did not step in the search");
    else
      expect_value("band step interval (ps)", int'(band_changes[2] - band_changes[1]), 73 * 4000);
    expect_value("band_done", int'(status[BAND_DONE]), 1);
    expect_value("band_fail", int'(status[BAND_FAIL]), 0);
    expect_register(BAND, 40);
    expect_register(COUNT, 256);
    expect_value("band output after the search", band, 40);
    expect_value("fine output after the search", fine, 512);

    // Band search, 10 % fast at every band
    set_plant(1.1, 0.0, 64.0, 0.0, 512.0);
    command(16'h0001, status);
    expect_value("fast band_done", int'(status[BAND_DONE]), 1);
    expect_value("fast band_fail", int'(status[BAND_FAIL]), 1);
    apb_read(BAND, value);
    expect_range("fast BAND", int'(value), 126, 127);
    apb_read(COUNT, value);
    expect_range("fast COUNT", int'(value), 281, 282);

    // Gain normalization at the nominal gain
    apb_write(BAND, 16'd40);
    set_plant(1.0, 0.0, 64.0, FINE_SLOPE, 512.0);
    normalize("nominal", count_high, gain, ki, preset);
    expect_value("nominal GAIN", gain, 92);
    expect_value("nominal COUNT", count_high, 1070);
    expect_value("nominal KI", ki, 96);
    expect_value("nominal FINE", preset, 512);
    expect_value("fine output after normalization", fine, 512);

    // One count of the low code moves the preset by 896 / GAIN codes, so the
    // ranges below are the targets widened by that much.

    // Twice the gain with the target below code 64: KI at its floor
    set_plant(1.0, 0.0, 64.0, 2.0 * FINE_SLOPE, 30.0);
    normalize("steep", count_high, gain, ki, preset);
    expect_range("steep GAIN", gain, 183, 185);
    expect_value("steep KI", ki, 77);
    expect_range("steep FINE", preset, 24, 36);

    // Half the gain with the target high: KI at its ceiling
    set_plant(1.0, 0.0, 64.0, 0.5 * FINE_SLOPE, 900.0);
    normalize("shallow", count_high, gain, ki, preset);
    expect_range("shallow GAIN", gain, 45, 47);
    expect_value("shallow KI", ki, 169);
    expect_range("shallow FINE", preset, 878, 922);

    // No gain at all: KI and FINE kept
    set_plant(1.0, 0.0, 64.0, 0.0, 512.0);
    command(16'h0002, status);
    expect_value("flat norm_done", int'(status[NORM_DONE]), 1);
    expect_value("flat norm_fail", int'(status[NORM_FAIL]), 1);
    expect_register(GAIN, 0);
    expect_register(KI, 169);
    expect_register(FINE, preset);

    // Tracking start and lock, from 512 toward a plant at 700
    apb_write(FINE, 16'd512);
    apb_write(KI, 16'd128);
    follow = 1'b1;
    target = 700;
    apb_write(CTRL, 16'h0007);
    #4000000;
    checks++;
    if (lock_rise - hold_rise < 4000.0 * (256 + 100))
      fail($sformatf("lock %0d cycles after the restart, before the ramp settled",
                     int'((lock_rise - hold_rise) / 4000.0)));
    expect_value("hold width (ps)", int'(hold_fall - hold_rise), 4000);
    expect_value("pdrst release after hold (ps)", int'(pdrst_fall - hold_rise), 8000);
    expect_value("inj_en in tracking", inj_en, 1);
    expect_value("lock output", lock, 1);
    expect_status("lock", LOCK, 1);
    expect_status("lol in lock", LOL, 0);
    expect_range("fine in lock", int'(fine), 696, 704);

    // Wrong count sets lol
    set_plant(1.01, 0.0, 64.0, 0.0, 512.0);
    #2500000;
    expect_value("lol output after a wrong count", lol, 1);
    expect_value("lock output after a wrong count", lock, 0);
    expect_status("lol after a wrong count", LOL, 1);
    set_plant(1.0, 0.0, 64.0, 0.0, 512.0);
    apb_write(CMD, 16'h0004);
    #3000000;
    expect_value("lock after clear_lol", lock, 1);

    // Time-outs in lock. noedge held without a tmo change counts nothing,
    // one tmo change is one miss however long noedge stays high, and a
    // second miss within 256 cycles sets lol.
    time_out(0, 10);
    #100000;
    expect_value("misses after noedge alone", int'(dut.lockdet.misses), 0);
    expect_value("lol after noedge alone", lol, 0);
    time_out(1, 3);
    #200000;
    expect_value("misses after one time-out with noedge over three edges",
                 int'(dut.lockdet.misses), 1);
    expect_value("lol after one time-out with noedge over three edges", lol, 0);
    expect_value("lock after one time-out with noedge over three edges", lock, 1);
    #1100000;
    expect_value("misses a window after the time-out", int'(dut.lockdet.misses), 0);
    time_out(1, 1);
    #200000;
    expect_value("lol after one time-out", lol, 0);
    time_out(1, 1);
    #100000;
    expect_value("lol after a second time-out 50 cycles later", lol, 1);
    apb_write(CMD, 16'h0004);
    #3000000;
    expect_value("lock after clear_lol", lock, 1);

    // Time-outs in consecutive cycles are one miss; a fourth in a row sets lol
    time_out(3, 3);
    #100000;
    expect_value("misses after three time-outs in a row", int'(dut.lockdet.misses), 1);
    expect_value("lol after three time-outs in a row", lol, 0);
    #1100000;
    time_out(4, 4);
    #100000;
    expect_value("lol after four time-outs in a row", lol, 1);
    apb_write(CMD, 16'h0004);

    // Reference stops in lock
    #3000000;
    expect_value("lock before the stop", lock, 1);
    ref_run = 1'b0;
    repeat (80) @(posedge pclk);
    read_status(status);
    expect_value("STATUS.lock with the reference stopped", int'(status[LOCK]), 0);
    expect_value("STATUS.lol with the reference stopped", int'(status[LOL]), 1);
    expect_value("inj_en with the reference stopped", inj_en, 0);
    ref_run = 1'b1;
    #500000;
    expect_value("inj_en after the reference returns", inj_en, 1);
    expect_value("lol output after the reference returns", lol, 1);
    expect_value("lock output after the reference returns", lock, 0);
    apb_write(CMD, 16'h0004);
    expect_status("lol after clear_lol in tracking", LOL, 0);

    // Tracking stopped keeps the filter's code as the preset
    apb_write(CTRL, 16'h0001);
    #100000;
    expect_value("inj_en after tracking", inj_en, 0);
    expect_value("lock after tracking", lock, 0);
    apb_read(FINE, value);
    expect_range("FINE after tracking", int'(value), 696, 704);

    // A plant beyond the fine span drives the filter to its rail
    target = 1100;
    apb_write(CTRL, 16'h0007);
    #3000000;
    expect_value("fine at the rail", fine, 1023);
    expect_value("lol output at the rail", lol, 1);
    expect_value("lock output at the rail", lock, 0);
    expect_status("lol at the rail", LOL, 1);
    apb_write(CTRL, 16'h0001);
    apb_write(CMD, 16'h0004);
    follow = 1'b0;

    // Reference stops during a band search
    apb_write(CMD, 16'h0001);
    #2000000;
    ref_run = 1'b0;
    cycles  = pclk_edges;
    for (int i = 0; i < 40; i++) begin
      read_status(status);
      if (status[REF_LOST]) break;
    end
    cycles = pclk_edges - 2 - cycles;
    $display("pclk cycles from the stop to ref_lost: %0d", cycles);
    expect_range("pclk cycles from the stop to ref_lost", cycles,
                 63 - int'(16.0 * REF_PERIOD / PCLK_PERIOD), 72);
    expect_value("busy after the stop", int'(status[BUSY]), 0);
    expect_value("band_fail after the stop", int'(status[BAND_FAIL]), 1);
    expect_value("lol after the stop", int'(status[LOL]), 1);
    expect_value("lock after the stop", int'(status[LOCK]), 0);

    ref_run = 1'b1;
    #500000;
    expect_status("ref_lost after the restart", REF_LOST, 0);
    expect_status("lol held after the restart", LOL, 1);
    apb_write(CMD, 16'h0004);
    expect_status("lol after clear_lol", LOL, 0);

    // Soft reset
    apb_write(CTRL, 16'h0021);
    #100000;
    apb_write(CTRL, 16'h0001);
    expect_register(BAND, 64);
    expect_register(KI, 128);
    wait_idle("start-up after soft reset", status);
    expect_value("band_done after soft reset", int'(status[BAND_DONE]), 0);
    expect_register(FINE, 512);
    expect_register(COUNT, 0);

    expect_value("time-out events against tmo changes", timeouts_seen, timeouts_driven);

    $display("tb_ctrl checks = %0d", checks);
    $display("tb_ctrl failures = %0d", failures);
    if (failures == 0)
      $display("PASS tb_ctrl");
    else
      $display("FAIL tb_ctrl");
    $finish;
  end

  initial begin
    #2000000000;
    $display("FAIL tb_ctrl: time-out");
    $finish;
  end

endmodule
