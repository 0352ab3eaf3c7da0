.. ════════════════════════════════════════════════════════════════════════════
..  design_review.rst      findings of the plan's review and their cover
.. ════════════════════════════════════════════════════════════════════════════

Design review
=============

1 Result
--------

The plan was reviewed before design work by reading it against the specification and working small cycle models of its equations. The table below keeps each finding with its failing case, its severity, the fix taken and the test or run that covers it. A finding whose cover is not built yet says so, with the reason, and its cover stands in ``signoff/pending``. DR-15 to DR-17 come from the runs of the first transistor loop and DR-18 to DR-21 from a second reading of the revised plan against those runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR-1
     - A plain NAND injection replaced only early ring edges, so a ring 1 % slow in lock lost the reference from the window and slipped a reference period.
     - serious
     - Two-sided edge replacement, out = NOT((A OR W) AND J), with J answering only the rising reference edge and the four-edge timing of DR-15.
     - The loop bench's step run (``benches/loop/loop.py``, rows step_slips and step_missed): 20 cycles on transistors started in lock with the fine code moved by −1 %, beside the lock run at every corner. It now runs 30 cycles and holds at tt, ss and ff with no slip and no missed injection. ``make step-up`` runs +1 % at tt. The blocks bench's model runs +1 % and −1 % steps after the C bring-up in every mode with three values of delta at every corner and prints their slips and missed injections (model_step_slips, model_step_missed), and sweeps the start phase over one ring period in eight steps (model_phase_failures). The logic bench steps ±1 % after lock in every mode with each corner's table.
   * - DR-2
     - Loss of lock on 64 equal decisions fired on every 1 % step.
     - serious
     - Loss of lock from a wrong count, two missed injections, a rail or a lost reference; long runs set the non-sticky ``slewing``.
     - The lock detector (``ip/rtl/txc_lockdet.sv``) sets lol on a wrong count, two missed injections in one window, the rail or ref_lost, and ``tests/rtl/tb_ctrl.sv`` checks each. The logic bench (row logic_bench) steps ±1 % after lock in every mode with each corner's table, requiring lol clear, and ramps +1 % steps until lol, which must come with the fine code at a rail. At ff in the 3.5 GHz mode the step case stops at its bring-up's replay check, a listed miss (``benches/logic/misses.txt``).
   * - DR-3
     - One transistor per DAC bit left the mid-scale carry non-monotonic under mismatch.
     - serious
     - The weights are set by an R-2R ladder of ideal resistors between the rails, whose output sits on the bias's vbp diode; the switches only choose the rail of each leg.
     - The dac bench (``benches/blocks/blocks.py --parts dnl``, row dac_dnl) prints the DNL at the four major carries over 16 mismatch seeds at every corner, and fault_circuit (a leg resistor written at the series value) must move it. The blocks bench's model places the worst measured DNL under the lock point and prints the limit cycle (model_gap_limit_lsb).
   * - DR-4
     - The detector's input offset under mismatch exceeded its budget.
     - serious
     - Two-sided injection centres delta on zero; the detector samples through an m-array replica of the injection input.
     - The blocks bench prints the detector's delta under 16 seeds at every corner, and the loop bench prints the closed-loop delta (delta_closed_ps). The 0.33 fF trim did not hold over corners (DR-17), so the detector now compares A with 0.48·VDD from ideal resistors; the closed-loop delta is −2.8, +0.7 and +3.4 ps at ss, tt and ff. The detector part's own delta and its sigma at ss miss their budgets and are listed in ``signoff/pending``.
   * - DR-5
     - A missing reference stopped the bus clock of a reference-domain register block.
     - serious
     - Registers, supervisor and watchdog on PCLK.
     - ``tests/rtl/tb_ctrl.sv`` stops the reference from reset, in lock and during a band search. The logic bench runs the reference absent from reset at PCLK of 100 and 125 MHz (f_ref/2), stopped after lock, and at half and twice its frequency, and requires ref_lost or lol in bounded bus time with every access completing. The C bring-up bounds every poll (``tests/test_bringup.py``).
   * - DR-6
     - 64-cycle band counts left up to 3.1 % residual.
     - moderate
     - Neighbours recounted over 256 cycles, ``band_fail`` below 1.2 % of span.
     - The logic bench sweeps the reference in 0.1 % steps across two band boundaries with the table of the smallest fine span, each followed by +1 % and −1 % steps with lol clear. A 1 GHz reference ends in band_fail in the logic bench and in the blocks bench's model (model_out_of_range_misses).
   * - DR-7
     - A plain inverter ring spread too far over corners.
     - serious
     - Bias current of 0.3·VDD over a resistor, so speed goes as 1/(R·C).
     - The blocks bench at tt, ss and ff and ``make crossings`` at the four crossings print the ring's range in the core; the spread at a fixed code is in the datasheet.
   * - DR-8
     - The transistor lock run did not fit its CPU budget and lock was undefined.
     - moderate
     - A waveform lock criterion; the deck's CPU time per simulated nanosecond measured first.
     - The loop bench prints its transistor count (361), mean step (2.48 ps at tt) and CPU per 100 ns; the spur at 1 ps and 2.5 ps largest step was compared once on the first-cut deck at tt (−37.97 and −37.78 dBc, datasheet section 6).
   * - DR-9
     - The duty budget left out the ring's mismatch.
     - serious
     - Starving devices are m-arrays (m = 12).
     - The blocks bench prints duty_min_pct and duty_max_pct over 16 seeds at three bands at every corner (rows duty_low and duty_high).
   * - DR-10
     - The gear shift after 8 equal decisions sustained a limit cycle.
     - serious
     - 4·KI only after 16 equal decisions, KI kept for at least 64 cycles after a reversal, KI from 0.3 to 0.66 LSB.
     - ``tests/rtl/tb_filter.sv`` and the logic bench's gear case fail if 4·KI returns within 64 cycles of a reversal. The blocks bench's model sweeps the lock point's fraction in 0.05 LSB steps with starts of ±4, ±12 and ±125 LSB and KI of 77, 128 and 169, and prints the worst half-range after 1000 cycles (model_gear_limit_lsb) and the gear engagements after the first reversal (model_gear_returns).
   * - DR-11
     - A preset from a block bench was too far off for 40 held cycles in the run.
     - serious
     - The lock run times the same deck free-running, presets the fine code from two codes, and runs until 40 locked cycles, at most 80.
     - The loop bench times the same deck free-running, presets from it and prints the preset error (−1.5, +5.5 and −5.5 LSB at tt, ss and ff), lock time (16, 36 and 48 ns) and locked cycles (41, 41 and 43).
   * - DR-12
     - A missing reference edge stalled the ring.
     - moderate
     - J rises at the earlier of the reference edge and W falling; the window closes a starved delay after A's rising edge, not on a later tap.
     - Replaced by DR-15 and DR-18: J rises at the rising reference edge or at a time-out starved from the ring's bias, and W falls with A or after the time-out. The window sweep prints the time-out in UI at every corner, and ``make refgap`` runs the loop with one reference edge removed.
   * - DR-13
     - The phase-step comparison could not catch a wrong model.
     - moderate
     - A code-step comparison as well (row fstep_agree), on the loop bench's −1 % step run of 30 cycles.
     - The loop bench runs the model beside its lock and step runs (rows step_agree and fstep_agree). ``tests/test_compare.py`` shows that a model with the injection's correction halved or doubled fails both at every corner and that 2·KI and KI/2 fail fstep_agree on a 30-cycle step run. A latency of 1 or 4 cycles stays within 6 %, listed in ``signoff/pending``.
   * - DR-14
     - The detector's sigma left out the injection stage's own input.
     - moderate
     - Both A inputs are m-arrays; the detector samples through a replica of the injection input.
     - The blocks bench's detector runs put mismatch on the detector and the injection stage's a array together (16 seeds at every corner).
   * - DR-15
     - The window lost a ring 1 % slow: J fell 0.28 UI and W 0.2 UI before A, a level-sensitive latch missed a reference already high, and W held out low after an early injection.
     - serious
     - The four-edge timing: the window is armed before A falls, J falls with A's fall, W rises with the open or once out has risen, W falls with A, and J rises on the rising reference edge only or at a time-out.
     - The window sweep (``benches/window/window.py``, part of the blocks bench) from −0.5 to +0.5 UI in the 3.5 and 4.5 GHz modes at every corner, and the loop bench's −1 % step run at every corner. The early capture edge misses −0.35 UI (−0.21, −0.17 and −0.16 UI at tt, ss and ff), which the analysis and three attempts in ``signoff/pending`` show out of reach on five starved stages.
   * - DR-16
     - The bands did not reach 4.0 GHz at ss, because the switches and not the starving current set the fast end.
     - serious
     - Current-limited stages (32-fin lvt switches, starving arrays 100:12 and 80:12), a segmented bank of equal cells, and a bias start-up that releases once I0 flows.
     - The blocks bench prints ring_fmin_ghz, ring_fmax_ghz, band_overlap_pct and fine_span_pct at every corner, and ``make crossings`` at the four crossings.
   * - DR-17
     - The loop's correction was nine times the detector bench's delta.
     - serious
     - The detector's threshold was a ratio of device strengths, which moves with the threshold voltages against vdd/2; at ss the loop settled with A 7.1 ps after J and at ff the delta was +6.0 ps. The detector now compares A with 0.48·VDD from two ideal resistors on a slvt pair, with no trim.
     - The loop bench prints delta_closed_ps at every corner (−2.8, +0.7 and +3.4 ps at ss, tt and ff), and its model comparison takes delta from it; the blocks bench, which runs no closed loop, runs its model with delta at −3.9, 0 and +3.9 ps, the spur row's bound, and reports the worst and the spur row holds at every corner (−48.5, −52.6 and −36.6 dBc). The blocks bench's detector part under 16 seeds does not reproduce the closed loop and is listed in ``signoff/pending``.
   * - DR-18
     - One missing reference edge could stop the ring.
     - serious
     - W rises only once out has risen or with the open, and the time-out clears W's enable, so a stopped ring restarts.
     - The window sweep's absent case and its narrowest pulse and stall count at every corner; ``make refgap`` on transistors at tt, where the ring does not recover after a missing edge (each next reference comes before the open), listed in ``signoff/pending``.
   * - DR-19
     - The J time-out does not follow the ring.
     - serious
     - The time-out is a discharge through a device on the ring's vbn, started as A rises.
     - The window sweep prints timeout_ui and timeout_max_ui in both modes at every corner: 0.45 to 0.61 UI at tt, ss and ff, since the discharged node is now gate capacitance, which follows no cscale. The blocks bench's short injection sweep gives the model its time-out at every corner, and the model's ±1 % steps run with it.
   * - DR-20
     - The divider's clock in lock was not covered.
     - serious
     - Every counter state runs into the counting loop, tc is q and a settled decode, and the prescaler's q pull-down is slvt, so a high phase cut to 0.07 UI still counts.
     - The divider bench (``benches/div/div.py``, part of the blocks bench) with a chirp and cut phases in all three modes at every corner; the window sweep prints the windows per reference period.
   * - DR-21
     - The loop runs outgrew their CPU budget.
     - serious
     - Static band bits through 1 kΩ, a lock run that stops after 40 locked cycles, a step run beside it (30 cycles, so that the gear's gain shows against the model).
     - The loop bench prints its device count and CPU minutes at every corner, and CI prints its time.
   * - R2-1
     - In lock, fdiv's counting edge has a fixed phase to the reference, so the synchronizer of the exact 256-count can sit on its sampling edge and read 255 or 257 with no slip.
     - serious
     - The lock detector samples the count on the reference edge half a period away from fdiv's locked counting edge, and that path is constrained at both timing corners.
     - ``ip/rtl/txc_fcount.sv`` samples the count on the falling reference edge. The logic bench sweeps fdiv's phase from −1 to +1 ns about the reference edge in lock, 300 cycles a step, with no false lol; a synchronized count in its place fails the case at 0 ns. The constraint of that path at both timing corners waits for the logic's flow and stands in ``signoff/pending``.
