.. ════════════════════════════════════════════════════════════════════════════
..  failures.rst           design failures met and their fixes
.. ════════════════════════════════════════════════════════════════════════════

Design failures
===============

Each failure met while designing is kept here with its cause and its fix. All were seen at tt unless a corner is named.

1 Ring, bias and DAC
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Fine span ±0.9 % against ±5 % planned (``benches/ring/ring.sp``)
     - Starving devices at 8:1 to the bias diode carried more than the 4-fin switches could pass, so the bias current hardly set the edge.
     - Starving ratio 2:1, switches of 8 fins, core current raised to 60 µA and the DAC's ladder set to R = 50 kΩ. The span is now −6.1 % / +5.1 % at band 32 (``make tuning``).
   * - Fine span still ±1.2 % after the first change
     - A current-starved stage follows its current only in part (about 0.4 to 0.6 for these devices), because charge on the inner nodes and the switch resistance share the edge.
     - The DAC span was sized against the measured sensitivity, not against the current ratio.
   * - The bias loop latched at the wrong state
     - An extra inverting gain stage turned the error amplifier's feedback positive.
     - The stage was removed; the amplifier's output is taken on the side of its pair away from the mirror's diode.
   * - The bias start-up pull-up was on while disabled
     - Its gate was tied to en instead of its complement.
     - Gate on the enable inverter's output.
   * - The ring stood still with injection disabled
     - The window's latch has no defined state at power-up and nothing cleared it while inj_en was low, so w stayed high and held p0 low.
     - inj_en low now clears the latch and breaks its pull-down.
   * - Singular matrix in the operating point
     - A dummy gate written as a PMOS with drain, source and bulk on vdd leaves the OSDI model's internal node floating.
     - Dummy loads are small inverters with a wired output.
   * - No operating point with the divider
     - The TSPC divider's dynamic nodes have no DC solution.
     - The loop bench starts the transient from initial conditions (uic).
   * - Band steps uneven at low codes (``benches/loop/loop.py`` free runs: band 27 to 24 gave 1.4 %, 24 to 22 gave 3.5 %)
     - An open bit adds its capacitor in series with its switched net, whose wire load does not scale with cscale, so one cell per bit cannot hold binary weights at every corner.
     - Bits b6 to b3 are made of equal cells of eight steps (8, 4, 2 and 1 cells), each with its own switch, and b2 to b0 are single cells sized with their net's wire counted. Steps are 0.84 to 1.20 times the mean at tt, ss and ff (``benches/ring/tuning.py``).
   * - Band 0 ran at 0.65 of tt at ss (3.71 against 5.71 GHz), so the 4.0 and 4.5 GHz modes were out of reach
     - 8-fin rvt switches, weak at mid-swing at ss, set the fast edges, so transistor speed added to the spread of R·C.
     - 32-fin lvt switches with starving arrays of 100:12 and 80:12; band 0 at full code is 6.57 GHz at ss and the speed spread at a fixed code is 2.58.
   * - A bank of 127 equal cells ran band 0 at 3.27 GHz
     - 127 open cells with their net loads put about 17 fF on every node.
     - The segmented bank above, 18 switched nets a node.
   * - I0 was 19 % high at tt and 35 % at ff
     - The bias start-up's 2-fin sense device never pulled its node below the pull-up, so the kick kept sinking current from the error amplifier.
     - A 16-fin sense device; I0 is within 1 % of 0.3·VDD/R at tt, ss and ff (``benches/ring/biasstart.sp``).
   * - Band 127 ran 2.9 times faster at ff than at ss
     - At 360 µA a 16-fin switch dropped about 0.25 V, leaving the starving device in triode.
     - 32-fin switches and bias diodes of 12 units.
   * - A copy of the window device in every stage slowed ss band 0 to 3.36 GHz
     - The always-on rvt series device set the edge at ss again.
     - Dropped. The injection stage's starving arrays are four times the stage's instead, and its delay from a still differs from txc_stage's by up to 16 ps over the bands (open, listed).
   * - The ring bench read a band step of 4.4 times the mean
     - It rounded the edge count from the first period, which is longer while the open bank's nets settle.
     - The bench counts every rising edge after 3 ns.
   * - Fine span −8.3 % / +7.2 % with the current-limited ring, then +3.4 % at ss with fast passives
     - The frequency follows the starving current almost fully at tt, less at ss with small capacitors.
     - Ladder R of 56 kΩ, so the smaller side is at least 4.1 % at every corner and crossing, and about ±6.5 % at tt.
   * - Fine DAC non-monotonic at its major carries, −10.6 LSB at 511/512 (``benches/dac/dac.sp``)
     - The leg drivers' resistance, a few kΩ against 100 kΩ legs, took the largest share from the upper bits, which carry the most current.
     - Leg drivers binary-scaled from bit 5 up (bit 9 has 32 fins); DNL at every major carry is now below 0.1 LSB at tt.
   * - Preset 26 codes off in the first lock run
     - The free runs were timed from 2 ns, while bias and ring settle to 0.01 % only after about 6 ns.
     - Free runs are timed from 6.5 ns, and a longer run at the preset corrects it once.
   * - Band search stepped past its last measured band (negative fine gain)
     - The search assigned the next band after its last timed run, so the gain was taken between two bands.
     - The band nearest the target among those timed is kept.

2 Divider
---------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - No four-stage inverting TSPC loop has nine states
     - An exhaustive check of single-gate feedback found none.
     - Five stages and one inverter, 86 devices against about 50 planned.
   * - A NOR in the prescaler froze the counter clock high against the restart devices
     - The restart fought the stage outputs while the clock was parked high.
     - hold parks the prescaler output high and an inverter makes the counter clock.
   * - No pair of counter bits marks one state per cycle in all three modes
     - The 7, 8 and 9-state loops share no two-bit decode.
     - tc decodes three bits, with a restart state chosen so that the first tc comes N edges after hold falls.
   * - tc rises 0.52 UI after ck at ss and 6 GHz, over 0.5 UI
     - The four series pull-ups of the tc gate, with the counter clock in the stack.
     - tc is q AND NOR(o1, o2, o4) from a decode settled a counter cycle ahead; it rises 0.24 UI after ck at ss in the 4.5 GHz mode (``benches/div/div.py``).
   * - In the 4.5 GHz mode the counter can enter a three-state loop from a random power-up state
     - The mode stage's feedback admits a short loop outside the counting states.
     - The first stage decodes the next state so that all 32 states run into the counting loop; hold still restarts it once after power-up.
   * - The divider bench stopped at its operating point
     - The TSPC divider has no DC solution.
     - The bench starts with uic, as the loop bench does.
   * - A high ck phase cut to 0.11 UI lost a count at ss in the 4.5 GHz mode
     - q stopped at 0.39 V when ck fell, above the trip of the counter clock's inverter.
     - slvt q pull-down and a device on c2 that finishes the fall; it counts down to 0.07 UI.
   * - ÷16 instead of ÷18 at ff
     - Charge sharing in the first counter stage raised a stored low to 0.35 V.
     - The clock device of that stage next to its output, as in the other four.

