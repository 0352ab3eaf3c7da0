.. ════════════════════════════════════════════════════════════════════════════
..  datasheet.rst          spurguard-txclock datasheet, first cut
.. ════════════════════════════════════════════════════════════════════════════

spurguard-txclock datasheet
===========================

1 Design
--------

spurguard-txclock multiplies a 250 MHz reference by 14, 16 or 18 and gives complementary 3.5, 4.0 or 4.5 GHz clocks to a half-rate 8 Gb/s serializer. A five-stage current-starved ring is injection-locked by edge replacement. Once every reference period the window opens around the ring's edge at node A (p4), and the injection stage, out = NOT((A OR W) AND J), makes the next edge from the reference instead of from A. A is never forced, so the bang-bang detector still sees the ring's free-running edge and compares it with J's rising edge. The integral filter moves the 10-bit fine DAC until the free-running ring meets the reference, and a 7-bit capacitor bank sets the band.

The bias core forces 0.3·VDD across a resistor, so the ring current is proportional to VDD/R and the ring's speed to 1/(R·C). The fine DAC is an R-2R ladder between the rails whose output sits on the bias's vbp diode, so its current also scales as VDD/R and the fine span is a fixed share of the ring current.

This is the first cut of the design. Every analog block is a transistor subcircuit, and the loop locks on transistors at tt with the filter's RTL in the loop. Figures are from the schematic at tt unless a row says otherwise. Every row of the specification that is not met yet stands in ``signoff/pending``.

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
     - 0.3·VDD over Rset, error amplifier, start-up, enable
   * - txc_stage
     - in out vbn vbp vdd vss
     - 4
     - current-starved inverter, starving devices m = 12 at l = 40 nm
   * - txc_injstage
     - a w j out vbn vbp vdd vss
     - 8
     - out = NOT((a OR w) AND j), starved as txc_stage
   * - txc_capbank
     - node b6..b0 vdd vss
     - 7
     - binary bank, 60 aF unit, bottom-plate switches
   * - txc_finedac
     - f9..f0 iout vdd vss
     - 20
     - R-2R ladder, R = 50 kΩ, binary-scaled leg drivers
   * - txc_div
     - ck divsel1 divsel0 hold tc fdiv vdd vss
     - 86
     - TSPC ÷2 prescaler, ÷7/8/9 TSPC counter, restart on hold
   * - txc_window
     - tc tap_open tap_close ref inj_en hold w j vbn vbp vdd vss
     - 44
     - W and J, open on p0 with tc, close a starved delay after A
   * - txc_bbpd
     - a j w rst q noedge vdd vss
     - 28
     - sense-amplifier flip-flop on J through a replica of the a input, noedge flag
   * - txc_outbuf
     - tap_p tap_n ckp ckn vdd vss
     - 16
     - inverters from p1 and p2, latch, drivers, cross-coupled pair

The ports differ from the plan in three places. The fine DAC has no vbn port, because its weights come from the ladder between the rails and not from a mirrored reference. The window has vbn and vbp, because the window must close a fixed share of a UI after A's rising edge even when no reference edge comes, and every tap after p0 stands still while J is held low, so the close is timed by starved inverters that track the ring. The core brings the divider's hold out as its own pin, divhold, because the start-up sequencer releases the divider once at power-up while the window's hold serves the tracking restart.

Each ring node carries its stage's input, its band bank and 1 fF of route. Dummy inverters in ``txc_core`` bring p0, p1 and p3 close to the loads of p2 (divider and buffer) and p4 (window, detector and the injection stage's wider a input).

3 Tuning
--------

The ring bench (``make ring``, ``benches/ring/ring.sp``) runs the ring, bias and DAC with the band and code bits through 1 kΩ. ``make tuning`` sweeps nine bands at fine codes 0, 512 and 1023 and writes ``doc/plots/tuning_curves.png``. The table below is that run at tt.

.. list-table::
   :header-rows: 1

   * - Band
     - Fine 0 (GHz)
     - Fine 512 (GHz)
     - Fine 1023 (GHz)
   * - 0
     - 5.379
     - 5.712
     - 5.997
   * - 16
     - 4.333
     - 4.608
     - 4.842
   * - 32
     - 3.531
     - 3.759
     - 3.952
   * - 64
     - 2.565
     - 2.733
     - 2.876
   * - 127
     - 1.754
     - 1.871
     - 1.971

The coarse range is 3.05 at fine 512 against 3.8 planned, and the fine span at band 32 is −6.1 % and +5.1 % about mid code. The bank's low bits are uneven: their single-fin switches keep part of their capacitance when open. The band search of the loop bench therefore uses measured frequencies.

4 Blocks at tt
--------------

The block benches run at tt with ``make NAME`` (deck ``benches/NAME/NAME.sp``). The table gives their figures against the plan's budgets.

