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
     - The single-fin switches of the low bits keep a large part of their capacitor when off.
     - Open: the band search and preset use measured frequencies, so the loop is unaffected; the bank's low bits need their switches resized against their off capacitance.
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
   * - tc rises 0.52 UI after ck at ss and 6 GHz, over 0.5 UI (``benches/div/div.sp``)
     - The four series pull-ups of the tc gate.
     - Open: widen them.
   * - In the 4.5 GHz mode the counter can enter a three-state loop from a random power-up state
     - The mode stage's feedback admits a short loop outside the counting states.
     - hold is asserted once after power-up (divhold of ``txc_core``).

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
   * - A reference edge already high at the window's opening is never taken, and w then makes an edge on its own (``make dr1``)
     - The pending latch follows the reference's level, and the injection stage's w device pulls p0 low when j stays high.
     - Open: the reference must be taken on its rising edge only.
   * - A comes 16 to 18 ps later in injected cycles than free-running (``benches/injection/run.py``)
     - Not found: the armed window's load on p0 was measured at 0.2 ps in ``benches/window/window.sp``.
     - Open.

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
