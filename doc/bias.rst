lvds_bias_1 current bias
========================

Circuit
-------

The cell forces half of VDD across an rppd reference and hands the resulting current to the row as
the gate voltage of a unit device. Every consumer mirrors BIAS with the same lv nMOS unit (W 4 um,
L 1 um), so its current is a device count times the unit current.

- The divider XR1 to XR4 (four rppd of 0.5/24.8 um, about 52 kohm in all) makes HALF.
- The OTA (input pair XM1/XM2, pMOS load XM4/XM5, tail XM3) drives PG so that SENSE follows HALF.
  XM6 then carries HALF over the reference chain, and XM7, a copy of XM6, feeds that current into
  the diode XM8, whose gate and drain are BIAS.
- The reference chain is two rppd of 0.5/24.8 um (XR5, XR6) over seven equal segments of 0.5/2.6 um
  (XR7 to XR13). TRIM2, TRIM1 and TRIM0 short four, two and one segment through XM10, XM11 and XM12,
  so a higher code gives a higher current. The switch widths (4, 8 and 16 um) scale inversely with
  their segments, which keeps each switch's on-resistance the same share of its segment.
- XM13 lifts KICK whenever BIAS is low, and XM15 then draws PG down until current flows. Once BIAS
  is up, XM14 holds KICK near VSS and the start-up path carries only the current of XM13
  (0.15/10 um).
- XM16 (pMOS, 9.9/10 um) loads PG and sets the dominant pole of the reference loop. XM9 (nMOS,
  12/10 um) filters coupling into the track and raises its critical charge. It gives 1.14 to
  1.33 pF over the corners at 0.36 V of gate, under the lowest BIAS level, and 1.52 pF in strong
  inversion against 1.85 pF of oxide (``pytest -s tests/test_bias_loop.py``).

The OTA's tail is a quarter of a unit (XM3, 1/1 um, 5 uA) on BIAS itself, so the OTA has no current before
the reference does, which is the state the start-up path leaves. The load pMOS run at the current
density of XM6 (1/2 um at 2.5 uA against 8/2 um at 20 uA), so PG sits at the load's level when the
inputs balance and the loop has no systematic offset.

Ports
-----

=====  =========  =================================================================
port   direction  use
=====  =========  =================================================================
TRIM0  input      static trim bit, weight 1, driven from outside the cell
TRIM1  input      static trim bit, weight 2, driven from outside the cell
TRIM2  input      static trim bit, weight 4, driven from outside the cell
BIAS   output     gate of the lv nMOS unit device (W 4 um, L 1 um, 20 uA), Metal5 track
VDD    supply     1.2 V
VSS    ground     0 V
=====  =========  =================================================================

Trim
----

The code is chosen once per die at 1.2 V and 25 C, as a production tester would, and held over VDD
and temperature. The ``bias`` bench does the same in each corner's own process and resistor corner.
It runs an operating point for each of the eight codes with ``alterparam`` and ``reset``, takes the
code whose unit current lies nearest 20 uA (a tie keeps the lower code), and then measures at the
corner's own VDD and temperature with that code. A candidate under 1 uA or over 1 mA, a failed
operating point or a value that is not a number voids the run. ``bias.trim_in_range`` is 1 when
20 uA lies between the lowest and the highest candidate, and the project row bias_trim_range holds
it at every corner, so a die that the trim cannot reach is never hidden behind an end code.

Because the code belongs to the die, TRIM0 to TRIM2 are driven from outside the cell, as the plan's
loop-back block does through block pins (a fuse or register on a chip, the trim search in the
bench). A global connection to VDD or VSS draws no metal, so it would leave the pins open in the
layout.

The unit current is measured on a copy of the unit whose drain follows BIAS, so it is the current
of the diode itself. A consumer whose drain sits higher carries more, because a 1 um unit still
has drain conductance, and that share belongs to the consumer's mirror and not to this cell.

The table gives the chain resistance from 260 ohm per square and 35 ohm um at each head, without
the switch resistance, and the unit current at 1.2 V and 25 C on the schematic at tt, from
``signoff sim signoff/lvds.toml bias --schematic``.

====  ==============  ==================  =============
code  segments in     chain, hand (kohm)  unit at tt (uA)
====  ==============  ==================  =============
0     7               36.52               16.86
1     6               35.02               17.56
2     5               33.53               18.32
3     4               32.04               19.14
4     3               30.55               20.03
5     2               29.06               21.03
6     1               27.56               22.12
7     0               26.07               23.35
====  ==============  ==================  =============

A step is 4.1 to 5.5 % of the unit current (the step in resistance is constant, so it grows as the
chain shortens), and the chosen code leaves at most 2.8 % at the trim point. The slow resistor corner (wcs) needs code 6 and the fast one (bcs) code 2, which leaves
one code of range above the first and two below the second. ``tests/test_bias_bench.py`` compares the code 0 current with
the hand value of 16.43 uA (within 10 %, and 2.6 % apart, mostly because the kit's model widens
each resistor by 12 nm) and the span from code 0
to code 7 with the segment ratio (within 5 %).

Swing budget
------------

