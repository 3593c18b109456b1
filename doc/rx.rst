lvds_rx_1 receiver
==================

Circuit
-------

The receiver is an hv nMOS preamplifier with rppd loads, a regenerative lv steering stage, two
inverters that drive the pull-downs of a dual-rail CVSL-style restore, and two output inverters.

- The input pair (XM1, XM2, hv nMOS 40/0.5 um) takes 120 uA from a tail of six BIAS units (XM3).
  The rppd loads (XR1, XR2, 0.5/5.8 um, about 3.2 kohm) drop about 0.19 V at balance, which keeps
  the pair saturated at its decision point up to VCM 1.5 V (DR-1, with the margins of RV2-5).
- The steering pair (XM4, XM5, lv nMOS 2.5/0.13 um) takes its gates from OUTP and OUTN and shares
  100 uA from five BIAS units (XM6). Its loads are the diodes XM7 (MP) and XM16 (MN), each in
  parallel with a cross-coupled pMOS (XM26, XM27) of twice the diode width.
- The cross-coupled pair supplies the whole current of the weaker steering device, so the diode of
  the off side carries no current and its node rests near VDD. The stage therefore has hysteresis,
  and MP and MN are digital at every static input at VCM 1.0 to 1.5 V.
- The inverters XM17/XM23 and XM18/XM24 turn MP into GP and MN into GN. GP drives the pull-down XM8
  of RN and GN drives XM9 of RP, and the cross-coupled pMOS XM10 and XM11 restore the high side.
  Because MP and MN are never both low in a static state at VCM 1.0 to 1.5 V, exactly one
  pull-down is on there outside a switching edge (RV2-4 gives the exception at 0.7 to 0.8 V).
- RN drives the inverter XM12/XM13 onto Q and RP drives XM14/XM15 onto QN, so the restore nodes
  carry no routed load. Q is high when INP is above INN.

The static supply current is the 120 uA of the preamplifier tail, the 100 uA of the steering tail,
12.5 uA in the offset sink and the current of one gate-drive inverter. The restore has no
contention in either state. The low one of MP and MN rests a pMOS diode drop under VDD, which at ff
is above the threshold of the inverter's nMOS (XM23 or XM24), so that inverter conducts while its
output is high: about 21 uA with equal inputs at 1.5 V and 24 uA units at ff, which makes the cell
miss rx_failsafe_supply_bias (Results). The ways of cutting it that were tried are under Tried and
dropped.

Ports
-----

======  =========  ============================================================
port    direction  use
======  =========  ============================================================
INP     input      positive LVDS input, 1.0 to 1.5 V common mode for switching
INN     input      negative LVDS input
Q       output     high when INP > INN, and high with equal inputs
QN      output     complement of Q
BIAS    input      gate of the lv nMOS unit device (W 4 um, L 1 um, 20 uA)
VDD     supply     1.2 V
VSS     ground     0 V
======  =========  ============================================================

Devices
-------

========  =============  ======  ======  ===  ===  ==============================================
instance  device         w (um)  l (um)  ng   m    role
========  =============  ======  ======  ===  ===  ==============================================
XM1       sg13_hv_nmos   40      0.5     8    1    input, drain OUTN
XM2       sg13_hv_nmos   40      0.5     8    1    input, drain OUTP
XM3       sg13_lv_nmos   4       1       1    6    preamplifier tail, six BIAS units
XR1       rppd           0.5     5.8     .    .    load VDD to OUTN
XR2       rppd           0.5     5.8     .    .    load VDD to OUTP
XM28      sg13_lv_nmos   16      0.5     4    1    fail-safe pair, TAIL to OUTP, gate BIAS
XM29      sg13_lv_nmos   16      0.5     4    1    fail-safe pair, TAIL to OUTN, gate BIAS
XM25      sg13_lv_nmos   2.5     1       1    1    offset sink on OUTN, gate BIAS
XM4       sg13_lv_nmos   2.5     0.13    1    1    steering pair, gate OUTP, drain MP
XM5       sg13_lv_nmos   2.5     0.13    1    1    steering pair, gate OUTN, drain MN
XM6       sg13_lv_nmos   4       1       1    5    steering tail STEER, five BIAS units
XM7       sg13_lv_pmos   1.2     0.13    1    1    diode load MP
XM16      sg13_lv_pmos   1.2     0.13    1    1    diode load MN
XM26      sg13_lv_pmos   2.4     0.13    2    1    cross-coupled load on MP, gate MN
XM27      sg13_lv_pmos   2.4     0.13    2    1    cross-coupled load on MN, gate MP
XM17      sg13_lv_pmos   2       0.13    2    1    inverter MP to GP
XM23      sg13_lv_nmos   0.8     0.13    1    1    inverter MP to GP
XM18      sg13_lv_pmos   2       0.13    2    1    inverter MN to GN
XM24      sg13_lv_nmos   0.8     0.13    1    1    inverter MN to GN
XM8       sg13_lv_nmos   3.5     0.13    1    1    pull-down of RN, gate GP
XM9       sg13_lv_nmos   3.5     0.13    1    1    pull-down of RP, gate GN
XM10      sg13_lv_pmos   1.5     0.13    1    1    restore of RN, gate RP
XM11      sg13_lv_pmos   1.5     0.13    1    1    restore of RP, gate RN
XM12      sg13_lv_nmos   2.5     0.13    1    1    inverter RN to Q
XM13      sg13_lv_pmos   1.5     0.13    1    1    inverter RN to Q
XM14      sg13_lv_nmos   2.5     0.13    1    1    inverter RP to QN
XM15      sg13_lv_pmos   1.5     0.13    1    1    inverter RP to QN
========  =============  ======  ======  ===  ===  ==============================================

