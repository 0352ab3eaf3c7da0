.. ════════════════════════════════════════════════════════════════════════════
..  datasheet.rst          spurguard-txclock datasheet
.. ════════════════════════════════════════════════════════════════════════════

spurguard-txclock datasheet
===========================

1 Design
--------

spurguard-txclock multiplies a 250 MHz reference by 14, 16 or 18 and gives complementary 3.5, 4.0 or 4.5 GHz clocks to a half-rate 8 Gb/s serializer. A five-stage current-starved ring is injection-locked by edge replacement. Once every reference period the window opens around the ring's edge at node A (p4), and the injection stage, out = NOT((A OR W) AND J), makes the next edge from the reference instead of from A. A is never forced, so the bang-bang detector's replica of the injection stage's A path, driven by A with the same loads, makes the edge that the free-running ring would have made, and the detector compares it with the injected edge at out. The integral filter moves the 10-bit fine DAC until the free-running ring meets the reference, and a 7-bit capacitor bank sets the band.

The bias core forces 0.3·VDD across a resistor, so the ring current is proportional to VDD/R. The ring's fast end is current-limited: each stage has 32-fin lvt switches and starving arrays of 100 (pmos) and 80 (nmos) units against bias diodes of 12, so about 0.1 V falls across a switch and the starving current sets the edge at every corner. The bank's capacitance sets the slow bands, and the ring's speed follows 1/(R·C). The fine DAC is an R-2R ladder between the rails whose output sits on the bias's vbp diode, so its current also scales as VDD/R and the fine span is a fixed share of the ring current.

The window is armed once for each rising tc, about one UI before A rises. J falls with A's fall, W rises a gate after p1 falls, about 0.2 UI before A, once out has risen, W falls with A's rise, and J rises on the rising reference edge or at a time-out starved from the ring's bias. The close is armed from tc's rise, so a rising reference edge that comes before the open is kept and closes the window two gates after it opens. A reference that comes before W's rise waits for W and is injected at W's rise, so one injection shortens a cycle by at most about 0.2 UI and no half-period of out falls below a quarter of the period. A falling reference edge, or one already high at tc's rise, does nothing.

A time-out leaves the ring late by its own length, about 0.4 UI after A, which stretches that cycle's half-period to about 0.9 of the period. The next reference then comes early and inside the capture range, and one or two injections at W's rise bring the ring back into phase. The ring is never held standing. The time-out's current follows the mode's N through two switched legs, so its length is about the same share of a UI in every mode. Each time-out also toggles tmo, so the logic counts time-outs once each, however long noedge stays set.

Every figure below names its run and comes from the schematic (transistors). Figures at tt, ss and ff are from the benches that sign-off runs (``signoff run signoff/txclock.toml``), run here one corner at a time with the command given. Every row of the specification that is not met yet stands in ``signoff/pending``.

2 Blocks and ports
------------------

Every leaf block is one subcircuit under ``ip/spice``. ``txc_ring`` and ``txc_core`` are the levels above them. The table lists each leaf with its transistor instances (an m-array counted once).

.. list-table::
   :header-rows: 1
   :widths: 16 42 10 32

   * - Block
     - Ports
     - Devices
     - Function
   * - txc_refrx
     - refin ref vdd vss
     - 8
     - AC-coupled self-biased inverter and three sharpening stages
   * - txc_bias
     - en vbn vbp vdd vss
     - 21
     - 0.3·VDD over Rset, error amplifier, start-up released once I0 flows, enable
   * - txc_stage
     - in out vbn vbp vdd vss
     - 4
     - current-starved inverter, 32-fin lvt switches, starving arrays m = 100 and 80 at l = 40 nm
   * - txc_injstage
     - a w j out vbn vbp vdd vss
     - 8
     - out = NOT((a OR w) AND j), starving arrays four times the stage's
   * - txc_capbank
     - node b6..b0 vdd vss
     - 7
     - 0.3 fF step, b6 to b3 from equal cells of eight steps, b2 to b0 single cells
   * - txc_finedac
     - f9..f0 iout vdd vss
     - 20
     - R-2R ladder, R = 56 kΩ, binary-scaled leg drivers
   * - txc_div
     - ck divsel1 divsel0 hold tc fdiv vdd vss
     - 93
     - TSPC ÷2 prescaler with slvt q pull-down, ÷7/8/9 TSPC counter whose every state runs into its loop, tc from q and a settled decode
   * - txc_window
     - tc out a p1 p2 ref inj_en hold ds1 ds0 w j timely tmo vbn vbp vdd vss
     - 114
     - arm from tc, open on A unless the reference came first, close on the rising reference edge or a starved, regenerative time-out switched with the mode, W a gate after p1 falls, tmo toggled by every time-out
   * - txc_bbpd
     - a out j timely rst b6..b0 q noedge vbn vbp vdd vss
     - 84
     - replica of the injection stage's A path with the band's bank and p0's loads, so that out is compared with the edge A alone would have made; J delayed about 0.3 UI by starved stages enables two matched gates into a cross-coupled arbiter and an output latch; noedge latched from the time-out flag until the next open
   * - txc_outbuf
     - tap_p tap_n ckp ckn vdd vss
     - 16
     - inverters from p1 and p2, latch with twice the pull-up on pa as on na, drivers of two-fin units, cross-coupled pair

The ports differ from the plan in four places. The fine DAC has no vbn port, because its weights come from the ladder between the rails. The window has vbn and vbp, since its time-out is starved from the ring's bias, and it reads out (p0), p1 and p2 besides A, to keep out's load, to set W once out has risen and to arm before A falls, and divsel, to switch its time-out's current with the mode. It gives ``timely``, low once its time-out has fired, which sets the detector's noedge latch in place of W, and ``tmo``, which toggles at every time-out so that the logic counts time-outs once each. The core brings the divider's hold out as its own pin, divhold, because the start-up sequencer releases the divider once at power-up while the window's hold serves the tracking restart.

Each ring node carries its stage's input, its band bank and 1 fF of route. Dummy inverters in ``txc_core`` bring p0, p1 and p3 close to the loads of p2 (divider and buffer) and p4 (window, detector and the injection stage's a input).

3 Tuning and coverage
---------------------

The blocks bench (``benches/blocks/blocks.py``, signoff bench ``blocks``, ``make blocks CORNER=c``) measures the ring inside ``txc_core`` with every tap load, the band and code bits stepped through 1 kΩ sources during one transient. A coarse pass times bands 0, 16, 32, 48, 64, 96 and 127, then every band that may lie within 3.5 to 4.5 GHz is timed at codes 0, 512 and 1023, and the band nearest 4.0 GHz is timed on both sides of every major carry for the model's table. The table gives the figures at each corner from the signoff run of ``.ci/run`` on a clean clone of 939dc71, except the rows that name another run.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (blocks bench)
     - tt
     - ss
     - ff
     - Limit
   * - Slowest band, fine 0 (ring_fmin_ghz)
     - 1.55 GHz
     - 1.03 GHz
     - 2.42 GHz
     - ≤ 3.5 GHz
   * - Band 0, fine 1023 (ring_fmax_ghz)
     - 7.97 GHz
     - 6.32 GHz
     - 9.92 GHz
     - ≥ 4.5 GHz (4.72 designed)
   * - Bands in use, 3.5 to 4.5 GHz
     - 21 to 48
     - 9 to 25
     - 47 to 94
     -
   * - Least overlap of adjacent bands in use (band_overlap_pct)
     - 84.1 %
     - 69.7 %
     - 91.2 %
     - ≥ 25 % (50 % designed)
   * - Smaller fine span about mid, worst band in use (fine_span_pct)
     - 6.1 %
     - 4.5 %
     - 7.2 %
     - ≥ 3 % (4 % designed)
   * - Band 32 at fine 512 (CI run of 5ce2302, not printed since)
     - 4.18 GHz
     - 2.94 GHz
     - 5.97 GHz
     -
   * - Lowest and highest duty of ckp and ckn over 16 seeds at three bands (duty_min_pct, duty_max_pct; signoff run of ``.ci/run`` on a clean clone of ecb1622)
     - 48.4 to 51.2 %
     - 48.0 to 52.1 %
     - 48.3 to 51.6 %
     - 45 to 55 %
   * - ckp alone; ckn alone (the same runs)
     - 48.4 to 51.1 %; 49.0 to 51.2 %
     - 48.5 to 52.1 %; 48.0 to 50.9 %
     - 48.3 to 50.5 %; 49.7 to 51.6 %
     -
   * - Duty sigma over the seeds, the larger output's (the same runs)
     - 0.66 %
     - 0.86 %
     - 0.52 %
     - ≤ 0.8 %
   * - Largest fine DAC DNL at the four major carries over 16 seeds (dac_dnl_lsb)
     - 0.09 LSB
     - 0.11 LSB
     - 0.08 LSB
     - ≤ 1 LSB
   * - Detector part's delta over 16 seeds, least and most (outside CI, run on 3f8862d, before the lvt j device)
     - −1.49 to +2.81 ps
     - −1.38 to +4.50 ps
     - −1.19 to +1.86 ps
     - abs ≤ 1 ps nominal
   * - Detector part's delta sigma (outside CI, run on 3f8862d, before the lvt j device)
     - 1.09 ps
     - 1.47 ps
     - 0.80 ps
     - ≤ 0.8 ps
   * - CPU of the bench with its ring, duty, DAC, short injection sweep, injection-path, noise and model parts (cpu_minutes); wall time in CI
     - 72.2 min; 64.2 min
     - 65.1 min; 67.9 min
     - 88.7 min; 71.5 min
     - 15 min a corner wall time

