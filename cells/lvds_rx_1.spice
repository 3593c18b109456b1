.subckt lvds_rx_1 INP INN Q QN BIAS VDD VSS

* PREAMPLIFIER
XM1 OUTN INP TAIL VSS sg13_hv_nmos w=40u l=0.5u ng=8 m=1
XM2 OUTP INN TAIL VSS sg13_hv_nmos w=40u l=0.5u ng=8 m=1
XM3 TAIL BIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=5
XR1 VDD OUTN VSS rppd w=0.5u l=7u
XR2 VDD OUTP VSS rppd w=0.5u l=7u

* LEVEL SHIFT
XM4 VDD OUTP FP VSS sg13_lv_nmos w=12u l=0.13u ng=2 m=1
XM5 VDD OUTN FN VSS sg13_lv_nmos w=12u l=0.13u ng=2 m=1
XM6 FP BIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XM7 FN BIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1

* RESTORE
XM8 RN FP VSS VSS sg13_lv_nmos w=15u l=0.13u ng=3 m=1
XM9 RP FN VSS VSS sg13_lv_nmos w=15u l=0.13u ng=3 m=1
XM10 RN RP VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XM11 RP RN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* OUTPUT INVERTERS
XM12 Q RN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM13 Q RN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM14 QN RP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM15 QN RP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1

.ends