3 Window, injection stage and detector
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Injection stage 4 to 7 ps slower than txc_stage from a
     - The series j and w devices.
     - j device at the bottom, j and w devices wide, a array two fins wider than txc_stage; now within 0.6 ps.
   * - Detector threshold at +16 ps
     - The two sides of the sense amplifier were alike, while a and the threshold side see different edges.
     - Threshold side at l = 40 nm and a 0.33 fF trim capacitor; delta = +0.42 ps (``benches/bbpd/bbpd.sp``).
   * - The noedge flip-flop could not be reset
     - Its state only moved while j toggled.
     - One internal stage is held statically while j is high, and reset acts on the first node.
   * - Window opened a cycle early with a long open pulse
     - A 1 fF pulse capacitor stretched the open pulse past the previous tc.
     - 0.25 fF, then an open gate armed by a delayed tc.
   * - Early references not captured: j fell 0.23 UI after p0 rose (``benches/window/window.sp``)
     - A pulse generator, a four-high stack and a latch in the open path, and about 30 fins on j.
     - Open gate of tap and armed tc with a two-high stack and wider j pull-down; clean capture from about −0.27 UI. Open: the target is −0.35 UI.
   * - A reference edge already high at the window's opening is never taken, and w then makes an edge on its own
     - The pending latch followed the reference's level, and the injection stage's w device pulled p0 low when j stayed high.
     - The close is armed only while the window is open and ref is low, so only a rising edge closes it; the −1 % step run holds at tt and ff.
   * - A comes 16 to 18 ps later in injected cycles than free-running (``benches/injection/run.py``)
     - On the rebuilt window the window sweep measures 1.6 to 2.2 ps in the armed cycle at every offset, from the window switching on out and A and from W cutting the a-and-w pull-up while j holds out.
     - Open (DR-17): the first loop runs at the corners gave a closed-loop delta of +2.4, −5.1 and +6.4 ps at tt, ss and ff. With the detector's threshold from resistors (next row) the signoff run of CI on commit 5ce2302 gives +0.72, −2.77 and +3.41 ps.
   * - The loop settled with A 7.1 ps after J at ss and a closed-loop delta of +6.0 ps and a −32.2 dBc spur at ff (``make loop CORNER=c`` at tt, ss and ff on the merged window)
     - The detector compared A with the threshold of a 1-fin 40 nm device on vdd, a ratio of device strengths, so its threshold moved with the threshold voltages against vdd/2; the 0.33 fF trim held only near tt.
     - A sense amplifier comparing A with 0.48 of vdd from two ideal resistors, on a slvt pair of four 2-fin units, with no trim. The same runs gave delta −2.5, +1.4 and +4.5 ps with the divider at one half and −3.4 (ss) and +2.7 ps (ff) at 0.48; the final figures are in the datasheet's section 6.
   * - With w set once p2 had risen, the −1 % step run slipped at ss from cycle 2 and then timed out in every window with 15 edges a cycle (``make loop CORNER=ss`` with w set from p2)
     - w rose only 0.1 UI before A at ss, so an early reference waited for w, the ring was corrected by less than its 1 % drift, and two cycles later the reference came 10 ps after the open, before the close was armed. The time-out then held the ring in each cycle at the same phase.
     - w is set at the open again (runts for references near −0.35 UI stay listed); w from p2 had removed every runt and stall in the window sweeps at tt, ss and ff.
   * - At ss in the 3.5 GHz mode a reference at +0.30 UI was flagged noedge though it closed the window (``make window CORNER=ss``)
     - timely fell slowly with the starved time-out node, 50 ps before the time-out's close reached j, so the noedge latch was set while the reference was still to come.
     - The close on the time-out is a 6-fin lvt device driven by a 2-fin late, and late pulls the time-out node down while the window is open, so j follows timely within a few gates.
   * - The window opened 51 ps after A fell and W rose 0.09 UI before A
     - Four pmos in series in the open path, and W's enable two gates after the open.
     - The arm is formed from tc, inj_en and the used flag before A falls, so the open and W's enable are two-device stacks timed by A.
   * - The ring stopped in the 3.5 GHz mode with the reference at −0.4 UI
     - W rose while out was still rising and cut it to a runt, and W and the time-out then alternated without restarting the ring.
     - The injection stage's j pull-up is 4 fins and the time-out clears W's enable for the rest of the window.
   * - noedge is never flagged after a time-out
     - The noedge flop is transparent while j is high and follows timely, which recovers 50 ps after j rises.
     - noedge is a static latch in txc_bbpd, set while timely is low and cleared at the next open; in the window sweeps every window closed by the time-out reads 1 and every window closed by the reference 0.
   * - The time-out ran from 0.50 UI at ff to 1.29 UI at ss (window sweeps of the blocks bench)
     - The time-out discharges a designed capacitor, {cscale*0.6f}, through a device on vbn, so it goes as rscale·cscale.
     - tm is loaded by gate capacitance (4 fins at 40 nm), so only the rscale of the bias current is left: 0.48 to 0.67 UI over the sweeps run at tt, ss and ff.
   * - Early capture ends at −0.25 to −0.30 UI against −0.35 UI
     - J falls 27 ps after A falls, and an early reference's close fights the open stack, so j rises 39 ps after the reference instead of 17 ps (tt) and 68 ps at ss.
     - A third device in the open stack, driven two gates after the open, lets go of op, so ref to j is 18.3 to 18.8 ps over the captured range; and the injection stage's w device is 20 fins, so early references are injected as fast as late ones. Capture now starts at −0.20 UI (tt), −0.26 (ss) and −0.16 (ff); see the next row.
   * - A reference about 0.3 UI early stops the ring until the time-out (window sweeps at tt in both modes and at ff in the 3.5 GHz mode)
     - The injected fall comes while out has been high for 55 to 66 ps, about two stage delays at 3.5 GHz. A starved stage's edge takes about two stage delays to swing, so the pulse dies before A, and W then holds out low until the slow time-out.
     - Open: W must wait until the ring has taken out's rising edge, which bounds the early capture at about −0.3 UI, or the stages must pass a 0.15 UI pulse.
   * - The window sweep read a divide ratio of 16 in the 3.5 GHz mode and its receiver drifted 240 ps
     - The free period was taken from a time span, and the AC-coupled receiver was held low through the free run.
     - The sweep counts eight A edges and measures the divide ratio, and refin is a square wave from time zero whose phase alone is moved.
   * - With every wire load doubled, the loop bench at ss stopped in its injection-path bench in the 4.5 GHz mode: no J edge within 500 ps of an armed cycle of its ladder (``signoff sim signoff/txclock.toml blocks loop dac --at wire=2``)
     - The window opened late against A: J fell 38 ps before the reference's edge in the last injected cycle and 16 ps before it in the next, where the close was not yet armed and the window timed out. The time-out left the ring about half a UI late, and every later window then opened after its reference and timed out too. The window reads a through an inverter pair so that A carries the same load in every cycle, which delays the open, and the doubled wires delay it further at the slow corner.
     - Not mended. The loop bench gives no figure at ss with doubled wires, which ``doc/wire_margins.rst`` names, and the open delay stays listed (``window_open_delay``).
   * - With the reference's fourth pulse left out of a locked run, every later window timed out, with J 131.7 ps after A and 15 and 16 ring edges a cycle in turn (``loop.py --corner tt --modes 4.0 --step 0 --step-cycles 12 --gap 3`` on b450c6d)
     - The time-out holds the ring its own length, about half a UI, so the next reference comes before the next window opens, and a window only closes on a rising edge that comes after it opened.
     - A restart latch, set by the time-out, holds W low in the next window and arms its close only once A has risen, so J waits with the ring standing for the first rising reference edge after A. The restarted window's own time-out waits about 6.3 ns at tt, longer than a reference period. timely stays low until the restarted window has closed, so the detector's noedge covers both decisions.
   * - The first restart latch was never cleared by the reference's close, so every later window restarted
     - The clear through the reference and ra was too weak against the latch's keeper.
     - A two-fin lvt clear in series with ra, a long keeper, and a minimum inverter that regenerates within the clear.
   * - Arming the restarted window's close through logic gates moved θ by +0.29 ps at tt, and at ss the injection-path bench's late window, about 30 ps after the open, timed out and stopped the bench
     - The gates delayed the arming of the close (opr) in every window, not only in a restarted one.
     - opr follows op through one inverter pair, and while the latch is set a series pair on a and p2 holds it low until both are high; θ moved by −0.06 ps and the late window is taken again.
   * - The restart's devices on op lengthened the time-out by 1.4 ps
     - They added load to op, which the time-out's close must pull down.
     - late is driven from fire through its own inverter, with a three-fin pmos; the time-out moved by +0.18 ps against the window without the latch.
   * - The first window without the restart lost every late reference: in the window sweep's first windows at tt in the 4.0 GHz mode references at +0.04 and +0.02 UI timed out
     - Its close was enabled by used, so that the open always completed before a reference taken ahead of it closed the window, and used clears as tc falls, about as A rises.
     - The close waits for jx instead, two gates after the open, as the open lets go at jx.
   * - At ss in the 4.5 GHz mode a reference taken before the open left J low until about −0.07 UI, after W had risen, so the injection came at J and the ring was brought back by only 0.07 UI a period, and the next references walked out of the window
     - The open is slow against the 222 ps UI at ss (J falls about 0.34 UI before A), and the close of a reference kept from before the open waited for the open and then for jx, so J's pulse outlasted W's rise.
     - A reference taken before the open leaves the open out (armo, from the arm and the reference's kept edge), so J stays high and W injects it; once armo has shut the open stack the close no longer waits for jx (Nrm).
   * - tmo never toggled: its output stayed at 0.21 V through the time-outs of the first runs
     - The keeper on the flop's output node was as strong as the flop's two-high pull-down stage.
     - Two long devices in series in each side of the keeper, and the flop's last stage at two fins.
   * - With the time-out's current switched as N (14, 16 and 18 units) the time-out read 0.39 UI at tt in the 3.5 GHz mode and 0.53 UI at ss in the 4.5 GHz mode, where its half-period reached 99.6 % of the period
     - The time-out holds about 50 ps of gate delays besides its ramp, which is a larger share of the UI in the faster modes and at ss.
     - The ramp starts from a itself, not from its tap buffer, its legs give 14, 17 and 23 units, and tm carries about 5 fF: 0.43 to 0.45 UI at tt, 0.50 and 0.53 UI at ss in the 4.0 and 4.5 GHz modes.
   * - References at +0.30 UI set noedge and toggled tmo at tt in every mode, although J closed from the reference
     - fire starts to rise on tm's slow ramp, about 0.08 UI before its mid-rail crossing and 0.1 UI before J rises from the time-out, so timely dipped and set the detector's latch before the reference's close had stopped the ramp; the tmo flop was clocked by fire.
     - timely's pull-down passes through op, so a window that the reference has closed never lowers it, and the tmo flop is clocked from timely.
   * - With timely gated by op alone, a window that timed out left noedge clear and tmo unchanged at tt
     - op falls two gates after fire at a time-out, so timely was low for only about two gates, too short for the detector's latch and the flop.
     - timely's pull-up passes through jx, two gates behind op, so timely stays low for about five gates at a time-out.
   * - In ``.ci/run`` on a clean clone of 5c4ba02 the −1 % step run at ss slipped once and lost every window from cycle 5 on (step_slips 1, step_missed 25, step_agree and fstep_agree unread), where the window with the restart had held J 33 to 39 ps before A
     - W rises 0.17 UI before A at ss, so the late ring of about 0.16 UI a cycle met W's rise. A reference taken with W already high was injected through the stage's W device, slower than its A array, and a bounded injection moved the ring by less than the drift, so the ring fell behind until every reference came before the open and no window opened.
     - The injection stage's W device is lvt and as wide as half the A array (32 fins), so an edge through W is as fast as one through A.
   * - In the same run the gap run's phase hit at ss timed out in every window and set lol (hit_lol 1)
     - The hit came three periods after the gap, while the ring was still about 0.2 UI late from the time-out, so the reference came 0.8 UI early, before the close armed from tc.
     - The gap is pulse 1 and the hit comes five periods after it, pulse 6, once the ring is back; 11 cycles in all.
   * - In the same run the blocks bench stopped at tt and ss: in the seeded duty runs' window without a reference (seed 5 at tt, seed 1 at ss) J rose at the time-out but noedge stayed clear
     - timely was gated by op and jx so that a reference just before the time-out would not set noedge, and its pulse at a time-out was then too short under mismatch for the detector's latch.
     - timely follows fire alone again; a reference within about 0.05 UI before the time-out sets noedge (``window_late_capture`` in ``signoff/pending``).
   * - gap_recovery, three attempts: the restart latch (``.ci/run`` on a clean clone of 0b94e26) brought every later cycle in phase from the 4th period at every corner; bounded injection with a 0.41 UI time-out at tt (a window deck on a fixed reference grid on 49da3d6, not committed) from the 3rd; this revision from the 4th, 4th and 3rd at tt, ss and ff (``.ci/run`` on a clean clone of e44dba3), against 2
     - The time-out must outlast the late capture edge of +0.3 UI and the close's delay, about 0.4 UI, and one injection at W's rise, which must leave out a quarter of the period, removes at most about 0.25 UI, so a second injection and a settling capture follow.
     - Not mended; listed as out of reach in ``signoff/pending``.

4 Receiver, output buffer and benches
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The output pair left 20 to 25 ps of skew and pulled ckp's duty down
     - Adjacent taps are one stage apart and the weak pair could not pull them together.
     - A latch on the internal nodes, stronger than the tap inverters, with pmos to nmos of 3:2.
   * - At ss ckn's duty read 44.98 % over 16 seeds at three bands, against 45 %, once the blocks bench timed it beside ckp (``make blocks CORNER=ss PARTS=duty`` on a004fd4); the bench had read ckp alone and passed
     - The injection stage's fast fall leaves the taps at about 54 and 46 % duty. The latch's equal 4:2 pull-ups held ckp under 55 % and left ckn, its complement, about 3.8 % short. The buffer's own two-fin devices, each with a full 10 mV offset, gave most of the spread. These shares come from 7 ns decks of the whole core at band 11, code 615 and injection off, built like the bench's duty deck and not committed (no mismatch: ckp 52.9 %, ckn 46.3 %; mismatch on the buffer alone: sigma 1.3 % over 16 seeds).
     - The bench times ckn beside ckp. The latch's pull-up on pa is twice that on na, which centres both outputs (the same deck, no mismatch: 50.8 and 49.3 %), and devices above two fins are arrays of two-fin units. Both outputs now lie within 48.0 to 52.1 % at ss (signoff run of ``.ci/run`` on a clean clone of ecb1622).
   * - Receiver added 1.7 ps rms on a sine input
     - A 2-fin first stage had little gain at its trip point.
     - 48 fins at l = 40 nm: 0.44 ps.
   * - A chain of long stages at the same trip point had no operating point
     - Every stage biased in its high-gain region.
     - Only the first stage is long.
   * - The filter saw no reset in d_cosim
     - d_cosim starts its inputs at 0 without an edge, and the filter resets on a falling rst_n.
     - The loop bench drives rst_n high at time zero and low at 50 ps.
   * - Images from Icarus 12 were refused by ngspice's libvvp 13
     - Two Icarus releases are on the machine.
     - Benches call ``/usr/local/bin/iverilog``.
   * - Timestep too small at the third reference fall with an XSPICE divider stand-in
     - The stand-in's digital events and the reference's breakpoints; not seen with the transistor divider.
     - The stand-in was used only while the divider was designed.

5 Blocks bench and loop at the corners
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The detector's delta failed for 4 of 16 seeds with the threshold outside its ±20 ps bracket
     - The bracket was centred on equal drive delays, but A passes one stage more than j, about 22 ps.
     - A first run measures the a-to-j skew and the bracket is centred where a and j cross together.
   * - The detector deck had no operating point at −40 °C (every node nan)
     - Floating dynamic nodes of the sense amplifier at ff.
     - A 1 GΩ shunt on every node of the detector deck only.
   * - Duty read fewer than two rising crossings
     - The sample slice started on the interpolated crossing and lost both end crossings.
     - The slice reaches a quarter period past both ends and the number of periods timed is checked.
   * - ngspice wrote rows with repeated times and the timing stopped
     - Repeated rows after a rejected time step.
     - Repeated time rows are dropped before timing.
   * - A larger time step than 2.5 ps aborted the ring decks, and at ff nearly every deck retried
     - Stalled steps on the receiver and control nodes.
     - 2.5 ps stays; a deck that needed a shorter step passes it to the decks that follow.
   * - At ss the loop settles with A 6.7 to 8.4 ps from J and never counts a locked cycle; at ff the spur is −32.1 dBc
     - The closed-loop delta is −5.1 ps at ss and +6.4 ps at ff against +2.4 ps at tt: the detector's threshold and the injection stage's J-to-A skew do not track the corner.
     - The detector compares A with 0.48·VDD from ideal resistors (section 3 of this list); the loop now locks and holds at ss, tt and ff with the spur at −48.5, −52.6 and −36.6 dBc.
   * - The blocks bench stopped at ss and −40 °C with two usable ring edges in its first 5 ns (``make crossings``)
     - The ring starts 3.2 to 3.9 ns into the run there, since the bias starts slowly in the cold.
     - The first step of each ring run lasts 7 ns.
   * - The window sweep at ff with rscale = cscale = 1.2 found no frequency at its first band (``make crossings``)
     - The band guess for ff ran below 2.5 GHz there, too slow for the deck's timing.
     - A band that gives no frequency moves the search a third of the way toward band 0. The sweep itself then stopped with a bench error in the 4.5 GHz mode, which stays listed.
   * - The DAC part found no operating point at ss and −40 °C (``make crossings``)
     - As the detector deck at −40 °C, but the DAC deck carries no shunt, because a 1 Gohm shunt would move its nA steps.
     - Open, listed in ``signoff/pending``; the crossing was rerun without the DAC part.

6 Control logic, bring-up and model
-----------------------------------

The failures below were met while building the control logic, its benches, the C bring-up and the model.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first STATUS read that showed ref_lost still showed lol low, and a band search cut off by the stop read busy low with band_fail low for one bus cycle
     - The sticky flags on PCLK are set one cycle after ref_lost.
     - The STATUS terms for lol, lock, band_fail and norm_fail take ref_lost directly as well as the sticky flags.
   * - A STATUS read right after clear_lol in tracking still showed lol
     - The snapshot that carries the cleared flag arrives about 50 ns later at 100 MHz.
     - The bus side hides the reference domain's lock and lol while a clear_lol is on its way, as it shows busy for a pending command.
   * - FINE read 512 on the first read after start-up at a 250 MHz bus clock
     - The fine output took the preset one cycle after the state changed to idle.
     - The preset is loaded on the same edge as the state change, after start-up and after band search.
   * - The bring-up could take a done bit left from an earlier run, or an idle read just after a CTRL write, as the end of a step
     - The read right after a write can still show the old status.
     - A step ends only once busy has been read high and then low, with its done or fail bit set.
   * - The model's bring-up lost the ring at the synchronous restart, every later window timing out
     - The restart placed the ring's edge at the reference plus the reference-to-J delay, 52 ps late, just outside the capture range, and each time-out then held the ring half a UI later (the refgap trap of section 3).
     - The model takes every reference edge at J, where the detector sees it.
   * - The model slipped on −1 % steps in the 4.0 and 4.5 GHz modes at tt
     - A parameter table from before the window's last changes, whose transfer pulled a ring 0.17 UI late by only half.
     - The tables come from the blocks bench on the current window, whose short injection sweep is part of every signoff run; the model then holds ±1 % steps at every corner with no slip.
   * - The logic bench's ±1 % steps at ff set lol in every mode
     - The same stale ff table, whose capture began at −0.04 UI, so a ring 1 % slow fell outside every window.
     - The ff table was made again by the blocks bench on the current window; with the outward sweep below the steps hold in the 4.0 and 4.5 GHz modes.
   * - With fresh tables the model still lost a ring 1 % slow at tt and ff in the 4.0 and 4.5 GHz modes (settle_us 3.3 us at ff), and the logic bench's steps failed with them
     - The short injection sweep read its early capture edge at −0.17 UI at tt and ff. It swept the early side inward from −0.3 UI: the first window timed out, which holds the ring half a UI, and the offsets of the next two windows landed elsewhere, so the windows at −0.25 and −0.2 UI were never made.
     - The short sweep runs its early side outward from −0.05 UI and settles on two windows at zero before the late side. It then captures to −0.28 UI at tt, −0.30 at ss and −0.28 at ff, the last offset swept, and the model holds ±1 % steps in every mode at every corner. The full sweeps of section 3 ran from −0.5 UI upward in the same way, so their early capture edges are the sweep's, not the window's (listed in ``signoff/pending``).
   * - With the reference absent from reset, the model of the logic read band_fail beside ref_lost
     - Its bus side marked a start-up under way with the value of the band_search bit.
     - The start-up has a mark of its own.
   * - A model with 2·KI, KI/2 or a latency of 1 or 4 cycles stayed inside 20 % of the recorded 20-cycle step runs
     - The code ramps at KI for 16 cycles and the gear shows for only 3, so 2·KI moves the last codes by 8 to 12 of a 65 to 84 LSB step, and the latency by 1 to 2.
     - The step run lasts 30 cycles, so the gear's 4·KI runs for 13, and 2·KI then reads 45 % at tt. The latency stays inside 20 % (listed in ``signoff/pending``).
   * - fstep_agree read 19.7 % at tt, with every code of the model equal to the transistors'
     - The model's ring was a straight line through codes 512 and 640, 8 % low in gain 73 codes below the lock code where the step run works, and its late-side transfer was one mean point, while the transistors' correction changes with the offset.
     - The model's ring runs through every free run of the bench at that band, and the late side of g is a line fitted to the step run's windows: 2.3 % at tt.
   * - cocotb's Icarus runner raised AttributeError when its test step ran in a second process
     - cocotb 2.1 needs the language of the top level in that step.
     - The test step names hdl_toplevel_lang = "verilog".
   * - The stop_in_hold case read hold falling 64.9 PCLK cycles after it rose, against 64 (logic bench with ref_lost lowering hold)
     - The watchdog set ref_lost 64 PCLK cycles after the beat's synchronizer showed its last move, two cycles after the move itself.
     - The watchdog counts 62 cycles, so ref_lost comes 64 PCLK cycles after the count last moved (``STALL_LAST`` in ``ip/rtl/txc_regs.sv``); hold then fell 62.9 cycles after it rose.
   * - The reference at half its frequency in lock never set lol once the lock detector counted a run of windows with noedge as one miss (ref_moved, factor 0.5)
     - Every second window timed out and the next one restarted, so every window read noedge, one endless run with one miss, and the count window started again at each of them.
     - A third window with noedge in a row sets lol; a restart shows at most two.
   * - With three pulses left out, the logic bench read noedge in three windows in a row and set lol, where the window keeps it set through two
     - The model gives a restarted window only after its wait, up to 1.6 reference periods after its J, and the harness cleared noedge from the reference edge after the one it was processing, one period late.
     - The harness takes the reference edge nearest J, earlier ones included (``window_edge`` in ``benches/logic/harness.py``).

7 Injection path and reference spur
-----------------------------------

The figures below come from the injection-path bench, ``benches/injpath/injpath.py --corner C --modes M --band B --code F``, which holds the fine code and steps the reference period by a ladder, one window a cycle. Its delta is N·T_free − T_ref at the lock point, so a ring that runs fast between windows reads negative.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The spur at ff in the 3.5 GHz mode was −30.9 dBc; the bench on the landed detector gave delta −8.8 ps at ff, band 86, against −1.1 ps at tt, band 34, and −2.1 ps at ss, band 17 (wide ladder)
     - The detector compared A with 0.48·VDD when J rose, while the stage switches on A at a level and slew that follow the bank load. Its sense amplifier also sat on A and kicked it only in armed cycles, so A's period into the window was 4.7, 2.6 and 12.2 ps long at tt, ss and ff.
     - The detector compares the injected output with a replica of the stage's A path under the same loads, in an arbiter opened only in the armed cycle. A carries the replica's input in every cycle.
   * - The first replica detector gave delta −3.9 ps at tt
     - A's period into the window was still 1.9 ps long: the window's devices on a and p2 switch only in armed cycles and load the taps differently then.
     - The window reads a and p2 through inverter pairs, so each tap sees one gate load in every cycle: delta −1.2 ps at tt.
   * - The replica's edge came about 1 ps after the stage's free edge
     - Its stage 1 drove only its bank, and its copy of the window's w gate had its channel on.
     - p1's loads were copied onto the replica's stage 1 and the w-gate copy is held high: delta −0.93 ps at tt (band 32) and −1.79 ps at ff in the 3.5 GHz mode (band 81).
   * - The bench's first runs saw a reference edge before the reference source had one
     - The receiver's self-bias drifted while the reference was idle until the first edge.
     - The reference runs from the start, and each window's period is taken from J's own edges, so the receiver's delay drops out.
   * - At ss in the 4.5 GHz mode the window missed a reference 0.22 UI early and timed out, and every later window with it
     - The open, A's fall to J's fall, takes 53 to 56 ps there, so a reference that early comes before the window has armed its close.
     - The bench's late far point is −0.1 UI. The window's early capture edge stays listed.
   * - The loop at tt held a limit cycle of ±3 LSB and ±1.5 ps about the lock point, with runs of 9 to 13 equal decisions, so few cycles kept the code within ±2 LSB of its mean (``benches/loop/loop.py --corner tt``)
     - The decision had about 2 ps of hysteresis: it turned early at a J-to-A error of 3.8 to 4.4 ps and late at 1.6 to 2.1 ps. The output latch's set devices hung straight on the arbiter's nodes, so the state of q coupled back into the race. The bench's ladder, one-sided, read only one of the two thresholds.
     - The arbiter reaches the latch through an inverter on each side. The bench's up-and-down ladder (``--ladder updown``) then turns at the same out-to-rep difference, within 0.2 ps, going up and coming down.
   * - With the window's open on the buffered a, a reference 0.24 UI before A at ss in the 4.0 GHz mode came 7 to 9 ps after J fell and timed out (``blocks.py --corner ss --parts ring,path``), inside the −1 % step's late ring of 0.16 UI
     - The buffer's two gates delayed the open, and the close arms from op only after it, so the early capture edge moved from about −0.20 to −0.15 UI in J less A.
     - The open device reads a directly again, and the injection-path bench takes its late far window last, so a miss there is read as the time-out instead of stopping the run.
   * - At ss the loop bench's injection-path run in the 4.5 GHz mode found every decision early over its ladder, from +1.26 to +12.69 ps, and stopped the bench (``.ci/run`` on 84f8c60)
     - The free runs that set the band and code were timed from 6.5 ns, where the ring at ss still ran 0.15 % slow as its bias settled (4.452 GHz at 6.8 ns, 4.468 GHz from 10 ns), so the code came out about 12 steps high (583) and the turn lay below the narrow ladder.
     - The free runs are timed from 10 ns and run to 14.5 ns, and the blocks bench's path part settles for 10 ns before its first timed step: the same run gave code 571 and a turn inside the ladder, delta −0.65 ps (``injpath.py --corner ss --modes 4.5``). A turn past the narrow ladder is measured once more on the wide one.
   * - At ss the blocks bench stopped at seed 6 of its duty part with 2 ckp edges in a step (``.ci/run`` on 84f8c60)
     - The ring starts about 3 ns after power-up at ss (2.98 ns for seed 6); the first timed step began at 2.5 ns, so its fourth edge fell just past the step's end.
     - The duty deck's first step lasts 4 ns.
   * - In the 3.5 GHz mode the loop held no locked cycle at tt or ff in 50 cycles, though its spur was −49.9 and −42.7 dBc (``.ci/run`` on 84f8c60): J less A sat at +4.2 ps (tt) and +4.4 ps (ff) with a limit cycle of ±1.4 ps, past the ±5 ps of a locked cycle, and at +1.9 to +3.6 ps in the other modes
     - The detector holds the stage's free edge on the injected one, so J less A at lock is the stage's delay from a less its delay from j. The rvt device on a switched late on a's slow, bank-loaded edge, against the sharp j.
     - The a device of the stage and its replica in the detector are lvt: J less A at the lock point 0.11, 0.10 and −1.61 ps at tt in the 3.5, 4.0 and 4.5 GHz modes (``injpath.py --corner tt --modes M --ladder wide``, from 4.35, 2.75 and 2.17 ps). The ring runs about 1 % faster. The bench's delta moved to −2.29, −1.42 and −0.46 ps (from −1.44, −0.14 and −0.44 ps), and at ff in the 3.5 GHz mode J less A went from 4.4 to 1.5 ps and delta from −4.09 to −4.57 ps. The faster falling edge raised the ring's duty at ss by about 1.5 % (seed 2: 55.1 %, over its limit), which the output buffer's latch takes back at a 4:2 pmos:nmos ratio (53.7 %; seeds 1 and 3 at tt and ff within 0.3 % of their values before, ngspice on the blocks bench's duty decks with the two changes).
   * - At ss the −1 % step run timed out in every window but two, at 152 ps late, and the model comparison stopped on its empty edge errors (``.ci/run`` on 03f6afd)
     - With the lvt a device the ring runs about 1.5 % faster, so the calibration's first band at ss (14) ran at 4.117 GHz at code 512 and the next band, one step away, was not timed: the preset came out at code 283 and the step at 205, where the DAC's gain is lower than the line through codes 512 and 640, so the ring was more than 1 % slow and beyond the window's late capture.
     - The calibration times the band that the secant asks for whenever it has not been timed, so the preset lies near the timed codes.
   * - In the 3.5 and 4.5 GHz modes at tt the spur runs held no locked cycle in 50 (``.ci/run`` on 03f6afd), with J less A within −1.4 to +1.8 ps and −3.5 to −0.3 ps
     - The fine code cycles in a triangle of ±2.5 LSB over 18 cycles (621 to 626) and ±2 LSB over 14 cycles (475 to 479): the decision keeps its sign for 7 to 9 cycles, so the code overshoots the ±2 LSB about its mean that a locked cycle allows, against the ±1.5 LSB limit cycle budgeted.
     - The loop bench sets KI as the logic's normalization does, from its own free runs, instead of 0.5 LSB: 89 at tt (0.35 LSB), where every mode then held 40 cycles (``signoff sim signoff/txclock.toml loop``). At ss that gave 102 to 104 and 7 to 9 locked cycles, with the code still spanning 465 to 469 over 16 cycles, since the decision follows a code change about four cycles late (the capture's half cycle, the filter's two and the injection's phase memory) against the three planned. The normalization's product is 8832 in place of 11776 (0.375 LSB per cycle at the nominal gain, so that KI·(L + 2) ≤ 1.5 LSB), which gives KI 77 at tt, ss and ff: at ss the 4.0 and 4.5 GHz modes then held 40 cycles, lock in 16.0 ns, spur −63.0 dBc (``loop.py --corner ss --modes 4.0,4.5 --no-step`` with that product), and every mode at every corner held 40 or 41 (``signoff sim signoff/txclock.toml loop``). On the block tables of the CI run of 03f6afd the blocks bench's model part then gives a settle time of 0.53 µs at ss (0.48 µs before) and a limit cycle of 1.0 LSB.
   * - fstep_agree read 24.7 % at tt and 24.4 % at ff (``signoff sim signoff/txclock.toml loop`` on 4214fca), and 20.2, 17.0 and 36.3 % at tt, ss and ff once the gear engaged
     - The step run placed the reference on A's free-running edge, 1.3 ps early of the lock point, so its first decision was early, the late ones after it counted as a reversal and the gear stayed off for 64 cycles. With the gear engaged, the model held the late ring at −45 ps where the transistors held −37 ps, because the injection-path bench's transfer had no point past −0.03 UI: its late far point was followed by the missing edge, so nothing measured what that window left.
     - The step run's reference is placed one cycle's drift of the moved ring ahead of A's edge, as after a step from lock, and in the 4.0 GHz mode a nominal cycle follows the late far point (now −0.16 UI). The comparison records of those runs, with the transfer of ``injpath.py --corner c --modes 4.0 --band b --code p`` at each run's band and preset, give 10.9, 8.4 and 13.7 % at tt, ss and ff, and the loop bench with both changes and KI 77 gave 9.8, 7.4 and 13.9 % (``signoff sim signoff/txclock.toml loop``).

