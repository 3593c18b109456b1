from .common import PATTERN, SEGMENT_GAP, edges, pattern_points, title, unit

RAMP = 50e-9  # threshold ramp each way, 4 mV/ns, so a 0.7 ns receiver reads about 3 mV high
SPAN = 0.1  # threshold ramp from -SPAN to +SPAN differential
LOAD = "10f"
IDLE_FROM = 0.2  # differential input from which the receiver is brought to equal inputs
IDLE_MOVE = 1e-9  # input edge into and out of the idle levels
IDLE_SET = 5e-9  # time at +-IDLE_FROM before the inputs become equal
IDLE_HOLD = 20e-9  # equal inputs, of which the last IDLE_WINDOW is measured
IDLE_WINDOW = 5e-9
VALID_SHARE = 0.9  # idle Q above this share of VDD and QN below the rest, clear of any gate's threshold
SWEEP_STEP = 1e-4  # slow DC sweep of the differential input inside +-SWEEP_FINE
SWEEP_FINE = 0.06  # every crossing of a receiver that meets rx_threshold lies inside this
SWEEP_COARSE = 2e-3  # sweep step outside +-SWEEP_FINE
SWITCHING_VCM = 0.75  # lowest common mode at which the switching figures are taken
DRIVE_FLOOR = 0.1  # lowest common mode of the switching instances


def _pwl(points, sign):
    parts = []
    for time, level in points:
        parts.append(f"{time:.6g} {{vcmdrive{'+' if sign * level >= 0 else '-'}{abs(level) / 2:.6g}}}")
    return "pwl(" + " ".join(parts) + ")"


def idle_points(start: float):
    """INP and INN as (time, level) after start: +IDLE_FROM, equal, -IDLE_FROM, equal, at the row's vcm.

    Returns both waveforms and the two measured windows of equal inputs, reached from +IDLE_FROM and
    from -IDLE_FROM."""
    high = f"{{vcm+{IDLE_FROM:g}}}"
    level = "{vcm}"
    plus = start + IDLE_MOVE
    equal_plus = plus + IDLE_SET
    minus = equal_plus + IDLE_MOVE + IDLE_HOLD
    equal_minus = minus + IDLE_MOVE + IDLE_SET
    stop = equal_minus + IDLE_MOVE + IDLE_HOLD
    inp = [(plus, high), (equal_plus, high), (equal_plus + IDLE_MOVE, level), (stop, level)]
    inn = [(plus, level), (minus, level), (minus + IDLE_MOVE, high), (equal_minus, high),
           (equal_minus + IDLE_MOVE, level), (stop, level)]
    windows = ((minus - IDLE_WINDOW, minus), (stop - IDLE_WINDOW, stop))
    return inp, inn, windows


def _joined(wave: str, points) -> str:
    return wave[:-1] + "".join(f" {time:.6g} {level}" for time, level in points) + ")"


def ramp_points(start: float):
    """Differential input from -SPAN up to +SPAN and back, after the rate segments."""
    up = start + RAMP
    down = up + 5e-9
    stop = down + RAMP
    points = [(start, -SPAN), (up, SPAN), (down, SPAN), (stop, -SPAN)]
    return points, (start, down, stop)


def rate_lines(segments, q="v(q)", qn="v(qn)", half="v(half)") -> list:
    """ngspice lines that leave in rate_mbps the highest rate whose segment shows every edge on both outputs."""
    lines = [
        f"let qstate = {q} gt {half}",
        f"let qnstate = {qn} gt {half}",
        "let last = length(time) - 1",
        "let before = last - 1",
        "let qedge = abs(qstate[1,$&last] - qstate[0,$&before])",
        "let qnedge = abs(qnstate[1,$&last] - qnstate[0,$&before])",
        "let later = time[1,$&last]",
        "let steps = length(later)",
        "let rate_mbps = 0",
    ]
    for rate, start, stop, _ in segments:
        window = f"(later ge {start:.6g}) * (later lt {stop:.6g})"
        lines += [
            f"let counted = mean(qedge * {window}) * steps",
            f"let countedn = mean(qnedge * {window}) * steps",
            f"let passed = (abs(counted - {edges()}) lt 0.5) * (abs(countedn - {edges()}) lt 0.5) * {rate}",
            "let rate_mbps = (rate_mbps + passed + abs(rate_mbps - passed)) / 2",
        ]
    return lines


