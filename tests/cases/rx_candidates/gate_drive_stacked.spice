* lvds_rx_1 with each gate-drive nMOS a stack of two, both gated by MP or MN (XM30, XM31)
.subckt lvds_rx_1 INP INN Q QN BIAS VDD VSS

* PREAMPLIFIER
XM1 OUTN INP TAIL VSS sg13_hv_nmos
+ w=40u l=0.5u ng=8 m=1
XM2 OUTP INN TAIL VSS sg13_hv_nmos
+ w=40u l=0.5u ng=8 m=1
XM3 TAIL BIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=6
XR1 VDD OUTN VSS rppd w=0.5u l=5.8u
XR2 VDD OUTP VSS rppd w=0.5u l=5.8u

* FAIL-SAFE
* XM28 and XM29 take the tail current once the input common mode falls below about 0.7 V,
* so OUTP and OUTN keep their working level with the input pair off. XM25 pulls OUTN
* below OUTP at equal inputs, which sets Q high.
XM28 OUTP BIAS TAIL VSS sg13_lv_nmos w=16u l=0.5u ng=4 m=1
XM29 OUTN BIAS TAIL VSS sg13_lv_nmos w=16u l=0.5u ng=4 m=1
XM25 OUTN BIAS VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 m=1

* REGENERATIVE STEERING STAGE
* The cross-coupled XM26 and XM27 are twice the diodes, so the off side carries no diode
* current at any static input and MP or MN rests at VDD.
XM4 MP OUTP STEER VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
XM5 MN OUTN STEER VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
XM6 STEER BIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=5
XM7 MP MP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XM16 MN MN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XM26 MP MN VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
XM27 MN MP VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1

* GATE DRIVE
XM17 GP MP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XM23 GP MP GPS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XM30 GPS MP VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XM18 GN MN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XM24 GN MN GNS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XM31 GNS MN VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1

* RESTORE
XM8 RN GP VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1 m=1
XM9 RP GN VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1 m=1
XM10 RN RP VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM11 RP RN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1

* OUTPUT INVERTERS
XM12 Q RN VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
XM13 Q RN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM14 QN RP VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
XM15 QN RP VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1

.ends
