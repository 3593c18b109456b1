lvds_rx_1 schematic sweep, equal inputs
@HEADER@
.include @CELL@

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd bias @IREF@
XBIAS bias bias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* FROM +200 MV: INP FALLS TO INN
VDDP vddp 0 {vdd}
VPP pinp 0 pwl(@IDLE_FALL@)
VPN pinn 0 @VCM@
XP pinp pinn pq pqn bias vddp 0 lvds_rx_1
CPQ pq 0 10f
CPQN pqn 0 10f

* FROM -200 MV: INN FALLS TO INP
VDDN vddn 0 {vdd}
VNP ninp 0 @VCM@
VNN ninn 0 pwl(@IDLE_FALL@)
XN ninp ninn nq nqn bias vddn 0 lvds_rx_1
CNQ nq 0 10f
CNQN nqn 0 10f

* LAYOUT WIRING
@WIRING@

.control
set noaskquit
save v(pq) v(pqn) v(nq) v(nqn) i(VDDP) i(VDDN)
tran @STEP@ @STOP@ 0 @MAXSTEP@
linearize v(pq) v(pqn) v(nq) v(nqn) i(VDDP) i(VDDN)

* outputs and supply once settled
@IDLE@
.endc
.end
