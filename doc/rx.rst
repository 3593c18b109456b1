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
- The steering pair (XM4, XM5, lv nMOS 4/0.13 um) takes its gates from OUTP and
  OUTN and shares 100 uA from five BIAS units (XM6). Its drain currents flow
  through the diode-connected pMOS XM7 (MP) and XM16 (MN).
- Each pull-down gate is a push-pull node. GP is charged by XM17, a copy of the MP
  current, and discharged by XM23, a copy of the MN current. GN is charged by
  XM18 from MN and discharged by XM24 from MP. The discharge copies pass through
  the pMOS XM19 and XM20 and the nMOS diodes XM22 (SN) and XM21 (SP) at a quarter
  of the current, and XM23 and XM24 scale it back by four.
- GP and GN therefore sit at a rail whenever the steering pair is unbalanced. GP
  drives the pull-down XM8 on RN and GN drives XM9 on RP. The cross-coupled pMOS
  XM10 and XM11 restore the high side of RN and RP to VDD.
- RN drives the inverter XM12/XM13 onto Q and RP drives XM14/XM15 onto QN, so the
  restore nodes carry no routed load. Q is high when INP is above INN.

The cell draws no current from VDDH. The static supply current is the 200 uA of
the two tails plus 25 uA in the sink branch (XM19 to XM22). Neither GP nor GN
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
XM4       sg13_lv_nmos   4        0.13     1    1    steering pair, gate OUTP, drain MP
XM5       sg13_lv_nmos   4        0.13     1    1    steering pair, gate OUTN, drain MN
XM6       sg13_lv_nmos   4        1        1    5    steering tail STEER, five BIAS units
XM7       sg13_lv_pmos   4        0.13     2    1    diode load MP
XM16      sg13_lv_pmos   4        0.13     2    1    diode load MN
XM17      sg13_lv_pmos   4        0.13     2    1    charges GP with the MP current
XM18      sg13_lv_pmos   4        0.13     2    1    charges GN with the MN current
XM19      sg13_lv_pmos   1        0.13     1    1    quarter of the MP current into SN
XM20      sg13_lv_pmos   1        0.13     1    1    quarter of the MN current into SP
XM21      sg13_lv_nmos   0.25     0.13     1    1    diode SP
XM22      sg13_lv_nmos   0.25     0.13     1    1    diode SN
XM23      sg13_lv_nmos   1        0.13     1    1    discharges GP with four times SP
XM24      sg13_lv_nmos   1        0.13     1    1    discharges GN with four times SN
XM8       sg13_lv_nmos   3        0.13     1    1    pull-down of RN, gate GP
XM9       sg13_lv_nmos   3        0.13     1    1    pull-down of RP, gate GN
XM10      sg13_lv_pmos   1.12     0.13     1    1    restore of RN, gate RP
XM11      sg13_lv_pmos   1.12     0.13     1    1    restore of RP, gate RN
XM12      sg13_lv_nmos   1.5      0.13     1    1    inverter RN to Q
XM13      sg13_lv_pmos   1.5      0.13     1    1    inverter RN to Q
XM14      sg13_lv_nmos   1.5      0.13     1    1    inverter RP to QN
XM15      sg13_lv_pmos   1.5      0.13     1    1    inverter RP to QN
========  =============  =======  =======  ===  ===  ==========================================

Every pMOS finger is at most 2 um wide and every nMOS finger at most 5 um. Every
BIAS mirror device is the unit device, with m giving the count (ten units in all).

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

Rule (c) fixes XM10 and XM11 at 1.12/0.13 um. With the push-pull drive the on
gate is within 13 mV of VDD at every point of the sweep, so rule (a) is the
chapter's own case of a full-swing input. With the kit figures at 1.2 V and tt
(401 uA/um for lv nMOS, 211 uA/um for lv pMOS) a 3 um pull-down gives 1.20 mA
against 236 uA, a ratio of 0.20. The simulated ratio at tt is 0.18. The off gate
is at most 11 mV above VSS, so rule (b) holds by construction and the pull-down
width no longer trades one corner against another.

The sweep testbench measures GP and GN on the cell at +/-200 mV differential
input. It then drives the gate of a replica of XM8 with those levels against a
replica of XM10, with the drain at VDD for the pull-down current, the restore
gate at VSS and its drain at VSS for the restore current, and both replicas tied
for the contested level. The output inverter's threshold comes from a replica of
XM12/XM13 with input and output tied. The figures below are from
``tests/test_rx_schematic.py`` at VCM 1.25 V (run folders
``build/helpers/rx2/CORNER_vcm1.25``).

==========  ========  ========  ==========  ==========  ==========  ================  ================
corner      GP high   GN low    restore     on pull     off pull    restore / on (a)  off / restore (b)
==========  ========  ========  ==========  ==========  ==========  ================  ================
tt          1.196 V   0.003 V   236.7 uA    1302 uA     0.0001 uA   0.18              5e-7
ss          1.071 V   0.007 V   135.5 uA    701 uA      0.0009 uA   0.19              7e-6
sf          1.072 V   0.007 V   198.6 uA    791 uA      0.0026 uA   0.25              1.3e-5
fs          1.078 V   0.003 V   159.8 uA    1092 uA     0.0000 uA   0.15              5e-8
ss, -40 C   1.079 V   0.000 V   141.4 uA    780 uA      0.0000 uA   0.18              2e-9
sf, -40 C   1.079 V   0.000 V   205.2 uA    874 uA      0.0000 uA   0.23              4e-9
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
0.1 mV at every point, so they contain no systematic offset. We take the 4 to 6 mV
to be mostly the response time at the ramp's 2 mV/ns, which this deck cannot
separate from hysteresis.

