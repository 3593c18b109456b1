lvds_rx_1 receiver
==================

Circuit
-------

The receiver is a resistively loaded hv nMOS preamplifier, a second lv nMOS pair
whose currents are mirrored into a push-pull drive, a dual-rail CVSL-style restore
stage and two output inverters.

- The input pair (XM1, XM2, hv nMOS 40/0.5 um) takes 100 uA from a tail of five
  BIAS units (XM3). The rppd loads (XR1, XR2, 0.5/7 um, about 3.8 kohm) drop about
  0.19 V at balance, so the pair stays saturated up to VCM 1.5 V.
- The steering pair (XM4, XM5, lv nMOS 2/0.13 um) takes its gates from OUTP and
  OUTN and shares 80 uA from four BIAS units (XM6). Its drain currents flow
  through the diode-connected pMOS XM7 (MP) and XM16 (MN).
- Each pull-down gate is a push-pull node. GP is charged by XM17, twice the MP
  current, and discharged by XM23, twice the MN current. GN is charged by XM18
  from MN and discharged by XM24 from MP. The discharge copies pass through the
  pMOS XM19 and XM20 and the nMOS diodes XM22 (SN) and XM21 (SP) at two thirds
  of the current, and XM23 and XM24 scale it by three.
- GP and GN therefore sit at a rail whenever the steering pair is unbalanced. GP
  drives the pull-down XM8 on RN and GN drives XM9 on RP. The cross-coupled pMOS
  XM10 and XM11 restore the high side of RN and RP to VDD.
- RN drives the inverter XM12/XM13 onto Q and RP drives XM14/XM15 onto QN, so the
  restore nodes carry no routed load. Q is high when INP is above INN.

The cell draws no current from VDDH. The static supply current is the 180 uA of
the two tails plus about 53 uA in the sink branch (XM19 to XM22). Neither GP nor GN
carries static current, because at the rails one of its two devices is off.

Ports
-----

======  =========  =====================================================
port    direction  use
======  =========  =====================================================
INP     input      positive LVDS input, 1.0 to 1.5 V common mode
INN     input      negative LVDS input
Q       output     high when INP > INN
QN      output     complement of Q
BIAS    input      gate of the lv nMOS unit device (W 4 um, L 1 um, 20 uA)
VDD     supply     1.2 V
VSS     ground     0 V
======  =========  =====================================================

Devices
-------

========  =============  =======  =======  ===  ===  ==========================================
instance  device         w (um)   l (um)   ng   m    role
========  =============  =======  =======  ===  ===  ==========================================
XM1       sg13_hv_nmos   40       0.5      8    1    input, drain OUTN
XM2       sg13_hv_nmos   40       0.5      8    1    input, drain OUTP
XM3       sg13_lv_nmos   4        1        1    5    preamplifier tail, five BIAS units
XR1       rppd           0.5      7        .    .    load VDD to OUTN
XR2       rppd           0.5      7        .    .    load VDD to OUTP
XM4       sg13_lv_nmos   2        0.13     1    1    steering pair, gate OUTP, drain MP
XM5       sg13_lv_nmos   2        0.13     1    1    steering pair, gate OUTN, drain MN
XM6       sg13_lv_nmos   4        1        1    4    steering tail STEER, four BIAS units
XM7       sg13_lv_pmos   1.5      0.13     1    1    diode load MP
XM16      sg13_lv_pmos   1.5      0.13     1    1    diode load MN
XM17      sg13_lv_pmos   3        0.13     2    1    charges GP with twice the MP current
XM18      sg13_lv_pmos   3        0.13     2    1    charges GN with twice the MN current
XM19      sg13_lv_pmos   1        0.13     1    1    two thirds of the MP current into SN
XM20      sg13_lv_pmos   1        0.13     1    1    two thirds of the MN current into SP
XM21      sg13_lv_nmos   0.25     0.13     1    1    diode SP
XM22      sg13_lv_nmos   0.25     0.13     1    1    diode SN
XM23      sg13_lv_nmos   0.75     0.13     1    1    discharges GP with three times SP
XM24      sg13_lv_nmos   0.75     0.13     1    1    discharges GN with three times SN
XM8       sg13_lv_nmos   4        0.13     1    1    pull-down of RN, gate GP
XM9       sg13_lv_nmos   4        0.13     1    1    pull-down of RP, gate GN
XM10      sg13_lv_pmos   1.5      0.13     1    1    restore of RN, gate RP
XM11      sg13_lv_pmos   1.5      0.13     1    1    restore of RP, gate RN
XM12      sg13_lv_nmos   2        0.13     1    1    inverter RN to Q
XM13      sg13_lv_pmos   1        0.13     1    1    inverter RN to Q
XM14      sg13_lv_nmos   2        0.13     1    1    inverter RP to QN
XM15      sg13_lv_pmos   1        0.13     1    1    inverter RP to QN
========  =============  =======  =======  ===  ===  ==========================================

