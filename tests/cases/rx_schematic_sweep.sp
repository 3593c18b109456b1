lvds_rx_1 schematic sweep
@HEADER@
.include @CELL@

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VDDS vdds 0 {vdd}
IREF vdd bias @IREF@
XBIAS bias bias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* STATIC POINT
VSP sinp 0 @VCM@
VSN sinn 0 @VCM@
XS sinp sinn sq sqn bias vdds 0 lvds_rx_1
CSQ sq 0 10f
CSQN sqn 0 10f

* THRESHOLD RAMP
VRP rinp 0 pwl(@RAMP_P@)
VRN rinn 0 pwl(@RAMP_N@)
XR rinp rinn rq rqn bias vdd 0 lvds_rx_1
CRQ rq 0 10f
CRQN rqn 0 10f

* RATE PATTERN
VTP tinp 0 pwl(@PATTERN_P@)
VTN tinn 0 pwl(@PATTERN_N@)
XT tinp tinn tq tqn bias vdd 0 lvds_rx_1
CTQ tq 0 10f
CTQN tqn 0 10f

* RATE PATTERN AT THE LOW END OF THE BIAS RANGE
IREFL vdd biasl @IREF_LOW@
XBIASL biasl biasl 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
XL tinp tinn lq lqn biasl vdd 0 lvds_rx_1
CLQ lq 0 10f
CLQN lqn 0 10f

* LAYOUT WIRING
@WIRING@

* RATIO REPLICA
VDRIVE drive 0 0
VPULL vdd pulld 0
VRESTORE vdd restores 0
@REPLICA@

.control
set noaskquit

* preamplifier gain
alter VSP dc = @GAIN_HIGH@
alter VSN dc = @GAIN_LOW@
op
let dplus = v(xs.outp) - v(xs.outn)
set dplus = "$&dplus"
alter VSP dc = @GAIN_LOW@
alter VSN dc = @GAIN_HIGH@
op
let gain = ($dplus - (v(xs.outp) - v(xs.outn))) / @GAIN_STEP@
echo "rx.gain = $&gain"

* levels at both input signs
alter VSP dc = @STATIC_HIGH@
alter VSN dc = @STATIC_LOW@
op
let dhigh = v(xs.gp)
let dlow = v(xs.gn)
let iplus = -i(VDDS)
set dhigh = "$&dhigh"
set dlow = "$&dlow"
set iplus = "$&iplus"
let qhigh = v(sq)
let qnlow = v(sqn)
set qhigh = "$&qhigh"
set qnlow = "$&qnlow"
echo "rx.drive_high_v = $&dhigh"
echo "rx.drive_low_v = $&dlow"
alter VSP dc = @STATIC_LOW@
alter VSN dc = @STATIC_HIGH@
op
let iminus = -i(VDDS)
let ivdd = 1e6 * ($iplus + iminus + abs($iplus - iminus)) / 2
let highs = vector(2)
let highs[0] = $qhigh
let highs[1] = v(sqn)
let lows = vector(2)
let lows[0] = v(sq)
let lows[1] = $qnlow
let outhigh = 1000 * vecmin(highs)
let outlow = 1000 * vecmax(lows)
echo "rx.ivdd_ua = $&ivdd"
echo "rx.out_high_mv = $&outhigh"
echo "rx.out_low_mv = $&outlow"

* supply with the bias at the top of its range
alter IREF dc = @IREF_HIGH@
op
let iminus = -i(VDDS)
set iminus = "$&iminus"
alter VSP dc = @STATIC_HIGH@
alter VSN dc = @STATIC_LOW@
op
let iplus = -i(VDDS)
let ivddhigh = 1e6 * (iplus + $iminus + abs(iplus - $iminus)) / 2
echo "rx.ivdd_bias_high_ua = $&ivddhigh"
alter IREF dc = @IREF@

* contested level against inverter threshold
alter VDRIVE dc = $dhigh
op
let margin = 1000 * (v(invmid) - v(contest))
let ion = 1e6 * i(VPULL)
let irestore = 1e6 * i(VRESTORE)
let ratio = irestore / ion
set irestore = "$&irestore"
echo "rx_hazards.ratio_margin_mv = $&margin"
echo "rx.restore_ua = $&irestore"
echo "rx.pull_on_ua = $&ion"
echo "rx.restore_over_on = $&ratio"
alter VDRIVE dc = $dlow
op
let ioff = 1e6 * i(VPULL)
let leak = ioff / $irestore
echo "rx.pull_off_ua = $&ioff"
echo "rx.off_over_restore = $&leak"

* transient
save v(rinp) v(rinn) v(rq) v(rqn) v(tq) v(tqn) v(lq) v(lqn)
tran @STEP@ @STOP@ 0 @MAXSTEP@
linearize v(rinp) v(rinn) v(rq) v(rqn) v(tq) v(tqn) v(lq) v(lqn)
let half = @VDD@ / 2
let span = @SPAN@

* threshold both ways
let vid = v(rinp) - v(rinn)
let setok = (v(rq) gt half) * (v(rqn) lt half)
let resetok = (v(rq) lt half) * (v(rqn) gt half)
let rising = (time ge @UP_START@) * (time lt @UP_STOP@)
let falling = (time ge @DOWN_START@) * (time lt @DOWN_STOP@)
let thup = 1000 * (vecmax(rising * (1 - setok) * (vid + span)) - span)
let thdown = 1000 * (vecmax(falling * (1 - resetok) * (span - vid)) - span)
let threshold = (thup + thdown + abs(thup - thdown)) / 2
echo "rx.vth_up_mv = $&thup"
echo "rx.vth_down_mv = $&thdown"
echo "rx.vth_mv = $&threshold"

* delay on the slowest segment
let qstate = v(tq) gt half
let qnstate = v(tqn) gt half
@DELAY@

* delay with 16 uA units
let qstate = v(lq) gt half
let qnstate = v(lqn) gt half
@DELAY_LOW@

* rate pattern
@RATE@
echo "rx.rate_mbps = $&rate_mbps"
.endc
.end