8 Simulation time
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ``.ci/run`` on 84f8c60 took 92 minutes, against 60, with the loop bench at 80 to 86 minutes wall and 133 to 162 CPU minutes a corner
     - The corners' benches ran side by side with up to 18 ngspice processes on 8 cores, and each process then costs more CPU time: 0.6 CPU minutes a reference cycle of the loop deck, against 0.39 for the same deck with four processes on the machine.
     - Every ngspice run of every bench takes one core from one pool of lock files in the build folder (``benches/spicerun.py``, ``Core``), as many as the machine has cores.
   * - In ``.ci/run`` on 03f6afd the dac bench at ff did not finish in its 10 minutes, and the loop bench at ff not in its 110, with the flow and the logic bench of other work running beside it
     - The dac bench's one ngspice run waited for a core of the pool behind the loop and blocks benches, and every loop run waits too.
     - The dac bench has 30 minutes. The loop bench's time stays listed (``ci_time``).
   * - In ``.ci/run`` on 0f260da the dac bench at ss ended after 29.97 minutes, 2 seconds inside its 30
     - Its run of about one CPU minute waited for a core of the pool while the loop, blocks and flow benches held all of them; the pool serves no waiter before another.
     - The dac bench has 100 minutes. A freed core now goes to the waiting run of lowest rank, the earliest first (``Core`` in ``benches/spicerun.py``), and the DAC's runs rank with the loop's free runs and injection path.
   * - DR-39: ``.ci/run`` on a clean clone of d64f7de took 86 minutes and 632 CPU minutes on 8 cores, against 60 minutes and 400 CPU minutes
     - A profile of the tt 4.0 GHz free run of the loop deck (383 transistors) under ``perf record`` and ngspice's ``rusage all`` put 80 % of the CPU in the BSIM-CMG model's evaluation (its eval, Jacobian and rhs loads and libm's pow, log and exp) and under 5 % in the matrix's factor and solve. Each time point took 3.3 to 3.8 Newton iterations at about 15 µs an instance, and the largest step set the points: 24217 points and 92027 iterations over 60 ns at 2.5 ps, 20229 and 80661 at 3 ps, 17387 and 72400 at 3.5 ps. Each locked run also simulated a second free run of 23 ns to place its reference and the 17 ns before injection, about 20 % of its CPU.
     - Each locked run places its reference from its own stop and resume, 15 ns before injection, with no second free run (``placement`` in ``benches/loop/loop.py``). The longer steps and looser tolerances were compared by ``make stepcompare`` (rows below). The cost is printed by bench in every CI run.
   * - A largest step of 5 ps stopped the loop deck at 2.43 ns with a time step too small, and 4 ps at 4.34 ns; with chgtol = 3e-15 the loop deck ran at 4 ps but the injection-path deck stopped at refin at 7.8 ns (runs of the tt lock deck and of ``injpath.py --corner tt --modes 4.0 --maxstep 4e-12``)
     - The stops fall beside the reference's edges, where refin has only the 200 Ω source and the receiver's coupling capacitor; a larger minbreak, other bridge delays, gear integration and a 30 fF pad capacitance did not move them, and a 100 fF pad capacitance stopped the deck at 27 ps.
     - Not mended: the benches keep 2.5 ps (2 ps at ff). A tighter chgtol alone (1e-16) ran at 5 ps but shortened the mean step to 1.7 ps, slower than 2.5 ps.
   * - DR-39: a largest step of 4 ps stopped the tt free-run deck (``calibration_4p0/free_a0.sp`` of ``loop.py --corner tt --modes 4.0 --no-lock --no-step --maxstep 4p``) at 3.18 ns, and 5 ps at 2.74 ns, both with a time step of 5e-24 s and no cause recorded. Without the co-simulation (fine code 512 held) 4 ps stopped at 3.286 ns and 5 ps at 15.9 ps, both naming refin. Over 60 ns of the co-simulated deck 2.5 ps gave 24217 points, 92027 iterations and 225 CPU seconds, and 3.5 ps gave 17387 points, 72400 iterations and 181 CPU seconds.
     - Every stop ends a run of 14 failed retries, each cut by 8, and the retries fail within one or two iterations. With ``set ngdebug`` ngspice reports refin as NaN (4 ps at 3.286 ns, and 5 ps with Nmj removed) or a singular matrix at the window's Nmj (5 ps at 15.9 ps). refin is only the first node that the convergence test reads. Once one Newton attempt has produced a NaN, no shorter step recovers, so the fault lies in the solve and not at that node. The BSIM-CMG source in the PDK has no limiting (no ``$limit``), so nothing bounds an iterate. Trap ringing was seen on ckpl, the detector's s2 and the window's w2 before the stops.
     - Not mended. These did not move the stops: itl4 of 5 to 100, xmu = 0.4, trtol = 1, vntol = 1e-7, abstol = 1e-14, rshunt = 1e12, gmin = 1e-15, the serializer loads removed or given 1 fF, the control pins' 1 kΩ made 1 Ω, Nmj removed, the fifth terminal of every device tied to ground, and gear integration (5 ps stopped at 26.4 ns, 6182 points). reltol = 1e-4 ran 5 ns without co-simulation at 4 ps but stopped the co-simulated deck at 6.8 ns (4 ps) and 2.7 ns (5 ps). Removing the detector or the output buffer passed the start at 5 ps, which then stopped at 1.9 and 2.7 ns. cshunt = 1e-17 moved the stops to 13.8 ns (4 ps) and 4.5 ns (5 ps), and 1e-16 stopped 4 ps at 4.5 ns. 3.75 ps stopped at 17.9 ns, so 3.5 ps is the longest step that ran the 60 ns. The benches keep 2.5 ps (2 ps at ff). The smallest deck is ``tests/cases/step/start5p.sp``.
   * - DR-39: with a largest step of 3.5 ps, ``make stepcompare STEP=3.5p`` moved the tt 4.0 GHz mode's delta from +0.13 to −0.10 ps, the lock run's lock_ns from 4.0 to 28.0 ns, the 4.5 GHz spur by 3.4 dB (2.3 allowed), step_agree by 1.7 points (1.5 allowed) and fstep_agree by 1.5 (1.0 allowed); at ff 3.5 and 3 ps stopped the free run with a time step too small
     - At 3.5 ps trap runs the ring about 700 ppm slower at a given code: the 4.0 GHz free run reaches 4 GHz at code 518.6 against 513.6 at 2.5 ps (143 ppm a code), so the lock run starts five codes from its lock point and every run follows another trajectory. The 3.5 GHz mode's delta agreed within 0.04 ps at tt and ss and with the 1.25 ps reference at tt, so delta alone would not have shown it. At ff the free run stopped at 29 ps (3.5 ps) and 1.95 ns (3 ps).
     - The loop keeps 2.5 ps at tt and ss and 2 ps at ff. The comparison's table is in the datasheet, section 8.
   * - DR-39: looser tolerances (vntol = 10 µV, abstol = 0.1 nA) at the corners' steps cut the loop bench's CPU by 21 % at tt (51.3 against 64.9 minutes), but ``stepcompare.py --step tt=2.5p,ss=2.5p,ff=2p --options 'vntol=1e-5 abstol=1e-10'`` moved delta by +0.22 ps in the tt 3.5 GHz mode and −0.22 ps in the 4.5 GHz mode, the 4.5 GHz spur by 8.0 dB and the injection-path bench's delta at 4.0 GHz by 0.72 ps
     - The looser tolerances end each Newton solve earlier on the nodes near the rails and at the small currents of the starved devices, which are the ring's slow tails; the bang-bang loop then follows another trajectory and the held periods give another delta. At ss and ff in the 3.5 GHz mode delta moved by 0.06 and 0.04 ps.
     - The decks keep ngspice's default tolerances.
   * - The flow bench took 13.8 minutes against its 10 at three router threads on a loaded machine, and one tie cell for every set pin (SKIP_REPAIR_TIE_FANOUT = 1 in ``flow/config.mk``, ``flow/flow.py --threads 3``) made the router's first pass slower, 13.3 CPU minutes with 1281 violations
     - The detailed router makes two full passes over the die of 8 to 11 CPU minutes each, and the tie cells take little of them. With all of them deleted from the routed tree the first pass took as long (8.0 against 8.2 CPU minutes). The shared tie net of about 710 loads drew the flops together in placement. A smaller core (CORE_UTILIZATION 50, PLACE_DENSITY 0.70) left the passes as long and 69 violations after the third.
     - Not mended. The tie cells stay one a set pin and the floorplan is unchanged. The stage metrics are skipped, which saves about 1.5 minutes, and the router still takes about 9 of the bench's minutes at three threads.
   * - In ``.ci/run`` on 34892aa the blocks benches had run no simulation of the ring's chain for about 20 minutes, 41 minutes in, with their ring carries still to come
     - The blocks bench ran four threads, and three of them held seeded duty runs that waited for a core at the lowest rank of the pool, behind the loop's long runs. The ring's next run, of the highest rank the bench has, then waited for a thread rather than for a core.
     - The bench has a thread for every job it can have waiting (48), so that only the pool's ranks order the runs. CI was stopped and run again.
   * - A profile put the co-simulation at about 20 % of a loop deck's CPU (56 against 44 CPU seconds for 10 ns of the tt 4.0 GHz free run)
     - The two runs were timed on a machine shared with other simulations, where the same work (equal time points and Newton iterations) took 25.5 s in one run and 36.4 s in another. Over 40 ns of the same deck with rusage all, the deck with the filter's RTL took 16157 points, 61078 iterations and 129.5 s, and a copy with the fine bits held by plain sources 16149 points, 61050 iterations and 129.0 s, about 13 CPU seconds a reference cycle each. Under callgrind the first 2 ns ran 24.85 G instructions against 24.56 G, of which the co-simulation's libraries took 7.5 M; the rest is the start, where d_cosim drives the fine bits to the preset. No bridged node toggles at the ring's rate (ref two edges a cycle, q, noedge and the fine bits a few in a whole lock run).
     - None needed: the co-simulation costs about 1 %, so the deck keeps its form. Costs are compared by time points and iterations, which CPU seconds follow only on an unloaded machine.
   * - ``.ci/run`` on e583e53 ended SIGNOFF FAIL with hold_corners at 38 cycles (ss, 4.5 GHz spur run) and fstep_agree at 27.1 % (ff), where the revision before had held both
     - Each locked run now places its reference from its own free ring, with the reference-to-J delay taken as 45 ps at every corner. It is 42.7, 54.3 and 34.3 ps at tt, ss and ff (the first J of every locked run lay −2.3, +9.2 to +9.6 and −10.6 to −11.0 ps from its placed time). The ss spur run started 11 ps early instead of on the free-running edge, and its approach to a lock point at −4.3 ps overshot to −5.3 ps, past the ±5 ps of a locked cycle, for four cycles, so 38 of its 50 cycles were held; the next row shows that a start on time overshot as well. The ff step run's first window came at −0.20 UI instead of −0.16 UI, past the far point of the injection-path bench's transfer, so the model's first injected edge differed from the transistors' by 11 ps, 27 % of the step's drift a cycle. With the model's KI of 77 its codes equalled the transistors' in every cycle.
     - The delay is set for each corner from those first windows (``REF_TO_J`` in ``benches/loop/loop.py``), which mends the ff step run; the ss spur run needed the fix of the next row.
   * - With the delay set for each corner, the ss 4.5 GHz spur run held 26 cycles (``loop.py --corner ss --modes 4.5`` on 938fb03 with ``REF_TO_J``), and 38 when started with J at the injection-path bench's θ from A; the ff step run's fstep_agree came to 8.4 % and step_agree to 4.0 %
     - The loop held J 4.0 ps before A at ss in the 4.5 GHz mode (θ), since the injection stage's falling edge from j, through its rvt series device, came 5.0 ps later than its edge from a through the lvt a device (2.6 ps at tt and 1.1 ps at ff). The bang-bang limit cycle swings about ±0.5 ps around that point, and a start off the limit cycle winds the code one LSB further, to −5.3 ps for five cycles, past the ±5 ps of a locked cycle. The pending row ``detector_delta`` had this margin at 0.15 ps.
     - The j device of the injection stage, and its copy in the detector's replica, are lvt, as the a device. ``injpath.py --corner C --modes M`` then gave θ of −1.07 ps at ss in the 4.5 GHz mode (−4.04 before), +0.10 ps at tt in the 4.5 GHz mode (−1.54), +1.28 ps at tt and +1.89 ps at ff in the 3.5 GHz mode (+0.96 and +1.67). A spur run starts in lock, with J at θ from A, where the loop holds.
   * - With the lvt j device, the ss step run (``loop.py --corner ss`` on e9546a4) missed every window: the first came 120 ps after A's fall, after the placed reference, and timed out, and every later reference came before its window opened
     - The window arms as tc rises with inj_en high. The placement took the first window whose A edge came 0.1 ns after injection was enabled, and in this run that window's tc rose 145 ps before inj_en, so the window armed only when inj_en rose and opened 115 ps late. The faster ring had moved the ring's phase at the enable; the placement had no margin for it at any corner.
     - Taking the next window, whose tc rose after the enable, was not enough: the window armed by the enable still opened late, timed out with no reference and held the ring 145 ps, so the next reference came 114 ps before its window's A edge was due and missed it in the same way. A locked run now enables injection at its placement, 0.1 ns before the tc of its first placed window rises, while tc is low (``ARM_LEAD`` and ``t_enable`` in ``benches/loop/loop.py``).
   * - ``.ci/run`` on 939dc71 took 80 min 40 s and 561.7 CPU minutes, against 60 minutes and 400 CPU minutes, where the run of e583e53 had taken 46 min 23 s and 323.8 CPU minutes with the same parts and faults
     - The loop benches cost 86, 80 and 102 CPU minutes against 47, 47 and 59, and the blocks benches 72, 65 and 89 against 39, 35 and 51, with about as many simulated cycles (the lock runs took 46 cycles against 42). The CPU time of one run depends on what the other cores do. The tt 4.0 GHz free run of 939dc71's CI (``calibration_4p0/free_a0.sp``, 14.5 ns, 383 transistors) was run again by itself with ``rusage all``. It always took 21657 Newton iterations and 5879 time points, and its user time was 49 to 56 s alone or two at once, 67 to 80 s four at once and 71 to 92 s eight at once, against about 72 s in the CI run. That is 6.0 to 11.1 µs an iteration and a transistor, where the profile of d64f7de read about 15 µs. The machine's 8 cores are not 8 independent cores under a full load, and the load of the host outside it is not seen. The two runs' iteration counts were not recorded, so how much of the 1.7 times is load and how much is work is not known.
     - Every ngspice run of the loop, blocks and dac benches now prints ngspice's Newton iteration count, and the benches print it in millions by run and by part (``iterations_m``). The count is fixed by the deck and the load does not change it, so later runs can be compared by it. The CPU and wall budgets stay listed (``ci_time``, ``loop_cpu``).
   * - ``make stepcompare CORNERS=tt`` on d94f675, after the window's restart latch, printed the runs of e9546a4 as its own
     - A finished run was kept by its folder, which the corner, modes, step and options name, so a run of an earlier circuit in the same folder was taken as done.
     - Each run keeps a digest of the circuits, the logic, the loop bench and the model beside its output, and a finished run is kept only when the digest matches (``sources_key`` in ``benches/loop/stepcompare.py``).
   * - ``.ci/run`` on a clean clone of bf482ea ended with the spec group in error: the blocks benches and the loop benches at ss and ff had not finished in their 110 minutes, and only the loop bench at tt finished, in 109.7 minutes wall and 164.2 CPU minutes
     - The loop bench at tt took 1.571 million Newton iterations, 6.3 ms an iteration, or 14.8 µs an iteration and a transistor of the 425-transistor deck, against 6.0 to 11.1 µs measured in section 8 for the same kind of deck, so each run cost about twice the CPU of the CI run of 939dc71 (step runs 24 to 28 CPU minutes against 11 to 14). The window's restart latch adds 42 transistors (11 %) and the gap run about 5 CPU minutes a corner. make stepcompare ran beside the first 30 minutes of the run.
     - The loop deck had no ``.save``, so ngspice kept every node at every time point: an 80 ns lock deck held 326 MB and took 457 s alone, against 26 MB and 380 s with only the vectors that the bench reads, at the same 122471 iterations. The deck now keeps those alone (``saved_vectors`` in ``benches/loop/loop.py``). ``loop.py --corner tt --lock-gap 2`` on 67cd432 then gave the same 105 figures and 1.571 million iterations in 92.1 CPU minutes alone, and in ``.ci/run`` on a clean clone of 67cd432 the loop bench took 90.6 CPU minutes at tt and 113.5 at ff, and the whole run 77 min 33 s and 560.1 CPU minutes. That run ended SIGNOFF FAIL for the two rows below; the budgets stay listed (``ci_time``, ``loop_cpu``).
   * - In ``.ci/run`` on 67cd432 the blocks bench stopped at every corner in its short injection sweep (``benches/window/window.sp``, bench_error 2 at the window after the one at −0.36 UI)
     - A window that times out now sets the window's restart latch, so the next window takes only a reference edge after A and the ring stands until the next reference edge, a reference period later. The deck waited 1.6 ring periods after the predicted A for the ring to run on.
     - A window in which the ring has not run on by then is followed for one more reference period and printed as held (``held_K``). A first form of the fix measured out's first fall after J before the wait, which ngspice logged as an error and the bench read as one; with the last fall of p0 as the test, ``window.py --corner tt --modes 4.0 --offsets short`` on 8203005 went through window 12 (held one period) but stopped at window 21, the window with no reference edge after the time-out at +0.45 UI. A restarted window with no reference waits for its own time-out, which starts 6.2 ns after A at tt, longer than the one period the deck followed. The deck now follows a standing ring a period at a time, four periods at most, from the same J fall. The same sweep then ran all 23 windows (window 21 held two periods, 26.4 UI), and its time-out read 15.7 UI: the bench took the restarted window, which waits a reference period by design, for a time-out. The sweep now saves the window's restart latch, each row says whether its window opened restarted, and the time-out leaves restarted windows out and reads 0.440 to 0.521 UI (``restart_wait_ui`` prints the longest restarted wait). A window in which the reference came after the open but was not taken, and the time-out fired, is counted as timed out from noedge.
   * - In ``.ci/run`` on 67cd432 the −1 % step run at ss lost a window every five cycles and the loop bench stopped in its model comparison (``txclock:spec:step_slips``)
     - J came 35.6, 36.3 and 22.8 ps before A in the first three cycles, where the run of 3855a08, before the restart latch, held 38.5 ps in every cycle. The restart's series device Nrh lies in the path that arms the close, but a copy with Nrb armed straight from op lost the same windows (``loop.py --corner ss --modes 4.0 --no-lock --step-cycles 12``: 6 slips and 6 missed windows in 12 cycles). The waveforms of the two runs show the cause: the reference came 30 ps after the open in both, and J rose 25 ps after the reference on 3855a08 and 30 ps after it with the latch. ra, which arms the close, now charges through Nrh and drives the latch's clear device Nsg (two fins) beside Nre (four). So the close is slower and the next open 5 ps later against the reference, which leaves ra less time, until the reference came at the open (23 ps of arming gave 50 ps, then 0 ps). Neither Nrh nor Nsg alone was enough; on that copy with Nrb straight from op Nsg was still two fins.
     - Nsg is one fin, and Nrh four fins and Nrb three, so ra arms through Nrh as fast as it did through two fins straight from op. With Nsf one fin as well, the bench's step run alone (``step_run`` of ``benches/loop/loop.py`` after the bench's calibration, 12 cycles of the −1 % step) held J 36.3 to 38.8 ps before A at ss, 36.3 to 39.9 ps at tt and 33.5 to 39.5 ps at ff, with 16 edges and no missed window in every cycle, as did 6-cycle runs at ss with Nrb straight from op (36.4 to 38.5 ps), while Nsf and Nsg of one fin with Nrh of three fins slipped in cycle 5, and Nsf and Nsg of two fins with Nrh of four slipped in cycle 4. But with Nsf of one fin the latch did not clear at ff: in ``window.py --corner ff --modes 4.0 --offsets short`` every window after the time-out at −0.36 UI opened restarted, and a deck of the same sweep with offsets 0, none, 0, 0, −0.1 and 0.1 UI kept the latch set after the reference that closed the restarted window. Nsf is therefore two fins, on ref, where it does not load ra: the same deck at ff then cleared the latch at that reference, and a 6-cycle step run at ss held J 36.0 to 38.7 ps before A. The short sweep at tt cleared the latch with Nsf of one fin. The bench prints step_agree and fstep_agree as 1000, with the cycles that had no window, should a step run lose a window again.
   * - ``.ci/run`` on a clean clone of a89d636, with the sweep deck and the window's arming mended, ended SIGNOFF FAIL on the jitter row alone, with gap_recovery listed; it took 86 min 47 s and 628.5 CPU minutes
     - Every blocks row had its figure again, and the −1 % step held at every corner with no slip (J 33.2 to 38.7 ps before A at ss over 30 cycles). The jitter estimate read 6.97 ps at tt in the 4.5 GHz mode, from one held point of the cycle (section 9). The loop benches took 97.4, 92.9 and 116.8 CPU minutes at tt, ss and ff at 1.558, 1.498 and 1.925 million Newton iterations, and the blocks benches 80.9, 69.6 and 96.9.
     - The noise part now reads each held point three times and keeps the median (section 9), and the budgets stay listed (``ci_time``, ``loop_cpu``, ``blocks_bench_time``).

