.subckt lvds_tx_1 D PADP PADN BIAS VDDH VDD VSS

* INPUT BUFFER
XM1 DB D VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XM2 DB D VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM3 DD DB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1
XM4 DD DB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1

* LEVEL SHIFTERS
* Each pull-down is an lv input device under an hv cascode biased at VCP. An hv pull-down driven
* straight from 1.08 V at ss and 125 C made the driver 150 ps slower. VCP sits one hv and one lv
* diode above VSS, so an lv drain stays under VCP less an hv threshold.
XM5 L1A VCP K1A VSS sg13_hv_nmos w=24u l=0.45u ng=6 m=1
XM6 K1A DD VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XM7 L1B VCP K1B VSS sg13_hv_nmos w=24u l=0.45u ng=6 m=1
XM8 K1B DB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XM9 L1A L1B VDDH VDDH sg13_hv_pmos w=3u l=0.4u ng=1 m=1
XM10 L1B L1A VDDH VDDH sg13_hv_pmos w=3u l=0.4u ng=1 m=1
XM11 L2A VCP K2A VSS sg13_hv_nmos w=24u l=0.45u ng=6 m=1
XM12 K2A DB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XM13 L2B VCP K2B VSS sg13_hv_nmos w=24u l=0.45u ng=6 m=1
XM14 K2B DD VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XM15 L2A L2B VDDH VDDH sg13_hv_pmos w=3u l=0.4u ng=1 m=1
XM16 L2B L2A VDDH VDDH sg13_hv_pmos w=3u l=0.4u ng=1 m=1

* GATE DRIVERS
* Three inversions from the falling output of each level shifter, which is its fast edge, so a
* switch turns on sooner than its partner turns off.
XM17 H1 L1A VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XM18 H1 L1A VDDH VDDH sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XM19 H2 L2A VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XM20 H2 L2A VDDH VDDH sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XM21 J1 H1 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 m=1
XM22 J1 H1 VDDH VDDH sg13_hv_pmos w=8u l=0.4u ng=2 m=1
XM23 G1 J1 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 m=1
XM24 G1 J1 VDDH VDDH sg13_hv_pmos w=16u l=0.4u ng=4 m=1
XM25 J4 H1 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 m=1
XM26 J4 H1 VDDH VDDH sg13_hv_pmos w=8u l=0.4u ng=2 m=1
XM27 G4 J4 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 m=1
XM28 G4 J4 VDDH VDDH sg13_hv_pmos w=16u l=0.4u ng=4 m=1
XM29 J2 H2 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 m=1
XM30 J2 H2 VDDH VDDH sg13_hv_pmos w=8u l=0.4u ng=2 m=1
XM31 G2 J2 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 m=1
XM32 G2 J2 VDDH VDDH sg13_hv_pmos w=16u l=0.4u ng=4 m=1
XM33 J3 H2 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 m=1
XM34 J3 H2 VDDH VDDH sg13_hv_pmos w=8u l=0.4u ng=2 m=1
XM35 G3 J3 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 m=1
XM36 G3 J3 VDDH VDDH sg13_hv_pmos w=16u l=0.4u ng=4 m=1

* BRIDGE
XM37 TOP G1 PADP VSS sg13_hv_nmos w=80u l=0.45u ng=20 m=1
XM38 TOP G2 PADN VSS sg13_hv_nmos w=80u l=0.45u ng=20 m=1
XM39 PADP G3 BOT VSS sg13_hv_nmos w=40u l=0.45u ng=10 m=1
XM40 PADN G4 BOT VSS sg13_hv_nmos w=40u l=0.45u ng=10 m=1

* TOP SOURCE
* 200 uA from ten units, mirrored 17.5 times.
XM41 TOP PG VDDH VDDH sg13_hv_pmos w=280u l=0.5u ng=56 m=1
XM42 PG PG VDDH VDDH sg13_hv_pmos w=16u l=0.5u ng=4 m=1
XM43 PG CASG RS VSS sg13_hv_nmos w=20u l=0.45u ng=4 m=1
XM44 RS NREF VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=10

* SINK
* 160 fixed units and a trim branch of 30 units at most, each under a cascode at 10 uA/um.
XM45 BOT CASG SK VSS sg13_hv_nmos w=320u l=0.45u ng=64 m=1
XM46 SK NREF VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=160
XM47 BOT CASG TK VSS sg13_hv_nmos w=60u l=0.45u ng=12 m=1
XM48 TK TRG VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=30
XM49 TRG TRG VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1

* CASCODE REPLICA
* One unit current through an hv diode at the cascodes' density, stacked on a unit diode, so
* every lv drain under a cascode sits near the diode's own Vgs.
XM50 CASG PR VDDH VDDH sg13_hv_pmos w=4u l=1u ng=1 m=1
XM51 CASG CASG RX VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XM52 RX RX VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1

* LEVEL-SHIFTER CASCODE BIAS
XM53 VCP PR VDDH VDDH sg13_hv_pmos w=4u l=1u ng=1 m=1
XM54 VCP VCP VC1 VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XM55 VC1 VC1 VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XM56 VSS VCP VSS VSS sg13_hv_nmos w=10u l=10u ng=2 m=1

