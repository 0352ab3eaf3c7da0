# ════════════════════════════════════════════════════════════════════════════
#  constraint.sdc         clocks, ports and crossings of txc_ctrl (ps, fF)
# ════════════════════════════════════════════════════════════════════════════

current_design txc_ctrl

# ── Clocks ────────────────────────────────────────────────────────────────

set ref_period  4000
set pclk_period 4000

create_clock -name ref  -period $ref_period  [get_ports ref_clk]
create_clock -name pclk -period $pclk_period [get_ports pclk]
create_clock -name fdiv -period $ref_period  [get_ports fdiv]

# In lock fdiv rises near the rising reference edge. The source latency
# places that edge anywhere within 500 ps of it.
set_clock_latency -source -early -500 [get_clocks fdiv]
set_clock_latency -source -late   500 [get_clocks fdiv]

# fdiv runs at up to 754 MHz while the band search times band 0 at ff in
# the 3.5 GHz mode, so the counter is also timed at 1250 ps. Only one of
# the two clocks is on the pin at a time. The second one is created once
# the tree is built, since the tree builder stops on two clocks at a pin.
set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]
if {$tree_built} {
  create_clock -name fdiv_fast -period 1250 -add [get_ports fdiv]
  set_clock_groups -physically_exclusive -group fdiv -group fdiv_fast
}

set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold  20 [all_clocks]

if {$tree_built} {
  set_propagated_clock [all_clocks]
}

# ── Derates ───────────────────────────────────────────────────────────────

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ── Ports ─────────────────────────────────────────────────────────────────

set apb_inputs  [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set core_outputs [get_ports {en divhold inj_en hold pdrst divsel[*] band[*] fine[*] lock lol}]
set detector_inputs [get_ports {early noedge tmo}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [all_inputs -no_clocks]
set_load 2.0 [all_outputs]

set_input_delay  -clock pclk -max [expr {0.4 * $pclk_period}] $apb_inputs
set_input_delay  -clock pclk -min 100 $apb_inputs
set_output_delay -clock pclk -max [expr {0.4 * $pclk_period}] $apb_outputs
set_output_delay -clock pclk -min 0 $apb_outputs

set_output_delay -clock ref -max 1000 $core_outputs
set_output_delay -clock ref -min 0 $core_outputs

# The detector's decisions and the window's time-out toggle change after
# the falling reference edge.
set_input_delay -clock ref -clock_fall -max 1000 $detector_inputs
set_input_delay -clock ref -clock_fall -min 200  $detector_inputs

# ── Crossings ─────────────────────────────────────────────────────────────
# Every crossing ends on a synchroniser's first stage and keeps a bound on
# its data path. Hold is not checked there, since the clocks have no phase
# relation. The handshake data, which is held still while its request
# crosses, stays timed against the clocks.

set count_first   [get_cells {fcount.sync.meta*}]
set ref_first     [get_cells {bridge.levels.meta* bridge.*_port.meta* bridge.snap_sync.meta*}]
set pclk_first    [get_cells {regs.snap_port.meta* regs.beat_port.meta*}]
set reset_first   [get_cells {ref_reset.stages* fdiv_reset.stages*}]

# Gray count: its bits must land within one count period of each other.
set_max_delay 1000 -ignore_clock_latency -from [get_clocks fdiv] -to $count_first
set_false_path -hold -from [get_clocks fdiv] -to $count_first

# Control levels, request toggles and the snapshot's acknowledge into ref.
set_max_delay 2000 -ignore_clock_latency -from [get_clocks pclk] -to $ref_first
set_false_path -hold -from [get_clocks pclk] -to $ref_first

# Snapshot request and the heartbeat's Gray code into PCLK.
set_max_delay 2000 -ignore_clock_latency -from [get_clocks ref] -to $pclk_first
set_false_path -hold -from [get_clocks ref] -to $pclk_first

# PRESETn and the soft reset clear the ref and fdiv reset synchronisers
# at any time; their release is synchronised there.
set_max_delay 2000 -ignore_clock_latency -from [get_clocks pclk] -to $reset_first
set_false_path -hold -from [get_clocks pclk] -to $reset_first

# ── Lock sampling ─────────────────────────────────────────────────────────

# The lock rule samples the count on the falling reference edge, half a
# period from fdiv's counting edge in lock. That path is timed as it is.

if {$tree_built} {
  # Gray count at the band search's rate, bounded as above.
  set_max_delay 1000 -ignore_clock_latency -from [get_clocks fdiv_fast] -to $count_first
  set_false_path -hold -from [get_clocks fdiv_fast] -to $count_first

  # Out of lock, while fdiv runs fast, the rule does not read the sample.
  set_false_path -from [get_clocks fdiv_fast] -to [get_cells {fcount.gray_fall*}]
}