9 Jitter estimate
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The jitter estimate read 7.19 ps at ff in the 3.5 GHz mode, where the free ring gave 2020 ps against 46 to 52 ps in the other modes (``benches/noise/noise.py --corner ff`` on the blocks tables of the CI run of 0f260da)
     - One point of the cycle, p0 held at −0.7 mV, gave 300 times the noise of the others, nearly all from the injection stage's J pull-up. The .noise deck held w and j at their means over the cycle, so that device was held part on against the held node, a state the ring never has.
     - w and j are held at the same cycle point as the ring's nodes. The same run then gave 0.63 ps in the 3.5 GHz mode and 1.06 ps worst (4.0 GHz mode).
   * - The jitter estimate read 6.97 ps at tt in the 4.5 GHz mode in ``.ci/run`` on a clean clone of a89d636, against 1.08 ps on 939dc71, with the free ring's part at 1148 ps against 58 to 65 ps in the other modes
     - One of the 16 held points of the cycle (``noise_cycle_4p5/cyc_13_p0.txt``), with p0 held at −17 mV, j at 0.6995 V and w at −1.2 mV, gave 4.06e-9 A per root Hz at 1 MHz at p0, about 3e5 times the node's other points, nearly all from the injection stage's J pull-up Npj, which is off there. The cycle points come from the core's kick run, whose p0 undershoots ground at that point; the same point in the 4.0 GHz mode read as the others.
     - The point's deck, run again with p0 stepped, gave 4.06e-9 A per root Hz at −17.437 mV every time, 6.29e-12 at −17.45 and −17.40 mV and 6.2 to 6.5e-12 from −30 to −10 mV: the kit's OSDI BSIM-CMG noise has an isolated singular bias there, and the state itself is not unusual. The noise part now reads each held point at its bias and with every held node 50 µV to either side, and keeps the median of the three reads, column by column (``median_table`` in ``benches/noise/noise.py``, with tests of a planted spike in each of the three places). ``noise.py --corner tt --blocks`` on that CI run's blocks folder then gave 1.114 ps in the 4.5 GHz mode (the free ring's part 64.5 ps), and 0.817 and 1.103 ps in the 4.0 and 3.5 GHz modes as before, in 6.9 CPU minutes against 4.3; at ss and ff the same command on that run's folders gave the CI run's figures unchanged (0.981 and 1.153 ps worst, 5.7 and 7.5 CPU minutes). ``.ci/run`` on a clean clone of 0b94e26, with the median in use, gave 1.11, 0.98 and 1.15 ps at tt, ss and ff.

