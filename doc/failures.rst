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
     - Starving ratio 2:1, switches of 8 fins, core current raised to 60 µA and the DAC's ladder set to R = 50 kΩ. The span is now −5.6 % / +4.9 % at band 32.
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
