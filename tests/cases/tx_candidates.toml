# Dropped forms of lvds_tx_1, each as text replaced in cells/lvds_tx_1.spice.

[hv_pulldowns]
about = "hv nMOS level-shifter pull-downs driven straight from DD and DB, with the pMOS halved for their ratio"
replace = [
    ["XM5 L1A VCP K1A VSS sg13_hv_nmos", "XM5 L1A DD VSS VSS sg13_hv_nmos"],
    ["XM6 K1A DD VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1\n", ""],
    ["XM7 L1B VCP K1B VSS sg13_hv_nmos", "XM7 L1B DB VSS VSS sg13_hv_nmos"],
    ["XM8 K1B DB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1\n", ""],
    ["XM11 L2A VCP K2A VSS sg13_hv_nmos", "XM11 L2A DB VSS VSS sg13_hv_nmos"],
    ["XM12 K2A DB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1\n", ""],
    ["XM13 L2B VCP K2B VSS sg13_hv_nmos", "XM13 L2B DD VSS VSS sg13_hv_nmos"],
    ["XM14 K2B DD VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1\n", ""],
    ["XM9 L1A L1B VDDH VDDH sg13_hv_pmos w=3u", "XM9 L1A L1B VDDH VDDH sg13_hv_pmos w=1.5u"],
    ["XM10 L1B L1A VDDH VDDH sg13_hv_pmos w=3u", "XM10 L1B L1A VDDH VDDH sg13_hv_pmos w=1.5u"],
    ["XM15 L2A L2B VDDH VDDH sg13_hv_pmos w=3u", "XM15 L2A L2B VDDH VDDH sg13_hv_pmos w=1.5u"],
    ["XM16 L2B L2A VDDH VDDH sg13_hv_pmos w=3u", "XM16 L2B L2A VDDH VDDH sg13_hv_pmos w=1.5u"],
]

[plain_steering]
about = "steering pair without its source resistors"
replace = [
    ["XR3 STA ST VSS rppd w=0.5u l=40u", "XR3 STA ST VSS rppd w=0.5u l=0.5u"],
    ["XR4 STB ST VSS rppd w=0.5u l=40u", "XR4 STB ST VSS rppd w=0.5u l=0.5u"],
]

[bare_reference]
about = "BIAS unit XM60 straight onto the pMOS diode, without the cascode XM61"
replace = [
    ["XM60 BMC BIAS VSS VSS", "XM60 BM BIAS VSS VSS"],
    ["XM61 BM VCB BMC VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1\n", ""],
]