Every pMOS finger is at most 1.5 um wide and every nMOS finger at most 5 um. Every
BIAS mirror device is the unit device, with m giving the count (nine units in all).

Why the follower drive was replaced
-----------------------------------

The first version drove XM8 and XM9 from lv nMOS source followers (12/0.13 um, one
BIAS unit each) and used 15 um pull-downs. Its sweep (the same test on that
netlist, run folders ``build/helpers/rx``) missed three rows:

- Threshold 58 to 78 mV at fs at every common mode and 58 mV at ss with VCM 1.5 V,
  against the 50 mV limit.
- Delay 610 to 676 ps at tt and ss, against 600 ps. Each falling follower had only
  its 20 uA sink to discharge the 15 um pull-down gate.
- At ss and sf at -40 C the output never switched. The follower high level was
  0.52 to 0.55 V, so the on pull-down carried 49 to 118 uA against 141 to 205 uA
  of restore current.

The pull-down gate sat one follower VGS and one pull-down threshold below VDD, so
its drive moved by about two thresholds across corners while the preamplifier gave
a differential gain of only 2.1 to 3.3. Pull-downs of 12 and 18 um moved the
failure from one corner to another. Note that the gain column of that sweep
(4.2 to 6.6) was twice the real gain, because the deck divided the change of the
output by 10 mV where the input changed by 20 mV. The deck now divides by 20 mV.

We first tried the current-mode drive in which each pull-down mirrors an nMOS diode
(1/0.13 um, pull-down 12/0.13 um) fed from the steering pair through pMOS mirrors,
with a tail of three units. Run at VCM 1.25 V with the same deck (run folders
``build/helpers/rx2/explore/v1`` and ``v2``), it missed both the threshold and
the delay:

==========================  ==========  ==========  ==========  ==========
figure                      tt          ss          fs          ss, -40 C
==========================  ==========  ==========  ==========  ==========
threshold, 2 um mirrors     58 mV       over 100    70 mV       49 mV
delay, 2 um mirrors         1038 ps     1776 ps     1304 ps     1538 ps
threshold, 5 um mirrors     46 mV       79 mV       42 mV       38 mV
delay, 5 um mirrors         1068 ps     1642 ps     1316 ps     1598 ps
off pull-down, 5 um         6.7 uA      16.5 uA     3.8 uA      0.38 uA
==========================  ==========  ==========  ==========  ==========

The delay is set by the release of the diode node. When its current is withdrawn
the diode can only discharge its own gate and the pull-down gate with its own
falling current. A transient at tt (``build/helpers/rx2/diag/v2_tt``) shows the
released gate falling from 0.73 to 0.58 V in 350 ps and then by about 10 mV per
100 ps, while the half-on pull-down keeps fighting the restore pMOS. The threshold
is large because the pull-down only loses against the restore pMOS once the
off-going side is down to about a quarter of the steered current (restore over
full on current is 0.23 at tt), which took about 130 mV at the steering pair at tt
and 190 mV at ss. The off pull-down also carries more than the mirror ratio
suggests. At a drain of 1.2 V a 12/0.13 um device conducted 47 times the current
of the 1 um diode at 1 uA (``build/helpers/rx2/explore/v1/tt_vcm1.25/dio.sp``).

The push-pull drive keeps the current comparison but moves it ahead of the
pull-down. Each gate node is charged by one side's current and discharged by the
other's, so it is pulled actively both ways and lands at a rail, and the pull-down
sees the full VDD or 0 V.

Ratio sizing
------------

The restore stage is a ratioed circuit in the sense of CMOS VLSI Design, chapter 9.
Section 9.2.2.1 sizes the static load of a pseudo-nMOS gate to about a quarter of
the pull-down's current (one third to one sixth, depending on the process),
section 9.2.5.2 notes that the cross-coupled pMOS of CVSL is exactly such a
contested device, and section 9.3.2 requires the contested level to lie below
the next stage's threshold by a noise margin, checked at the SF and FS corners.
We apply three rules:

- (a) the restore pMOS carries at most about a quarter of the on pull-down's
  current, with the pull-down gate at the level GP reaches in the cell,
- (b) the off pull-down, with its gate at the level GN reaches, carries less than
  a tenth of the restore pMOS current,