def widest_run_lines(flags: str, figure: str, step_mv: float) -> list:
    """ngspice lines that leave in figure the longest run of ones in the 0/1 vector flags, times step_mv.

    A loop over 8000 points takes seconds in ngspice, so the positions of the zeros are sorted to the
    front and the run lengths are the gaps between them."""
    return [
        f"let flags = {flags}",
        "let count = length(flags)",
        "let index = vector(count)",
        "let order = sortorder(index + count * flags)",
        "let zeros = count - mean(flags) * count - 0.5",
        "let bound = order * (index lt zeros) + count * (index gt zeros)",
        "let last = count - 1",
        "let before = count - 2",
        "let gaps = bound[1,$&last] - bound[0,$&before] - 1",
        "let inner = vecmax(gaps)",
        "let leading = bound[0]",
        f"let {figure} = {step_mv:g} * (leading + inner + abs(leading - inner)) / 2",
    ]


def sweep_grid(amplitude: float):
    """Points of the coarse part on each side, points of the fine part, and points of one direction."""
    coarse = round((amplitude - SWEEP_FINE) / SWEEP_COARSE)
    fine = round(2 * SWEEP_FINE / SWEEP_STEP)
    if coarse < 1 or abs(coarse * SWEEP_COARSE + SWEEP_FINE - amplitude) > 1e-12:
        raise ValueError(f"a sweep to {amplitude} V does not fit the coarse grid")
    return coarse, fine, 2 * coarse + fine


def sweep_source(amplitude: float) -> str:
    """B-source that maps the travel (one volt a point) onto the added differential input, up and back."""
    coarse, fine, turn = sweep_grid(amplitude)
    position = f"({turn} - abs(v(travel) - {turn}))"
    return (
        f"bsweep sweep 0 v = {SWEEP_COARSE:g} * min({position}, {coarse})"
        f" + {SWEEP_STEP:g} * max(min({position}, {coarse + fine}) - {coarse}, 0)"
        f" + {SWEEP_COARSE:g} * max({position} - {coarse + fine}, 0)"
    )


def overlap_lines(q: str, qn: str, vid: str, travel: str, source: str, half: str, turn: float,
                  travel_step: float = 1, amplitude: float = 0.2, fine_span=SWEEP_FINE) -> list:
    """ngspice lines that leave, from a DC sweep of travel up to turn and back, the vectors overlap_up_mv,
    overlap_down_mv and overlap_mv (widest run where Q and QN agree), wrong (count of points near either
    end where an output does not show the input's sign) and ivdd_peak_ua (largest current out of source).

    Inside +-fine_span of input a run counts its points at SWEEP_STEP. Outside it the points lie
    SWEEP_COARSE apart, and a run there counts SWEEP_COARSE a point, so a band of Q and QN alike out
    there is never read as narrower than one coarse step. fine_span None counts every point as fine."""
    fine = "1" if fine_span is None else f"(abs({vid}) lt {fine_span + SWEEP_STEP / 2:g})"
    lines = [
        f"let qstate = {q} gt {half}",
        f"let qnstate = {qn} gt {half}",
        "let alike = 1 - abs(qstate - qnstate)",
    ]
    for direction, part in (("up", f"({travel} le {turn + travel_step / 2:g})"),
                            ("down", f"({travel} ge {turn - travel_step / 2:g})")):
        lines += [
            *widest_run_lines(f"alike * {part} * {fine}", f"fine_{direction}", SWEEP_STEP * 1e3),
            *widest_run_lines(f"alike * {part} * (1 - {fine})", f"coarse_{direction}", SWEEP_COARSE * 1e3),
            f"let overlap_{direction}_mv = (fine_{direction} + coarse_{direction}"
            f" + abs(fine_{direction} - coarse_{direction})) / 2",
        ]
    return lines + [
        "let overlap_mv = (overlap_up_mv + overlap_down_mv + abs(overlap_up_mv - overlap_down_mv)) / 2",
        f"let ends = abs({vid}) gt {0.95 * amplitude:g}",
        f"let wrong = ends * (abs(qstate - ({vid} gt 0)) + abs(qnstate - ({vid} lt 0)))",
        f"let ivdd_peak_ua = -1e6 * vecmin(i({source}))",
    ]