.. list-table::
   :header-rows: 1
   :widths: 14 46 20 20

   * - Bench
     - Figure
     - Value
     - Budget
   * - refrx
     - 20-80 % rise / fall of ref, square input (ss: 9.5 / 7.2 ps)
     - 6.4 / 5.2 ps
     - ≤ 15 ps at ss
   * - refrx
     - duty of ref; power
     - 50.04 %; 3.2 µW (49.5 µW with no input)
     - ≤ 0.3 mW
   * - bias
     - en to vbn and vbp within 1 %
     - 1.01 / 1.09 ns
     - ≤ 1 µs
   * - bias
     - core current; power with the DAC's current
     - 63.9 µA; 177 µW
     - ≤ 0.2 mW
   * - bias
     - 250 MHz ripple on vbn / vbp with the DAC's two lowest bits toggling
     - 0.032 / 0.047 mV
     -
   * - dac
     - LSB; span as a share of the core current
     - 12.95 nA; 20.7 %
     -
   * - dac
     - DNL at 127/128, 255/256, 511/512, 767/768 (no mismatch)
     - 0.02, 0.07, 0.09, 0.07 LSB
     - ≤ 1 LSB at 3σ
   * - div
     - ck edges between tc edges, ck at 6 GHz, N = 14 / 16 / 18 (same at ss)
     - 14 / 16 / 18
     - toggles ≥ 6 GHz at ss
   * - div
     - tc rise / fall after ck at 6 GHz (ss rise 87 ps, 0.52 UI)
     - 61 / 38 ps
     - 0.05 to 0.5 UI
   * - div
     - power at 4 GHz
     - 4.1 µW
     - ≤ 0.8 mW
   * - bbpd
     - threshold theta; d_J − d_A; delta
     - −0.57; +0.99; +0.42 ps
     - abs(delta) ≤ 1 ps
   * - bbpd
     - resolve time
     - 91 ps
     - ≤ 1 ns
   * - window
     - capture range of the reference edge about A
     - −0.30 to +0.35 UI; at −0.30 the output edge follows the reference 74 ps late instead of about 40 ps
     - −0.3 to +0.3 UI
   * - injection
     - reference edges that make J rise (whole core, ``benches/injection/run.py``)
     - −0.20 to +0.45 UI
     - −0.3 to +0.3 UI
   * - outbuf
     - duty of ckp / ckn at 4.0 GHz, stand-in ring of txc_stage
     - 50.66 / 49.39 %
     - 50 ±2 %
   * - outbuf
     - power at 4.0 GHz
     - 72.7 µW
     - ≤ 0.2 mW
   * - duty
     - duty of ckp / ckn in the whole core at bands 40, 27 and 17 (3.29, 3.87, 4.23 GHz)
     - 50.5–50.6 / 49.6 %
     - 50 ±5 % under mismatch

5 Closed loop
-------------

The loop bench (``benches/loop/loop.py``, signoff bench ``loop``, ``make loop`` at tt) runs the whole transistor deck of ``txc_core`` with the filter's RTL (``ip/rtl/txc_filter.sv`` inside ``benches/loop/track_top.sv``) in ngspice's d_cosim under Icarus. The fine and band bits leave the logic through dac_bridges into kit BUFx2_ASAP7_75t_R cells, and each output drives an INVx8_ASAP7_75t_R gate and 10 fF. The reference comes from a pulse source through 200 Ω with 20 ps edges.

The run first times the deck free-running at code 512, steps the band toward 4.0 GHz until the next step would be one code or less (at most four runs), keeps the band nearest 4.0 GHz, and times code 640 there for the gain. A longer free run at the preset code places the reference, and corrects the preset once if it is off by more than one code. Tracking then starts with J 0.2 UI after A's free-running edge. A cycle is locked when A's rising edge lies within ±5 ps of J's, the ring made N edges in the cycle, and the fine code lies within ±2 LSB of its mean over the final 40 cycles. The run pauses every five cycles after the fortieth and stops once 40 locked cycles are seen, at most 80.