- (c) the restore pMOS is no weaker than the output pMOS of sg13g2_buf_1
  (1.12/0.13 um), to keep the critical charge of the held-high node.

Rule (c) sets a floor of 1.12/0.13 um for XM10 and XM11. They are 1.5 um wide to
speed up the restore edge, and the pull-downs grow with them to 4 um, which keeps
the width ratio of the first sizing. With the push-pull drive the on gate is
within 33 mV of VDD at every point of the sweep, so rule (a) is
the chapter's own case of a full-swing input. With the kit figures at 1.2 V and
tt (401 uA/um for lv nMOS, 211 uA/um for lv pMOS) a 4 um pull-down gives 1.60 mA
against 317 uA, a ratio of 0.20. The simulated ratio at tt is 0.18. The off gate
is at most 51 mV above VSS, and the off pull-down carries at most 3e-5 of the
restore current, so rule (b) holds with a wide margin.

The sweep testbench measures GP and GN on the cell at +/-200 mV differential
input. It then drives the gate of a replica of XM8 with those levels against a
replica of XM10, with the drain at VDD for the pull-down current, the restore
gate at VSS and its drain at VSS for the restore current, and both replicas tied
for the contested level. The output inverter's threshold comes from a replica of
XM12/XM13 with input and output tied. The figures below are from
``tests/test_rx_schematic.py`` at VCM 1.25 V with the layout wiring of the
next sections (run folders ``build/helpers/rx3/CORNER_vcm1.25``).

==========  ========  ========  ==========  ==========  ==========  ================  ================
corner      GP high   GN low    restore     on pull     off pull    restore / on (a)  off / restore (b)
==========  ========  ========  ==========  ==========  ==========  ================  ================
tt          1.184 V   0.023 V   315.4 uA    1729 uA     0.0000 uA   0.18              9e-7
ss          1.053 V   0.040 V   179.6 uA    916 uA      0.0029 uA   0.20              1.6e-5
sf          1.059 V   0.033 V   264.5 uA    1045 uA     0.0068 uA   0.25              2.6e-5
fs          1.067 V   0.024 V   213.9 uA    1454 uA     0.0000 uA   0.15              1e-7
ss, -40 C   1.075 V   0.008 V   189.3 uA    1056 uA     0.0000 uA   0.18              2e-9
sf, -40 C   1.076 V   0.005 V   274.5 uA    1189 uA     0.0000 uA   0.23              4e-9
==========  ========  ========  ==========  ==========  ==========  ================  ================

Rule (a) gives 0.15 to 0.25 over the six corners, inside or just past the stronger
end of the chapter's range, with the weakest case at sf as the chapter expects.
The common mode moves these figures by less than 0.01.

Threshold and delay
-------------------

GP rises when the MP current exceeds the MN current, so the decision is taken
where the steering pair is balanced and not where a pull-down current crosses the
restore current. Its offset is that of the mirrors and the steering pair divided
by the preamplifier gain. In the sweep the up and down thresholds agree within
0.1 mV at every point, so they contain no systematic offset. They grew from 4 to
6 mV in the first sizing to 7 to 16 mV. At balance GP now sits at 0.84 V at tt
(0.70 V before), so the charge copy is stronger than the discharge copy, and the
input must overcome that difference in both directions. The narrow XM21 and XM22
(0.25 um) are the likely cause, because the three-to-one ratio against XM23 is
not exact at that width. A wider XM23 and XM24 would recentre GP, which we have
not run.

The delay path at ss and VCM 1.25 V with the layout wiring (transient in
``build/helpers/rx3/diag/h4_ss``, rising input) splits as follows. The
preamplifier outputs cross 137 ps after the input and MP and MN cross 64 ps
later. GP passes VDD/2 at 330 ps and RN falls through it at 430 ps, while GN,
on the discharge path, passes VDD/2 only at 469 ps. RP then rises through the
restore pMOS and crosses VDD/2 at 547 ps, and QN falls at 616 ps. Q rises at
552 ps. The falling input mirrors this (Q at 619 ps).

Sweep results
-------------

