.. ════════════════════════════════════════════════════════════════════════════
..  design_review.rst      findings of the plan's review and their cover
.. ════════════════════════════════════════════════════════════════════════════

Design review
=============

1 Result
--------

The plan was reviewed before design work by reading it against the specification and working small cycle models of its equations. The table below keeps each finding with its failing case, its severity, the fix taken and the test or run that covers it. A finding whose cover is not built yet says so, with the reason, and its cover stands in ``signoff/pending``.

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
     - Two-sided edge replacement, out = NOT((A OR W) AND J), J answering only the rising reference edge. The window opens on p0's rising edge, so J falls only once A is low.
     - ``make dr1`` (``benches/loop/loop.py --hold``): 10 cycles on transistors at tt, started in lock with the fine code moved by −1 % (−95 codes). Recorded: it fails. The third window opens after the reference has risen, the window's level-sensitive pending latch never sets, and W makes the edges without decisions; the loop is lost (datasheet section 5). The fix is open and listed. The model runs, the start-phase sweep and the cocotb steps are not built yet.
   * - DR-2
     - Loss of lock on 64 equal decisions fired on every 1 % step.
     - serious
     - Loss of lock from a wrong count, two missed injections, a rail or a lost reference; long runs set the non-sticky ``slewing``.
     - ``slewing`` and ``rail`` are built in ``ip/rtl/txc_filter.sv`` and checked by ``tests/rtl/tb_filter.sv``. The lock detector and its cocotb step cases are not built yet (the control logic follows the first loop).
   * - DR-3
     - One transistor per DAC bit left the mid-scale carry non-monotonic under mismatch.
     - serious
     - The weights are set by an R-2R ladder of ideal resistors between the rails, whose output sits on the bias's vbp diode; the switches only choose the rail of each leg.
     - ``make dac`` prints the DNL at the four major carries, at most 0.1 LSB at tt without mismatch. The 16-seed DNL run is not built yet (mismatch runs come with the blocks bench).
   * - DR-4
     - The detector's input offset under mismatch exceeded its budget.
     - serious
     - Two-sided injection centres delta on zero; the detector samples through an m-array replica of the injection input.
     - ``benches/bbpd/bbpd.sp`` prints theta, d_J − d_A and delta at tt (delta = +0.42 ps). The 16-seed runs at ss and ff are not built yet.
   * - DR-5
     - A missing reference stopped the bus clock of a reference-domain register block.
     - serious
     - Registers, supervisor and watchdog on PCLK.
     - Not built yet: the register block and watchdog follow the first loop.
   * - DR-6
     - 64-cycle band counts left up to 3.1 % residual.
     - moderate
     - Neighbours recounted over 256 cycles, ``band_fail`` below 1.2 % of span.
     - Not built yet: band search is part of the control logic and the model.
   * - DR-7
     - A plain inverter ring spread too far over corners.
     - serious
     - Bias current of 0.3·VDD over a resistor, so speed goes as 1/(R·C).
     - ``benches/ring/ring.sp`` and ``benches/ring/tuning.py`` at tt. The corner and crossing runs are not built yet.
   * - DR-8
     - The transistor lock run did not fit its CPU budget and lock was undefined.
     - moderate
     - A waveform lock criterion; the deck's CPU time per simulated nanosecond measured first.
     - The loop bench prints its transistor count (360), mean step (2.48 ps) and CPU per 100 ns (499 s at tt); the spur at 1 ps and 2.5 ps largest step was compared once at tt (−37.97 and −37.78 dBc, datasheet section 5).
   * - DR-9
     - The duty budget left out the ring's mismatch.
     - serious
     - Starving devices are m-arrays (m = 12).
     - Not built yet: the 16-seed duty run belongs to the blocks bench. ``benches/duty/duty.sp`` gives the nominal duty at three bands.
   * - DR-10
     - The gear shift after 8 equal decisions sustained a limit cycle.
     - serious
     - 4·KI only after 16 equal decisions, KI kept for at least 64 cycles after a reversal, KI from 0.3 to 0.66 LSB.
     - ``tests/rtl/tb_filter.sv`` fails if 4·KI returns within 64 cycles of a reversal. The model sweep is not built yet.
   * - DR-11
     - A preset from a block bench was too far off for 40 held cycles in the run.
     - serious
     - The lock run times the same deck free-running, presets the fine code from two codes, and runs until 40 locked cycles, at most 80.
     - The loop bench times the same deck free-running, presets from it and prints the preset error (−9.4 LSB at tt), lock time (80 ns) and locked cycles (40).
   * - DR-12
     - A missing reference edge stalled the ring.
     - moderate
     - J rises at the earlier of the reference edge and W falling; the window closes a starved delay after A's rising edge, not on a later tap.
     - ``make window`` runs window, injection stage and detector in the whole core at tt with the reference at −0.35 and +0.35 UI and absent, and ``make injection`` sweeps the reference over ±0.45 UI. The model cases and the 10-cycle transistor run with the reference stopped are not built yet.
   * - DR-13
     - The phase-step comparison could not catch a wrong model.
     - moderate
     - A −25 LSB code-step comparison as well (row fstep_agree).
     - Not built yet: both comparisons need the z-domain model.
   * - DR-14
     - The detector's sigma left out the injection stage's own input.
     - moderate
     - Both A inputs are m-arrays; the detector samples through a replica of the injection input.
     - Not built yet: the per-part mismatch runs belong to the blocks bench.
   * - R2-1
     - In lock, fdiv's counting edge has a fixed phase to the reference, so the synchronizer of the exact 256-count can sit on its sampling edge and read 255 or 257 with no slip.
     - serious
     - The lock detector samples the count on the reference edge half a period away from fdiv's locked counting edge, and that path is constrained at both timing corners.
     - Not built yet: the lock detector follows the first loop. The rule is part of its description in the datasheet.
