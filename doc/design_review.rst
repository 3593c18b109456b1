Design review
=============

The plan had one review round before any design work, with findings DR-1 to DR-11, and a second
review by reading (cases R2-1 to R2-5). Replacing the receiver's source followers changed the
architecture, so that circuit had a third review of the same kind (RV findings). The table keeps each finding with its failing case, its
severity, the fix taken here and the test or run that covers it. Where the covering part is not
built yet, the column names the build step that adds it, and ``signoff/pending`` holds the open row.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - Receiver preamplifier with lv pMOS diode loads sat at 0.43 to 0.58 V, which put the hv pair in
       triode at VCM 1.5 V, with a gain of 0.02 to 0.14 and a restore that switched at +119/+50 mV.
     - serious
     - rppd loads of about 4 kohm, hv pair of 40 um, three restore sizing rules, and a schematic
       sweep at VCM 1.0, 1.25 and 1.5 V at all corners before layout. The planned source followers
       missed the threshold at fs and never switched at ss and sf at -40 C, so a steering pair with
       a push-pull mirror drive of the pull-down gates replaced them (doc/rx.rst, third review
       below).
     - ``tests/test_rx_schematic.py`` (sweep on the schematic with estimated layout wiring, also
       at ss and sf at -40 C); rows rx_threshold, rx_threshold_mismatch and rx_threshold_cold of
       the ``rx`` bench on the extracted layout.
   * - DR-2
     - CI budget rows added to 66 min against 60, and the upset study ran twice.
     - serious
     - Upset study only as signoff's seu bench with 9 bisection steps; budget 50 min, measured.
     - ``.ci/run`` prints the wall time of each stage. The upset study is build step 7.
   * - DR-3
     - Low-VDD corners also had VDDH 3.0 V, which hid a stuck loop-back at VDD 1.08 V and VDDH 3.3 V.
     - serious
     - VDDH 3.3 V with 5 % tolerance; VDDH rows run at 3.135, 3.3 and 3.465 V (locked ``at`` keys).
     - tx_swing, tx_common_mode, tx_ratio_margin and loop_rate rows (build steps 2 and 5).
   * - DR-4
     - Common-mode reference of 0.38 VDDH came within 15 mV of the floor and 7 mV of the ceiling.
     - moderate
     - Reference 0.379 VDDH, static loop error under 20 mV.
     - tx_common_mode and tx_common_mode_mismatch rows (build step 2).
   * - DR-5
     - Swing budget of a self-biased reference left 12 and 4 mV of margin and fell to 247 mV cold.
     - moderate
     - Bias forces 0.5 VDD across rppd, so the swing is VDD times an rppd ratio.
     - bias_current and tx_swing rows at all corners and a hand calculation of the swing budget
       (build step 2).
   * - DR-6
     - A 4 um termination half has 11 contacts a head, 3.3 mA against the 4.3 mA loop current; PAD
       nets could route at 0.2 um with single vias.
     - moderate
     - Halves 5.5 um wide. The built termination has 16 contacts on each head (15 needed). The
       block is to route PAD nets with a non-default rule of 2.2 um and via arrays of 11 cuts.
     - ``tests/test_contacts.py`` (15 passes, 14 fails, either head order, missing and garbled
       GDS fail, and the built cell). The PAD net width and cut count test comes with the block
       (build step 4).
   * - DR-7
     - The block was to be routed before any fill cell existed, which leaves NW.b gaps and cuts the
       BIAS track.
     - moderate
     - Fill cells ahead of the block, filler placement before routing, a one-row demonstrator.
     - signoff ``routed`` on the block (build step 4).
   * - DR-8
     - Two VDDH wells met across the VSS rail in above-and-below abutment, 1.24 um apart.
     - moderate
     - VDDH well 0.9 um from every cell edge and 1.8 um from the VDD band.
     - ``tests/test_template.py::test_keepouts``; signoff ``drc`` and ``abutment`` on lvds_tx_1
       (build step 2).
   * - DR-9
     - Views were built onto their committed paths, so ``[[rebuilt]]`` could never catch a stale one.
     - moderate
     - Every view builds under ``build/``; ``make views`` copies on purpose.
     - signoff ``rebuilt`` on ``lef/*.lef`` against ``build/lef/*.lef``.
   * - DR-10
     - The common-mode loop drove the whole sink, so a pad held high pulled up to 87 mA.
     - moderate
     - Fixed 3.2 mA BIAS sink and a trim branch of at most 0.6 mA under loop control.
     - tx_short_circuit row (build step 2).
   * - DR-11
     - A quarter-strength restore pMOS gave the receiver's held-high node a critical charge 0.56 to
       0.72 times that of sg13g2_buf_1.
     - moderate
     - Restore pMOS at least as strong as the output pMOS of sg13g2_buf_1 (1.12/0.13 um), pull-downs
       scaled to keep the ratio rule.
     - ``tests/test_rx_schematic.py`` measures the ratio margin with the restore pMOS of the
       schematic; the seu_rx row comes with the upset study (build step 7).

Second review
-------------

These cases came from reading the plan and the specification. None of the parts they concern
except the receiver is built, so their rules are recorded here for those parts, and each has a
project row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - case
     - rule for the part
     - state
   * - R2-1
     - With a pad shorted to VDDH or the cable open, the hv switch acts as a follower and puts about
       2.3 V on the lv sink devices, which tx.ishort_ma cannot see.
     - lvds_tx_1 puts an hv nMOS cascode above the fixed sink and the trim branch, biased to hold every
       lv drain under 1.32 V, and its bench reports that voltage with shorted and open pads.
     - not built yet (``kit:cell:lvds_tx_1``)
   * - R2-2
     - Slow nMOS is only simulated hot, while the level shifter is weakest cold, at sf, -40 C and
       VDDH 3.465 V.
     - Driver, receiver and bias benches also run at ss and sf at -40 C and report the worse figure.
       The level shifter is sized at sf, -40 C, VDD 1.08 V and VDDH 3.465 V.
     - The receiver runs cold in the project rows rx_threshold_cold and rx_delay_cold, which
       showed the planned follower drive failing (fixed by the new drive). The bias and driver
       benches are not built yet (``kit:bench:cold_slow_corners``).
   * - R2-3
     - A hit on the common-mode loop can push the output common mode out of the receiver's range for
       several bits without a sign change, so it never counts as an upset.
     - The upset study also counts a driver upset when the output common mode leaves 1.0 to 1.5 V or
       the swing falls under 50 mV for more than 20 ps.
     - not built yet (``kit:study:upset_common_mode``)
   * - R2-4
     - With the termination on another die, opposite rppd corners give 457 or 243 mV of swing.
     - The bias reference resistor becomes trimmable, and tx.vod_mv is also run with driver and
       termination at opposite rppd corners.
     - not built yet (``kit:bench:tx_far_termination``)
   * - R2-5
     - Receiver delay and rate are only specified at 200 mV input, so a bench at VCM 1.25 V passes
       while VCM 1.0 V at ss starves the tail.
     - The receiver delay and rate benches run at VCM 1.0, 1.25 and 1.5 V and report the largest
       delay and the lowest rate.
     - Handled: the project rows rx_delay_vcm and rx_rate_vcm run the ``rx`` bench at VCM 1.0,
       1.25 and 1.5 V at tt and ss on the extracted layout.

Third review: the changed receiver
----------------------------------

Three reviewers who had no part in the change got the plan, the locked limits, the changed
schematic and its note. Each hunted one kind of failure (ordinary operation; limits, errors and
mode changes; budgets) with hand calculations and ngspice decks on the kit's models, and stopped at
five faults. Their decks are kept in ``build/review`` of the working tree where they ran. Duplicates
are merged below.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RV-L1 (RV-O1, RV-B3)
     - With both inputs at the same level (idle or unplugged link, power-up before the driver
       drives) GP and GN rest mid-rail, both pull-downs fight the restore pMOS, Q and QN are both
       high, and the cell draws 500 to 660 uA on the schematic and 851 uA on the extracted layout
       at tt.
     - serious
     - None yet. A dead band with feedback onto the gate nodes held a valid state but left 400 to
       540 uA. Restore-gated charge paths, and a class-AB drive with keepers, met the idle current
       but added 200 ps or more at ss (doc/rx.rst, Idle state). The receiver needs another drive
       or a fail-safe offset inside the threshold budget.
     - Project rows rx_idle_supply and rx_idle_state of the ``rx`` bench (open in
       ``signoff/pending``); ``tests/test_rx_schematic.py::test_idle_state`` (listed misses).
   * - RV-O2
     - With 24 uA units the static current passes 300 uA for valid inputs under 77 mV (326 uA at
       50 mV, tt).
     - minor
     - None. rx_supply is defined at 200 mV input, as the bench drives it, and rx_supply_bias holds
       the 24 uA case there. The small-input current belongs with the idle fix.
     - rx_supply and rx_supply_bias rows.
   * - RV-L2
     - The low push-pull gate node holds a critical charge equal to sg13g2_buf_1's at 200 mV input
       and 0.76 to 0.93 of it at 50 mV input or 16 uA units.
     - moderate
     - None yet; more hold current or capacitance on GP and GN costs delay, which has no margin
       left at 16 uA.
     - seu_rx row, which must strike GP and GN at 50 mV input as well (upset study, build step 7).
   * - RV-L3
     - A 2 fF coupling edge moves the off SP/SN node by 47 % and MP/MN by 15 %, against the 10 %
       row. Q and QN do not move.
     - moderate
     - None yet; the capacitance that would hold these nodes costs delay.
     - rx_coupling row (rx_hazards bench, build step 6).
   * - RV-B1
     - The delay with the 83 um layout was 702 to 856 ps at tt and ss (full Magic extraction), and
       more with 16 uA units.
     - serious
     - Two-row placement (62.4 um), narrow Metal3 tracks 0.9 um apart, drains on the inner stripes
       and a resizing against the layout's wiring gave 414 ps at tt and 506 ps at ss on the
       extracted layout, and 559 ps at ss with 16 uA units.
     - rx_delay, rx_delay_vcm, rx_delay_cold and the project row rx_delay_bias (all met).
   * - RV-B2
     - Driver 1000 ps, receiver as extracted and converter 150 ps leave no room in the 2000 ps
       loop-back budget for the routed pad nets.
     - serious
     - The receiver's extracted 506 ps (559 ps at 16 uA) leaves about 290 to 340 ps for routing.
     - loop_delay row with the routed block (build steps 4 and 5).