``tests/test_rx_schematic.py`` runs ``tests/cases/rx_schematic_sweep.sp`` on
``cells/lvds_rx_1.spice`` at VCM 1.0, 1.25 and 1.5 V over the four locked corners
and ss and sf at -40 C, up to six ngspice processes at a time, each point in its own
folder under ``build/helpers/rx3``. Every instance carries the extracted wiring of
the 0.9 um track layout (``LAYOUT_WIRING_FF``, see Track spacing) as grounded capacitors. BIAS comes from 20 uA into one diode-connected
unit device. The threshold is taken from a ramp of the differential input from
-100 to +100 mV and back in 100 ns each way, and each direction starts from the
opposite state, so the figure includes the hysteresis. Delay, swing, supply current
and rate use +/-200 mV differential input, 100 ps input edges and 10 fF on Q and
QN. The delay is the largest of the four input zero crossing to Q or QN VDD/2
crossings at 400 Mb/s. The gain is (OUTP - OUTN) / (INP - INN) at balance. The
supply current is also taken with the reference at 24 uA (IVDD at 24 uA), the top
of the bias_current row, and the delay with a 16 uA reference (tpd 16 uA). The
idle supply follows a +200 mV input that falls to equal levels (Idle state). The
table is the one the test printed in its last run, kept in
``build/helpers/rx3/sweep.txt``. In that run Q and QN were both at VDD at every
idle point.

========= ===== ===== ======== ======== ========= ===== ======= ======= ========== =========
corner    VCM   gain  vth (mV) tpd (ps) tpd 16 uA rate  margin  IVDD    IVDD 24 uA idle IVDD
========= ===== ===== ======== ======== ========= ===== ======= ======= ========== =========
tt        1.00  2.60  9.0      444      490       2000  490 mV  247 uA  277 uA     844 uA
tt        1.25  2.74  8.3      440      484       2000  490 mV  246 uA  277 uA     851 uA
tt        1.50  2.80  7.9      438      482       2000  490 mV  247 uA  281 uA     856 uA
ss        1.00  2.25  15.3     542      592       2000  441 mV  237 uA  255 uA     600 uA
ss        1.25  2.36  13.7     538      586       2000  441 mV  236 uA  255 uA     606 uA
ss        1.50  2.27  13.5     536      584       2000  441 mV  246 uA  276 uA     610 uA
sf        1.00  2.11  11.8     486      532       2000  445 mV  243 uA  270 uA     733 uA
sf        1.25  2.21  11.1     484      528       2000  446 mV  243 uA  272 uA     739 uA
sf        1.50  2.10  11.3     482      526       2000  445 mV  255 uA  295 uA     743 uA
fs        1.00  2.99  14.3     472      526       2000  440 mV  233 uA  259 uA     662 uA
fs        1.25  3.14  12.5     468      516       2000  441 mV  231 uA  259 uA     670 uA
fs        1.50  3.12  11.7     462      512       2000  441 mV  237 uA  275 uA     677 uA
ss -40 C  1.00  3.03  8.1      522      576       2000  474 mV  199 uA  223 uA     578 uA
ss -40 C  1.25  3.22  7.3      518      568       2000  475 mV  201 uA  228 uA     585 uA
ss -40 C  1.50  3.29  6.9      514      564       2000  475 mV  205 uA  235 uA     591 uA
sf -40 C  1.00  2.85  7.0      466      514       2000  484 mV  205 uA  233 uA     712 uA
sf -40 C  1.25  3.02  6.5      464      508       2000  485 mV  208 uA  239 uA     719 uA
sf -40 C  1.50  3.08  6.3      462      506       2000  485 mV  213 uA  246 uA     725 uA
========= ===== ===== ======== ======== ========= ===== ======= ======= ========== =========

At every point Q and QN reach the rails at +/-200 mV (0 mV and VDD).

Against the limits
------------------

- Threshold (at most 50 mV): met, 15.3 mV worst.
- Delay (at most 600 ps at tt and ss): met, 542 ps worst at ss and 592 ps with
  a 16 uA reference.
- Supply current (at most 300 uA): met, 247 uA worst at tt and ss, 281 uA worst
  at tt and ss with 24 uA units and 295 uA at sf.
- Rate (at least 800 Mb/s): met, 2000 Mb/s at every point.
- Ratio margin (at least 100 mV): met, 440 mV worst.
- Idle state: missed at every point, Q and QN both high and 578 to 856 uA
  (Idle state, listed in ``tests/misses.txt``).

Layout loading and resizing
---------------------------

The extracted layout (Magic extraction with wiring capacitance, 63.8 um row cell)
of the first sizing gave 775 ps at ss and VCM 1.25 V, where the schematic gave
482 ps. We add its wiring capacitance per net to every instance of the sweep as
grounded capacitors (``LAYOUT_WIRING_FF`` in ``tests/test_rx_schematic.py``).
On the first sizing this deck gives 734 ps at ss and 610 ps at tt
(``build/helpers/rx3/explore/v0``), so it is about 40 ps short of the extraction
at ss. We take that gap as the allowance between this deck and the layout.

The wiring values are the extraction of the first layout. Where a device changed
width we moved its drain net by 0.5 fF per um of drain width.