The detector part drives ``txc_bbpd``, with its replica's banks at the 4.0 GHz mode's band, and two copies of ``txc_injstage`` from one ring stage on the bias block's own currents, with the wire loads on each node, and bisects the delay between A and J for an even decision; delta is that threshold plus the two copies' J-to-out less A-to-out delays. Its figures above come from ``blocks.py --corner c --parts delta`` on commits aec4828 (tt), 4405e07 (ss) and aa4d965 (ff), whose circuits are those before e9546a4 made the injection stage's j device and its replica copy lvt (not rerun since), with a mean delta of +0.80, +1.58 and +0.52 ps and a mean θ of −2.58, −4.63 and −0.69 ps. The part costs 13 to 17 CPU minutes a corner and runs outside CI for its time (``detector_sigma`` in ``signoff/pending``). Its delta does not reproduce the closed loop (section 6), where the ring's own nodes and the window's loads set the edges; the sigma at tt and ss is listed in ``signoff/pending``.

Mismatch is a 10 mV threshold sigma on every transistor, delvtrand drawn per instance from seeds 1 to 16, and 10 mV/√m for an instance with m. The ring bench (``benches/ring/tuning.py``) gave the coverage at the crossings below on the ring before the injection stage's J and W devices were resized (``tuning.py --corner c --at ... --bands 0,127 --codes 0,512,1023``). The table gives band 0 at full code, band 127 at code 0 and the coarse range at code 512, in GHz.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Band 0, fine 1023
     - Band 127, fine 0
     - Coarse range
     - Fine span −/+ (%)
   * - tt
     - 8.60
     - 1.56
     - 4.79
     - −7.1 / +6.2
   * - ss
     - 6.57
     - 0.97
     - 5.77
     - −6.9 / +5.7
   * - ff
     - 10.93
     - 2.48
     - 3.78
     - −7.7 / +6.9
   * - ss at −40 °C
     - 6.72
     - 0.99
     - 5.88
     - −5.6 / +5.2
   * - ff at 105 °C and 0.665 V
     - 9.50
     - 2.25
     - 3.73
     - −6.3 / +5.4
   * - ss, rscale = cscale = 0.8
     - 7.62
     - 1.68
     - 4.10
     - −5.1 / +4.1
   * - ff, rscale = cscale = 1.2
     - 8.41
     - 1.31
     - 5.34
     - −8.9 / +8.4

Band 0 at full code is at least 6.57 GHz at the slowest corner or crossing (4.72 GHz budgeted) and band 127 at code 0 at most 2.48 GHz at the fastest (3.33 GHz budgeted). The speed spread at a fixed code over the corners and crossings is 2.58 (2.7 budgeted). Bank steps are 0.84 to 1.20 times the mean, the largest 2.8 %. The fine span at tt is wider than the ±5 % planned, because the ladder is sized so that ss with fast passives still reaches 4 %. ``make tuning-corners`` runs the blocks bench's ring part at tt, ss and ff and draws ``doc/plots/tuning_corners.png`` with ``benches/ring/plot_corners.py``. The committed plot was drawn from the ``params.json`` tables of the blocks bench at tt, ss and ff in the CI run on commit b31e875, by an earlier form of the script that labelled the frequency axis at 1 and 10 GHz only and gave the grey band (the 3.5 to 4.5 GHz output range) no legend entry. It has not been redrawn with the present script, which ``make tuning-corners`` runs.

.. image:: plots/tuning_corners.png

4 Window capture
----------------

The window sweep (``benches/window/window.py``, ``make window CORNER=c``, and the blocks bench's window part in the 4.0 GHz mode) runs the whole core with the fine code at 512 and the band nearest the mode. After two windows that set a fixed reference grid, each swept offset is one event: one reference edge moved early or late, or left out, with the reference back on its grid until the ring is back in phase. Every window is classed as a capture (J closes from the reference and out follows J), a bounded injection (the reference came before W and out follows W's rise), a time-out (noedge set and tmo toggled) or neither, and each event prints ckp's and ckn's shortest and longest half-periods against the free period until the ring is back in phase. The short sweep moves one edge by +0.08, +0.2 and +0.3 UI and by −0.3 and −0.6 UI, and leaves one out. The fixed code leaves the ring up to 3 % off its mode, so the periods until J is back within 5 ps of A are read on a ring that drifts and are longer than in the loop.

The table below gives the short sweep at ff on e44dba3 (``window.py --corner ff --modes 3.5 --offsets short``, and ``--modes 4.0``), except the half-periods, which come from the same sweep in both modes on a004fd4 with the output buffer of 932d214 (``window.py --corner ff --modes 3.5,4.0 --offsets short``), whose other figures agree with the table's. The sweeps at tt and ss in both extreme modes ran on 1de82cf, whose W device was rvt with 20 fins and whose timely was gated by the open, and are not repeated on this revision (``window_full_sweep`` in ``signoff/pending``). The blocks bench's short sweep in the 4.0 GHz mode runs at every corner in CI.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - ff, 3.5 GHz (band 81, 3.586 GHz)
     - ff, 4.0 GHz (band 71, 3.889 GHz)
   * - References taken (UI)
     - −0.60 to +0.23
     - −0.60 to +0.21
   * - W's rise before A (UI)
     - 0.230
     - 0.226
   * - Time-out after A (UI)
     - 0.355
     - 0.358
   * - Shortest and longest ckp or ckn half-period, every event (%)
     - 25.1 to 87.9
     - 25.9 to 86.9
   * - Runts; stalls; windows whose tmo disagrees with noedge
     - 0; 0; 0
     - 0; 0; 0

Every event keeps every ckp and ckn half-period under 100 % of the period, and no pulse dies in the ring. A reference up to 0.6 UI early is taken, by the close armed from tc and an injection at W's rise. At ff an injection at W's rise leaves the shortest half-period at 25.1 and 25.9 %, close to 25 %, since W rises 0.23 UI before A there, and the W device was made lvt and 24 fins wide so that a late ring at ss, where W rises only 0.17 UI before A, is brought back faster than a −1 % step drifts it (``window_w_rise``). Two limits remain. A reference within about 0.05 UI before the time-out sets noedge although it closes the window, so +0.3 UI reads as a time-out at ff and tt (``window_late_capture``). At ss on 1de82cf the time-out read 0.50 and 0.53 UI in the 4.0 and 4.5 GHz modes, with a longest half-period of 96.2 and 99.2 % (``window_timeout_ss``).

5 Divider
---------