The table gives the lock run at tt (``make loop``, run folder ``build/loop/tt``) and the two records taken with it. The per-cycle table of the run is ``cycles.csv`` in its folder, and ``doc/plots/lock_transient.png`` plots it.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure (tt, 4.0 GHz mode)
     - Value
     - Limit or budget
   * - Band chosen; fine preset from the free runs
     - 25; 655
     -
   * - Free-running frequency at the preset
     - 4.00003 GHz
     -
   * - Fine gain
     - 105 ppm per code
     - about 100 ppm
   * - Lock time from tracking start (lock_ns)
     - 80 ns
     - ≤ 120 ns
   * - Locked cycles held (locked_cycles)
     - 40
     - ≥ 40
   * - Cycles run
     - 60
     - ≤ 80
   * - Preset error, start code minus final mean
     - −9.4 LSB
     -
   * - Limit cycle of the fine code in hold
     - 664 / 665
     - ±2 LSB
   * - Worst A-to-J error in the held cycles
     - −3.6 ps
     - ±5 ps
   * - Reference spur from ckp over the 40 held cycles
     - −37.8 dBc
     - ≤ −35 dBc (stretch −41)
   * - Power of the core, held window
     - 0.32 mW
     - ≤ 10 mW (4 mW budget)
   * - Transistors in the deck (m-arrays once), of which kit buffers and loads 72
     - 360
     - 250
   * - Mean time step, largest step 2.5 ps
     - 2.48 ps
     - 1.5 ps planned
   * - CPU per 100 ns simulated, one thread, on a loaded machine
     - 499 s
     - 
   * - CPU of the whole bench (free runs and lock run)
     - 24.9 min
     - 20 min for the lock run

At ff the same bench (``make loop CORNER=ff``) chooses band 79, locks in 72 ns, holds 42 cycles with a spur of −37.3 dBc and draws 0.47 mW; its largest step falls to 1.8 ps after stalled steps, and its lock run takes about 30 CPU minutes. At ss band 0 runs at 3.71 GHz at mid code and the fine range cannot reach 4.0 GHz, so the bench stops before its lock run.

The deck has 360 transistors against the 250 of the plan, mostly from the divider (86) and the kit buffers at the logic boundary (68). The lock run itself took about 20 minutes of CPU on a machine running seven other simulations, at the edge of its budget and under the 30 minutes at which the specification's two-run form takes over.

The preset misses the final code by about 9 LSB, although the free run at the preset meets 4.0 GHz within 0.1 LSB. The injected cycles therefore differ from free-running ones, as ``make injection`` also shows (A comes 16 to 18 ps later there), and the cause is not found yet. The loop removes the error in about 16 cycles.

The DR-1 run (``make dr1``, ``loop.py --hold``) starts in lock at tt with the fine code moved by −1 % (−95 codes), so the ring is about 40 ps late every reference cycle, and runs 10 cycles. It fails: the first two windows take the reference, but the injected edge follows the reference about 50 ps late, because the reference arrives between J's fall and W's rise and the edge waits for W. By the third window the reference rises only 15 ps after p0, before J has fallen, the window's pending latch sees a reference that is already high and never sets, J stays high, and W then pulls p0 low by itself in every window without a decision. The loop is lost. The fix needs the reference taken on its rising edge only and a close that follows an early injected edge, and it is open (``signoff/pending``).

The time step was compared once at tt with ``loop.py --maxstep 1p`` against ``loop.py --maxstep 2.5p``, the two commands of ``make stepcompare``, both with trapezoidal integration. The table gives the two runs.

.. list-table::
   :header-rows: 1

   * - Largest step
     - Mean step
     - Spur
     - Lock
     - Preset error
     - CPU per 100 ns
   * - 1 ps
     - 1.00 ps
     - −37.97 dBc
     - 72 ns
     - −8.5 LSB
     - 1157 s
   * - 2.5 ps
     - 2.48 ps
     - −37.78 dBc
     - 80 ns
     - −9.4 LSB
     - 499 s

The spur moves by 0.2 dB and the lock time by two reference cycles, so the bench uses 2.5 ps. At ff and 2.5 ps ngspice can stop with a time step too small where a breakpoint falls beside a d_cosim event; the bench then repeats that simulation with a largest step 10 % smaller, up to four times.

6 Integral filter
-----------------

``txc_filter`` runs on the received reference. The detector's decision from the window at edge n is captured at edge n+1, and the accumulator and the fine code move at edge n+2. The accumulator holds 10 integer and 8 fraction bits and saturates at both ends. KI is in units of 1/256 LSB per cycle; the loop bench uses 128 (0.5 LSB). After 16 equal decisions the step is 4·KI until the next reversal, and after a reversal it stays KI for at least 64 cycles. A cycle with noedge gives no step. ``tests/rtl/tb_filter.sv`` checks the ramp, the gear and its hold-off, the latency, noedge, saturation and unknowns after reset (``make test``).

7 Lock detection rule
---------------------

The lock detector is not built yet. When it is, it must not sample fdiv's Gray count with a flip-flop whose edge has a fixed phase to fdiv's counting edge, because in lock that phase is set by two clock trees and the divider delay and can rest on the sampling edge, which reads 255 or 257 with no slip. The count is sampled on the reference edge half a reference period away from fdiv's locked counting edge, and that path is constrained at both timing corners.

8 Open items
------------

Every row of the specification that is not met or not built, the four faults and the parts not built yet are listed in ``signoff/pending``, which CI prints. The design failures met so far are in ``doc/failures.rst`` and the review findings in ``doc/design_review.rst``.
