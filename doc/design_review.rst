Design review
=============

The plan had one review round before any design work (DR-1 to DR-11) and a second review by reading
(R2-1 to R2-5). Replacing the receiver's source followers changed the architecture, so that circuit
had a review of the same kind (RV findings). The bias cell and the driver were reviewed before they
were built (DR-12 to DR-16), the regenerative receiver that replaced the push-pull drive had a
review of its own (RV2), and so had the driver's schematic (R3). The converter, the characterisation
and the block plan were reviewed last (R4). The sections follow that order.

Each table keeps a finding with its failing case, its severity, the fix taken here and the test or
run that covers it. Where the covering part is not built yet, the column names its step in the Build
order table of the README, and ``signoff/pending`` holds the open row.

First review
------------

.. csv-table::
   :header: id, failing case, severity, fix, covered by
   :widths: 6 28 8 30 28

   DR-1, "Receiver preamplifier with lv pMOS diode loads sat at 0.43 to 0.58 V, which put the hv
   pair in triode at VCM 1.5 V, with a gain of 0.02 to 0.14 and a restore that switched at
   +119/+50 mV.", serious, "
   rppd loads of about 4 kohm, hv pair of 40 um, three restore sizing rules, and a schematic sweep
   at VCM 1.0, 1.25 and 1.5 V at all corners before layout. The planned source followers missed the
   threshold at fs and never switched at ss and sf at -40 C, so a steering pair with a push-pull
   mirror drive of the pull-down gates replaced them (lvds_rx_1 receiver note, and the review of the
   changed receiver below).", "
   ``tests/test_rx_schematic.py`` (sweep on the schematic with estimated layout wiring, also at all
   seven corners); rows rx_threshold (ss_cold and sf_cold included) and rx_threshold_mismatch of the
   ``rx`` bench on the extracted layout."
   DR-2, "CI budget rows added to 66 min against 60, and the upset study ran twice.", serious, "
   Upset study only as signoff's seu bench with 9 bisection steps; budget 50 min, measured.", "
   ``.ci/run`` prints the wall time of each stage. The upset study is build order step 7."
   DR-3, "Low-VDD corners also had VDDH 3.0 V, which hid a stuck loop-back at VDD 1.08 V and VDDH
   3.3 V.", serious, "
   VDDH 3.3 V with 5 % tolerance; VDDH rows run at 3.135, 3.3 and 3.465 V (locked ``at`` keys).", "
   tx_swing, tx_common_mode, tx_ratio_margin and loop_rate rows (build order steps 2 and 5)."
   DR-4, "Common-mode reference of 0.38 VDDH came within 15 mV of the floor and 7 mV of the
   ceiling.", moderate, "
   Reference 0.379 VDDH, static loop error under 20 mV.", "
   tx_common_mode and tx_common_mode_mismatch rows (build order step 2)."
   DR-5, "Swing budget of a self-biased reference left 12 and 4 mV of margin and fell to 247 mV
   cold.", moderate, "
   Bias forces 0.5 VDD across rppd, so the swing is VDD times an rppd ratio. DR-12 later added a
   trim of the reference, which leaves the termination's rppd spread in the swing.", "
   bias_current on the extracted layout at all seven corners; ``tests/test_swing_budget.py``
   (term-by-term budget from the bias and termination schematics, 281 to 398 mV into lvds_term_100).
   tx_swing waits for the driver (build order step 2)."
   DR-6, "A 4 um termination half has 11 contacts a head, 3.3 mA against the 4.3 mA loop current;
   PAD nets could route at 0.2 um with single vias.", moderate, "
   Halves 5.5 um wide. The built termination has 16 contacts on each head, which DR-16 now asks for.
   The block is to route PAD nets with a non-default rule and via arrays (2.4 um and 12 cuts since
   DR-16).", "
   ``tests/test_contacts.py`` (16 passes, 15 fails, either head order, missing and garbled GDS fail,
   and the built cell). The PAD net width and cut count test comes with the block (build order
   step 4)."
   DR-7, "The block was to be routed before any fill cell existed, which leaves NW.b gaps and cuts
   the BIAS track.", moderate, "
   Fill cells ahead of the block, filler placement before routing, a one-row demonstrator.", "
   signoff ``routed`` on the block (build order step 4)."
   DR-8, "Two VDDH wells met across the VSS rail in above-and-below abutment, 1.24 um
   apart.", moderate, "
   VDDH well 0.9 um from every cell edge and 1.8 um from the VDD band.", "
   ``tests/test_template.py::test_keepouts``; signoff ``drc`` and ``abutment`` on lvds_tx_1 (build
   order step 2)."
   DR-9, "Views were built onto their committed paths, so ``[[rebuilt]]`` could never catch a stale
   one.", moderate, "
   Every view builds under ``build/``; ``make views`` copies on purpose.", "
   signoff ``rebuilt`` on ``lef/*.lef`` against ``build/lef/*.lef``."
   DR-10, "The common-mode loop drove the whole sink, so a pad held high pulled up to
   87 mA.", moderate, "
   Fixed 3.2 mA BIAS sink and a trim branch of at most 0.6 mA under loop control.", "
   tx_short_circuit row (build order step 2)."
   DR-11, "A quarter-strength restore pMOS gave the receiver's held-high node a critical charge 0.56
   to 0.72 times that of sg13g2_buf_1.", moderate, "
   Restore pMOS at least as strong as the output pMOS of sg13g2_buf_1 (1.12/0.13 um), pull-downs
   scaled to keep the ratio rule.", "
   ``tests/test_rx_schematic.py`` measures the ratio margin with the restore pMOS of the schematic;
   the seu_rx row comes with the upset study (build order step 7)."

Second review
-------------

These cases came from reading the plan and the specification. Each rule is recorded here for its
part, and a case whose part is not built yet has a project row in ``signoff/pending``.

.. csv-table::
   :header: id, case, rule for the part, state
   :widths: 6 34 30 30

   R2-1, "With a pad shorted to VDDH or the cable open, the hv switch acts as a follower and puts
   about 2.3 V on the lv sink devices, which tx.ishort_ma cannot see.", "
   lvds_tx_1 puts an hv nMOS cascode above the fixed sink and the trim branch, biased to hold every
   lv drain under 1.32 V, and its bench reports that voltage with shorted and open pads.", "
   The ``tx`` bench reports tx.lv_vmax_mv for each pad shorted to VDDH or VSS and for both pads open
   while D toggles. On the schematic the lv drains under the cascodes stay near 0.4 V, and the
   figure is set by the lv logic on VDD (``tests/test_tx_schematic.py``, miss at ff only,
   ``kit:miss:tx_lv_stress_ff``)."
   R2-2, "Slow nMOS is only simulated hot, while the level shifter is weakest cold, at sf, -40 C and
   VDDH 3.465 V.", "
   Driver, receiver and bias benches also run at ss and sf at -40 C and report the worse figure. The
   level shifter is sized at sf, -40 C, VDD 1.08 V and VDDH 3.465 V.", "
   The locked corners ss_cold and sf_cold now hold every receiver row, and the project row
   rx_delay_cold runs the delay at ss and -40 C. The ``bias`` bench holds every bias row at all
   seven corners. The driver's sweep runs every tx row at all seven corners, ss_cold and sf_cold
   included, and ``tests/test_tx_ratio.py`` holds the level shifter's ratio margin at every corner
   and VDDH (957 mV or more, the sf_cold run at 3.135 V void)."
   R2-3, "A hit on the common-mode loop can push the output common mode out of the receiver's range
   for several bits without a sign change, so it never counts as an upset.", "
   The upset study also counts a driver upset when the output common mode leaves 1.0 to 1.5 V or the
   swing falls under 50 mV for more than 20 ps.", "
   not built yet (``kit:study:upset_common_mode``)"
   R2-4, "With the termination on another die, opposite rppd corners give 457 or 243 mV of
   swing.", "
   The bias reference resistor becomes trimmable, and tx.vod_mv is also run with driver and
   termination at opposite rppd corners.", "
   The trim is built (lvds_bias_1, DR-12). ``test_swing_into_a_termination_at_the_opposite_corner``
   in ``tests/test_tx_schematic.py`` runs the driver at ss and ff into the schematic termination's
   resistance at the other rppd corner."
   R2-5, "Receiver delay and rate are only specified at 200 mV input, so a bench at VCM 1.25 V
   passes while VCM 1.0 V at ss starves the tail.", "
   The receiver delay and rate benches run at VCM 1.0, 1.25 and 1.5 V and report the largest delay
   and the lowest rate.", "
   Handled: the project rows rx_delay_vcm and rx_rate_vcm run the ``rx`` bench at VCM 1.0, 1.25 and
   1.5 V at tt and ss on the extracted layout."

Review of the changed receiver
------------------------------

Three reviewers with no part in the change each hunted one kind of failure (ordinary operation;
limits, errors and mode changes; budgets) with hand calculations and ngspice decks that are not
kept, five faults each. Duplicates are merged below.

.. csv-table::
   :header: id, failing case, severity, fix, covered by
   :widths: 8 34 8 26 24

   "RV-L1 (RV-O1, RV-B3)", "With both inputs at the same level (idle or unplugged link, power-up
   before the driver drives) GP and GN rest mid-rail, both pull-downs fight the restore pMOS, Q and
   QN are both high, and the cell draws 500 to 660 uA on the schematic and 851 uA on the extracted
   layout at tt.", serious, "
   Fixed by the regenerative receiver (lvds_rx_1 receiver note): cross-coupled loads at twice the
   diodes make MP and MN digital, inverters drive GP and GN, XM25 sets Q high with equal inputs and
   the fail-safe pair keeps the preamplifier's outputs at their level below 0.7 V of common mode.
   The push-pull drive is kept as a test case that still draws 851 uA at idle.", "
   Locked rows rx_failsafe_state, rx_failsafe_supply, rx_complementary and rx_supply_any_input of
   the ``rx`` bench; ``tests/test_rx_schematic.py`` (test_idle_state, test_complementary);
   ``tests/test_rx_candidates.py``."
   RV-O2, "With 24 uA units the static current passes 300 uA for valid inputs under 77 mV (326 uA at
   50 mV, tt).", minor, "
   Fixed at tt and ss: the regenerative stage has no input-dependent branch current, and the peak
   over a slow sweep stays within about 16 uA of the settled figure. At ff with 24 uA units the
   extracted receiver draws 293.2 uA, 7 uA under the limit (RV2-2).", "
   rx_supply_any_input (locked) and the project row rx_supply_bias, now also at ff."
   RV-L2, "The low push-pull gate node holds a critical charge equal to sg13g2_buf_1's at 200 mV
   input and 0.76 to 0.93 of it at 50 mV input or 16 uA units.", moderate, "
   The low GP or GN node of the new circuit holds 1.49 to 1.91 times sg13g2_buf_1's weakest node.
   The weakest receiver node is now the high MP or MN node of the off side: 0.85 of the buffer at tt
   with 50 mV input and 16 uA units, 0.97 at ss, and 1.22 to 1.91 at 200 mV input (schematic, no
   layout parasitics). Open.", "
   ``pytest -s tests/test_rx_hazards_schematic.py --rx-hazards-all``; the seu_rx row of the upset
   study (build order step 7), which must strike MP and MN at 50 mV input."
   RV-L3, "A 2 fF coupling edge moves the off SP/SN node by 47 % and MP/MN by 15 %, against the 10 %
   row. Q and QN do not move.", moderate, "
   SP and SN are gone. On the new circuit the largest glitch is 11.8 % on MP at ss with 50 mV input
   and 16 uA units, 10.4 % at tt, and at most 9.3 % at 200 mV input (schematic). Q and QN do not
   move. Open.", "
   ``pytest -s tests/test_rx_hazards_schematic.py --rx-hazards-all``; rx_coupling row (rx_hazards
   bench, build order step 6)."
   RV-B1, "The delay with the 83 um layout was 702 to 856 ps at tt and ss (full Magic extraction),
   and more with 16 uA units.", serious, "
   The push-pull drive met the delay on a 62.4 um layout (506 ps at ss). The regenerative receiver
   swings MP and MN by about 0.8 V and misses it again at ss: 691 ps at ss and 581 ps at tt on the
   rc-extracted 74.4 um layout, 771 ps at ss with 16 uA units. Open.", "
   rx_delay, rx_delay_vcm, rx_delay_cold and the project row rx_delay_bias (missed at ss, listed in
   ``signoff/pending``)."
   RV-B2, "Driver 1000 ps, receiver as extracted and converter 150 ps leave no room in the 2000 ps
   loop-back budget for the routed pad nets.", serious, "
   With the receiver's extracted 691 ps at ss, about 160 ps are left for routing, and none at 16 uA
   units. Open until the driver and the block exist.", "
   loop_delay row with the routed block (build order steps 4 and 5)."

Review of the bias cell and driver
----------------------------------

One reviewer with no part in the plan worked these cases before the bias cell and the driver were
built. The driver's schematic now covers them in the sweep of ``tests/test_tx_schematic.py`` (seven
corners, VDDH 3.135, 3.3 and 3.465 V). The same rows on the extracted layout wait for the driver's
layout (``lvds:spec:tx_*``).

.. csv-table::
   :header: id, failing case, severity, fix, covered by
   :widths: 8 34 8 26 24

   DR-12, "(VDD/2)/R on rppd spreads from 16.0 uA (ss) to 24.6 uA (ff), wider than the 16 to 24 uA
   of bias_current, and gives 466 mV into an ideal 100 ohm load at ff.", serious, "
   lvds_bias_1 trims its reference with TRIM0 to TRIM2 (seven equal rppd segments in binary groups).
   The ``bias`` bench chooses the code at 1.2 V and 25 C in each corner's process and resistor
   corner and measures at the corner's own VDD and temperature.", "
   Rows bias_current (all seven corners) and the project row bias_trim_range on the extracted layout
   in ``signoff run``; ``tests/test_bias_bench.py`` (the search, its ends and broken candidates);
   ``tests/test_swing_budget.py`` (281 to 426 mV into 100 ohm from the schematics);
   tx_swing_external on the driver's schematic in ``tests/test_tx_schematic.py`` (294 to 399 mV)."
   DR-13, "Sink cascodes with gates near 1.0 V starve the lv units at ss_cold (2.67 mA from 175
   units under 1000 um), so the loop saturates and the common mode rises.", serious, "
   Cascode gates from a VDDH-fed replica in lvds_tx_1 (XM50 to XM52). Every lv drain under a cascode
   sits near the unit's Vgs.", "
   tx_common_mode and tx_swing at ss_cold, and tx_low_voltage_stress at every corner, in
   ``tests/test_tx_schematic.py``. tx_low_voltage_stress misses at ff only, where VDD itself is
   1.32 V (``kit:miss:tx_lv_stress_ff``)."
   DR-14, "The driver's 3.5 mA return lifts its units 13 to 24 mV above the bias cell's VSS, an 11
   to 25 % mirror error and 239 mV at ss_cold.", serious, "
   The driver re-references BIAS onto its own VSS and VDDH buses (XM60 to XM68). The BIAS unit XM60
   sits under an lv cascode, because at the pMOS diode's drain voltage it ran 10 % high at ff
   (``tests/test_tx_candidates.py``).", "
   tx_swing and tx_swing_external on the schematic in ``tests/test_tx_schematic.py``. The
   rc-extracted layout, where the bus drop exists, comes with the driver's layout, the last part of
   build order step 2."
   DR-15, "100 pF on the termination's CT moves the common-mode pole to 0.22 MHz and leaves about
   10 degrees of phase margin.", moderate, "
   The datasheet states the largest CT capacitance (at least 20 pF), and the loop is compensated for
   it.", "
   The datasheet states 20 pF. The ``tx_loop`` bench steps 20 uA into CT with 20 pF on it and reads
   0 % overshoot, and ``tests/test_tx_loop.py`` opens the loop at the amplifier's input for
   93.6 degrees or more at 20 pF, 77.0 at 40 pF and 120.9 with nothing on CT. Both runs at sf_cold
   are void for want of an operating point (listed misses, ``kit:bench:tx_operating_point``)."
   DR-16, "With a pad shorted to VDDH at ff the sink draws 4.68 mA, over the 4.3 mA sizing of the
   driver's path and the termination's heads.", moderate, "
   Every path sized for 4.7 mA: 16 contacts a termination head, 12 cuts a via level, PAD nets of at
   least 2.4 um.", "
   ``tests/test_contacts.py`` holds the built termination to 16 contacts a head at 4.7 mA.
   ``tests/test_tx_schematic.py`` holds every short of the driver's schematic under 4.7 mA at every
   corner and VDDH (4.41 mA at ff). The PAD net test waits for the block."

The reviewer did not simulate the bias cell. Its start-up, loop stability and a forced high-current
state were checked here on the schematic (``tests/test_bias_loop.py``, lvds_bias_1 current bias
note).

Review of the regenerative receiver
-----------------------------------

One reviewer with no part in the redesign broke the schematic with decks that are not kept:
headroom, the fail-safe state from 0 to 1.5 V from both signs, 30 mismatch samples at tt, power-up
at all seven corners and BIAS units of 16 to 24 uA, five faults in all. The figures are
schematic-level; the last column names the test or row that measures each case now. The layout was
drawn before the review ended.

.. csv-table::
   :header: id, failing case, severity, fix, covered by
   :widths: 8 34 8 26 24

   RV2-1, "With MOS mismatch at tt the up-trip (Q rising) averages -7.3 mV with a sigma of 5.3 mV
   and is positive in 4 of 30 samples, up to +3.7 mV at VCM 1.5 V. Those dies keep Q low when the
   inputs become equal from INN above INP. In copies of the ``rx`` bench, 7 of 30 samples give
   rx.idle_valid = 0. rx.vth_mv cannot see it, because it takes the larger trip.", serious, "
   None yet. The hysteresis of the 2:1 cross-coupled loads (17 mV at tt, 20 mV at sf) is too wide
   for the offset of XM25. Narrower loads collapse at ss_cold (RV2-5), and more offset moves the
   down-trip towards the 50 mV of rx_threshold_mismatch. It needs a steering stage with saturated
   devices, which allows narrower loads, and larger devices for a lower sigma.", "
   Project row rx_failsafe_mismatch (30 samples at tt, VCM 1.25 V): 2 of 30 samples give
   rx.idle_valid 0 on the rc-extracted layout, open in ``signoff/pending``."
   RV2-2, "At ff, VCM 1.5 V and 24 uA units the receiver draws 303.9 uA at +-200 mV, 318.6 uA at
   idle and 337.2 uA at the sweep's peak; at 22.6 uA, the top of the trimmed bias, 305.4 uA at idle.
   The locked rows run at 20 uA, where the peak is 297.9 uA.", serious, "
   None. About 21 uA of the idle figure is the gate drive's. preamp_5_units and the gate_drive
   candidates (receiver note, Tried and dropped) stay over 300 uA or slow the cell past 600 ps.", "
   Project rows rx_supply_bias (293.2 uA at ff, met) and rx_failsafe_supply_bias (317.2 uA at ff,
   open in ``signoff/pending``) on the rc-extracted layout."
   RV2-3, "At ss with 16 uA units the delay is 602 to 617 ps on the schematic, 600.5 ps at 17.4 uA
   (the bottom of the trimmed bias).", moderate, "
   None; the extracted delay at ss is over 600 ps at 20 uA as well (RV-B1).", "
   rx_delay, rx_delay_vcm, rx_delay_bias and rx_delay_cold, open in ``signoff/pending``."
   RV2-4, "At VCM 0.7 to 0.8 V, where the input pair and the fail-safe pair share the tail, the
   steering devices leave saturation and the stage has a stable state with MP and MN both low. At
   fs, VCM 0.7 V, Q and QN are both high over 4.1 mV of a slow sweep at 567 uA (15.9 mV with 16 uA
   units); at ss_cold, VCM 0.8 V, over about 1 mV at 512 uA.", moderate, "
   None yet. The same headroom fix as RV2-1 would keep the stage regenerative at low common mode.
   The locked switching rows start at VCM 1.0 V, and the fail-safe state at equal inputs holds at
   every common mode.", "
   Project rows rx_complementary_low_vcm and rx_supply_low_vcm at VCM 0.8 and 0.9 V: met on the
   rc-extracted layout (0.5 mV at ss_cold and VCM 0.8 V, 271.8 uA at ff). The bench takes switching
   figures only from VCM 0.75 V up, so the reviewer's case at 0.7 V is not measured by any row and
   stays open."
   RV2-5, "DR-1's headroom claim fails at the corners. At VCM 1.5 V and +-200 mV the on input device
   is out of saturation by 29 mV at tt and up to 139 mV at ss; XM6 is in triode at ss, sf and
   ss_cold (96 instead of 120 uA at ss with 24 uA units). No threshold failed from it.", minor, "
   None. The load drop was kept at the plan's 0.19 V; a smaller drop lowers the gain that the offset
   and the mismatch are divided by.", "
   rx_threshold at all corners and VCM 1.0 to 1.5 V (met)."

Checked and found sound by the reviewer: the threshold at every corner and bias (at most 33.1 mV on
the schematic), Q and QN complementary at VCM 1.0 to 1.5 V at every corner and in 60 mismatch
sweeps, the fail-safe state at every corner and bias from 0 to 1.5 V reached from both signs,
power-up with VDD ramping in 100 ns at all seven corners with BIAS arriving early or late, the three
ratio rules (0.16 to 0.30, at most 3.1e-5, and 1.33 times the current of sg13g2_buf_1's pMOS), and
the rate. The reviewer did not run the extracted netlist, the hazard benches or mismatch at other
corners.

Review of the driver's schematic
--------------------------------

The driver departs from the plan in its level shifters (lv input devices under hv cascodes in place
of hv pull-downs driven from 1.2 V), its common-mode loop (a two-stage amplifier that steers a
bounded current into the trim branch, compensated by a Miller capacitor to BOT) and its BIAS
re-reference. One reviewer with no part in the driver broke the schematic as it was before the XM60
cascode, by reading, hand calculation and single-stage ngspice runs, five faults in all.

.. csv-table::
   :header: id, failing case, severity, fix, covered by
   :widths: 7 33 8 26 26

   R3-1, "tx_low_voltage_stress at ff and VDDH 3.465 V: DD reaches 1387 mV and DB 1359 mV against
   1320 mV, because VDD itself is 1.32 V there and the input buffer's outputs overshoot their rails.
   The lv devices that face VDDH stay at 980 mV or less.", serious, "
   None in the circuit: no sizing holds a VDD-side inverter under VDD at ff. The row's limit equals
   the supply at ff, and the case is listed.", "
   ``test_row[tx_low_voltage_stress-ff]`` in ``tests/test_tx_schematic.py``, a listed miss, and
   ``kit:miss:tx_lv_stress_ff`` in ``signoff/pending``."
   R3-2, "VDDH current at 800 Mb/s is 5.42 mA at tt and 6.46 mA at ff (before the XM60 cascode),
   against the 5.0 mA of tx_supply, which the bench reads with D static.", moderate, "
   The ``tx`` bench also prints tx.ivddh_800_ma, the average while D runs the pattern at 800 Mb/s.
   Which figure tx_supply binds is the specification's to say. The layout sizes the VDDH and VSS
   pins for 7 mA.", "
   tx.ivddh_800_ma in the ``tx`` bench; ``kit:review:R3-2`` in ``signoff/pending``."
   R3-3, "With VDD and VDDH at 0 V and both pads held on a live link, the 40 kohm of sense resistors
   carry 11.6 uA (tt) to 13.0 uA (ff) at 454 mV between the pads, against the 10 uA of
   tx_cold_spare. The bench holds one pad with the other open and cannot see it.", moderate, "
   Not made yet: an hv switch with its gate on VDDH in each sense arm, or larger sense resistors
   with the loop margin rerun, and a cold-spare case that holds both pads.", "
   ``kit:review:R3-3`` in ``signoff/pending``."
   R3-4, "A full-supply 50 ps edge through 2 fF moves ST, STA and STB by 18 to 22 % and AT by
   13.5 %, against the 10 % of tx_coupling.", moderate, "
   Not made yet: about 30 fF to VSS on those nodes, then the loop margin again.", "
   The ``tx_hazards`` bench of build order step 6; ``kit:review:R3-4`` in ``signoff/pending``."
   R3-5, "XM81 (20/20 um, one finger) and XM56 (10/10 um) do not fit the 6.92 um that the placer
   leaves for an hv nMOS.", minor, "
   Both split into fingers of at most 5 um (ng=4 and ng=2), with the same gate area.", "
   The driver's layout, the last part of build order step 2."

Checked and found sound by the reviewer: the operating points at every corner and at VDDH 3.135 and
3.465 V, the loop's margin (124 to 139 degrees with CT open and 55.6 to 65.5 with 100 pF), the
common mode under data, 200 mismatch samples at tt (VOS 1241 to 1263 mV, 4.0 to 4.9 sigma of trim
headroom), the lv devices that face VDDH in every stress case and in either power-up order (at most
999 mV, with a thin margin when an unplugged line kicks CASG), the critical charge of the loop and
bias nodes (43 fC or more), recovery after a released short (765 ns) and the short-circuit current
after the XM60 cascode (4.42 mA at ff). The reviewer did not check extracted netlists, delay, rate
or the ratio margin with own decks, start-up with 100 pF on CT, charge sharing or ESD.

Review of the converter, characterisation and block plan
---------------------------------------------------------

One reviewer with no part in the plan got the requirements, the whole plan with its new sections
(converter, fill, characterisation, loop-back block, budgets) and the kit notes, read signoff's
help, ran the receiver's schematic and an OpenROAD power-grid trial, and stopped at five faults. The
fixes are in the plan. Of the parts they concern, only the test run is built so far.

.. csv-table::
   :header: id, failing case, severity, fix, covered by
   :widths: 7 33 8 26 26

   R4-1, "On every receiver edge RN falls about 57 ps before RP rises, so Q and QN are both high for
   32 ps (tt) to 48 ps (ss). A converter started by the rising rail and holding at both low passes
   that state on to Y, as it does a strike that lifts the low rail. signoff's logic check with
   ``legal`` set to ``A ^ AN`` never drives equal inputs.", serious, "
   Y changes only when the pair has crossed and holds at A = AN = 1 and at A = AN = 0. Both edges
   start on the falling rail that completes the crossing, and the delay counts from the crossing
   (locked row d2c_equal_hold).", "
   d2c_equal_hold at all corners, and d2c_delay and d2c_duty_cycle fed by the extracted receiver,
   come with lvds_d2c_1 (build order step 3). The rows are on ``signoff/pending``
   (``lvds:spec:d2c_*``)."
   R4-2, "lvds_fill_1 (0.48 um) cannot hold a contacted ntap 0.24 um from each edge, and the kit's
   Magic output draws nBuLay only under NWell with an ntap, so one to three lvds_fill_1 between two
   cells leave a 0.48 to 1.44 um nBuLay notch, under NBL.b 1.5 um. signoff's pairwise abutment check
   never places such a gap, but the block's DRC does.", serious, "
   lvds_fill_1 draws nBuLay over its band from edge to edge and needs no tie, because it has no P+.
   lvds_fill_4 ties.", "
   A DRC test of a cell, one to three lvds_fill_1 and a cell, and the routed block's DRC come with
   the fill cells and the block (build order step 4). The rows are on ``signoff/pending``
   (``kit:cell:lvds_fill_1``, ``kit:cell:lvds_fill_4``, ``lvds:routed``)."
   R4-3, "OpenROAD's pdngen on a trial row dropped a Metal1-to-TopMetal1 stack at every crossing of
   strap and rail, over the driver too, with 8 cuts a level against 12. ``define_pdn_grid -macro``
   ignored the CORE cell (PDN-1041) and made no VDDH shape (PDN-0213), and filler_placement puts
   lvds_fill_4 wherever gaps fall, away from the straps.", serious, "
   lvds_fill_4 is placed as a fixed cell at each strap position before the other cells. The block's
   Tcl draws the straps and their TopVia1 arrays as special wires, and a VDD and a VSS strap keep at
   least 3.28 um apart.", "
   A block test with check_power_grid on VDD, VSS and VDDH, and the routed block's DRC and LVS come
   with the block (build order step 4). The rows are on ``signoff/pending``
   (``kit:block:lvds_loopback``, ``lvds:routed``)."
   R4-4, "The budget gave install and pytest 3 minutes. pytest measured 19 to 28 minutes, and with
   the other lines CI added up to about 75 minutes, or 53 even with the 13-minute signoff run of
   that time, before the driver's extracted benches, the characterisation and the
   block.", serious, "
   pytest runs on every core with pytest-xdist, one run folder a worker, and no test leaves the
   gate. The budget is restated from the measurement (6 minutes on 8 workers).", "
   ``.ci/run``, which prints each stage's time. ``make test`` still takes about 13 minutes on 8
   workers (764 s in ``bash .ci/run`` at a07a61f), because the driver's whole-bench transients
   take about half of the suite's CPU time. The budget stays open on ``signoff/pending``
   (``kit:budget:pytest``) until the driver's benches are split (build order step 2)."
   R4-5, "The plan's bias section tied TRIM0 to TRIM2 by global connection, which draws no metal, so
   the routed LVS finds them open, the loop bench's trim search has nothing to move, and a per-die
   code cannot be fixed in a GDS.", moderate, "
   TRIM0 to TRIM2 are block pins, driven from outside the block.", "
   The routed block's LVS and the loop bench's trim search come with the block (build order
   steps 4 and 5). The rows are on ``signoff/pending`` (``kit:block:lvds_loopback``,
   ``lvds:spec:loop_*``)."

Checked and found sound by the reviewer: Liberty and arcs are judged only at corners with a ``lib``,
so tt and ss suffice. The receiver's fail-safe state is a legal complementary input for the
converter. The mixed rows hold with the kit rows started flipped at the lvds row's VDD edge and the
first kit row left empty, because the Y pin of sg13g2_inv_1 would sit 0.165 um from the 0.88 um
rail. Rails, vias and straps carry their currents (0.56 mA on the rails at ff, 12 cuts for 4.8 mA,
24.6 mA on a 1.64 um strap). The receiver's ``levels`` in ``signoff/lvds.toml`` (1.05 and 1.45 V)
differ from the plan's 1.15 and 1.35 V by 1.8 to 3.7 % in delay, so the characteriser uses the
configuration's levels. The reviewer did not check arcs at ss and 400 ps slew on extracted netlists,
the 2.4 um PAD rule landing on the receiver's 0.30 um Metal2 pins, pin capacitance with the pair
switching together, or the driver's operating point inside signoff's logic decks.