* VDDH CURRENT REFERENCE
* The hv device with its gate on VDD keeps VDDH off the unit's drain. It needs no replica at 20 uA.
XM57 PR PR VDDH VDDH sg13_hv_pmos w=4u l=1u ng=1 m=1
XM58 PR VDD PX VSS sg13_hv_nmos w=20u l=0.45u ng=4 m=1
XM59 PX NREF VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1

* BIAS RE-REFERENCE
* XM60 sits on the quiet rail with the bias cell. NREF and every unit above sit on the driver's
* own VSS bus, so the loop current's drop on that bus does not enter the mirror. The cascode XM61
* holds the drain of XM60 at the bias diode's own level. Left at the pMOS diode's level it carried
* 10 % more than the bias diode at ff. XM66 leaks about 1 uA into VCB so the stack cannot rest off.
XM60 BMC BIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XM61 BM VCB BMC VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XM62 BM BM VDD VDD sg13_lv_pmos w=8u l=2u ng=2 m=1
XM63 NREF BM VDD VDD sg13_lv_pmos w=8u l=2u ng=2 m=1
XM64 NREF NREF VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XM65 VCB BM VDD VDD sg13_lv_pmos w=8u l=2u ng=2 m=1
XM66 VCB VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XM67 VCB VCB VC2 VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XM68 VC2 VC2 VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1

* COMMON-MODE SENSE AND REFERENCE
* REF is 11 of 29 equal segments, 0.3793 VDDH.
XR1 PADP CMS VSS rppd w=0.5u l=38.2u
XR2 PADN CMS VSS rppd w=0.5u l=38.2u
XR5 VDDH RT1 VSS rppd w=0.5u l=9.35u
XR6 RT1 RT2 VSS rppd w=0.5u l=9.35u
XR7 RT2 RT3 VSS rppd w=0.5u l=9.35u
XR8 RT3 RT4 VSS rppd w=0.5u l=9.35u
XR9 RT4 RT5 VSS rppd w=0.5u l=9.35u
XR10 RT5 RT6 VSS rppd w=0.5u l=9.35u
XR11 RT6 RT7 VSS rppd w=0.5u l=9.35u
XR12 RT7 RT8 VSS rppd w=0.5u l=9.35u
XR13 RT8 RT9 VSS rppd w=0.5u l=9.35u
XR14 RT9 RT10 VSS rppd w=0.5u l=9.35u
XR15 RT10 RT11 VSS rppd w=0.5u l=9.35u
XR16 RT11 RT12 VSS rppd w=0.5u l=9.35u
XR17 RT12 RT13 VSS rppd w=0.5u l=9.35u
XR18 RT13 RT14 VSS rppd w=0.5u l=9.35u
XR19 RT14 RT15 VSS rppd w=0.5u l=9.35u
XR20 RT15 RT16 VSS rppd w=0.5u l=9.35u
XR21 RT16 RT17 VSS rppd w=0.5u l=9.35u
XR22 RT17 REF VSS rppd w=0.5u l=9.35u
XR23 REF RB1 VSS rppd w=0.5u l=9.35u
XR24 RB1 RB2 VSS rppd w=0.5u l=9.35u
XR25 RB2 RB3 VSS rppd w=0.5u l=9.35u
XR26 RB3 RB4 VSS rppd w=0.5u l=9.35u
XR27 RB4 RB5 VSS rppd w=0.5u l=9.35u
XR28 RB5 RB6 VSS rppd w=0.5u l=9.35u
XR29 RB6 RB7 VSS rppd w=0.5u l=9.35u
XR30 RB7 RB8 VSS rppd w=0.5u l=9.35u
XR31 RB8 RB9 VSS rppd w=0.5u l=9.35u
XR32 RB9 RB10 VSS rppd w=0.5u l=9.35u
XR33 RB10 VSS VSS rppd w=0.5u l=9.35u

* COMMON-MODE AMPLIFIER
XM69 AM CMS AT VSS sg13_hv_nmos w=10u l=1u ng=2 m=1
XM70 A REF AT VSS sg13_hv_nmos w=10u l=1u ng=2 m=1
XM71 AM AM VDDH VDDH sg13_hv_pmos w=2u l=1u ng=1 m=1
XM72 A AM VDDH VDDH sg13_hv_pmos w=2u l=1u ng=1 m=1
XM73 AT NT VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XM74 NT NT VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=4
XM75 NT PR VDDH VDDH sg13_hv_pmos w=2u l=1u ng=1 m=1

* TRIM STEERING
* 20 uA split between the trim diode and VDDH, so the trim branch never exceeds 30 units.
* The source resistors set the steering's transconductance, which the loop's margin at small CT
* capacitance needs.
XM76 VDDH AM STA VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XM77 PT A STB VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XR3 STA ST VSS rppd w=0.5u l=40u
XR4 STB ST VSS rppd w=0.5u l=40u
XM78 ST NT VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=8
XM79 PT PT VDDH VDDH sg13_hv_pmos w=4u l=1u ng=1 m=1
XM80 TRG PT VDDH VDDH sg13_hv_pmos w=4u l=1u ng=1 m=1

* LOOP COMPENSATION
XM81 BOT A BOT VSS sg13_hv_nmos w=20u l=20u ng=4 m=1

.ends