======  ===============  ============  ========================================
net     extracted (fF)   used (fF)     change
======  ===============  ============  ========================================
OUTP    17.6             17.6
OUTN    13.3             13.3
TAIL    14.5             14.5
STEER   4.5              2.5           XM4, XM5 4 to 2 um
MP      7.5              5.25          XM4 4 to 2 um, XM7 4 to 1.5 um
MN      8.7              6.45          XM5 4 to 2 um, XM16 4 to 1.5 um
GP      7.6              6.97          XM17 4 to 3 um, XM23 1 to 0.75 um
GN      7.2              6.58          XM18 4 to 3 um, XM24 1 to 0.75 um
SP      7.7              7.7
SN      5.8              5.8
RN      6.4              7.09          XM8 3 to 4 um, XM10 1.12 to 1.5 um
RP      6.5              7.19          XM9 3 to 4 um, XM11 1.12 to 1.5 um
Q       1.7              1.7           XM12 2 um, XM13 1 um, same total
QN      1.7              1.7           XM14 2 um, XM15 1 um, same total
======  ===============  ============  ========================================

With the wiring, the first sizing loses most of its time on two nodes. The
discharge path through the diode nodes SP and SN carried a quarter of the
steered current into 8 fF of wiring, so the discharged gate node crossed VDD/2
about 310 ps after MP and MN crossed. The restore pMOS and the inverters then
took about 210 ps from RN to QN, because RN and RP each carry 6.5 fF of wiring.

Each step below was taken in turn on a transient at ss and VCM 1.25 V with the
wiring (``build/helpers/rx3/diag/NAME_ss``, made by ``diag.py`` and ``try.sh`` in
``build/helpers/rx3``). The delay is the later of the Q and QN crossings after
the input crossing.

=====  ==============================================================  ========  =========
run    change                                                          delay     step
=====  ==============================================================  ========  =========
v0     first sizing                                                    735 ps
d3     four steering units, sink branch at half, charge and discharge  675 ps    -60 ps
       copies at twice the diode current, pMOS diodes 1.5 um
e6     steering pair 4 to 2 um                                         659 ps    -16 ps
f3     inverters 2/1 um instead of 1.5/1.5 um                          646 ps    -13 ps
f5     restore pMOS 1.5 um and pull-downs 4 um, inverters 2/1 um       636 ps    -23 ps
h4     sink branch at two thirds, XM23 and XM24 at three times SP      616 ps    -20 ps
=====  ==============================================================  ========  =========

The first step only works with the smaller pMOS diodes. The same gains with
4 um diodes (b0) gave 772 ps, and a half share with five steering units (a2,
718 ps) drew 270 uA at 20 uA units at ss, too much for 24 uA units. These did
not help and were dropped:

- A gain of two with the sink branch kept at a quarter (d1, 755 ps), because SP
  and SN then charge even more slowly.
- A gain of three (e5, 682 ps against 675 ps for d3), because the larger XM17 and
  XM18 add as much capacitance on GP and GN as they add current.
- Pull-downs of 5 um with the 1.12 um restore (b2, +3 ps) and of 2.5 um (c3,
  +115 ps). RN falls late when the pull-down only just outweighs the restore.
- A restore stage scaled by two (f2, 2.24 um restore, 6 um pull-downs, 3/2 um
  inverters, 649 ps).

The sweep of h4 is the table above. It gives 626 ps at ss in this deck, which
with the 40 ps allowance is about 665 ps on the layout. Neither the 520 ps goal
of the resizing nor the 600 ps limit is reached at ss. The remaining time is
spread over every stage: 137 ps in the preamplifier, whose gain fixes its RC,
64 ps to MP and MN, 130 to 270 ps to GP and GN, and about 150 ps through the
restore and the inverter. A further step needs less wiring on OUTP, OUTN, SP,
SN, RN and RP in the layout, or more current in the steering branch than the
24 uA unit budget allows.

Track spacing
-------------

After the resizing, the extraction still showed strong coupling between nets
that switch in opposite directions on neighbouring Metal3 tracks (GP and GN,
MP and MN, OUTP and OUTN). Moving the 0.21 um tracks from 0.51 to 0.9 um apart
(``TRACK_PITCH`` in ``lvdscells/analog.py``) gave, with ``signoff sim
signoff/lvds.toml rx --corner ss --samples 0`` on the extracted layout:

===================  =============  =============  =============
track pitch          delay, ss      16 uA, ss      cold ss
===================  =============  =============  =============
0.51 um              568 ps         635 ps         552 ps
0.72 um              519 ps         575 ps         505 ps
0.90 um              506 ps         559 ps         492 ps
===================  =============  =============  =============