The divider bench (``benches/div/div.py``, run as the blocks bench's div part) drives ``txc_div`` through 100 Ω with 25 ps edges, the next ring stage, a band-0 bank and the wire loads on its clock. In each mode a chirp rises 4 % a reference period from 0.9 times the corner's goal, and a second run at the mode frequency cuts the high phase after tc's launch edge to 0.21, 0.19 down to 0.05 UI, one cut a reference period, as an early injection does. The table gives the worst mode at each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - Budget
   * - Highest clock counted right in every mode (a lower bound: no miscount up to the chirp's top)
     - 11.09 GHz
     - 8.31 GHz
     - 14.55 GHz
     - ring's band 0 at full code
   * - Shortest cut phase counted right
     - 0.07 UI
     - 0.07 UI
     - 0.05 UI
     - 0.15 UI
   * - Margin, 0.15 UI less the shortest cut phase
     - 0.08 UI
     - 0.08 UI
     - 0.10 UI
     - > 0

tc rises 0.24 UI after ck at ss in the 4.5 GHz mode (0.18 at tt, 0.14 at ff) and is settled at least 0.41 UI before A falls, against 0.1 UI. The counter restarts in exactly 14, 16 and 18 clock edges after hold falls at every corner.

6 Closed loop at every corner
-----------------------------

The loop bench (``benches/loop/loop.py``, signoff bench ``loop``, ``make loop CORNER=c``) runs the whole transistor deck of ``txc_core`` with the filter's RTL (``ip/rtl/txc_filter.sv`` inside ``benches/loop/track_top.sv``) in ngspice's d_cosim under Icarus. The fine bits leave the logic through dac_bridges with 20 ps edges and reach the core through 1 kΩ, with 1 fF of wire on each pin, and the band bits, which never move during a run, come from static 1 kΩ sources. Each output drives an INVx8_ASAP7_75t_R gate and 10 fF. The reference comes from a pulse source through 200 Ω with 20 ps edges.

Each mode is calibrated by its own free runs. The bench times the deck free-running at code 512, starting from the band that the bench settled on at that corner, steps the band toward the mode's frequency (at most four runs), keeps the band nearest it and times code 640 there for the gain. KI is then set as the logic's gain normalization would set it, from the count difference that the line through codes 512 and 640 gives between codes 64 and 960. Each locked run pauses at 14.5 ns, times its own free ring from 10 ns, places its reference edges from that, and enables injection while the divider's tc is low, just before the first placed window arms, so no free run is simulated twice. The lock run then starts tracking with J 0.2 UI after A's free-running edge. A cycle is locked when A's rising edge lies within ±5 ps of J's, the ring made N edges in the cycle, and the fine code lies within ±2 LSB of its mean over the final 40 cycles. The lock run stops once 40 locked cycles are seen, at most 80. Beside it the step run starts in lock with the fine code moved by −1 % of frequency and runs 30 cycles, long enough for the gear's 4·KI to show. Its reference is placed one cycle's drift of the moved ring ahead of A's free-running edge, as the first window after a step from lock sees the ring. After its calibration every mode runs the injection-path bench below at its band and preset. In the 3.5 and 4.5 GHz modes a spur run then starts in lock, with J placed that bench's θ from A's free-running edge, where the loop holds, and the fine code where that bench places the lock point (or at a code given with ``--start-codes``), and stops once 40 locked cycles are held, at most 50. The three calibrations run side by side and each mode's runs start when its calibration ends, with at most four ngspice processes at once. The z-domain model then runs beside the lock and step runs (section 11).

Every locked run is judged over its last 40 cycles in two ways, with the mode in the figure's name (spur_dbc_3p5 for 3.5 GHz). spur_dbc_m is the spur from an FFT of the ckp edges. delta_ps_m is N·T_free − T_ref, where T_free is the mean of the ckp periods that begin and end more than 1.5 output periods from every rising edge of J, and delta_dbc_m is the spur of that sawtooth, 20·log10(f_out·|delta|). A positive delta is a ring that runs slow between injections. spur_dbc is the highest spur of the three modes and locked_cycles the least count held, while lock_ns is the 4.0 GHz lock run's. Each run prints its cycles and CPU minutes as it ends. A run that stops on a time step too small is not repeated, and the bench fails with the run's name and its largest step, which is 2.5 ps at tt and ss and 2 ps at ff.

The table below gives the 4.0 GHz lock and step runs at each corner from the signoff run of ``.ci/run`` on a clean clone of 939dc71.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (loop bench)
     - tt
     - ss
     - ff
     - Limit
   * - Band; fine preset; free-running frequency at the preset
     - 33; 462; 3.99942 GHz
     - 16; 559; 4.00068 GHz
     - 68; 530; 4.00009 GHz
     -
   * - Fine gain; KI from the normalization
     - 146.2 ppm per code; 77
     - 125.7 ppm per code; 77
     - 158.8 ppm per code; 77
     -
   * - Lock time from tracking start (lock_ns)
     - 24.0 ns
     - 4.0 ns
     - 24.0 ns
     - ≤ 120 ns
   * - Locked cycles held, worst mode (locked_cycles)
     - 40
     - 40
     - 40
     - ≥ 40
   * - Largest J-to-A error in the held cycles of the lock run
     - 1.91 ps
     - 3.24 ps
     - 2.22 ps
     - ±5 ps
   * - Reference spur, worst mode (spur_dbc)
     - −44.3 dBc
     - −55.2 dBc
     - −37.1 dBc
     - ≤ −35 dBc (stretch −41)
   * - Power of the core, held window
     - 0.58 mW
     - 0.43 mW
     - 0.82 mW
     - ≤ 10 mW at tt (4 mW budget)
   * - −1 % step: slips, missed injections (step_slips, step_missed)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - −1 % step: start offset; peak J-to-A error; code first and last
     - −0.167 UI; 41.6 ps; 394 to 413
     - −0.162 UI; 38.9 ps; 479 to 498
     - −0.162 UI; 41.1 ps; 467 to 486
     -
   * - Model against the lock run, a 0.2 UI phase step (step_agree_pct)
     - 3.0 %
     - 5.8 %
     - 4.7 %
     - ≤ 20 %
   * - Model against the step run, a −1 % code step (fstep_agree_pct)
     - 10.8 %
     - 9.5 %
     - 8.8 %
     - ≤ 20 %
   * - Devices in the deck
     - 383
     - 383
     - 383
     - 250 planned
   * - Mean time step; largest
     - 2.50; 2.5 ps
     - 2.50; 2.5 ps
     - 2.00; 2 ps
     -
   * - CPU: calibrations, injection-path runs, lock, step, whole bench
     - 8.5, 14.4, 17.9, 12.1, 86.5 min
     - 9.2, 13.5, 15.6, 10.7, 79.8 min
     - 11.9, 17.8, 21.3, 14.3, 101.7 min
     - 53 min a corner

The table below gives every mode from the same runs. The 4.0 GHz rows are the lock run, which starts 0.2 UI off at its refined preset, and the other rows are the spur runs, which start in lock at the code that the injection-path bench predicts.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 13 13 13 13

   * - Corner, mode (GHz)
     - Band; start code
     - Cycles run; locked cycles held
     - Start code less the mean code held (LSB)
     - Spur from an FFT of ckp, spur_dbc_m (dBc)
     - Delta from the free periods, delta_ps_m (ps)
     - Sawtooth spur of that delta, delta_dbc_m (dBc)
     - CPU minutes, calibration and run
   * - tt, 3.5
     - 43; 484
     - 40; 40
     - −0.1
     - −44.3
     - −1.72
     - −44.4
     - 2.3, 16.7
   * - tt, 4.0
     - 33; 462
     - 46; 40
     - −1.7
     - −70.5
     - −0.02
     - −81.4
     - 2.4, 17.9
   * - tt, 4.5
     - 26; 541
     - 40; 40
     - +0.7
     - −56.2
     - +0.36
     - −55.8
     - 3.8, 16.9
   * - ss, 3.5
     - 22; 512
     - 40; 40
     - +0.6
     - −55.2
     - −0.44
     - −56.2
     - 2.2, 15.2
   * - ss, 4.0
     - 16; 559
     - 42; 41
     - +0.8
     - −62.3
     - +0.23
     - −60.8
     - 3.5, 15.6
   * - ss, 4.5
     - 11; 579
     - 40; 40
     - +0.7
     - −63.4
     - +0.19
     - −61.2
     - 3.5, 15.6
   * - ff, 3.5
     - 84; 502
     - 40; 40
     - −0.1
     - −37.1
     - −3.95
     - −37.2
     - 2.9, 17.5
   * - ff, 4.0
     - 68; 530
     - 46; 40
     - −1.2
     - −49.7
     - −0.83
     - −49.6
     - 4.4, 21.3
   * - ff, 4.5
     - 55; 525
     - 40; 40
     - +0.6
     - −59.1
     - +0.31
     - −57.2
     - 4.5, 18.8

Every mode locks and holds 40 cycles at every corner, and the −1 % step holds with no slip and no missed injection. The FFT and the sawtooth of the periods' delta agree within 0.2 dB wherever the spur is above −55 dBc. The spur in the 3.5 GHz mode at ff, −37.1 dBc, meets the specification's −35 dBc and misses the −41 dBc stretch, since the free cycles there run 3.9 ps fast in every reference cycle. With the injection stage's j device lvt, the lock point (θ, J less A, from the injection-path bench) lies within −1.07 to +1.89 ps in every mode and corner, where the rvt device had put it at −4.0 ps at ss in the 4.5 GHz mode, 0.15 ps inside the ±5 ps of a locked cycle at the limit cycle's far end (``doc/failures.rst``, section 8).

The bench took 86, 80 and 102 CPU minutes at tt, ss and ff (59, 56 and 61 minutes wall) beside the blocks, dac, logic and flow benches of the same CI run, against 53 CPU minutes budgeted a corner (``loop_cpu``). Every run went through with a largest step of 2.5 ps at tt and ss and 2 ps at ff.

The model beside each run takes only the bench's own measurements: the ring's frequency at the codes of its free runs, delta from the lock run's periods (with its sign turned, since the model counts a ring that runs fast as positive), and the injection transfer at the offsets its windows visit, the first window of the lock run, the lock point (the mean edge error over the held cycles) and a line through the step run's late windows. It starts from each run's first code and edge error. The agreement figures compare the per-cycle edge error and fine code, the phase step's as a share of the first edge error with a code difference counted as the edge drift it makes in a cycle, and the code step's as a share of the code step with an edge difference counted against the drift of that step. Every code of the model equals the transistors' in both runs at every corner, since the filter is the RTL's. A model whose injection removes half or twice the error fails both figures at every corner, and 2·KI or KI/2 fails fstep_agree on the 30-cycle step run at tt (45 and 23 %, ``tests/test_compare.py``). A latency of 1 or 4 cycles stays within 6 % and is listed in ``signoff/pending``. The step run, started one cycle's drift late, takes late decisions from its first window at every corner, so its gear engages after 16 of them. ``doc/plots/lock_transient.png`` plots the tt lock run's per-cycle table (``cycles.csv`` in its run folder) with ``plot_lock`` of ``loop.py``.

.. image:: plots/lock_transient.png

With the fine code moved by +1 % (+71 codes, ``make step-up``, run folder ``build/step-up/tt``) the ring is early every cycle. On the circuits of commit b31e875, before the replica detector, the window's tap buffers and the lvt a device, and not rerun since, the loop held for 20 cycles with no slip and no missed injection, a peak J-to-A error of 41.8 ps, the code moving from 478 to 470 and 8.6 CPU minutes.

``make refgap`` leaves reference pulses out of a locked run in every mode, counted from the run's first placed edge: pulse 3 alone, pulses 3 to 5, and pulse 3 followed by a reference that stops from pulse 5. Each run prints the windows that time out, the reference periods after the gap until every later cycle is in phase (J within ±5 ps of A, no noedge, N edges), and the shortest ckp half-period against the nominal period. The co-simulation holds only the filter, so the lock detector's count and lol are not in these runs; the logic bench's cases of section 9 give them.

On the circuits of d94f675, with the window's restart latch since removed (DR-44), and not rerun on them since, the runs below were made. Before the window's restart latch, on b450c6d at tt in the 4.0 GHz mode (``loop.py --corner tt --modes 4.0 --step 0 --step-cycles 12 --gap 3 --gap 3,5-``), the ring did not come back. From the cycle of the missing pulse on, every window timed out with noedge, J rose 131.6 ps (0.53 UI) after A and the cycles counted 15 and 16 edges in turn, because each next reference came before its window opened. With the latch the window without its edge still times out, the next one waits with the ring standing and closes on the reference two periods after the gap, and noedge covers both. The table gives the runs on d94f675 (``loop.py --corner C --modes M --step 0 --step-cycles 12 --gap 3 --gap 3,4,5 [--gap 3,5-]``, run folders under ``build/val/``).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner, mode, pulses left out
     - Windows timed out; cycles with no J
     - Periods until in phase (J less A in the cycle after the restart)
     - Shortest ckp half-period
   * - tt, 3.5 GHz, pulse 3
     - 3, 5; 4
     - 4 (+19.8 ps)
     - 47.4 %
   * - tt, 3.5 GHz, pulses 3 to 5
     - 3, 5, 7; 4, 6
     - 4 (+19.7 ps)
     - 47.4 %
   * - tt, 4.5 GHz, pulse 3
     - 3, 5; 4
     - 4 (+20.1 ps)
     - 47.1 %
   * - tt, 4.5 GHz, pulses 3 to 5
     - 3, 5, 7; 4, 6
     - 4
     - 47.1 %
   * - ff, 4.0 GHz, pulse 3
     - 3, 5; 4
     - 4 (+20.1 ps)
     - 48.2 %
   * - ff, 4.0 GHz, pulses 3 to 5
     - 3, 5, 6, 8; 4, 7
     - 5
     - 48.2 %
   * - ff, 4.0 GHz, pulse 3, stopped from pulse 5
     - 3, 5, 8, 10; 4, 6, 7, 9, 11
     - never, no reference
     - 48.2 %

No case cuts a half-period below 47 % of the period, and no case stalls the ring for good. The cycle after the restart runs 18 to 21 ps off, since the ring has stood still for most of a reference period before it, and the next injection takes out most of it, so every later cycle is within ±5 ps only from the fourth period after the gap, against the two asked (``txclock:spec:gap_recovery`` in ``signoff/pending``). With the reference stopped, each restarted window waits about 6 ns before its own time-out, so the ring runs on in bursts until ref_lost lowers inj_en, and the receiver's output rose once more, 7.4 ns after the last pulse was due, as its AC-coupled input drifted to its bias point. The loop bench's gap run in CI leaves pulse 2 out in the 4.0 GHz mode and runs 9 cycles (rows gap_recovery and gap_half_period). The lock detector of section 9 counts a time-out and its restarted window as one missed injection.

The largest time step is 2.5 ps at tt and ss and 2 ps at ff, where ngspice stops on a time step too small at 2.5 ps and above. ``make stepcompare`` compares it with longer steps and looser tolerances (section 8); neither held the figures, so every run keeps these steps and ngspice's default tolerances.

Detector and injection path
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector (``txc_bbpd``) decides from the injection stage's own timing. It holds a replica of the stage's A path: a copy of ``txc_injstage`` with w low and j high, driven by A, with a copy of p0's bank at the band's code, a copy of stage 1 with p1's loads on it, and the window's and the route's loads of p0. Its output, rep, falls where out would have fallen from A with no injection. In the armed cycle a NAND arbiter takes whichever of out and rep falls first, enabled from about 0.3 UI after J falls until about 0.3 UI after J rises by a chain starved from the ring's bias. rep first is a ring early against the reference (q high). The stage's delays from A and from J drop out of the decision. The window reads a and p2 through inverter pairs, so that A and p2 carry the same load in armed and free cycles, except at the open device, which reads a directly to keep the early capture edge. A carries the replica's input, 104 fins, in every cycle.

The correction per reference cycle is delta = N·T_free − T_ref at the lock point. Its spur is 20·log10(f_out·|delta|), so |delta| ≤ 3.9 ps meets −35 dBc at 4.5 GHz and ≤ 1.98 ps the −41 dBc stretch. The injection-path bench (``benches/injpath/injpath.py``, ``make injpath CORNER=c``) runs ``txc_core`` with every tap and output load, the fine code held at the mode's preset and the band bits from static 1 kΩ sources. The window holds the ring in its first window until a reference edge, and then each cycle's reference period is stepped by a ladder of offsets. The injection clears the ring's phase every cycle, so each window's decision follows its own period and the error its window began with. The bench reads the lock point as the J-to-A error at which the decision turns (theta, taken where out meets rep inside the decisions' bracket), finds by a plane through the ladder cycles the period that holds that error cycle after cycle, and gives delta from it and the free ring period. It splits delta into the injected edge against the free stage's edge from the armed A (theta + d_J − d_A), the shift of A's period into the armed cycle, and the rest, which the cycles after the window add: delta = −(theta + d_J − d_A) − shift + rest. In the 4.0 GHz mode two far offsets (+0.2 and −0.16 UI, the −1 % step run's late ring), each followed by a nominal cycle, give the injection transfer for the model, and a missing edge gives the time-out. The loop bench runs it in every mode at its corner.

The table below gives delta against the band for the detector of the earlier revision (A against 0.48·VDD) and for the present one, each from one bench run on that circuit (``benches/injpath/injpath.py --corner C --modes M --band B --code F``; the earlier detector's with ``--ladder wide``). The loop runs on the earlier detector (``benches/loop/loop.py --corner C`` on that revision, delta from the free periods of the locked runs) are the bench's check points.

.. list-table::
   :header-rows: 1
   :widths: 22 12 16 16 16 18

   * - Circuit, corner, mode
     - Band
     - Bench delta
     - Loop delta
     - Shift of A
     - Injected edge; rest
   * - earlier, tt, 4.0 GHz
     - 34
     - −0.86 ps
     - −0.58 ps
     - +3.9 ps
     - −3.2; −0.2 ps
   * - earlier, ss, 4.0 GHz
     - 17
     - −2.06 ps
     - −0.91 ps
     - +2.6 ps
     - −1.2; −0.7 ps
   * - earlier, ff, 4.0 GHz
     - 71
     - −3.71 ps
     - −3.68 ps
     - +7.0 ps
     - −3.2; +0.1 ps
   * - earlier, ff, 3.5 GHz
     - 86
     - −8.8 ps (bracket ±2.1)
     - −7.35 ps
     - +12.2 ps
     - −4.4; −1.0 ps
   * - present, tt, 4.0 GHz
     - 32
     - −0.87 ps
     -
     - −0.58 ps
     - +0.81; −0.65 ps
   * - present, ff, 3.5 GHz
     - 81
     - −1.79 ps
     -
     - +0.32 ps
     - +0.99; −0.48 ps
   * - present, ss, 4.5 GHz
     - 10
     - −0.49 ps
     -
     - −1.23 ps
     - +1.18; −0.54 ps
   * - lvt a device, tt, 3.5 GHz
     - 44
     - −2.59 ps
     - −1.74 ps
     -
     -
   * - lvt a device, tt, 4.0 GHz
     - 34
     - −0.34 ps
     - −0.07 ps
     -
     -
   * - lvt a device, tt, 4.5 GHz
     - 25
     - −0.59 ps
     - +0.24 ps
     -
     -

On the earlier detector the bench agrees with the locked runs within 0.3 ps at tt and ff in the 4.0 GHz mode and misses by 1.2 ps at ss and 1.4 ps at ff in the 3.5 GHz mode. There the sense amplifier sat on A and kicked it only in armed cycles, by an amount that followed its decision, which the bench's ladder of one-sided decisions does not repeat. The present detector's delta lies within −0.5 to −1.8 ps on the runs made, so the spur is about −45 dBc or lower in every mode. The injected edge still comes about 1 ps after the free stage's edge (the replica about 0.7 to 0.9 ps slow, the arbiter 0.1 to 0.4 ps), and the cycles after the window add −0.5 to −0.8 ps. The runs of every mode at every corner are the loop bench's (``path_delta_ps_m`` beside ``delta_ps_m``).

The injection stage's a device and its replica are lvt, so that J less A at the lock point, the stage's delay from a less its delay from j, lies near zero: at tt the bench's turn fell at +0.45, −1.25 and −1.54 ps in the three modes, against +4.35, +2.75 and +2.17 ps with rvt, where the 3.5 GHz mode's locked runs sat at +4.2 ps (tt) and +4.4 ps (ff) with a ±1.4 ps limit cycle against the ±5 ps of a locked cycle. The lvt rows above come from the loop bench's injection-path and spur runs in ``.ci/run`` on 03f6afd, whose spur at tt was −44.4, −68.0 and −59.6 dBc in the 3.5, 4.0 and 4.5 GHz modes. In that run the 3.5 and 4.5 GHz spur runs still held no locked cycle, because the fine code cycles in a triangle of ±2 to ±2.5 LSB over 14 to 18 reference cycles, past the ±2 LSB of a locked cycle, while J less A stays within ±2 ps (``signoff/pending``).

Jitter estimate
~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its transients are noiseless, so the integrated jitter is an estimate from simulated sensitivities and device noise (``benches/noise/noise.py``, the blocks bench's noise part, ``make noise``). In each mode, at the band and code of the injection-path bench, 20 charge kicks of 100 aC on p0 and p2 in one free-running transient of the core give the ring's impulse sensitivity, and four kicks of twice the charge check that it is linear. ``.noise`` with the ring held at 16 points of its cycle gives each stage device's noise current, flicker included, and further ``.noise`` runs give the bias and DAC current noise at vbp and vbn, the receiver's output noise and the injected edge's noise over their slopes. The ring's phase noise is high-passed by the injection share g that the injection-path bench measures, the reference-referred sources (the reference floor of −150 dBc/Hz at 250 MHz raised by 20·log10(N), the receiver and the injected edge) are low-passed by it, and the sum is integrated from 10 kHz to 100 MHz.

The table gives the jitter in the worst mode at each corner, with its largest parts, from the blocks bench's noise part in the signoff run of ``.ci/run`` on 939dc71.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst mode
     - Jitter
     - Ring after injection
     - Bias
     - Reference floor
     - Injection share g
   * - tt
     - 4.5 GHz
     - 1.08 ps
     - 0.22 ps
     - 1.02 ps
     - 0.24 ps
     - 0.78
   * - ss
     - 3.5 GHz
     - 0.91 ps
     - 0.18 ps
     - 0.83 ps
     - 0.25 ps
     - 0.85
   * - ff
     - 4.0 GHz
     - 1.14 ps
     - 0.17 ps
     - 1.09 ps
     - 0.23 ps
     - 0.77

These figures count only the edge after each injection and read low, since a sampled run with white frequency noise read 3.3 times as much over every edge. The estimate over every edge is not built, and the ss run in ``.ci/run`` on clean clones of e44dba3 and ecb1622 gave none, so the 3.5 ps row is unmet and the 2.5 ps stretch is not shown to be met (``txclock:spec:jitter`` and ``jitter_every_edge`` in ``signoff/pending``). The free-running ring alone integrates to 46 to 140 ps, so the injection, which removes about 80 % of the phase error every reference period, carries the result. The bias current's white noise, which moves the ring's frequency through vbp and vbn, is the largest part and exceeds the 0.6 ps budgeted for the ring and its bias; a filter on vbp and vbn is the first lever. With 0.58 mW at tt the tt figure above gives a figure of merit 10·log10((σ/1 s)²·(P/1 mW)) of −244 dB, which is optimistic for the same reason. The estimate leaves out the tracking loop's dither (0.5 ps budgeted), the ring's drift between injections and supply noise. It reads the bias and DAC noise without the ring's gate load on vbp and vbn and spreads the receiver's and the injected edge's noise as independent edges, both of which overstate the noise. ``doc/plots/phase_noise.png`` (``make noise-plot``) shows the phase noise by source at tt in the 4.0 GHz mode.

7 Crossings
-----------

``make crossings`` runs the blocks bench's ring, DAC, divider and window parts through ``signoff sim`` at ss and −40 °C, at ff, 105 °C and 0.665 V, at ss with rscale = cscale = 0.8 and at ff with rscale = cscale = 1.2, each in its own copy of the tracked files, and writes ``doc/crossings.rst`` with ``benches/crossings/crossings.py``. The window part sweeps one mode at each crossing, the one whose time-out lies nearest a bound. It is not part of CI. The table in ``doc/crossings.rst`` comes from the circuits before e9546a4 (the lvt j device), not rerun since: ff_hot_low and ss_fast_rc from the first call, which ran every part; ss_cold and ff_slow_rc from a second call each (``crossings.py --only NAME --parts ...``, then ``crossings.py --keep`` to write the table), because in the first call the DAC part found no operating point at ss and −40 °C (its deck has no shunt, which would hide the DAC's nA steps) and the window sweep at ff with rscale = cscale = 1.2 stopped with a bench error in the 4.5 GHz mode (a window's A edge was not found after an early reference). ss_cold was rerun with the ring, divider and window parts, ff_slow_rc with the ring, DAC and divider parts.

At every crossing the bands cover 3.5 to 4.5 GHz (band 0 at full code 6.82 GHz or more, the slowest band 2.23 GHz or less), adjacent bands overlap by 79.5 % or more, the fine span is 4.1 % or more, the DAC's DNL is 0.16 LSB or less and the divider counts a phase cut to 0.09 UI or less. The window's time-out lies between 0.43 and 0.67 UI and its late side reaches +0.30 UI, except at ss with rscale = cscale = 0.8 in the 3.5 GHz mode, where it stops at +0.25 UI. Its early side stops at −0.21 to −0.27 UI, as at the corners. Both window cases and the two parts that did not run are listed in ``signoff/pending``.

.. include:: crossings.rst

Doubled wire loads
~~~~~~~~~~~~~~~~~~

No analog block is drawn, so every estimated wire load is doubled (wire = 2) to show how each margin moves. ``make wires`` runs the blocks, loop and dac benches at every corner at wire = 2 and writes ``doc/wire_margins.rst`` with ``benches/wires/wires.py``, taking the figures at wire = 1 from a sign-off run. It is not part of CI, since it repeats the sign-off. The committed table was written by ``wires.py --read build/wires,build/wires_tt,build/wires_ff --single ... --not-run jitter`` from ``signoff sim signoff/txclock.toml blocks loop dac --at wire=2`` on e2921f8, whose blocks benches at tt and ff reached their time-out, since their seeded runs held the bench's threads while the ring's chain waited (``doc/failures.rst``, section 8), and were rerun alone (``signoff sim signoff/txclock.toml blocks --corner tt --at wire=2``, and ff) on 183c6ae. Neither revision differs from the tables' circuits. The jitter estimate was built after those runs and has no figure at wire = 2.

Doubled wires slow the ring, so the bands in use move down: 11 to 39 at tt, 0 to 15 at ss and 36 to 87 at ff. At tt and ff every row holds. The loop locks in 4.0 ns and holds 40 or 41 cycles in every mode, δ from the periods lies within ±0.34 ps in every mode (the highest bands, which gave the largest δ at wire = 1, are no longer in use), the worst spur is −55.9 dBc (ff, 4.5 GHz mode), step_agree is 3.2 and 2.9 % and fstep_agree 9.6 and 8.3 %. In the 4.0 GHz mode the window captures from −0.29 UI to +0.35 UI at tt and from −0.29 to +0.30 UI at ff, with time-outs of 0.57 and 0.51 UI.

The slow corner fails at wire = 2. Band 0 at full code reaches 4.76 GHz, a thin 0.26 GHz above 4.5 GHz, so the 4.5 GHz mode runs at band 1. The window then opens too late against A: the early capture stops at −0.20 UI in the 4.0 GHz mode (time-out 0.65 UI), and in the 4.0 and 4.5 GHz modes the injection-path bench's windows timed out, after which every later window opened after its reference. The loop bench at ss therefore stopped in its injection-path part and gave no figure, and the blocks bench's model failed settle and lock_time in those two modes. The cause and the case are in ``doc/failures.rst`` and ``signoff/pending`` (doubled_wire, window_open_delay). The table's duty rows are ckp's alone on the output buffer before 932d214. With both outputs on the present buffer the duty part at wire = 2 reads 48.1 to 51.3 % at tt, 47.3 to 51.9 % at ss and 48.2 to 51.8 % at ff over 16 seeds at three bands (``blocks.py --corner c --parts duty`` with the corner's header at wire = 2 in SIGNOFF_HEADER, on a004fd4 with the buffer of 932d214), so both duty rows hold at wire = 2, with margins of 2.3 and 3.1 %, inside a tenth of the limit.

.. include:: wire_margins.rst

8 CPU time
----------

About 80 % of a loop deck's CPU is the BSIM-CMG model's evaluation, so a run costs instances × Newton iterations × time points. The loop deck has 383 transistors, and each time point takes 3.3 to 3.8 iterations. With trap integration the largest step sets the points (the mean step is 2.496 ps at a 2.5 ps limit), so a longer step or looser tolerances were the levers tried. ngspice 45 with the kit's OSDI BSIM-CMG stops the loop deck with a time step too small above 3.5 ps at tt and above 2 ps at ff (``step_limit`` in ``signoff/pending``, ``doc/failures.rst``). The co-simulation of the filter's RTL costs about 1 % (16157 points and 61078 iterations over 40 ns, against 16149 and 61050 with the fine bits held by sources).

``make stepcompare`` runs the loop bench at each corner's step and at a longer step or with looser tolerances, in every mode at tt and in the 3.5 GHz mode, the one with the largest delta, at ss and ff, and the 3.5 GHz mode at tt with 1.25 ps for reference. A change is accepted only where delta moves by at most 0.1 ps and every other judged figure by less than a tenth of its margin. The table below gives the runs of ``stepcompare.py --step 3.5p`` on 97f1c0a and ``stepcompare.py --step tt=2.5p,ss=2.5p,ff=2p --options 'vntol=1e-5 abstol=1e-10'`` on bad6a64 (run folders ``build/stepcompare/``), both on the circuits before e9546a4, which made the injection stage's j device lvt.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Figure
     - Step in use
     - 3.5 ps
     - Tolerances
     - Allowed change
     - Held
   * - tt, delta in the 3.5, 4.0 and 4.5 GHz modes (ps)
     - −1.80, +0.13, +0.31
     - −1.76, −0.10, +0.22
     - −1.58, +0.07, +0.09
     - 0.1
     - neither
   * - tt, spur in the 3.5, 4.0 and 4.5 GHz modes (dBc)
     - −43.8, −65.6, −58.2
     - −43.9, −68.0, −61.6
     - −44.9, −69.6, −66.3
     - 0.88, 3.06, 2.32
     - neither
   * - tt, lock_ns of the 4.0 GHz lock run
     - 4.0
     - 28.0
     - 4.0
     - 11.6
     - tolerances only
   * - tt, step_agree and fstep_agree (%)
     - 5.0, 9.9
     - 3.4, 11.4
     - 4.4, 10.2
     - 1.5, 1.0
     - tolerances only
   * - tt, locked cycles, power, step slips and missed windows
     - 40 to 41, 0.578 mW, 0, 0
     - 40 to 41, 0.579 mW, 0, 0
     - 40 to 41, 0.577 mW, 0, 0
     - none, 0.94 mW, none, none
     - both
   * - tt, code at which the free ring runs at 4.0 GHz
     - 513.6
     - 518.6
     - 513.2
     - shown only
     -
   * - ss, delta and spur in the 3.5 GHz mode
     - −0.64 ps, −52.7 dBc
     - −0.61 ps, −53.2 dBc
     - −0.71 ps, −52.0 dBc
     - 0.1 ps, 1.77 dB
     - both
   * - ff, delta and spur in the 3.5 GHz mode
     - −3.91 ps, −37.1 dBc
     - stopped at 29 ps
     - −3.88 ps, −37.2 dBc
     - 0.1 ps, 0.21 dB
     - tolerances only
   * - tt, 3.5 GHz mode against 1.25 ps (delta −1.77 ps, spur −43.9 dBc)
     - +0.03 ps, +0.2 dB
     - +0.01 ps, +0.05 dB
     - +0.19 ps, −0.9 dB
     - 0.1 ps, 0.89 dB
     - 3.5 ps only
   * - CPU minutes of the loop bench at tt; at ss and ff in the 3.5 GHz mode
     - 64.9; 19.0, 23.1
     - 51.4; 14.8, —
     - 51.3; 15.2, 17.5
     - 
     -

At 3.5 ps the ring runs about 700 ppm slower at a given code, five codes of 143 ppm, so the lock run starts five codes from its lock point and locks six cycles later, and the 4.0 GHz mode's delta moves by 0.23 ps. The looser tolerances move delta by 0.22 ps in the 3.5 and 4.5 GHz modes at tt. Neither is used: the loop keeps 2.5 ps at tt and ss and 2 ps at ff with ngspice's default tolerances, and the blocks bench 2.5 ps at tt and ss and 2.25 ps at ff. At ff 3 ps also stopped the free run (at 1.95 ns).

After the j device of the injection stage and its copy in the replica became lvt, ``make stepcompare CORNERS=tt`` ran on e9546a4 (``stepcompare.py --step 3.5p --corners tt``, run folder ``build/stepcompare/``). In the 3.5 GHz mode 2.5 ps gave delta −1.724 ps and a spur of −44.32 dBc against −1.702 ps and −44.27 dBc at 1.25 ps, within 0.1 ps and a tenth of the margin, so the step in use holds. 3.5 ps still fails: it moved delta by +0.27, +0.17 and −0.06 ps in the 3.5, 4.0 and 4.5 GHz modes, the 4.0 GHz spur by 6.3 dB (3.6 allowed) and fstep_agree by 1.8 points (0.9 allowed), and it cut the loop bench's CPU at tt from 83.8 to 66.5 minutes. ss and ff were not rerun on this circuit. After the window's restart latch, ``make stepcompare CORNERS=tt`` ran again on 4768568, whose circuits are those of d94f675 (run folder ``build/stepcompare/``). In the 3.5 GHz mode 2.5 ps gave delta −1.441 ps and a spur of −45.81 dBc against −1.516 ps and −45.24 dBc at 1.25 ps, within 0.1 ps and a tenth of the margin, so the step in use holds. 3.5 ps still fails: it moved the 4.0 GHz mode's delta by +0.18 ps and its spur by 6.5 dB (3.5 allowed), lock_ns from 32 to 16 ns and step_agree by 1.8 points (1.5 allowed). The bench took 95.3 CPU minutes at 2.5 ps and 73.9 at 3.5 ps beside the other runs. After the window lost its restart and the output buffer was centred, ``make stepcompare CORNERS=tt`` ran on 932d214 (run folder ``build/stepcompare/``). In the 3.5 GHz mode 2.5 ps gave delta +2.04 ps and a spur of −42.83 dBc against +1.99 ps and −43.16 dBc at 1.25 ps, so the step in use holds. This time 3.5 ps held every judged figure as well, the closest being fstep_agree, which moved by 1.09 points against 1.17 allowed, and it cut the bench's CPU at tt from 54.1 to 43.0 minutes. ss and ff were not rerun, so the step in use stays.

The budget of the plan is built per part. The table sets each part against it, with the CPU minutes of the signoff run of ``.ci/run`` on a clean clone of 939dc71, where every ngspice run of every bench took one core of one pool of eight.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 14 22

   * - Part
     - tt
     - ss
     - ff
     - Budget
   * - loop, free runs of the three modes
     - 8.5
     - 9.2
     - 11.8
     - 10 CPU minutes with the injection path
   * - loop, injection path in the three modes
     - 14.4
     - 13.5
     - 17.7
     - (above)
   * - loop, 4.0 GHz lock run
     - 17.9
     - 15.6
     - 21.3
     - 13
   * - loop, −1 % step run
     - 12.1
     - 10.7
     - 14.3
     - 8
   * - loop, 3.5 and 4.5 GHz spur runs
     - 16.7, 16.9
     - 15.2, 15.6
     - 17.5, 18.8
     - 11 each
   * - loop, whole bench (wall minutes)
     - 86.5 (59.4)
     - 79.8 (55.8)
     - 101.7 (60.7)
     - 53
   * - blocks, ring bands and fine codes
     - 19.1
     - 14.5
     - 28.8
     -
   * - blocks, duty at three bands over 16 seeds
     - 12.7
     - 10.9
     - 13.5
     -
   * - blocks, short injection sweep
     - 12.6
     - 13.1
     - 18.0
     -
   * - blocks, injection path in the three modes
     - 20.1
     - 20.5
     - 22.1
     -
   * - blocks, DAC, noise and model
     - 6.0
     - 4.5
     - 4.7
     -
   * - blocks, whole bench (wall minutes)
     - 72.2 (64.2)
     - 65.1 (67.9)
     - 88.7 (71.5)
     - 12 minutes wall on 2 processes
   * - dac (wall minutes)
     - 0.8 (1.4)
     - 0.7 (0.9)
     - 0.4 (0.8)
     -
   * - logic; flow (wall minutes); the four faults (wall minutes)
     - 2.1; 25.9 (14.5); (8.5)
     -
     -
     - 3 minutes; 10 minutes; 15 minutes

``.ci/run`` on a clean clone of 939dc71 with an empty HOME took 80 min 40 s on 8 cores and 561.7 CPU minutes and ended SIGNOFF PASS with 26 of 26 rows and all four faults caught. Its spec group took 71.5 minutes, and the four faults then took 8.5 minutes: fault_circuit on the dac bench at three corners, fault_logic on the logic bench, fault_circuit_model on ``make bringup-check`` (2.7 CPU minutes for its three corners) and fault_layout on one more flow run. Both the 60 minutes and the 400 CPU minutes are missed (``ci_time``, ``loop_cpu``). Every loop part is over its budget by 20 to 195 %, and the two injection-path benches, which the plan counts once, cost 34 to 40 CPU minutes a corner together.

The loop deck kept every node at every time point until 67cd432, so that an 80 ns lock run held 326 MB against 26 MB and took 20 % more CPU alone at the same iterations. With ``.save`` of the vectors the bench reads, ``.ci/run`` on a clean clone of 67cd432 took 77 min 33 s and 560.1 CPU minutes: the loop bench 90.6 CPU minutes at tt (60.5 minutes wall) and 113.5 at ff (69.0), at the same 1.571 million Newton iterations at tt as the run of bf482ea, which took 164.2. That run ended SIGNOFF FAIL: the blocks benches stopped in their short injection sweep, and the −1 % step at ss lost windows (``doc/failures.rst``, section 8, and ``signoff/pending``), so the table above still holds the figures of 939dc71. With the sweep deck and the window's arming mended, ``.ci/run`` on a clean clone of a89d636 took 86 min 47 s and 628.5 CPU minutes and ended SIGNOFF FAIL on the jitter row alone, whose estimate read 6.97 ps at tt from one held cycle point at a singular bias of the noise model, with gap_recovery listed. The noise part now keeps the median of three reads of each point, which gave 1.11 ps at tt and the CI run's 0.98 and 1.15 ps at ss and ff from that run's blocks folders (``doc/failures.rst``, section 9); no CI run has used it yet. Its spec group took 76.1 minutes and the four faults 9.9. The loop benches took 97.4, 92.9 and 116.8 CPU minutes at tt, ss and ff (1.558, 1.498 and 1.925 million Newton iterations) and the blocks benches 80.9, 69.6 and 96.9. The short injection sweep captured from −0.30, −0.26 and −0.28 UI to +0.30 UI, with time-outs of 0.44, 0.47 and 0.42 UI. CPU minutes are a poor measure of work on this machine. The CI run of e583e53, with the same parts and faults, took 46 min 23 s and 323.8 CPU minutes, with the loop bench at 47, 47 and 59 and the blocks bench at 39, 35 and 51 CPU minutes. One 14.5 ns free run of the loop deck took 21657 Newton iterations every time it ran, and 49 to 56 CPU seconds alone, 67 to 80 four at once and 71 to 92 eight at once (``doc/failures.rst``, section 8). How much of the 1.7 times between the two CI runs is load and how much is work was not recorded. Every ngspice run of the loop, blocks and dac benches now prints its Newton iterations, and the benches print them in millions by run and by part (``iterations_m``), which the load does not change. The divider part and the detector's 16 seeds stay outside CI as make targets (``blocks_parts_in_ci``, ``detector_sigma``).

9 Control logic
---------------

The control logic (``ip/rtl/txc_ctrl.sv`` and its blocks) runs in three clock domains. The registers, a supervisor and a watchdog run on the bus clock PCLK. The sequencer, the calibrations, the integral filter and the lock detector run on the received reference. A 12-bit counter of fdiv runs on fdiv itself. Its Gray code reaches the reference domain through a two-flop synchronizer for the calibration counts, and is also sampled on the falling reference edge for the lock rule, since in lock fdiv's counting edge has a fixed phase near the rising reference edge. Every flip-flop has an asynchronous reset, so every output is known as soon as PRESETn is low, with or without clocks.

The ports of ``txc_ctrl`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 66

   * - Port
     - Dir
     - Width
     - Function
   * - pclk, presetn
     - in
     - 1
     - APB clock and active-low reset of the whole block
   * - psel, penable, pwrite, paddr, pwdata
     - in
     - 1, 1, 1, 4, 16
     - APB3 request; paddr is the register index, 0x8 to 0xF answer pslverr
   * - prdata, pready, pslverr
     - out
     - 16, 1, 1
     - APB3 response, no wait states
   * - ref_clk
     - in
     - 1
     - received reference (ref of txc_core)
   * - fdiv, early, noedge
     - in
     - 1
     - divider output, detector decision (high for an early ring), window without a reference edge
   * - en, divhold, inj_en, hold, pdrst
     - out
     - 1
     - bias and ring enable, divider hold, injection enable, synchronous restart, detector reset
   * - divsel, band, fine
     - out
     - 2, 7, 10
     - mode, capacitor bank code, fine DAC code
   * - lock, lol
     - out
     - 1
     - lock and loss of lock in the reference domain

The register block is an APB3 slave with 16-bit data. Its registers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 10 8 74

   * - Index
     - Name
     - Access
     - Contents
   * - 0x0
     - CTRL
     - RW
     - [0] en, [1] inj_en, [2] track_en, [4:3] divsel (0, 1, 2 for 14, 16, 18), [5] soft_rst
   * - 0x1
     - CMD
     - W1
     - [0] band_search, [1] gain_norm, [2] clear_lol
   * - 0x2
     - STATUS
     - R
     - [0] busy, [1] band_done, [2] band_fail, [3] norm_done, [4] norm_fail, [5] lock, [6] lol, [7] slewing, [8] ref_lost
   * - 0x3
     - BAND
     - RW
     - [6:0] search result, or written to override; reset 64
   * - 0x4
     - FINE
     - RW
     - [9:0] live fine code when read, fine preset when written; reset 512
   * - 0x5
     - KI
     - RW
     - [9:0] integral gain in 1/256 LSB per cycle; reset 128
   * - 0x6
     - COUNT
     - R
     - last calibration count
   * - 0x7
     - GAIN
     - R
     - fdiv counts per 896 codes over 1024 reference cycles, from normalization

CTRL bits cross into the reference domain through two-flop synchronizers. Writes of BAND, FINE and KI and the CMD pulses cross by toggle handshakes with a held data word, and the reference domain's status and values come back in one snapshot, so busy and the done and fail bits change together. Busy reads high from the CMD or enabling write until that step has finished.

The sequence in the reference domain is as follows. Setting en enables the bias and, 250 reference cycles (1 µs) later, releases the divider. A count waits 8 cycles after a code change and counts fdiv's rising edges over a fixed number of reference cycles. Band search sets the fine code to 512, runs a binary search over the seven band bits with 64-cycle counts (a bit is kept when the count exceeds 64, since a higher band is slower), then counts the result and its two neighbours over 256 cycles and keeps the one nearest 256. band_fail is set when the winner is more than 7 counts from 256 (2.7 %), which leaves less than 1.2 % of a 4 % fine span. Gain normalization counts 1024 cycles at fine codes 64 and 960. Their difference is GAIN, nominally 92. Outside 23 to 368 norm_fail is set. Otherwise KI = 8832/GAIN, clamped to 77 to 169 (0.30 to 0.66 LSB per cycle), so that KI times the gain stays constant (0.375 LSB per cycle at the nominal gain). The rings before e9546a4 counted 115 to 145 (the loop bench's notes in signoff sim signoff/txclock.toml loop), above the nominal 92, so KI sits at its floor of 77 at every corner. The fine preset is the code at which the two counts place 1024, rounded. Tracking starts when track_en and inj_en are both set: hold is asserted for one cycle, so that the window holds J low from the next terminal count until the following rising reference edge, the detector is reset and the filter loads the preset.

The detector launches early and noedge from the rising J, 40 to 70 ps after the rising reference edge, and the next window clears noedge about 77 ps after the next one. The logic therefore takes both on the falling reference edge (``txc_capture`` in ``ip/rtl/txc_filter.sv``), which feeds the filter and the lock detector, so that a clock tree's insertion delay cannot make the rising-edge flops take the next decision. The decision from the window at edge n is captured at edge n+½, enters the filter at edge n+1, and the accumulator and the fine code move at edge n+2, as before. The accumulator holds 10 integer and 8 fraction bits and saturates at both ends. After 16 equal decisions the step is 4·KI until the next reversal, and after a reversal it stays KI for at least 64 cycles. A cycle with noedge gives no step.

Lock is set at the end of a 256-cycle window in which fdiv's falling-edge count rose by exactly 256, no injection was missed and the fine code stayed within ±4 LSB of its value at the window's start. Before lock a window restarts at once on a missed injection or a code outside that range. After lock, a window whose count is not 256, two missed injections in one window, time-outs in four reference cycles in a row, the filter's rail detect (32 cycles at code 0 or 1023) or ref_lost set lol, which is sticky until clear_lol and clears lock. Every window launches noedge afresh from its own rising J, and the window's tmo toggles at every time-out. txc_capture takes tmo on the falling reference edge beside noedge, and a cycle whose tmo differs from the last one holds a time-out. The filter takes no decision from a window with noedge. The lock detector counts a run of cycles with a time-out as one missed injection, however long noedge stays set, and time-outs in four cycles in a row mean a reference that the ring no longer meets, as at half its frequency. Three pulses left out in a row leave the ring about 1.2 UI late, past the earliest close, so the window walks on and the fourth time-out sets lol. A time-out moves the ring against the count, so after lock the count window starts again at each time-out, and the miss is kept. Slewing follows the filter's run of more than 16 equal decisions and is not sticky.

The watchdog keeps a count of reference cycles divided by 16 in Gray code, which crosses to PCLK through two flops. When it has not moved for 64 PCLK cycles (62 after the two flops), ref_lost is set, lol is set on the bus side, busy reads low and the running step's fail bit is set, so a missing reference is reported and never stalls the bus. Any PCLK above f_ref/8 sees the count move. hold waits for a reference edge, so ref_lost also lowers hold and inj_en at once. A reference that stops while hold is high therefore leaves the ring running free, and one that stops in tracking costs one time-out a reference period until inj_en falls.

``tests/rtl/tb_ctrl.sv`` checks the registers, reset values, start-up, band search, normalization with its clamps, tracking start, lock, each loss-of-lock rule and the reference stopped, at three bus clocks (``make test``). Yosys maps the logic with read_slang to 3235 generic cells, 704 of them flip-flops (``yosys -p "read_slang ip/rtl/*.sv --top txc_ctrl; synth -top txc_ctrl; stat"``).

Logic flow
~~~~~~~~~~

The control logic is taken through the kit's stock OpenROAD-flow-scripts flow on asap7 by ``flow/flow.py`` (``make flow``), with ``flow/config.mk`` and the constraints in ``flow/constraint.sdc``, in ps and fF. Synthesis reads the SystemVerilog through slang at the slow corner, the flow repairs at the slow and fast corners, and each routed corner is then timed alone in OpenSTA with a 5 % derate. The flow bench of the signoff run (``flow``) runs the same script with four router threads, and a fault (``fault_layout``, with ``--release`` only, for CI's time) runs it again on a copy whose SDC gives the band-search clock's period in ns (1.25), where the same script gave −772 ps at the slow corner and −398 ps at the fast one. The results below are from ``flow/flow.py --threads 3``, which took 13.2 minutes beside a second flow run and a loop run, against the 10 minutes aimed at.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Binding path
   * - Worst slack, slow cell corner
     - 9.9 ps
     - reset removal, presetn into regs.snapshot[7] (worst setup 200 ps)
   * - Worst slack, fast cell corner
     - 6.7 ps
     - hold, fcount.sync.meta[2] into fcount.sync.q[2] (worst setup 278 ps)
   * - Routing violations
     - 0
     - from the router's last iteration
   * - Cell area
     - 642 µm²
     - 46 % of the core at 40 % target utilisation
   * - Cells
     - 5349
     - fill cells not counted, 710 of them tie cells on the flops' unused set and reset pins

The reference and PCLK are constrained at 4000 ps (PCLK at 250 MHz, the fastest bus clock the logic has been run at) and fdiv at 4000 ps with ±500 ps of source latency for its phase in lock. A second clock on the fdiv pin, 1250 ps, covers band search, where the ring divided by 14 in band 0 at ff reaches 754 MHz. early and noedge arrive from the detector against the falling reference edge. The exceptions are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 32 38

   * - Exception
     - From and to
     - Reason
   * - max delay 1000 ps without clock latency, no hold check
     - fdiv and its band-search clock into the frequency counter's synchroniser
     - The Gray count bits must land within one count period of each other, and the clocks are unrelated.
   * - max delay 2000 ps without clock latency, no hold check
     - PCLK into the bridge's level, request and snapshot synchronisers, and the reset synchronisers
     - Each enters the reference domain through two flops; the resets are released there.
   * - as above
     - ref into the register block's snapshot and heartbeat synchronisers
     - Each enters PCLK through two flops.
   * - physically exclusive clock groups
     - fdiv and its band-search clock
     - Only one is on the pin at a time.
   * - false path
     - the band-search clock into the lock rule's falling-edge sample
     - Out of lock the lock rule does not read it.

The lock rule's sample of fdiv's count, on the reference edge half a period from fdiv's counting edge, stays timed at both corners. The data of the handshakes is timed against its clocks. The routed layout is shown below (``make flow-plot``, generated by ``flow/plot_layout.py`` from the run's GDS).

.. image:: plots/flow_layout.png
   :width: 60 %

10 Bring-up software
--------------------

The bring-up (``sw/txc_bringup.c``, built by ``make sw`` with ``-std=c99 -O2 -Wall -Wextra -Werror``) uses the registers alone. It writes soft_rst high and low, sets en and the mode, and waits for busy to be seen high and then low. It then runs band search, reads BAND and COUNT and stops on band_fail, runs gain normalization, reads GAIN, KI and FINE and stops on norm_fail, clears lol, sets inj_en and track_en and waits for lock. Every wait is bounded by a count of STATUS reads, about four times the step at 20 ns a read: start-up 200, band search 1040, normalization 1660, lock 800. ref_lost ends any wait at once. The outcome is one of locked, ref_lost, band_fail, norm_fail, a time-out naming its step, or lol, with a report of the band, count, gain, KI, fine code and reads.

``sw/shim.c`` binds the bus to two function pointers, and ``model/shim.py`` points them at a Python object through ctypes. The blocks bench builds the library in its run folder with ``make sw`` and runs the same C against the model of the logic and the loop (section 11) at its corner. ``tests/test_bringup.py`` runs it against a scripted bus for each outcome and checks that every wait stops at its bound.

The bring-up's steps take the same time at every corner and in every mode, since each is a fixed number of reference cycles, and only tracking to lock varies. The table below gives the model's times in the 4.0 GHz mode with δ = 0, from the release of the soft reset, with the C bring-up run through the shim (``benches/model/bringup_plot.py`` on commit 45779a8, on the tables committed as ``tests/cases/model/params_c.json``). With δ = 0 the slowest mode at any corner locked at 16.00 µs (ss, 3.5 GHz mode). Over every mode and δ of −3.9, 0 and +3.9 ps the signoff run of CI on commit 5ce2302 locked at worst at 15.96, 16.02 and 15.94 µs at tt, ss and ff (lock_us, section 11), against 20 µs.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Step (model)
     - tt
     - ss
     - ff
     - Budget
   * - Start-up: bias enabled, divider released
     - 1.08 µs
     - 1.08 µs
     - 1.08 µs
     - 1.5 µs
   * - Band search: 7 counts of 64 cycles, 3 of 256
     - 5.26 µs
     - 5.26 µs
     - 5.26 µs
     - 2.0 and 3.2 µs
   * - Gain normalization: 2 counts of 1024 cycles
     - 8.40 µs
     - 8.40 µs
     - 8.40 µs
     - 8.3 µs
   * - Restart, settling and the 256-cycle lock window
     - 1.18 µs
     - 1.16 µs
     - 1.16 µs
     - 1.2 µs
   * - Lock from reset release, 4.0 GHz mode, δ = 0
     - 15.92 µs
     - 15.90 µs
     - 15.90 µs
     - ≤ 20 µs

11 Model
--------

The z-domain model (``model/zmodel.py``) advances one armed ring edge at a time, and the model of the logic (``model/control.py``) runs the registers, the sequencer, the calibrations, the filter and the lock detector of section 9 one reference cycle at a time around it. The equations are listed below, with e the output edge error, positive for an early ring.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Equation
     - Meaning
   * - e_f[n] = e[n−1] + T_ref·(1 − N·f_ref/F_b(c[n]))
     - free-running edge before the window, carried as the time of each armed edge, so that the wrap at T_ref and slips follow from the timing
   * - d[n] = sign(e_f[n] − θ) inside the capture range, none outside
     - detector decision; outside the range noedge is flagged and the ring is held to the time-out
   * - e[n] = g(e_f[n]), g(θ) = θ − δ
     - injection transfer, its shape from the window sweep and its offset set by δ
   * - acc[n+2] = acc[n+1] − K·d[n], c = ⌊acc⌋
     - the filter of ``txc_filter.sv``, bit for bit, with its gear and its two cycles of latency

F_b(c) is the blocks bench's table. The period at fine mid is interpolated linearly in the band between the bands timed at code 512, the fine span comes from the nearest band timed at codes 0 and 1023, and the shape between them from the carry band, timed on both sides of each major carry, so the DAC's steps are carried. The window's shape h(x) = x − edge(x) comes from the short injection sweep in the 4.0 GHz mode, over its captured offsets. Its offset is not taken from that sweep, since the sweep's stand-in does not reproduce the closed loop (DR-17): g(θ) = θ − δ pins the lock point where the ring drifts δ a cycle. θ is the detector part's mean threshold. The blocks bench does not run the closed loop, so its model runs take δ at −3.9, 0 and +3.9 ps, the bound that the spur row sets at 4.5 GHz, and report the worst. The loop bench runs the model with its own δ (section 6).

The parameters that the blocks bench gives the model at each corner are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter (blocks bench part)
     - tt
     - ss
     - ff
   * - Bands timed in use; carry band (ring)
     - 23 to 49; 35
     - 10 to 25; 17
     - 50 to 96; 71
   * - Smaller fine span about mid (ring)
     - 6.5 %
     - 5.4 %
     - 7.4 %
   * - Worst DNL at a major carry, 16 seeds (dnl)
     - 0.09 LSB
     - 0.11 LSB
     - 0.08 LSB
   * - Detector threshold θ, mean of 16 seeds (delta)
     - −3.8 ps
     - −4.4 ps
     - −3.2 ps
   * - Capture range, 4.0 GHz mode (inject)
     - −0.28 to +0.35 UI
     - −0.30 to +0.35 UI
     - −0.28 to +0.35 UI
   * - Time-out after A (inject)
     - 0.52 UI
     - 0.53 UI
     - 0.53 UI
   * - Slope of the output edge against the reference (inject)
     - 0.94
     - 0.99
     - 0.88

These come from the tables committed as ``tests/cases/model/params_c.json`` for the logic bench, which ``benches/blocks/blocks.py --corner c --parts ring,dnl,delta,inject,model`` wrote with the outward injection sweep, one run a corner (committed for tt and ss on commit fd5e596 and for ff on 5ce2302). The early capture edge is the last offset that sweep made (−0.3 UI asked), so the window may capture further; the short sweep now goes on to −0.4 UI.

The blocks bench then builds the C bring-up and runs it against the model in every mode, with each δ, and steps the free-running frequency by +1 % and by −1 % once it has locked. settle_us is the time from a step until the fine code stays within ±2 LSB of the centre of its final limit cycle, limit_cycle_lsb the largest distance from that centre over the last 1000 cycles of a 2500-cycle run, and lock_us the time from the release of the soft reset to the status read that shows lock. All three are model figures, the worst over the modes and the δ values. The same run places the DAC's worst measured DNL under the lock point (DR-3), sweeps the ring's start phase over one period in eight steps, brings up with a 1 GHz reference, which no band reaches, sweeps the lock point's fraction of an LSB in 0.05 LSB steps with starts of ±4, ±12 and ±125 LSB and KI of 77, 128 and 169 (DR-10), and prints the phase margin of the loop linearized by the relay's describing function at the limit cycle's amplitude.

The model's figures are listed below. The rows of settle_us, limit_cycle_lsb and lock_us come from the signoff run of ``.ci/run`` on 939dc71, as in the README, and the other rows from the runs that wrote the tables above.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (model)
     - tt
     - ss
     - ff
     - Limit
   * - Settling after ±1 % steps, worst mode and delta (settle_us)
     - 0.47 µs
     - 0.54 µs
     - 0.47 µs
     - ≤ 2 µs
   * - Limit cycle after settling (limit_cycle_lsb)
     - 1.0 LSB
     - 1.0 LSB
     - 0.5 LSB
     - ≤ 2 LSB
   * - Lock from reset release through the C bring-up (lock_us)
     - 15.96 µs
     - 15.92 µs
     - 15.90 µs
     - ≤ 20 µs
   * - Slips and missed injections in the ±1 % steps, every mode and delta
     - 0, 0
     - 0, 0
     - 0, 0
     -
   * - Limit cycle with the worst DNL under the lock point (DR-3)
     - 1 LSB
     - 1 LSB
     - 1 LSB
     -
   * - Start phase over one ring period: worst lock, failures
     - 15.92 µs, 0
     - 15.98 µs, 0
     - 15.90 µs, 0
     -
   * - 1 GHz reference: bring-ups not ending in band_fail
     - 0
     - 0
     - 0
     - 0
   * - Gear sweep (DR-10): worst half-range, gear engagements after the first reversal
     - 2 LSB, 1
     - 2 LSB, 1
     - 2 LSB, 1
     -
   * - Phase margin of the linearized loop, worst mode
     - 49°
     - 52°
     - 44°
     -

The gear sweep's worst case holds a half-range of 2 LSB, at the limit cycle row's bound, and engages the gear once after the first reversal when started 125 LSB above the lock point, where the loop has to slew again after its 64-cycle hold-off.

The figure below is the model's bring-up from reset at tt in the 4.0 GHz mode, with the C bring-up through the shim (``make model-plot``, ``benches/model/bringup_plot.py`` on ``tests/cases/model/params_tt.json``). The band search's binary steps and its recount, the two normalization codes, the preset and the lock are visible.

.. image:: plots/model_bringup.png

The logic's testbench (``benches/logic/logic.py``, signoff bench ``logic``, ``make logic``) runs the RTL in Icarus under cocotb with its loops closed around the plant of the model, which answers the band and fine codes with fdiv edges, decisions and noedge. Its cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - What is run and required
   * - reset
     - PRESETn low with every clock idle, then with PCLK running; every output bit must be 0 or 1 (figure reset_unknowns)
   * - bringup
     - the C bring-up's register sequence, recorded against the model of the logic at each corner's table and mode, replayed on the RTL; the same outcome (locked), BAND within 1 and GAIN within 2 counts of the model's
   * - steps
     - +1 % and then −1 % in lock, 1000 cycles each, in every mode with each table; lol must stay clear (DR-2)
   * - rail_step
     - +1 % steps every 400 cycles until lol, which must come with the fine code at a rail (DR-2)
   * - band_out_of_range
     - a 1 GHz reference, which no band reaches; band_fail (DR-6)
   * - ref_absent
     - the reference held low from reset at a PCLK of 100 and 125 MHz; ref_lost within the C's bound and every access completes (DR-5)
   * - ref_stopped, ref_moved
     - the reference stopped after lock at a PCLK of 125 MHz (f_ref/2), or moved to half and to twice its frequency; ref_lost or lol in bounded time (DR-5)
   * - pulses_left_out
     - one pulse, and then three in a row, left out of the reference in lock, with the plant's window timing out; lock held and lol clear over the next 600 cycles (DR-27, DR-30, DR-34); both are listed misses, since the model's tables in ``tests/cases/model`` still hold the old window's capture range, and three in a row walk the ring past the earliest close
   * - time_out_noedge_held, time_outs_in_a_row
     - one time-out with noedge held over three falling reference edges, one miss and lol clear; time-outs in three and in four cycles in a row, lol clear and set (DR-42)
   * - pulse_then_stop
     - one pulse left out in lock, one more pulse, then the reference stopped; ref_lost and lol in bounded time (DR-33)
   * - stop_in_hold
     - the reference stopped on the edge that raises hold at the start of tracking; hold must fall within 64 PCLK cycles of its rise at 100 MHz (DR-33)
   * - band_boundary
     - the reference swept in 0.1 % steps across two band boundaries with the table of the smallest fine span, eight points, each with +1 % and −1 % steps and lol clear (DR-6)
   * - gear
     - a scripted decision stream; no 4·KI step within 64 cycles of a reversal (DR-10)
   * - fdiv_phase
     - fdiv's phase swept from −1 to +1 ns about the reference edge in lock, 300 cycles a step; no false lol (R2-1)

A failing case stays in the bench. Where its cause lies outside the logic it is named, with the reason, in ``benches/logic/misses.txt``, printed as a listed miss, counted apart from the failures and listed in ``signoff/pending``.

In the signoff run of ``.ci/run`` on bf482ea the bench ran its 42 cases in 2.7 CPU minutes on one core: 40 passed, and the bring-up at ff in the 3.5 GHz mode and the step case that starts with it failed their replay check as listed misses. In stop_in_hold, hold fell 62.9 PCLK cycles after it rose. Before ref_lost lowered hold and the lock detector counted a run of windows with noedge as one miss, pulses_left_out (both cases) and stop_in_hold failed on the same bench. There the RTL's band search keeps band 86 where the model of the logic keeps 87, since their recounts differ by one count at a band boundary (258 and 256 against 256), so GAIN reads 145 against 142; both end locked. No output was unknown after reset (reset_unknowns = 0). A band search that keeps a bit on the wrong side of its count (``tests/faults/band_search_side.patch``, fault_logic) failed 25 cases when it was applied to a copy of the bench's first revision; sign-off plants it again in every run.

12 Open items
-------------

Every row of the specification that is not met or not built, the faults not planted and the parts not built yet are listed in ``signoff/pending``, which CI prints. The design failures met so far are in ``doc/failures.rst`` and the review findings in ``doc/design_review.rst``.
