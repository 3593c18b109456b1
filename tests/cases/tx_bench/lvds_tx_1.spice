.subckt lvds_tx_1 D PADP PADN BIAS VDDH VDD VSS
XCORE D PADP PADN BIAS VDDH VDD VSS LV1 LV2 tx_core
XM1 LV1 VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 LV2 VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends lvds_tx_1
