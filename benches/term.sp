* lvds_term_100 datasheet bench: differential resistance and bandwidth
xdut P N CT BIAS VDD VSS lvds_term_100
vvdd VDD 0 {vdd}
vvss VSS 0 0
vbias BIAS 0 0
iac 0 P dc 1m ac 1
vn N 0 0

.control
op
let rdiff_ohm = v(P) / 1m
print rdiff_ohm
ac dec 40 1e7 1e13
let zmag = mag(v(P))
let corner = 0.70710678 * zmag[0]
meas ac bw_hz when zmag=corner fall=1
let bw_ghz = bw_hz / 1e9
print bw_ghz
.endc
.end