Every BIAS mirror device is the unit device or, for the fail-safe pair and the offset sink, a
device with the unit's gate voltage. Every pMOS finger is at most 1.5 um wide. The layout is
74.4 um wide on the 15.12 um row.

Regeneration
------------

A push-pull current comparison at GP and GN, as in the receiver this one replaces, has a band of
input around its threshold in which both gate nodes sit mid-rail. Both pull-downs then beat the
restore pMOS, RN and RP fall, Q and QN are both high, and the cell draws 600 to 850 uA. Because
the CVSL restore is a ratioed latch only for complementary, full-swing gate drive (CMOS VLSI
Design, sections 9.2.4.2 and 9.2.5.2), the decision has to be made digital before it reaches the
pull-downs.

The regenerative steering stage makes it digital. With the loads XM26 and XM27 at twice the diode
width, the cross-coupled device on the off side can supply up to twice the current of the on side,
so it carries the whole current of the weaker steering device and the off diode carries none. MP
or MN then rests near VDD and the other one a pMOS diode drop below it, where the nMOS of the
inverter it feeds still conducts at ff (Circuit). The stage flips when the rising steering device
carries about twice the current of the falling one, which gives the receiver its hysteresis. The
slow sweep of the ``rx`` bench finds Q and QN complementary at every point at VCM 1.0 to 1.5 V and
every corner.

The on steering device runs with its drain a few tens of mV above STEER at ss, because the diode
drop at 100 uA is close to the preamplifier's output level less the steering pair's gate-source
voltage. Its current then depends on its drain voltage, which weakens the regeneration. At 1.5 and
1.8 times the diode the cross-coupled pair no longer holds the off side at ss_cold and VCM 1.0 V,
and the cell draws over 500 uA near the trip point (Tried and dropped). Twice the diode holds at
every corner and common mode of the rows.

The cost is delay. MP and MN swing about 0.8 V where the push-pull drive swung about 0.3 V, and the
regeneration has to overcome the cross-coupled device of the old state before the new one takes
over.

Fail-safe
---------

With equal inputs Q is high and QN low anywhere from 0 to 1.5 V. XM25 sinks 12.5 uA from OUTN,
about 39 mV across XR1, which the preamplifier's gain of 1.9 to 3.1 refers to 13 to 21 mV of
negative input offset. The offset moves the whole hysteresis loop below zero input, so equal
inputs read as INP above INN from either side.

Below about 0.7 V of input common mode the hv pair is off. Without XM28 and XM29 the preamplifier
outputs would rise to VDD, the steering stage would lose its headroom, and at fs and VCM 0 the
fail-safe state is lost (Tried and dropped). The fail-safe pair has its gates on BIAS and its
sources on TAIL, so it takes the tail current only when the input pair leaves TAIL near VSS. OUTP
and OUTN then keep their working level, and XM25 decides the state.

Ratio sizing
------------

The restore is sized by three rules from the ratioed-circuit sections of CMOS VLSI Design,
chapter 9 (sections 9.2.2.1, 9.2.5.2 and 9.3.2):

- (a) the restore pMOS carries at most about a quarter of the on pull-down's current,
- (b) the off pull-down carries under a tenth of the restore current,
- (c) the restore pMOS is no weaker than the output pMOS of sg13g2_buf_1 (1.12/0.13 um), to keep
  the critical charge of the held-high node.

