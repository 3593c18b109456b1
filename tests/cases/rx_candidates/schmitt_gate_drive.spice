* push-pull GP with a Schmitt trigger, GN its inverse, and the fail-safe sink
.subckt lvds_rx_1 INP INN Q QN BIAS VDD VSS
XM1 OUTN INP TAIL VSS sg13_hv_nmos w=40u l=0.5u ng=8 m=1
XM2 OUTP INN TAIL VSS sg13_hv_nmos w=40u l=0.5u ng=8 m=1
XM3 TAIL BIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=5
XR1 VDD OUTN VSS rppd w=0.5u l=7u
XR2 VDD OUTP VSS rppd w=0.5u l=7u
XM25 OUTN BIAS VSS VSS sg13_lv_nmos w=1.25u l=1.0u ng=1 m=1
XM4 MP OUTP STEER VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM5 MN OUTN STEER VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM6 STEER BIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=4
XM7 MP MP VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM16 MN MN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM17 GP MP VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XM20 SP MN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM21 SP SP VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XM23 GP SP VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
* SCHMITT ON GP
XS1 SX GP VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=1 m=1
XS2 GB GP SX VDD sg13_lv_pmos w=3.0u l=0.13u ng=1 m=1
XS3 SX GB VSS VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XS4 SZ GP VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XS5 GB GP SZ VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XS6 SZ GB VDD VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* GN IS GB, GPD IS ITS INVERSE
XM18 GPD GB VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XM24 GPD GB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM8 RN GPD VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM9 RP GB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM10 RN RP VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM11 RP RN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM12 Q RN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM13 Q RN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM14 QN RP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM15 QN RP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