The driver's loop current is 175 units. With the trim, the unit current keeps only the VDD,
temperature and quantisation terms, and the table below takes them from the bias bench at each
corner. The other terms are the mirror and divider mismatch at 3 sigma (3 %), 5 mV between the
bias cell's VSS and the driver's (5 %), and the 2 x 20 kohm common-mode sense across the load
(0.25 %). Into lvds_term_100 the rppd spread of the termination now shows (93.5 ohm at ff, 108.3
ohm at ss_cold), but the slow resistor corner with the highest resistance is also the corner with
the lowest current, so the two partly cancel.

========  =======  ========  =====================  ================
corner    unit uA  term ohm  lvds_term_100 (mV)     100 ohm (mV)
========  =======  ========  =====================  ================
tt        20.03    100.01    322 to 378             322 to 378
ss        17.48    106.75    300 to 352             281 to 330
sf        17.59    99.14     281 to 329             283 to 332
fs        18.16    100.89    295 to 346             292 to 343
ff        22.54    93.51     339 to 398             363 to 426
ss_cold   18.20    108.27    317 to 372             293 to 344
sf_cold   18.10    100.89    294 to 345             291 to 342
========  =======  ========  =====================  ================

Both loads stay inside 250 to 450 mV, at 281 to 398 mV into lvds_term_100 and 281 to 426 mV into an
ideal 100 ohm (rows tx_swing and tx_swing_external). The table is printed by
``pytest -s tests/test_swing_budget.py`` from the schematics of the bias cell and the termination.

Reference loop
--------------

The loop runs from PG through XM6 to SENSE and back through the OTA. Its phase margin, broken at
the gate of XM2 with a load of 199 units on BIAS, is 72 to 83 degrees over the seven corners on the
schematic (``pytest -s tests/test_bias_loop.py``). The same file holds a disturbance step on SENSE
to under 5 % of ringing, and shows that the cell returns to its operating point at every corner
after PG is held at VSS with 200 uA pushed into BIAS for 200 ns. The dropped one-unit tail below
stays in such a high state.

Layout
------

The cell is 88.32 um wide (184 sites) on the row template, with the rails, ties, NWell band and
Metal5 track of every cell. The six long resistors lie in a stack at the left edge, the divider
halves (XR4 to XR1) in the four lower rows and the reference pair (XR5, XR6) above them, and the
seven trim segments (XR7 to XR13) stand upright beside the stack, joined head to head. The nMOS
row holds the trim switches, the OTA pair and tail, the diode, the start-up devices and the BIAS
capacitor, in that order, and the pMOS row in the NWell band holds XM16, the mirror pair XM6 and
XM7, the OTA load and XM13. Matched pairs sit side by side in the same orientation. Every BIAS
terminal rises to the track through its own via stack, and the LEF declares the BIAS pin as an
output in this cell only.

Tried and dropped
-----------------

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - candidate
     - figure that ruled it out
     - test in ``tests/test_bias_loop.py``
   * - OTA tail of one unit (20 uA), ``unit_tail``
     - The cell settles at a second operating point with PG near VSS and SENSE near VDD, above
       50 uA at tt with every code alike.
     - ``test_one_unit_tail_was_dropped_for_its_latched_state``
   * - PG capacitor of 4/4 um, ``small_pg_cap``
     - Phase margin of 50 degrees at ff, under the 60 held for the design.
     - ``test_small_compensation_capacitor_was_dropped_for_its_margin``
   * - start-up pull-down of 1/0.13 um, ``strong_kick``
     - The unit current overshoots to over 150 % of its final value at start-up (sf_cold).
     - ``test_strong_start_up_pull_down_was_dropped_for_its_overshoot``

The candidates are the cell's schematic with the one change, in ``tests/cases/bias_candidates``.

Results
-------

The whole ``signoff run`` at commit fa1469d measured the rc-extracted layout at every corner. The
limits are bias_current (16 to 24 uA, all corners), bias_supply (at most 150 uA at tt, ss and ff),
bias_startup (at most 1000 ns, all corners) and the project row bias_trim_range (1 at all corners).
Start-up is counted from the start of the 100 ns VDD ramp to the last time the unit current leaves
5 % of its operating point, with a load of 199 units and 100 fF of track on BIAS. That is far more
than the row puts on the track today, which is the receiver's 11 units with the gates of its offset
sink and fail-safe pair, and one unit in the driver.

========  ====  ===============  =========  =========  ==========  ==========
corner    code  trim error (%)   unit (uA)  VDD (uA)   start (ns)  peak (%)
========  ====  ===============  =========  =========  ==========  ==========
tt        4     -0.35            19.93      67.85      257         100
ss        6     +0.03            17.39      57.36      447         100
sf        4     -0.48            17.50      59.70      418         100
fs        4     -0.22            18.08      61.32      233         108
ff        2     +0.91            22.41      79.41      220         126
ss_cold   6     +0.03            18.11      58.89      271         111
sf_cold   4     -0.48            18.01      60.93      267         117
========  ====  ===============  =========  =========  ==========  ==========

Every row passes. The unit and supply currents lie within 0.6 % of the schematic figures
(``signoff sim signoff/lvds.toml bias --schematic``), the start-up times within 22 % (fs: 233
against 191 ns), and the wiring of the cell adds 109 fF in all (pex). On the extracted termination the same run reads 104.5, 111.5
and 97.8 ohm at tt, ss and ff, about 4.5 ohm above the schematic, which moves the
lvds_term_100 column of the swing budget up by about 4 % (312 to 414 mV at those corners), still
inside 250 to 450 mV.
