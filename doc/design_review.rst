.. ════════════════════════════════════════════════════════════════════════════
..  design_review.rst      findings of the plan's review and their cover
.. ════════════════════════════════════════════════════════════════════════════

Design review
=============

1 Result
--------

The plan was reviewed before design work by reading it against the specification and working small cycle models of its equations. The table below keeps each finding with its failing case, its severity, the fix taken and the test or run that covers it. A finding whose cover is not built yet says so, with the reason, and its cover stands in ``signoff/pending``. DR-15 to DR-17 come from the runs of the first transistor loop and DR-18 to DR-21 from a second reading of the revised plan against those runs. DR-22 to DR-28 come from a review of the design as built, with short loop decks at ff in the 3.5 and 4.5 GHz modes, with doubled wire loads and with one reference edge left out, and DR-29 to DR-33 from a reading of the plan as revised after them. For DR-22 to DR-33 the fix column gives the fix decided and the cover column the test or run that covers it, or marks it open where it is not built yet. DR-27, DR-30 and DR-33 wait for the window's restart, and ``signoff/pending`` lists what stays unmet. DR-34 to DR-41 come from a review of the revision with the replica detector, with short decks of the whole core and a profile of one loop deck: DR-38 and DR-39 on the age of the quoted figures and on the sign-off's CPU, the others on a missed edge, the supply, early references, the jitter estimate, doubled wires and a hot low-supply crossing. DR-42 to DR-45 come from a review of the revision with the window's restart latch, with short decks of the whole core and an Icarus bench of the lock detector. They replaced the restart: the window now brings a late ring back by bounded early injection and never holds it standing, so the covers of DR-27, DR-30 and DR-34 that rested on the restart were rewritten.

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
     - The blocks bench prints the detector's delta under 16 seeds at every corner, and the loop bench prints the closed-loop delta (delta_closed_ps). The 0.33 fF trim did not hold over corners (DR-17), so the detector now compares A with 0.48·VDD from ideal resistors; the closed-loop delta in the signoff run of CI on commit 5ce2302 is +0.72, −2.77 and +3.41 ps at tt, ss and ff. The detector part's own delta and its sigma at ss miss their budgets and are listed in ``signoff/pending``.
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
     - The loop bench prints delta_closed_ps at every corner (+0.72, −2.77 and +3.41 ps at tt, ss and ff in the signoff run of CI on commit 5ce2302), and its model comparison takes delta from it. The blocks bench, which runs no closed loop, runs its model with delta at −3.9, 0 and +3.9 ps, the spur row's bound, and reports the worst. The spur row holds at every corner in the same run (−52.6, −48.5 and −36.6 dBc at tt, ss and ff). The blocks bench's detector part under 16 seeds does not reproduce the closed loop and is listed in ``signoff/pending``.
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
     - ``ip/rtl/txc_fcount.sv`` samples the count on the falling reference edge. The logic bench sweeps fdiv's phase from −1 to +1 ns about the reference edge in lock, 300 cycles a step, with no false lol; a synchronized count in its place fails the case at 0 ns. ``flow/constraint.sdc`` times that path at both cell corners against fdiv with ±500 ps of source latency, and the signoff run's flow bench reports its slack at both (rows slack_slow and slack_fast).
   * - DR-22
     - At ff in the 3.5 GHz mode (band 86) the loop settles 13 LSB above its free-running code. The injected cycle is 7.5 ps long, so delta is about +7.5 ps and the spur −30.9 dBc, past the specification's −35 dBc. At ff delta grows with the band, from +0.7 ps at band 58 through about +3 ps at band 71 to +8 ps at band 86, because the fixed 0.48·VDD threshold cannot follow the level and slew at which the stage switches, and these move with the bank load. The loop bench runs the 4.0 GHz mode only, so CI never saw it.
     - serious
     - The decision is taken from the injection stage's own timing, for example the injected output against a replica of the stage's A path under the same load, so that delta stays within ±1 ps in every band in use at every corner and with doubled wires. The spur is judged in all three modes at every corner.
     - Covered in part. ``benches/injpath/injpath.py`` prints delta against the band in every mode, and the loop bench runs it and judges the spur in all three modes at every corner (spur_dbc is the worst mode). |delta| ≤ 1 ps is not met everywhere (``detector_delta`` in ``signoff/pending``).
   * - DR-23
     - The code offset does not measure the correction. At ss the settled code less the injection-off code gives −2.8 ps, while the locked run's output periods give about +0.8 ps, which agrees with the −48.5 dBc spur. At tt the injection stage is 3 ps faster from A in injected cycles, yet the periods show +0.6 ps, because the correction is spread over the injected cycle and its neighbours. The model took delta from the code offset, with the wrong sign at ss.
     - serious
     - Delta is the drift that each injection removes, N·T_out,free − T_ref over the free cycles of the locked run. The loop bench prints it beside 20·log10(f_out·abs(delta)) and the spur from the FFT.
     - Covered. Every locked run of the loop bench prints delta_ps_m from its own free output periods beside the FFT spur and delta_dbc_m, and ``tests/test_measure.py`` checks the period measure on sawtooths of both signs, a factor of 2 and garbled input.
   * - DR-24
     - The comparison model takes its lock point from the held cycles of the lock run, pins g with the same run's delta, fits the late side of g to the step run's windows and starts from that run's code and edge error. Its agreement of 1.0 to 3.6 % is then largely by construction, and it says nothing of the block-derived model behind the settling, limit cycle and lock time rows, whose delta at ff was −3.1 ps where the loop gave +3.4 ps.
     - serious
     - The comparison model takes θ, g, the time-out and the ring table from block simulations that the loop bench runs itself at the same corner (the injection-path bench of DR-22), and nothing from the runs it is compared with.
     - Covered. step_agree and fstep_agree come from a model whose theta, delta, transfer and time-out come from the injection-path bench that the loop bench runs at that corner. ``tests/test_compare.py`` runs the factor-of-2 cases on recorded runs with their own bench figures, and the cases that pass stay as listed misses. The blocks bench's model takes theta, delta and the transfer from its own injection-path part.
   * - DR-25
     - The filter and the lock detector register early and noedge on the rising reference edge, while q changes 37 to 55 ps after it at ff (48 to 71 ps at 4.5 GHz with doubled wires), and the next window clears noedge about 77 ps after the next reference edge. Once the clock tree's insertion delay is added, the flops can take the following decision or go metastable. Neither bench shows it, since the loop bench clocks the RTL from ref through a 1 ps bridge and the logic bench drives early and noedge 1 ns after J and holds them.
     - serious
     - early and noedge are captured on the falling reference edge and then enter the rising-edge pipeline, so the latency stays two cycles. The logic's SDC constrains both inputs against the falling edge.
     - Covered. The logic bench launches early and noedge 50 ps after J and clears noedge 77 ps after the next reference edge, and its cases ``clock_delay/delay_ps=60`` and ``=120`` run a 204-cycle decision stream with the logic's clock held back and require the undelayed codes in every cycle (on the earlier RTL 181 and 94 cycles differ). ``make clockdelay`` runs the transistor loop at tt with the logic's clock 0, 60 and 120 ps late: the three lock runs hold the same fine code in each of their 42 cycles. The flow bench of the signoff run times both inputs against the falling reference edge at both cell corners (rows slack_slow and slack_fast).
   * - DR-26
     - Every local net of ``txc_window`` carries ``{wire*0.15f}`` except the time-out node tm, whose other load is about 0.4 fF of gate. In the window deck at tt, ss and ff, 0.15 fF on tm lengthens the time-out by 21 to 43 % and 0.3 fF by 41 to 80 %, which puts the 4.5 GHz time-out at 0.82 to 0.88 UI with single wire loads and up to 1.1 UI with doubled ones, outside 0.3 to 0.8 UI.
     - serious
     - tm is given its wire load, its gate load is raised until the wire is a small share of it, and the time-out is centred again.
     - Covered. tm carries its wire load, a gate load of about 2 fF and a stronger starved discharge, and ``make window-timeout`` prints the time-out at wire = 1 and 2 in both extreme modes.
   * - DR-27
     - With one reference edge left out at tt in the 3.5 GHz mode, the time-out holds the ring about 0.45 UI, so the next four windows open 34, 161, 287 and 412 ps after their reference edges and each times out. The ring walks 0.44 UI a cycle and counts 13 edges twice, the fine code freezes and recapture would take about 31 cycles, and nothing restarts tracking after the sticky lol. In the 4.0 GHz mode ``make refgap`` gave 4 slips and 7 missed windows in 10 cycles (DR-18).
     - serious
     - The window answers its own time-out by restarting the next window, in which J waits for the first rising reference edge after A, so the ring is back in phase two reference periods after the gap. DR-30 gives the reason the logic cannot do this in time.
     - Covered in part. The restart latch was built, and then removed under DR-44: a time-out now leaves the ring late by about 0.4 UI, the next reference comes inside the capture range, and one or two injections at W's rise bring it back without holding the ring. The loop bench's gap run in CI leaves one pulse out in the 4.0 GHz mode at every corner (rows gap_recovery, gap_half_period and gap_long_half_period), and the window sweep (``benches/window/window.py``) leaves one out in every swept mode. Every later cycle is in phase only from the third or fourth period after the gap, against the 2 asked (``txclock:spec:gap_recovery`` in ``signoff/pending``), since one injection shortens a cycle by at most about 0.2 UI. Three pulses in a row leave the ring about 1.2 UI late, past the earliest close, so the window walks and the lock detector sets lol on the fourth time-out in a row (section 9 of the datasheet).
   * - DR-28
     - ``.ci/run`` took 74 to 77 minutes on a clean clone against the 45 planned, and 125 minutes (benches 72, faults 52) on a machine shared with four other simulation processes, past the 120 minutes at which a run fails. In that run the loop bench, which repeats a simulation from zero with a 10 % smaller step when ngspice stops on a time step too small, wrote the ff lock deck again 35 minutes after its free runs ended. The circuit fault of the model row reran the whole blocks bench at three corners (about 32 minutes), and the blocks bench took 22 to 30 minutes a corner. The spur in three modes, the logic's flow and the jitter estimate are still to be added.
     - serious
     - Faults rerun short benches only, the loop bench never restarts a simulation from zero, and the blocks and loop benches keep to the budget table. A longer largest step is used where the spur and delta agree with the 2.5 ps runs.
     - Covered in part. fault_circuit_model runs its own check at every corner on one short ring run a corner (``make bringup-check``), no run is repeated from zero, the fine bits come from 1 kΩ sources and every run prints its CPU minutes. CI's time stays over its budget (``ci_time`` in ``signoff/pending``).
   * - DR-29
     - A detector that compares out with a replica of the stage's A path cancels the stage's J-to-A difference, but A itself arrives 1.6 to 2.2 ps late in the armed cycle on the window as built. At tt the injected cycle's stage delay was 3 ps short while the periods showed +0.6 ps, so about 2.4 ps lies elsewhere in the armed cycle. With the stage's difference nulled, the free ring must run fast by that shift, which gives delta of about −1.6 to −2.4 ps (−42.9 to −39.3 dBc at 4.5 GHz), past the 1 ps budget. A bench without the whole ring cannot see this and would print delta near zero.
     - serious
     - Delta is budgeted in three parts. The stage's difference is cancelled by the decision, the shift of A in the armed cycle is held to 0.4 ps by loading A and out alike in every cycle, and the injected edge's slew on the next stage is allowed 0.3 ps. The injection-path bench runs the whole ring with its taps.
     - Covered in part. The injection-path bench runs the whole ring and prints the injected edge against the free stage's edge, the shift of A and the rest in every mode. With doubled wires (``make wires``) it and the loop ran at tt and ff, where delta from the locked runs' periods lies within ±0.34 ps in every mode, and at ss the bench's windows time out in the 4.0 and 4.5 GHz modes (``doubled_wire``, ``delta_wire2``).
   * - DR-30
     - With one whole reference pulse left out at tt in the 3.5 GHz mode, there is no falling edge on which the logic can read that window's noedge. The next window opens 34 ps after its reference edge and also times out, its noedge is read one window late, and with the latency of two the restart lands at the fourth reference edge, after a third time-out. Two missed injections set the sticky lol, the ring is in phase only four periods after the gap and the clock stands for about 3.6 ns. Where the time-out is short (0.43 to 0.5 UI at the crossings) the next window takes its reference at −0.43 to −0.5 UI, where runts and stalls were recorded.
     - serious
     - A restart latch in the window answers its own time-out. In the next window W stays low and the close is armed only after A has risen, so J waits with the ring standing for the first rising reference edge after A, and the ring is in phase two periods after the gap. The logic ignores the decisions of the timed-out and the restarted windows, and the lock detector counts a restart as one missed injection.
     - Covered. The window answers its own time-out, now by ending it before the early capture edge rather than by a restart, so the next reference is taken by the window without the logic. Each window launches noedge afresh from its own rising J, and tmo toggles once at every time-out. The filter takes no decision from a window with noedge, and the lock detector counts a run of time-outs, read from tmo, as one missed injection and sets lol on the fourth in a row (``ip/rtl/txc_lockdet.sv``, the logic bench's time_out_noedge_held and time_outs_in_a_row cases). The loop bench's gap run feeds its own noedge and tmo to the lock detector's RTL (``benches/loop/lolreplay.py``).
   * - DR-31
     - The revised CPU table's own lines came to 84 CPU minutes a corner, 265 to 295 in all, and the measured costs were higher (free runs 1.3 to 1.8 minutes a mode, lock runs 15 to 19, spur runs up to about 19 each at ff, step runs 9 to 14, blocks 23 to 39), about 330 to 345 CPU minutes. CI used its 8 cores at about half, so that is 55 to 74 minutes. The cuts counted on were already spent (static band bits), bought little at ff, where the mean step is already 2.0 ps, or could not be checked once delta is small, since a 0.5 dB gate on a 5 ps step is 0.075 ps of delta at 1 ps.
     - serious
     - The budget is rebuilt from the cost per cycle. Spur runs start in lock from the injection-path bench's code, the fine bits come from 1 kΩ sources (68 devices fewer), a 5 ps step is used only where delta moves by 0.1 ps or less, and the two-run rule applies to the 4.0 GHz lock run alone. CI is budgeted at 55 minutes against a ceiling of 60, and the specification's aim of 30 minutes is listed as not met.
     - Covered in part. The loop bench prints every run's CPU minutes and its device count, the spur runs start from the injection-path bench's code, and the fine bits come from 1 kΩ sources. The budget is not met (``loop_cpu`` and ``ci_time``).
   * - DR-32
     - A already carries 129 fins of gate against 72 to 76 on the other nodes, and a full-size replica adds about 6 fF (a scaled one cannot scale the bank's fixed wire nets). Padding every node to match would raise the ring's capacitance by 48 to 88 % and bring band 0 at full code at ss from 6.55 GHz down to 3.5 to 4.4 GHz, failing range_high. Leaving A heavier makes stage 4 about 36 ps against 22 to 29 ps and A's fall about 25 ps slower, which can use up the 6 to 24 ps between the −1 % step's peak error and the early capture edge.
     - serious
     - With a replica on A the equal-load rule covers p0 to p3, and the extra load on A is carried in the speed budget at ss and in the window's timing. A slope-matched injected edge, which loads J instead of A, is the alternative.
     - Covered in part. range_high is judged with the replica on A at every corner by the blocks bench, and the loop's −1 % step run judges the capture of a late ring (step_missed). The window's early capture in the 4.5 GHz mode at ss is listed (``window_open_delay``).
   * - DR-33
     - A pulse is missing, one or two more arrive and the reference then stops. hold is raised and forces the time-out's fire low, so the held window waits for an edge that never comes, and the reference-domain logic has no clock to lower hold. The ring and the outputs stop until software writes soft_rst, although the ring must never stall on a missing reference.
     - moderate
     - ref_lost clears hold and the restart latch asynchronously, and the restarted window keeps its time-out.
     - Covered in part. ref_lost lowers hold and inj_en at once (``ip/rtl/txc_ctrl.sv``), inj_en low clears the restart latch, and ref_lost comes 64 PCLK cycles after the reference count last moved. The logic bench's stop_in_hold case stops the reference on the edge that raises hold and reads hold falling 62.9 PCLK cycles after its rise, and pulse_then_stop reads ref_lost and lol. On transistors at ff with one pulse left out and then a stopped reference (``make refgap``), the restarted windows wait about 6 ns, time out, and the ring runs on with no half-period under 48 %; the receiver's output rose once, 7.4 ns after the last pulse was due, as its AC-coupled input drifted. A window bench with hold high and no reference edge is not built.
   * - DR-34
     - At tt in the 4.0 GHz mode (band 33, code 514) one reference edge left out in lock made that window time out with J 0.522 UI after A, and every later window timed out with noedge set. J came 178 to 803 ps after its reference, the ring made 15 and 16 edges in turn, and lol, which is sticky, left only a full bring-up of about 16 µs to restore the clock.
     - critical
     - The restart latch of DR-27, the logic's part of DR-30 and ref_lost's of DR-33.
     - Covered in part, as DR-27, DR-30 and DR-44. The loop bench's gap run (one pulse left out in the 4.0 GHz mode, then a 0.6 UI early phase hit) runs in CI at every corner and is judged by the rows gap_recovery (at most 2 periods), gap_half_period (at least 25 %), gap_long_half_period (at most 100 %), hit_lol and hit_recovery.
   * - DR-35
     - At tt (band 33, code 514, injection off) the ring ran at 3.7545, 3.9528, 4.0002 and 4.2249 GHz at 0.665, 0.693, 0.700 and 0.735 V, so its frequency follows VDD^1.18 (0.17 % per mV). A 12 mV droop held in lock in the 4.0 GHz mode brings the next reference about 0.34 UI early, before the window opens, and the loop is lost as in DR-34; the loop survives about 6 to 7 mV. A slow drift of 16 to 22 mV after calibration uses up the fine span left after the band search, so the code rails and lol is set.
     - serious
     - The ring's supply sensitivity is budgeted at 0.35 % per % of VDD at every corner, by a compensating bias or a local regulator with at most 30 mV of dropout; slow drift is taken back in lock by a band step that re-centres the fine code; a 35 mV step is brought back by bounded early injections, and a window that the reference missed gives the filter a decision of the right sign (DR-45).
     - Open. No supply step or drift run is built: the ring part prints no supply sensitivity, and the loop bench has no 10 mV or 35 mV step in lock (``supply_sensitivity`` in ``signoff/pending``).
   * - DR-36
     - At ff in the 3.5 GHz mode (band 84, code 536) references 0.234 and 0.237 UI before A are taken before out has risen: out's high pulse of about 65 ps dies in the ring, W then holds out low until the time-out, and ckp stays high for 424 and 338 ps (periods of 564 and 480 ps against 286), which loses a clock cycle. A reference about 0.3 UI early leads into DR-34.
     - serious
     - W rises 0.25 UI before A, and a reference earlier than that waits for W and is injected at W's rise, for every reference from −0.35 to +0.30 UI with no ckp or ckn half-period under 25 % of the nominal period and no stall; the window sweeps run outward from A in both extreme modes.
     - Covered in part. W rises a gate after p1 falls, no longer at the open, and a reference taken before W waits for it. The close is armed from tc's rise, so a reference before the open is kept, the open is left out and W injects it. The window sweep (``benches/window/window.py``, the blocks bench's short sweep in CI in the 4.0 GHz mode and ``window.py --modes 3.5,4.5 --offsets short`` at each corner) classes every event as captured, bounded or time-out and prints the shortest and longest ckp and ckn half-periods until the ring is back in phase (datasheet, section 5). W rises later than the 0.25 UI asked where the window's gates are slow against the UI, at ss in the 4.0 and 4.5 GHz modes, so a late ring of about 0.16 UI there is injected at W a few ps after its reference (``window_w_rise`` in ``signoff/pending``).
   * - DR-37
     - The jitter estimate (``benches/noise/noise.py``, ``model/phasenoise.py``) shapes each frequency-modulating source by the error just after each injection, e[n] = (1 − g)(e[n−1] + u[n]). Between injections a frequency error y moves the k-th edge by y·k·T_ring, so over a period the mean error is yT[(1 − g)/g + ½] against yT(1 − g)/g: a sampled run with white frequency noise (N = 16, g = 0.83) gave 0.53 over every edge from 10 kHz to 100 MHz against the estimate's 0.16, and the bias part becomes about 2.5, 3.3 and 2.8 ps at tt, ss and ff.
     - serious
     - The estimate is taken over every output edge, and the bias noise is filtered ahead of the DAC's summing node to its budget of 2.8 ps (2.5 ps as the goal), with any capacitor on vbp returned to vdd.
     - Open. The estimate still counts the edge after each injection only (``jitter_every_edge`` in ``signoff/pending``), so the jitter rows judge a figure that the review shows to read low.
   * - DR-38
     - The datasheet's window section and refgap paragraph, and the rows window_runts_stalls, window_capture_early and refgap_recovery, rest on runs made before the replica detector, the window's tap buffers and the lvt a device. Sections 3 and 11 quoted θ over 16 seeds, settling, lock from reset and duty sigma from the CI run of 5ce2302, and section 2 described the detector as a comparison of A with 0.48·VDD.
     - moderate
     - Every bench prints the commit it ran on. A figure from an earlier circuit is run again or marked with its commit and the reason.
     - Covered. Every bench prints ``* commit`` with its hash and whether tracked files differ (``benches/spicerun.py``, ``revision``), and the loop, logic and flow benches print their CPU minutes. Section 2 describes the replica detector. θ and delta over 16 seeds come from ``blocks.py --parts delta`` at tt, ss and ff on the circuits of 3f8862d, before e9546a4 made the j device lvt (section 3). The gap runs of the refgap paragraph and its row were run again on b450c6d. The window section and the rows window_runts_stalls and window_capture_early name the commit they ran on (b31e875, and 5ce2302 for the short sweep) until the window's repair reruns them.
   * - DR-39
     - ``.ci/run`` on a clean clone of d64f7de took 86 minutes and 632 CPU minutes on 8 cores, against a ceiling of 60 minutes and 400 CPU minutes, and fault_circuit_model and fault_layout ran only with ``--release``. A profile of the tt 4.0 GHz free run of the loop deck (383 transistors) put 80 % of the CPU in the BSIM-CMG model's evaluation, 3.3 to 3.8 Newton iterations a time point and the largest step setting the points, and ngspice stopped the deck above a 3.5 ps step. Each locked run also simulated a second free run of 23 ns to place its reference.
     - serious
     - The stops above 3.5 ps lie in the simulator, where one Newton attempt ends on a NaN that no retry clears; they are listed as ``step_limit`` with the smallest deck, ``tests/cases/step/start5p.sp``. ``make stepcompare`` judged 3.5 ps and looser tolerances against the step in use and 1.25 ps and rejected both, since delta moved by 0.2 to 0.27 ps against 0.1. Each locked run places its reference from its own stop and resume, with no second free run, and enables injection there. The co-simulation was measured at about 1 % of a deck's work and keeps its form. All four faults run in every CI run: fault_circuit_model on ``make bringup-check``, one short ring run a corner, and fault_layout on one more flow run.
     - Covered in part. ``make stepcompare`` prints its table (datasheet, section 8), and after the injection stage's j device became lvt, again after the window's restart latch (4768568), and after the output buffer was centred (932d214), it ran at tt, where 2.5 ps held against 1.25 ps. ``.ci/run`` prints its time and CPU minutes, and each bench its own CPU minutes and Newton iterations by part, since a run's CPU time grew by up to 1.8 times with the load on the other cores at a fixed iteration count. ``.ci/run`` on a clean clone of 939dc71 ran all four faults and ended SIGNOFF PASS with 26 of 26 rows, in 80 min 40 s and 561.7 CPU minutes, over both budgets (``ci_time``, ``loop_cpu``, ``step_limit``).
   * - DR-40
     - With every wire load doubled (``make wires``) at ss the window's early capture stops at −0.20 UI in the 4.0 GHz mode, the injection-path bench's windows time out in the 4.0 and 4.5 GHz modes, and the loop bench gives no figure; band 0 at full code reaches 4.76 GHz. No analog block is drawn on this kit, so wire = 2 stands for the layout's margin, and ss has none.
     - serious
     - The window's open and close are retimed so that the capture range holds at wire = 2 at every corner.
     - Open. The window's timing is unchanged (``doubled_wire``, ``delta_wire2`` in ``signoff/pending``); ``make wires`` runs the cases.
   * - DR-41
     - At ff with 105 °C and 0.665 V (rscale = cscale = 0.8), a crossing inside the specification's range, the loop bench's 3.5 GHz spur (band 70) was −35.1 dBc against −35 dBc, with δ −4.96 ps from the periods. The injection-path bench put nearly all of it in the shift of A in the armed cycle: 4.14 ps at that crossing and 3.24 ps at ff in the 3.5 GHz mode, against the 0.4 ps of DR-29, where out less the replica is 0.57 ps.
     - serious
     - The window loads A and out alike in armed and free cycles, so that the shift of A stays within 0.4 ps in every band in use at every corner and crossing, and |δ| ≤ 1 ps follows.
     - Open. The window's load on A is unchanged; the loop bench prints the injection-path bench's shift of A in every mode at its corner (``path_a_shift_ps_3p5``, ``_4p0`` and ``_4p5``), and the crossing is not rerun on this revision (``detector_delta``, ``spur_crossing_hot_low`` in ``signoff/pending``).
   * - DR-42
     - At tt in the 4.0 GHz mode (band 33, code 462), in lock with the filter's RTL in the loop, every reference edge from pulse 2 on came 150 ps (0.6 UI) early. The window timed out, the restart latch set, and the restarted window closed on the reference at 34.207 ns, after which every cycle was in phase. noedge stayed high from 26.53 to 38.155 ns, so the falling reference edges at 28.21, 32.21 and 36.21 ns all captured it, and txc_lockdet set lol on the third noedge in a row. Any reference that comes before the window can take it, a 12 mV droop among them, costs a full bring-up of about 16 µs.
     - critical
     - The lock detector counts one event as one missed injection, whatever the reference does in between, and judges a reference that the ring no longer meets from repeated time-outs, not from captures of one noedge interval. The window brings its time-outs out as their own port.
     - Covered. The window's tmo toggles at every time-out. txc_capture reads it on the falling reference edge beside noedge, and txc_lockdet counts a run of cycles with a time-out as one missed injection and four in a row as a reference that the ring no longer meets. The logic bench's time_out_noedge_held case holds noedge over three falling edges with one toggle and reads one miss with lol clear, and time_outs_in_a_row reads lol clear after three and set after four. With the close armed from tc's rise, a 0.6 UI early reference is now taken by the window, so the loop bench's gap run ends in that phase hit at every corner, and the lock detector's RTL, fed with the run's own noedge and tmo (``benches/loop/lolreplay.py``), must leave lol clear (row hit_lol) with the ring back in phase within four periods (row hit_recovery).
   * - DR-43
     - The restarted window's wait charged ts from one pmos fin (l = 40 nm) at about 0.16 µA in weak inversion. delvtrand of ±20 mV on that device moved its current by ×1.75 and ×0.54 at tt, about 33 % sigma against a wait of 6.3 ns that had to outlast 3.87 ns. With +20 mV on it and pulse 2 left out, the restarted window timed out 55 ps before its reference, a second restart followed and lol set.
     - serious
     - Any timed wait left in the window outlasts what it must by 3 σ of its mismatch at every corner and mode, built from arrays at a larger unit current, and the blocks bench's 16-seed mismatch run times it.
     - Covered in part. The restart's wait is gone with the restart (DR-44). The one wait left is the time-out, starved from fourteen single-fin units (seventeen and twenty-three in the 4.0 and 4.5 GHz modes) into about 5 fF of gate load. The blocks bench's seeded duty runs end with one window without a reference in the 3.5 GHz mode, so the 16 seeds time it at every corner, and it prints the shortest and longest time-out against 0.3 UI and the lesser of 0.5 UI and the early capture edge (seed_timeout_min_ui, seed_timeout_max_ui). The 4.0 and 4.5 GHz modes are not seeded.
   * - DR-44
     - In CI's own gap runs (one pulse left out in the 4.0 GHz mode) ckp held one level for 3.99, 3.97 and 4.00 ns at tt, ss and ff, 1589 to 1602 % of the period, after a half-period of 95 to 105 % at the time-out: about 16 output edges were lost while the restarted window held the ring standing until the reference edge after A. gap_half_period judged only the shortest half-period. At ff in the 3.5 GHz mode a single reference 0.30 UI early did the same (1357 %), and one 0.234 UI early was injected as a runt that cost an output edge.
     - critical
     - A late ring is brought back by injection and never by standing: the time-out ends before the early capture edge, so the next reference falls inside the capture range, and every single event keeps every ckp and ckn half-period between 25 % and 100 % of the period, with no stall.
     - Covered in part. The restart is removed. The time-out ends 0.36 to 0.53 UI after A (window sweeps at ff on e44dba3 and at ss on 1de82cf), its current switched with the mode, and the close is armed from tc's rise, so the early capture edge lies beyond 0.5 UI and the next reference is injected at W's rise. The loop bench's gap run judges ckp's and ckn's shortest and longest half-periods at every corner (gap_half_period, gap_long_half_period), and the window sweep prints them for every event in the swept modes (datasheet, section 5). At ss in the 4.5 GHz mode the time-out reaches about half a UI, where its half-period comes near 100 % (``window_timeout_ss`` in ``signoff/pending``), and three pulses left out in a row still walk the ring (DR-27).
   * - DR-46
     - At ss ckn's duty read 44.98 % over 16 seeds (make blocks CORNER=ss PARTS=duty, a004fd4); the bench had timed ckp alone.
     - serious
     - Latch pull-ups 2:1 on pa and na, two-fin unit arrays.
     - The blocks bench's duty rows take both outputs.
