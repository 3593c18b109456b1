lvds_rx_1 schematic sweep, slow differential input
@HEADER@
.include @CELL@

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd bias @IREF@
XBIAS bias bias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* SLOW SWEEP
* One dc sweep of TRAVEL takes the input from its low end to its high end and back, so every
* point starts from the solution before it and a receiver with hysteresis stays on its branch.
VTRAVEL travel 0 0
BCP cinp 0 v = @VCM@ + (@AMPLITUDE@ - abs(v(travel) - @TURN@)) / 2
BCN cinn 0 v = @VCM@ - (@AMPLITUDE@ - abs(v(travel) - @TURN@)) / 2
VDDC vddc 0 {vdd}
XC cinp cinn cq cqn bias vddc 0 lvds_rx_1
CCQ cq 0 10f
CCQN cqn 0 10f

* LAYOUT WIRING
@WIRING@

.control
set noaskquit
dc VTRAVEL 0 @TRAVEL_STOP@ @SWEEP_STEP@
@OVERLAP@
.endc
.end
