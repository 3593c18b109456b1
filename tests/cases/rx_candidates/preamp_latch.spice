* push-pull drive with a cross-coupled nMOS latch on OUTP and OUTN
.subckt lvds_rx_1 INP INN Q QN BIAS VDD VSS

* PREAMPLIFIER
XM1 OUTN INP TAIL VSS sg13_hv_nmos
+ w=40u l=0.5u ng=8 m=1
XM2 OUTP INN TAIL VSS sg13_hv_nmos
+ w=40u l=0.5u ng=8 m=1
XM3 TAIL BIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=5
XR1 VDD OUTN VSS rppd w=0.5u l=7u
XR2 VDD OUTP VSS rppd w=0.5u l=7u

* STEERING PAIR
XM4 MP OUTP STEER VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM5 MN OUTN STEER VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM6 STEER BIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=4

* PMOS MIRRORS
* XM17 and XM18 copy the diode current twice over. The discharge path matches that gain
* (two thirds in XM19/XM20, three in XM23/XM24), so GP and GN still switch at balance.
XM7 MP MP VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM16 MN MN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM17 GP MP VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 m=1
XM18 GN MN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 m=1
XM19 SN MP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM20 SP MN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* NMOS MIRRORS
* The sink branch is the only static current besides the two tails. With four steering units
* it keeps the supply under 300 uA with 24 uA BIAS units.
XM21 SP SP VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XM22 SN SN VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XM23 GP SP VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
XM24 GN SN VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1

* RESTORE
XM8 RN GP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM9 RP GN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM10 RN RP VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM11 RP RN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1

* OUTPUT INVERTERS
* Skewed towards the nMOS, because the falling output follows the slow rising restore node.
XM12 Q RN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM13 Q RN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM14 QN RP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM15 QN RP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* LATCH ON THE PREAMPLIFIER OUTPUTS
XM25 OUTP OUTN LATCH VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM26 OUTN OUTP LATCH VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM27 LATCH BIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=2

.ends