def sweep_lines(amplitude: float) -> list:
    """ngspice lines for the bench's slow DC sweep: overlap in each direction, the larger one, and the peak
    supply."""
    _, _, turn = sweep_grid(amplitude)
    return [
        f"dc vtravel 0 {2 * turn} 1",
        *overlap_lines("v(q)", "v(qn)", "v(id)", "v(travel)", "vdut", "v(half)", turn, amplitude=amplitude),
        "if vecmax(wrong) lt 0.5",
        "print overlap_up_mv",
        "print overlap_down_mv",
        "print overlap_mv",
        "else",
        "echo Q or QN is in the wrong state at the ends of the sweep, so no overlap is taken",
        "end",
        "print ivdd_peak_ua",
    ]


def rx_deck(amplitude: float = 0.2) -> str:
    pattern, segments = pattern_points(amplitude)
    ramp, (up_start, down_start, ramp_stop) = ramp_points(segments[-1][2])
    inp_idle, inn_idle, (idle_plus, idle_minus) = idle_points(ramp_stop)
    stop = inp_idle[-1][0]
    _, start, end, bit = segments[0]
    one = start + PATTERN.index("1") * bit
    zero = one + bit
    ones = PATTERN.index("1111")
    high = (start + (ones + 2) * bit, start + (ones + 4) * bit)  # settled inside the first 1111
    low = (end - SEGMENT_GAP / 2, end)  # settled after the segment
    lines = [
        title("lvds_rx_1 datasheet bench"),
        ".param vcm=1.25",
        ".param ibias=20u",
        f".param vcmdrive={{max(vcm, {DRIVE_FLOOR:g})}}",
        "* The slow sweep steps across the receiver's regenerative flips, where the default of 50",
        "* iterations a point gave up at ss_cold and in some mismatch samples.",
        ".options itl2=500",
        "",
        "* SUPPLY AND BIAS AS lvds_bias_1 GIVES IT",
        "vvdd vdd 0 {vdd}",
        "vhalf half 0 {vdd/2}",
        "vdut vdut 0 {vdd}",
        "ibias vdd bias {ibias}",
        unit("unit", "bias"),
        "",
        f"* RATE PATTERN, THRESHOLD RAMP, THEN EQUAL INPUTS REACHED FROM +{IDLE_FROM * 1e3:g} AND FROM -{IDLE_FROM * 1e3:g} MV",
        f"* Pattern and ramp run at a common mode of {DRIVE_FLOOR:g} V or more and the idle part at the row's own",
        "* vcm, so that no input is driven below 0 V at vcm 0, where only the idle part is measured.",
        f"vinp inpwave 0 {_joined(_pwl(pattern[:-1] + ramp, 1), inp_idle)}",
        f"vinn innwave 0 {_joined(_pwl(pattern[:-1] + ramp, -1), inn_idle)}",
        "esweepp inp inpwave sweep 0 0.5",
        "esweepn inn innwave sweep 0 -0.5",
        "xdut inp inn q qn bias vdut 0 lvds_rx_1",
        f"cq q 0 {LOAD}",
        f"cqn qn 0 {LOAD}",
        "",
        f"* SLOW SWEEP: IN DC, TRAVEL FROM 0 TO {2 * sweep_grid(amplitude)[2]} V TAKES THE INPUT FROM -{amplitude * 1e3:g} TO +{amplitude * 1e3:g} MV AND BACK",
        f"* in {SWEEP_STEP * 1e3:g} mV steps inside +-{SWEEP_FINE * 1e3:g} mV and {SWEEP_COARSE * 1e3:g} mV steps outside.",
        f"* The sweep adds to the pattern's level at time 0 (-{amplitude * 1e3:g} mV) and is 0 in the transient. One sweep keeps",
        "* each point's solution as the start of the next, also at the turn, so a receiver with",
        "* hysteresis stays on its branch both ways.",
        "vtravel travel 0 0",
        sweep_source(amplitude),
        "",
        "* PROBES",
        "vlevel level 0 {vcm}",
        "eid id 0 inp inn 1",
        "eq qd 0 q half 1",
        "eqn qnd 0 qn half 1",
        "",
        ".control",
        f"tran 2p {stop:.6g} 0 50p",
        "",
        "* idle supply and state, both ways into equal inputs",
        f"meas tran iidlep avg i(vdut) from={idle_plus[0]:.6g} to={idle_plus[1]:.6g}",
        f"meas tran iidlen avg i(vdut) from={idle_minus[0]:.6g} to={idle_minus[1]:.6g}",
        "let idle_ivdd_ua = -1e6 * (iidlep + iidlen - abs(iidlep - iidlen)) / 2",
        "print idle_ivdd_ua",
        f"meas tran pqlow min v(q) from={idle_plus[0]:.6g} to={idle_plus[1]:.6g}",
        f"meas tran pqnhigh max v(qn) from={idle_plus[0]:.6g} to={idle_plus[1]:.6g}",
        f"meas tran nqlow min v(q) from={idle_minus[0]:.6g} to={idle_minus[1]:.6g}",
        f"meas tran nqnhigh max v(qn) from={idle_minus[0]:.6g} to={idle_minus[1]:.6g}",
        f"let valid_high = {VALID_SHARE:g} * v(vdd)[0]",
        f"let valid_low = {1 - VALID_SHARE:.6g} * v(vdd)[0]",
        "let idle_valid = (pqlow gt valid_high) * (pqnhigh lt valid_low) * (nqlow gt valid_high) * (nqnhigh lt valid_low)",
        "print idle_valid",
        "",
        "* The rows ask for the switching figures from vcm 1.0 V, and for the idle figures down to 0 V,",
        f"* where a receiver need not switch. Taking the switching figures only from {SWITCHING_VCM:g} V up keeps a",
        "* measure that finds no edge at low vcm from voiding the run, while one at 1.0 V still does.",
        f"if v(level)[0] ge {SWITCHING_VCM:g}",
        "",
        "* threshold, both ways on both outputs",
        f"meas tran qup find v(id) when v(qd)=0 rise=1 from={up_start:.6g} to={down_start:.6g}",
        f"meas tran qnup find v(id) when v(qnd)=0 fall=1 from={up_start:.6g} to={down_start:.6g}",
        f"meas tran qdown find v(id) when v(qd)=0 fall=1 from={down_start:.6g} to={ramp_stop:.6g}",
        f"meas tran qndown find v(id) when v(qnd)=0 rise=1 from={down_start:.6g} to={ramp_stop:.6g}",
        "let vth = vector(4)",
        "let vth[0] = 1000 * qup",
        "let vth[1] = 1000 * qnup",
        "let vth[2] = -1000 * qdown",
        "let vth[3] = -1000 * qndown",
        "let vth_mv = vecmax(vth)",
        "print vth_mv",
        "",
        "* delay on the first isolated bits",
        f"meas tran dqr trig v(id) val=0 rise=1 td={one - bit / 2:.6g} targ v(qd) val=0 rise=1 td={one:.6g}",
        f"meas tran dqnf trig v(id) val=0 rise=1 td={one - bit / 2:.6g} targ v(qnd) val=0 fall=1 td={one:.6g}",
        f"meas tran dqf trig v(id) val=0 fall=1 td={zero - bit / 2:.6g} targ v(qd) val=0 fall=1 td={zero:.6g}",
        f"meas tran dqnr trig v(id) val=0 fall=1 td={zero - bit / 2:.6g} targ v(qnd) val=0 rise=1 td={zero:.6g}",
        "let tpd = vector(4)",
        "let tpd[0] = dqr",
        "let tpd[1] = dqnf",
        "let tpd[2] = dqf",
        "let tpd[3] = dqnr",
        "let tpd_ps = 1e12 * vecmax(tpd)",
        "print tpd_ps",
        "",
        "* supply current with the output settled high and low",
        f"meas tran ihigh avg i(vdut) from={high[0]:.6g} to={high[1]:.6g}",
        f"meas tran ilow avg i(vdut) from={low[0]:.6g} to={low[1]:.6g}",
        "let ivdd_ua = -1e6 * (ihigh + ilow - abs(ihigh - ilow)) / 2",
        "print ivdd_ua",
        "",
        "* rate, every edge of a segment on both outputs",
        *rate_lines(segments),
        "print rate_mbps",
        "",
        "* overlap of Q and QN and the peak supply over the slow sweep",
        *sweep_lines(amplitude),
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
