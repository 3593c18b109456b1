.subckt lvds_bias_1 TRIM0 TRIM1 TRIM2 BIAS VDD VSS

* HALF-SUPPLY DIVIDER
XR1 VDD DIV1 VSS rppd w=0.5u l=24.8u
XR2 DIV1 HALF VSS rppd w=0.5u l=24.8u
XR3 HALF DIV2 VSS rppd w=0.5u l=24.8u
XR4 DIV2 VSS VSS rppd w=0.5u l=24.8u

* REFERENCE RESISTOR
* Seven equal segments under the two long ones make the trim. A TRIM input high shorts
* one, two or four segments, so a higher code gives a higher current.
XR5 SENSE REF VSS rppd w=0.5u l=24.8u
XR6 REF T2 VSS rppd w=0.5u l=24.8u
XR7 T2 T2A VSS rppd w=0.5u l=2.6u
XR8 T2A T2B VSS rppd w=0.5u l=2.6u
XR9 T2B T2C VSS rppd w=0.5u l=2.6u
XR10 T2C T1 VSS rppd w=0.5u l=2.6u
XR11 T1 T1A VSS rppd w=0.5u l=2.6u
XR12 T1A T0 VSS rppd w=0.5u l=2.6u
XR13 T0 VSS VSS rppd w=0.5u l=2.6u

* TRIM SWITCHES
* Widths scale inversely with the segments they short, so each switch's on-resistance is
* the same share of its segment and the code steps stay binary.
XM10 T2 TRIM2 T1 VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM11 T1 TRIM1 T0 VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XM12 T0 TRIM0 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1

* OTA
* The load pMOS run at the current density of XM6, so PG sits at the load's level when the
* inputs are balanced and the loop carries no systematic offset.
XM1 PG HALF TAIL VSS sg13_lv_nmos w=8u l=1u ng=2 m=1
XM2 LOAD SENSE TAIL VSS sg13_lv_nmos w=8u l=1u ng=2 m=1
XM3 TAIL BIAS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XM4 LOAD LOAD VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
XM5 PG LOAD VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1

* REFERENCE AND OUTPUT MIRROR
XM6 SENSE PG VDD VDD sg13_lv_pmos w=8u l=2u ng=2 m=1
XM7 BIAS PG VDD VDD sg13_lv_pmos w=8u l=2u ng=2 m=1
XM8 BIAS BIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1

* START-UP
* With BIAS low, XM13 lifts KICK and XM15 draws PG down until the reference current flows.
* XM15 is weak, so the OTA takes over before the unit current overshoots far.
XM13 KICK VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XM14 KICK BIAS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XM15 PG KICK VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 m=1

* COMPENSATION AND BIAS FILTER
XM16 VDD PG VDD VDD sg13_lv_pmos w=9.9u l=10u ng=2 m=1
XM9 VSS BIAS VSS VSS sg13_lv_nmos w=12u l=10u ng=2 m=1

.ends