The delay path at ss and VCM 1.25 V (transient in ``build/helpers/rx2/diag/final_ss``)
splits as follows for the slower output. The preamplifier outputs cross 104 ps
after the input, MP and MN cross 47 ps later and GP and GN another 138 ps later.
RN falls through VDD/2 41 ps after that, RP rises through it 86 ps later through
the 1.12 um restore pMOS, and QN crosses 64 ps after RP, 480 ps after the input.
The inverters are 1.5/1.5 um,
which puts their threshold low and lets QN and Q follow the slow rising edge of the
restore nodes early. The 4 um steering pair and pMOS mirrors, the 3 um pull-downs
and the quarter-current sink branch were each chosen from runs at tt, ss and ss at
-40 C (``build/helpers/rx2/explore``), where each took 18 to 36 ps off the delay
at ss.

Sweep results
-------------

``tests/test_rx_schematic.py`` runs ``tests/cases/rx_schematic_sweep.sp`` on
``cells/lvds_rx_1.spice`` at VCM 1.0, 1.25 and 1.5 V over the four locked corners
and ss and sf at -40 C, three ngspice processes at a time, each point in its own
folder under ``build/helpers/rx2``. BIAS comes from 20 uA into one diode-connected
unit device. The threshold is taken from a ramp of the differential input from
-100 to +100 mV and back in 100 ns each way, and each direction starts from the
opposite state, so the figure includes the hysteresis. Delay, swing, supply current
and rate use +/-200 mV differential input, 100 ps input edges and 10 fF on Q and
QN. The delay is the largest of the four input zero crossing to Q or QN VDD/2
crossings at 400 Mb/s. The gain is (OUTP - OUTN) / (INP - INN) at balance. The
supply current is also taken with the reference at 24 uA (IVDD at 24 uA), the top
of the bias_current row. The table is the one the test printed and kept in
``build/helpers/rx2/sweep.txt``.

=========  =====  =====  ===========  ===========  ========  =========  ========  ========  ==============
corner     VCM    gain   vth up (mV)  vth down     tpd (ps)  rate       margin    IVDD      IVDD at 24 uA
=========  =====  =====  ===========  ===========  ========  =========  ========  ========  ==============
tt         1.00   2.60   3.9          3.9          394       2000       527 mV    225 uA    261 uA
tt         1.25   2.74   3.8          3.8          392       2000       527 mV    230 uA    268 uA
tt         1.50   2.80   3.7          3.7          390       2000       527 mV    235 uA    275 uA
ss         1.00   2.25   5.7          5.7          486       2000       474 mV    220 uA    252 uA
ss         1.25   2.36   5.5          5.5          482       2000       474 mV    223 uA    258 uA
ss         1.50   2.27   5.7          5.7          476       2000       474 mV    231 uA    271 uA
sf         1.00   2.11   5.8          5.8          434       2000       485 mV    226 uA    261 uA
sf         1.25   2.21   5.7          5.7          432       2000       485 mV    230 uA    267 uA
sf         1.50   2.10   5.8          5.8          430       2000       485 mV    239 uA    281 uA
fs         1.00   2.99   5.2          5.2          420       2000       464 mV    215 uA    250 uA
fs         1.25   3.14   4.9          4.9          416       2000       464 mV    221 uA    258 uA
fs         1.50   3.12   4.8          4.8          408       2000       464 mV    227 uA    266 uA
ss -40 C   1.00   3.03   4.8          4.8          480       2000       491 mV    197 uA    232 uA
ss -40 C   1.25   3.22   4.6          4.6          476       2000       492 mV    205 uA    242 uA
ss -40 C   1.50   3.29   4.5          4.5          470       2000       492 mV    212 uA    249 uA
sf -40 C   1.00   2.85   4.5          4.5          426       2000       508 mV    205 uA    241 uA
sf -40 C   1.25   3.02   4.4          4.4          424       2000       508 mV    213 uA    251 uA
sf -40 C   1.50   3.08   4.3          4.3          420       2000       508 mV    220 uA    258 uA
=========  =====  =====  ===========  ===========  ========  =========  ========  ========  ==============

At every point Q and QN reach the rails at +/-200 mV (0 mV and VDD).

Against the limits
------------------

- Threshold (at most 50 mV): met, 5.8 mV worst.
- Delay (at most 600 ps at tt and ss): met, 394 ps worst at tt and 486 ps at ss.
  The cold corners give 420 to 480 ps.
- Supply current (at most 300 uA): met, 235 uA worst at tt and ss, and 281 uA worst
  over all corners with 24 uA units.
- Rate (at least 800 Mb/s): met, 2000 Mb/s at every point.
- Ratio margin (at least 100 mV): met, 464 mV worst.

Mismatch
--------

We ran the same deck with the kit's MOS mismatch sections (``spice.header`` with
``mismatch=True``) for 30 seeds at VCM 1.25 V, with the script kept in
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

- Layout parasitics. All figures are schematic level. GP, GN, MP and MN are new
  internal nodes whose wiring adds directly to the delay.
- rppd mismatch. The mismatch runs vary the MOS devices only, and only at tt and
  ss with VCM 1.25 V.
- The 24 uA bias beyond the static supply current. Delay, threshold and rate are
  at 20 uA only.
- Coupling, charge sharing and critical charge. GP and GN are held at their rails
  by currents of 100 uA at most, so a strike on the low one can turn its pull-down
  on. The seu_rx row must include both nodes.