The whole ``signoff run --only spec`` on the 0.9 um layout gave 414 ps at tt,
506 ps at ss, threshold 9.4 to 17.2 mV and 34.0 mV worst over the mismatch
samples. ``LAYOUT_WIRING_FF`` in the sweep now holds this layout's extracted
wiring per net.

Idle state
----------

With equal inputs (idle or unplugged link, or power-up before the driver drives)
the steering pair is balanced, so MP and MN carry the same current. GP and GN
then settle at the same mid level, both pull-downs fight the restore pMOS, RN and
RP sit low and Q and QN are both at VDD. The sweep now has an idle instance
whose input falls from +200 mV to equal levels at 6 ns and stays there. Its
supply is averaged over the last 20 ns of the transient and Q and QN are read at
the end (``rx.idle_ivdd_ua``, ``rx.idle_q_mv``, ``rx.idle_qn_mv``). A second
pattern instance runs from its own 16 uA reference (``rx.tpd_bias_low_ps``).

On the present circuit these points give:

=====================  ==========  ==========  ==========  ==========================================
run                    corner      idle        Q / QN      delay at 16 uA units
=====================  ==========  ==========  ==========  ==========================================
sweep deck, VCM 1.25   tt          851 uA      VDD / VDD   564 ps
sweep deck, VCM 1.25   ss          606 uA      VDD / VDD   674 ps
sweep deck, VCM 1.0    ss          600 uA      VDD / VDD   682 ps
extracted, VCM 1.25    ss          606 uA      VDD / VDD   .
extracted, VCM 1.0     ss          600 uA      VDD / VDD   635 ps
extracted, VCM 1.5     ss          610 uA      VDD / VDD   619 ps
=====================  ==========  ==========  ==========  ==========================================

The sweep deck rows are from ``build/helpers/idle/explore/base`` and the
extracted rows from ``signoff sim signoff/lvds.toml rx --corner ss --samples 0``
on the layout of that time (log in ``build/helpers/idle/base_layout.log``). The
delays predate the wider track spacing below, which brought the 16 uA delay on
the extracted layout to 559 ps at ss. The idle figures did not change.
The whole sweep (``tests/test_rx_schematic.py``, table in
``build/helpers/rx3/sweep.txt``) gives 578 to 856 uA at idle with Q and QN both
high at all 18 points, and 560 to 570 ps at tt and 670 to 682 ps at ss with
16 uA units. The test fails on the idle state at every corner and on the idle
supply at tt and ss, and these tests are listed in ``tests/misses.txt``.

The idle supply splits into about 235 uA that the cell also draws when driven
(tails, sink branch, inverters) and the current of the two gate-node branches
and the restore contest. Any idle state that meets 300 uA must therefore leave
less than about 65 uA in the GP and GN branches at tt. In each branch the charge
copy and the discharge copy both conduct at balance, and a branch that holds its
node at a rail still carries the weaker of the two, twice the diode current with
the present copies. Only a circuit that turns one diode off at balance, or one
that blocks one device of each branch, reaches the limit.

We ran four candidates on the schematic with the layout wiring. ``probe.py``
runs the idle transient without wiring, ``diag.py`` runs a single rising edge
at ss, 20 uA units and VCM 1.25 V with wiring, and ``explore.py`` runs the sweep
deck on a candidate netlist, all in ``build/helpers/idle``. The idle column is
marked (p) for ``probe.py`` and (s) for the sweep deck at VCM 1.25 V. The
candidate netlists are in ``build/helpers/idle/cells``.

========  ==============================================================  ==================  ============  ===========================
name      change                                                          idle, tt / ss       Q and QN      delay at ss, 20 uA
========  ==============================================================  ==================  ============  ===========================
base      present circuit                                                 870 / 626 uA (p)    VDD / VDD     616 ps (diag)
a18       cross-coupled pMOS on MP and MN, 1.2 times the diode            641 / 408 uA (s)    ss only       818 ps (sweep deck)
a225      the same at 1.5 times the diode                                 209 / 212 uA (s)    held          856 ps (sweep deck)
r1        XM23, XM24 0.9 um, pMOS 0.15/0.13 um from VDD to GP (gate RN)   535 / 462 uA (p)    held          649 ps (diag)
          and to GN (gate RP)
r2        XM23, XM24 1.0 um, feedback pMOS 0.3/0.13 um                    447 / 403 uA (p)    held          676 ps (diag)
g1        charge copies through a pMOS switch gated by the opposite       313 / 289 uA (p)    held          792 ps (diag)
          restore node, XM23, XM24 1.0 um, weak nMOS latch on RN/RP
