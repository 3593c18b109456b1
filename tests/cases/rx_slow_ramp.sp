lvds_rx_1 slow ramp of the differential input, -200 to +200 mV and back at 0.1 mV/ns
@HEADER@
@RECEIVER@
.param vcm=1.25

* SUPPLY AND BIAS
vvdd vdd 0 {vdd}
vdut vdut 0 {vdd}
ibias vdd bias 20u
xunit bias bias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* RAMP
vid id 0 pwl(0 -0.2 10n -0.2 4010n 0.2 4020n 0.2 8020n -0.2 8030n -0.2)
vlevel level 0 {vcm}
einp inp level id 0 0.5
einn inn level id 0 -0.5
xdut inp inn q qn bias vdut 0 lvds_rx_1
cq q 0 10f
cqn qn 0 10f

.control
* Gear integration, because the trapezoidal rule rings for tens of ns after a regenerative
* edge at 1 ns steps and reads as supply current.
option method=gear
tran 1n 8030n 0 1n
wrdata ramp.txt v(id) v(q) v(qn) i(vdut)
.endc
.end