GP and GN are inverter outputs, so the on pull-down sees the full VDD and the off one 0 V, which is
the chapter's own case of complementary full-swing inputs. With the kit figures at 1.2 V and tt
(401 uA/um for lv nMOS, 211 uA/um for lv pMOS) the 1.5 um restore gives 317 uA against 1.40 mA
for the 3.5 um pull-down, a ratio of 0.23. The replica in ``tests/test_rx_schematic.py`` gives:

=======  =======  =======  ================  =================  ============
corner   restore  on pull  restore / on (a)  off / restore (b)  ratio margin
=======  =======  =======  ================  =================  ============
tt       315 uA   1549 uA  0.20              4e-7               490 mV
ss       180 uA   848 uA   0.21              5e-6               442 mV
sf       265 uA   952 uA   0.28              1e-5               444 mV
fs       214 uA   1302 uA  0.16              4e-8               440 mV
ff       548 uA   2480 uA  0.22              7e-8               516 mV
ss_cold  189 uA   926 uA   0.20              2e-9               472 mV
sf_cold  275 uA   1038 uA  0.27              3e-9               480 mV
=======  =======  =======  ================  =================  ============

Rule (a) gives 0.16 to 0.28, with the weakest case at sf as the chapter expects. Rule (c) holds with
1.5 um against 1.12 um.

Tried and dropped
-----------------

``pytest -s tests/test_rx_candidates.py`` runs the ``rx`` bench on each dropped candidate in
``tests/cases/rx_candidates`` (schematic, no layout wiring) at the point where it fails, and holds
it to that figure. gate_drive_cut is the exception, because the schematic bench has no limit that
tells it from the cell: its delay, and its idle supply of 296.0 uA at ff, VCM 1.5 V and 24 uA
units, come from the whole signoff run on its extracted layout at commit db6137f, and the cell's
597.8 ps from the one at commit 562e8bc (Results).
The five gate_drive candidates aim at the idle current of the gate drive (Circuit).

=====================  ==============================================================  ===================================================
candidate              change against the committed cell                               figure that ruled it out
=====================  ==============================================================  ===================================================
push_pull              push-pull mirror drive of GP and GN, the previous receiver      idle supply 850.5 uA at tt
preamp_latch           push-pull drive with an nMOS latch on OUTP and OUTN             peak supply 883.1 uA at tt
cross_1p5              cross-coupled loads at 1.5 times the diodes                     peak supply 534.2 uA at ss_cold, VCM 1.0 V
cross_1p8              cross-coupled loads at 1.8 times the diodes                     peak supply 514.4 uA at ss_cold, VCM 1.0 V
cross_from_preamp      XM26 and XM27 sourced from OUTN and OUTP                        no switching in the threshold ramp at ss
no_failsafe_pair       without XM28 and XM29                                           rx.idle_valid 0 at fs, VCM 0 V
schmitt_gate_drive     push-pull GP into a Schmitt trigger, GN its inverse             delay 795.1 ps at ss
preamp_5_units         five-unit preamplifier tail, 0.5/7 um loads                     peak supply 311.6 uA at ff, 24 uA units
gate_drive_long_nmos   XM23 and XM24 at L 0.5 um                                       idle supply 334.5 uA at ff, VCM 1.5 V, 24 uA units
gate_drive_hv_nmos     XM23 and XM24 as hv nMOS, 0.8/0.45 um                           delay 937.9 ps at ss, VCM 1.0 V
gate_drive_stacked     XM23 and XM24 each a stack of two nMOS gated by MP or MN        idle supply 305.6 uA at ff, VCM 1.5 V, 24 uA units
gate_drive_cut         XM23 and XM24 each in series with an nMOS gated by GN or GP     delay 623.0 ps at tt, VCM 1.0 V (597.8 ps as drawn)
gate_drive_cut_skewed  gate_drive_cut with XM18 at 4 um and XM23, XM30 at 1.2, 2.4 um  peak supply 505.3 uA at ss_cold, VCM 1.0 V
=====================  ==============================================================  ===================================================

Earlier drives, and the figures that ruled them out, are described in the note of commit 64aed07:
source followers ahead of the pull-downs, a current-mode drive of the pull-downs, and seven idle
fixes of the push-pull drive (a dead band with feedback, restore-gated charge paths, class-AB
copies with keepers). None of them met both the idle supply and the delay at ss.

Schematic sweep
---------------