g3        g1 with 1.5 um charge copies and 0.9 um discharge copies        280 / 260 uA (p)    held          1093 ps (diag)
========  ==============================================================  ==================  ============  ===========================

- The cross-coupled pMOS on MP and MN (a18, a225) switch the diode currents
  fully, so neither gate-node branch conducts at balance. At 1.2 times the
  diode the state is held at ss only. The likely cause is that the steering
  device with its drain near VDD carries more current than the one on the diode. At 1.5 times it is held,
  but the off diode node now swings to VDD, and MP and MN take 127 and 217 ps
  longer to switch. The sweep deck gives 738 ps at tt and 856 ps at ss
  (``explore/a225``).
- The dead band with feedback from the restore nodes (r1, r2) holds a valid
  state, but the high gate node still carries its full discharge copy and the
  low one its full charge copy, so the idle supply stays above 400 uA. The
  feedback pMOS on the falling gate node also slows the critical path by 33 to
  60 ps.
- Gating the charge copies with the restore state (g1, g3) meets the idle
  supply, because only the branch that starts the next transition conducts. The
  series switch and the dead band delay the rising gate node by about 120 ps,
  and the dead band adds hysteresis. On the extracted layout g3 gave 240 uA and a
  valid idle state at ss, but a threshold of 78 to 94 mV and a delay of
  1015 ps at 20 uA and 1275 ps at 16 uA units (``build/helpers/idle/g3_layout.log``).

We then tried to make the gate-node branches class AB, so that the charge and
discharge copies carry little current at balance and most of today's current when
the steering pair is switched, with a weak keeper holding GP and GN at the rail of
the last state. The candidates use ``probe.py``, ``diag.py`` and ``explore.py`` of
``build/helpers/idle2`` (the same scripts as above), and ``gen.py`` there writes
each netlist into ``build/helpers/idle2/cells``.

- The keeper is a weak inverter from RN onto GP (XM29 pMOS, XM30 nMOS) and from
  RP onto GN (XM31, XM32), so each gate node is held at the rail that matches the
  restore state.
- The subtraction is a pMOS source from VDD into MP (XM25) and into MN (XM26),
  L 0.5 um, mirrored from a pMOS diode (XM27) that one BIAS unit (XM28) feeds.
  The diode then carries the steering current less the source current, so every
  copy taken from MP or MN starts only above that current. The source is given as
  a multiple of the unit (1.0 to 1.8, the balance current of one side being 2.0).
- With the subtraction the pMOS diodes, the charge copies and the sink copies are
  rescaled so that the switched side still gives about 160 uA into GP or GN.

========  ==============================================================  ==================  ============  ===========================
name      change                                                          idle, tt / ss (p)   Q and QN      delay at ss, 20 uA (diag)
========  ==============================================================  ==================  ============  ===========================
k0        keepers 0.15/0.13 um, drive unchanged                           401 / 363 uA        held          716 ps
k1        keepers 0.15/1.0 um, drive unchanged                            891 / 632 uA        VDD / VDD     656 ps
c3        source 1.0 units, diodes 1.2 um, sink copies 1.0 um, k0         350 / 323 uA        held          831 ps
          keepers
c2        source 1.4 units, diodes 1.0 um, sink copies 1.0 um, k0         313 / 291 uA        held          886 ps
          keepers
c1        source 1.8 units, diodes 0.8 um, sink copies 0.8 um, XM23       254 / 240 uA        held          960 ps
          and XM24 0.94 um, k0 keepers
c4        c1 with the keepers of k1                                       251 / 237 uA        held          938 ps
c1n       c1 without keepers                                              310 / 250 uA        held          919 ps
========  ==============================================================  ==================  ============  ===========================

The sweep deck at VCM 1.25 V (``build/helpers/idle2/explore/NAME``) gives for the
three candidates that hold the state with the fewest devices:

=========  ======  ===========  ========  ===============  ======  ===========  =============  ============
candidate  corner  vth (mV)     tpd (ps)  tpd, 16 uA (ps)  rate    idle (uA)    IVDD (uA)      IVDD, 24 uA
=========  ======  ===========  ========  ===============  ======  ===========  =============  ============
k0         ss      26.3         718       828              2000    343          236            255
c4         tt      13.1         816       932              2000    231          231            273
c4         ss      12.8         942       1058             1600    217          215            248
c1n        tt      5.8          802       916              2000    290          231            273
c1n        ss      7.8          924       1036             1600    230          215            248
=========  ======  ===========  ========  ===============  ======  ===========  =============  ============

The same deck gives 512 and 620 ps for the committed circuit at tt and ss (table
of the sweep above).