10 Open items: earlier runs
---------------------------

Each row of ``signoff/pending`` gives its item's figure from the last run that made it. The table below keeps the earlier runs of those items, by row, with the commit each ran on. The trials behind ``step_limit`` and ``flow_time`` are in section 8.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Row
     - Run
     - Figures
   * - ``compare_latency``
     - ``tests/test_compare.py``, figures as listed on 84f8c60
     - On the runs recorded on the earlier detector, fstep reads 28 % at tt and 25 % at ff, because that detector's transfer reaches only −0.12 UI against the step run's late ring of 0.16 UI. At ss every code sits 11 LSB off, where the bench's delta is 1.2 ps from the lock run's. The wrong KI and latency cases read over 20 % at tt and ff, but beside a right model that fails there too. No comparison on the present detector is recorded.
   * - ``window_capture_early``
     - ``.ci/run`` on a clean clone of a89d636
     - A restarted window waits a reference period for a reference just after A (+0.012 UI at ff).
   * - ``window_capture_early``
     - CI on 5ce2302, before the replica detector, the window's tap buffers and the lvt a device
     - The short sweep, run outward in the 4.0 GHz mode, captured to −0.28, −0.30 and −0.28 UI at tt, ss and ff. At ss the reference at −0.33 UI timed out, and at tt the references beyond −0.3 UI cut the ring's pulse (4 runts, 1 stall).
   * - ``window_capture_early``
     - ``make window`` on b31e875, the same circuits
     - The full sweeps in the 3.5 and 4.5 GHz modes gave −0.21, −0.17 and −0.16 UI at tt, ss and ff. They sweep from −0.5 UI upward, and a window that times out holds the ring half a UI, so the offsets of the next windows land elsewhere. The full sweep has not yet been run outward in either extreme mode.
   * - ``window_runts_stalls``
     - ``window.py --corner tt --modes 4.0 --offsets short``, on the circuit before the close's arming was mended
     - The two runts at tt lay at the windows with references 0.30 and 0.33 UI early.
   * - ``window_runts_stalls``
     - ``make window`` on b31e875
     - The sweeps counted 3 runts and 1 stall at tt, 3 runts at ss and 3 runts and 3 stalls at ff (narrowest pulse 20 ps, 3.5 GHz mode), all where references came before −0.2 UI. w rose at the open, at ff before out had fully risen, and a high phase of two stage delays died in the ring. Each stall ended at the time-out.
   * - ``txclock:spec:gap_recovery``
     - ``make refgap`` on d94f675, at tt in the 3.5 and 4.5 GHz modes and at ff in the 4.0 GHz mode
     - Every later cycle was in phase from 4 periods after the gap, and from 5 at ff with three pulses left out. The window's restart closed on the reference two periods after the gap, but the cycle after it ran 18 to 21 ps off, and the next injection took out most of it. ss, and the 3.5 and 4.5 GHz modes at ff, are not run in ``make refgap``.
   * - ``detector_delta``
     - ``.ci/run`` on 939dc71
     - The locked runs' delta from their periods was −1.72, −0.02 and +0.36 ps at tt, −0.44, +0.23 and +0.19 ps at ss and −3.95, −0.83 and +0.31 ps at ff in the 3.5, 4.0 and 4.5 GHz modes, with a 3.5 GHz spur of −37.1 dBc at ff. The injection-path bench gave −1.77, −0.68 and −0.40 ps at tt, −1.42, −0.93 and −0.96 ps at ss and −4.36, −1.49 and −0.57 ps at ff. The loop bench prints both in every mode (``delta_ps_m``, ``path_delta_ps_m``).
   * - ``supply_sensitivity``
     - A short deck of the whole core at tt (design review, DR-35)
     - The ring ran at 3.7545 to 4.2249 GHz from 0.665 to 0.735 V at band 33 and code 514 with injection off. The ring part prints no supply sensitivity, and the loop bench has no supply step in lock (10 mV and 35 mV).
   * - ``jitter_every_edge``
     - A sampled run of the error after each injection (design review, DR-37)
     - With white frequency noise, N = 16 and g = 0.83, the error over every edge read 3.3 times the estimate of ``benches/noise/noise.py`` and ``model/phasenoise.py``. Neither the estimate over every edge nor the filter on the bias noise is built, so ``blocks.jitter_ps`` reads low.
   * - ``spur_crossing_hot_low``
     - The loop and injection-path benches at the crossing, on the circuits before the window's restart latch
     - The spur came at band 70 with a delta of −4.96 ps, and the injection-path bench put 4.14 ps of it in the shift of A in the armed cycle.
   * - ``doubled_wire``
     - ``make wires`` on e2921f8 and 183c6ae
     - At ss band 0 at full code reached 4.76 GHz, the blocks bench's model failed settle and lock_time, and duty_high (54.4 %) and range_high were thin. The jitter estimate has no run at wire = 2.
   * - ``window_open_delay``
     - ``injpath.py --corner ss --modes 4.5 --band 10 --code 548`` with a −40 ps far point
     - The capture edge against the −1 % step's peak is still to be swept in that mode.
   * - ``deck_devices``
     - The loop deck before the detector's replica and the window's later changes
     - The deck had 321 transistors once the fine bits' kit buffers (40 transistors) gave way to 1 kΩ sources, and 383 on 939dc71.
   * - ``blocks_bench_time``
     - ``.ci/run`` on 939dc71
     - The bench took 64, 68 and 71 minutes wall and 72, 65 and 89 CPU minutes at tt, ss and ff, without its detector and divider parts.
   * - ``loop_cpu``
     - ``.ci/run`` on a clean clone of a89d636
     - The bench took 97.4, 92.9 and 116.8 CPU minutes and 64.7, 67.3 and 73.8 minutes wall at tt, ss and ff, at 1.558, 1.498 and 1.925 million Newton iterations.
   * - ``loop_cpu``
     - ``.ci/run`` on a clean clone of 67cd432
     - 90.6 CPU minutes at tt, at the same 1.571 million Newton iterations as the run of bf482ea (164.2 CPU minutes), and 113.5 at ff.
   * - ``loop_cpu``
     - ``.ci/run`` on 939dc71
     - 86, 80 and 102 CPU minutes at tt, ss and ff (59, 56 and 61 minutes wall). The calibration took 7 to 9, the injection path 14 to 18, the step run 11 to 14, the lock run 15 to 21 and each spur run of 40 cycles 15 to 17 CPU minutes.
   * - ``loop_cpu``
     - ``.ci/run`` on e583e53
     - 47, 47 and 59 CPU minutes. The same free-run deck takes 49 to 56 CPU seconds alone and 71 to 92 with eight at once at a fixed 21657 iterations, so the bench now prints its Newton iterations by run (``iterations_m``).
   * - ``ci_time``
     - ``.ci/run`` on a clean clone of a89d636, with the sweep deck and the window's arming mended
     - SIGNOFF FAIL on the jitter row alone in 86 min 47 s and 628.5 CPU minutes, with gap_recovery open. The estimate read 6.97 ps at tt from one held cycle point at a singular bias of the noise model (section 9). The spec group took 76.1 minutes and the four faults 9.9.
   * - ``ci_time``
     - ``.ci/run`` on a clean clone of 67cd432, whose loop deck keeps only the vectors its bench reads
     - SIGNOFF FAIL in 77 min 33 s and 560.1 CPU minutes. The blocks benches stopped in their short injection sweep at every corner, and the ss loop bench in its model comparison (``txclock:spec:step_slips``).
   * - ``ci_time``
     - ``.ci/run`` on a clean clone of bf482ea, with the window's restart latch and the gap run
     - SIGNOFF FAIL in 123 min 44 s and 788.7 CPU minutes. The benches ran out of their 110 minutes, and only the loop bench at tt finished (109.7 minutes wall, 164.2 CPU minutes, 1.571 million Newton iterations), at about twice the CPU an iteration of the run of 939dc71. The four faults were caught, but that revision has no green sign-off.
   * - ``ci_time``
     - ``.ci/run`` on a clean clone of 939dc71
     - SIGNOFF PASS in 80 min 40 s and 561.7 CPU minutes on 8 cores. The spec group took 71.5 minutes, with the loop benches at 56 to 61 minutes wall and the blocks benches at 64 to 71, and the four faults 8.5 minutes after it, fault_layout on one more flow run.
   * - ``ci_time``
     - ``.ci/run`` on e583e53
     - 46 min 23 s and 323.8 CPU minutes with the same parts. A run's CPU time grows by up to 1.8 times with the load on the other cores, and the share of work in that difference was not recorded.
   * - ``bringup_tables``
     - ``tests/cases/model/params_CORNER.json`` from d78aefc
     - The tables' ring and window figures are older than seven commits to ``ip/spice``.
   * - ``flow_time``
     - ``.ci/run`` on 0f260da
     - The flow bench took 18.3 minutes with four router threads, and ``flow/flow.py --threads 3`` took 13.8 minutes on a loaded machine with the stage metrics skipped.