``pytest tests/test_rx_schematic.py`` runs the schematic with the rc-extracted wiring of the layout
as grounded capacitors at all seven corners and VCM 1.0, 1.25 and 1.5 V, with idle points at VCM 0
to 1.5 V. Every point switches at 2000 Mb/s with full-swing outputs, Q and QN overlap over 0.0 mV
in the DC sweep, and the idle state is Q high and QN low from both sides at every corner and
common mode. Worst figures over the three common modes:

=========  ======  ===========  ===========  =========  ===========  ==========  =========
corner     gain    up, down     delay (ps)   16 uA      supply (uA)  24 uA (uA)  peak (uA)
=========  ======  ===========  ===========  =========  ===========  ==========  =========
tt         2.43    -1.3, -30.0  628          704        240          282         251
ss         2.00    -2.9, -36.1  746          814        225          256         235
sf         1.92    -1.8, -37.0  678          756        235          272         248
fs         2.80    -0.3, -24.8  652          722        234          273         240
ff         2.64    0.8, -28.7   576          672        263          304         298
ss_cold    2.80    1.1, -28.3   728          806        220          252         223
sf_cold    2.66    1.7, -29.2   656          734        229          268         230
=========  ======  ===========  ===========  =========  ===========  ==========  =========

The up and down trips (mV of input) are read on a 100 ns ramp where both outputs have settled, so
they lag the static trips by a few mV in the direction of the ramp. The sweep's delay uses 100 ps
input edges and grounded wiring, and reads 30 to 50 ps above the extracted layout.
Its listed misses (``tests/misses.txt``) are the delay at tt and ss, the delay with 16 uA units and
the supply at ff with 24 uA units.

Results
-------

The whole ``signoff run signoff/lvds.toml`` at commit 562e8bc measures the ``rx`` bench on the
rc-extracted layout. drc, abutment, lvs, pex, lef, original and logic pass (logic at all seven
corners with INP and INN driven independently, so equal inputs are judged against Q high), and so
does the fault rx_swapped_inputs.

========================  =================  ======================================  ======
row                       limit              worst                                   result
========================  =================  ======================================  ======
rx_threshold              at most 50 mV      40.1 mV at sf, VCM 1.0 V                met
rx_threshold_mismatch     at most 50 mV      45.0 mV at tt, VCM 1.0 V                met
rx_supply                 at most 300 uA     254.5 uA at ff                          met
rx_delay                  at most 600 ps     691 ps at ss (581 ps at tt)             missed
rx_rate                   at least 800 Mb/s  2000 Mb/s                               met
rx_failsafe_state         1                  1 at every corner and common mode       met
rx_failsafe_supply        at most 300 uA     279.7 uA at ff, VCM 1.5 V               met
rx_complementary          at most 1 mV       0 mV                                    met
rx_supply_any_input       at most 300 uA     296.0 uA at ff, VCM 1.5 V               met
rx_delay_vcm              at most 600 ps     704 ps at ss, VCM 1.0 V (598 ps at tt)  missed
rx_rate_vcm               at least 800 Mb/s  2000 Mb/s                               met
rx_delay_bias             at most 600 ps     771 ps at ss, 16 uA units               missed
rx_supply_bias            at most 300 uA     293.2 uA at ff, 24 uA units             met
rx_delay_cold             at most 600 ps     692 ps at ss, -40 C                     missed
rx_failsafe_mismatch      1                  0 in 2 of 30 samples at tt              missed
rx_complementary_low_vcm  at most 1 mV       0.5 mV at ss_cold, VCM 0.8 V            met
rx_supply_low_vcm         at most 300 uA     271.8 uA at ff, VCM 0.9 V               met
rx_failsafe_supply_bias   at most 300 uA     317.2 uA at ff, VCM 1.5 V, 24 uA        missed
========================  =================  ======================================  ======

The misses and the review findings that are still open (RV2-1 to RV2-5, RV-L2, RV-L3) are listed
with their figures in ``signoff/pending`` and the design review. The fastest path left is a
steering stage whose devices stay saturated: it would let the cross-coupled loads shrink, which
narrows the hysteresis for the fail-safe under mismatch and cuts the swing of MP and MN.

Not simulated
-------------

- rppd mismatch. signoff's mismatch samples vary the MOS devices only.
- Mismatch at other corners than tt, and power-up on the extracted layout.
- Coupling, charge sharing and critical charge on the layout. ``tests/test_rx_hazards_schematic.py``
  runs them on the schematic (RV-L2, RV-L3). The rx_hazards bench and the upset study come with
  steps 6 and 7 of the Build order table in the README.
- lvds_bias_1 in place of the ideal BIAS current, which the bench and the sweep both use.