- The subtraction meets the idle supply with a source of 1.8 units and the
  keepers (c1, c4), and it lowers the driven supply, because the sink copies start above the source
  current. The threshold stays small (6 to 13 mV), since the charge and
  discharge copies keep their differential gain until one side is cut off.
- The delay grows by 200 to 350 ps at ss. The off diode node is now pulled to
  VDD by its source (1.05 V against 0.57 V at ss), so the steering device must
  first discharge MP or MN by 0.75 V, and its copies only start once the
  steering current passes the source current. In ``diag`` MP crosses 124 ps
  later and GP 230 ps later than in the committed circuit.
- The keepers alone remove the restore contest but not the branch current, which
  stays at the weaker of the two copies (k0). At 0.15/0.13 um they add 100 ps of
  delay and 26 mV of threshold at ss, and at L 1 um they no longer hold the state
  (k1).
- Without keepers (c1n) GP and GN rest at 0.43 to 0.54 V at balance, and the
  state holds only because the restore pMOS outweighs a pull-down at that gate
  level. We did not run it at the other corners.

None of the candidates meets both the idle rows and the delay rows, so the
committed circuit is unchanged. The idle rows and the 16 uA delay row still fail.

Review findings
---------------

========  ========  ==============================================================  ========================================
finding   severity  case                                                            state
========  ========  ==============================================================  ========================================
RV-L1,    serious   equal inputs leave GP and GN mid-rail, Q = QN = VDD, 500 to     open. The sweep and the rx bench now
RV-O1,              851 uA                                                          measure it, and the candidates above
RV-B3                                                                               are recorded with their numbers.
RV-B1     serious   delay grows at 16 uA units                                      fixed by the track spacing below:
                                                                                    extracted 559 ps at ss with 16 uA.
RV-L2     moderate  low push-pull node has a critical charge of 0.76 to 1.00 of     open, circuit unchanged. The
                    sg13g2_buf_1's                                                  reviewers' figures stand.
RV-L3     moderate  coupling glitch 47 % on the off SP/SN node, 15 % on MP/MN       open, circuit unchanged. The
                                                                                    reviewers' figures stand.
========  ========  ==============================================================  ========================================

The RV-L2 and RV-L3 figures are those of the review at schematic level
(``build/review/limits``, ``seu_tt.txt`` and ``coupling_tt.txt`` of the main
tree). With the circuit unchanged we did not run them again.

Mismatch
--------

On the first sizing, without the layout wiring, we ran the same deck with the
kit's MOS mismatch sections (``spice.header`` with ``mismatch=True``) for 30 seeds at VCM 1.25 V, with the script kept in
``build/helpers/rx2/mismatch.py`` and the results in
``build/helpers/rx2/mismatch_tt_vcm1.25.txt`` and ``mismatch_ss_vcm1.25.txt``.

======  ================  ================  ===============  ================
corner  vth up, mean/sd   vth down          worst threshold  worst delay
======  ================  ================  ===============  ================
tt      5.9 / 6.0 mV      6.6 / 6.5 mV      17.7 mV          434 ps
ss      7.3 / 7.1 mV      8.4 / 7.3 mV      22.8 mV          538 ps
======  ================  ================  ===============  ================

These runs are a sizing check, not the 30-sample row of the specification, which
is to be run on the extracted netlist.

Not simulated
-------------

- Layout parasitics beyond the grounded wiring of ``LAYOUT_WIRING_FF``. Device
  parasitics of the layout, coupling between nets and the estimated change of the
  wiring after resizing are not in the sweep.
- Mismatch of this sizing at schematic level. The specification's 30-sample row
  (rx_threshold_mismatch) ran on the extracted layout of this sizing in the
  ``signoff run signoff/lvds.toml --only spec`` of the commit that added the idle
  rows, and gave 34.4 mV worst at tt and VCM 1.0 V against 50 mV (34.0 mV on the
  layout with the wider track spacing).
- rppd mismatch. The mismatch runs vary the MOS devices only, and only at tt and
  ss with VCM 1.25 V.
- Threshold and rate at 16 and 24 uA units are printed but judged by no row.
  Delay and static supply at those currents are the project rows rx_delay_bias
  and rx_supply_bias of the ``rx`` bench on the extracted layout (559 ps at ss
  with 16 uA units; 255 and 277 uA with 24 uA units).
- Coupling, charge sharing and critical charge on the layout. The review of the
  changed circuit ran them at schematic level (RV-L2 and RV-L3 above). The
  rx_hazards bench and the upset study come in later build steps, and the
  seu_rx row must strike both GP and GN.
