"""Parameters of the model from block runs of the transistors, and the
comparison of wake-up times."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))

from loop import loop_figures  # noqa: E402
from records import GUARD, crossings, cycles, window  # noqa: E402
from wake import wake_time  # noqa: E402
from wrdata import MeasureError, read_table  # noqa: E402

LEVEL_COLUMNS = ["v(vdd)", "v(xdut.xcore.nd)", "v(xdut.xcore.n1)"]
OPEN_COLUMNS = ["time", "v(en)", "v(vdd)", "v(xdut.xcore.vbn)", "v(xdut.xcore.nd)", "v(xdut.xcore.n1)", "i(vhold)"]
BALANCE_COLUMNS = ["time", "v(en)", "v(vdd)", "v(xdut.xcore.vbn)", "v(ibias)", "v(xdut.xcore.nd)", "v(xdut.xcore.n1)", "v(vout)"]
BLEED_COLUMNS = ["time", "v(en)", "v(vdd)", "v(xdut.xcore.vbn)", "v(xdut.xcore.nd)", "v(xdut.xcore.n1)"]
STEP_COLUMNS = ["time", "v(en)", "v(vout)", "v(vdd)", "v(xdut.xcore.vbn)", "v(ibias)", "v(xdut.xcore.nd)", "v(xdut.xcore.n1)"]
WAKE_COLUMNS = ["time", "v(en)", "v(vout)", "v(vdd)"]
LOOP_COLUMNS = ["frequency", "loop", "loop", "mirror", "mirror"]

# the bias current of the specification
BIAS_CURRENT = 10e-6
# bias currents of the loop runs for the pair's gm against its current
BIAS_RATIO = 12 / 8
# share of n1's fall from vdd to its working level by which it is on its way
START_SHARE = 0.2
# share of the fall of nd from vdd to its working level over which the
# runs that start from the park time nd's fall, well before M3 conducts
MEASURE_SHARE = 0.25
# nd has settled with the pair off when it moves less than this over the
# last SETTLED_SPAN of the run
SETTLED_MOVE = 2e-3
SETTLED_SPAN = 20e-9
# secant over which the steepest rise is taken and the shortest slew, how
# near n1 must come to its lowest for the slew to count as set in, and the
# error at which it stops, well before the pair leaves its limit
SLEW_WINDOW = 2e-9
SLEW_SETTLED = 0.01
SLEW_MARGIN = 0.3
# resampling step of the transient fits
FIT_STEP = 0.1e-9
# grids of the bias-line fit: delay of the enable buffer, the pin's share of
# the capacitance, the sharing time constant, the slope of the bias diode's
# current above the line's level, and the kick of vout and its swing
DELAYS = np.arange(0.2e-9, 4.01e-9, 0.2e-9)
SHARES = np.linspace(0.2, 0.7, 26)
SHARE_TAUS = np.geomspace(0.3e-9, 6e-9, 14)
DIODE_SLOPES = np.geomspace(0.04, 0.5, 16)
KICKS = np.linspace(0, 0.5, 51)
KICK_SWINGS = np.array([0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.5, 0.8])
# time step of the bias-line runs, and the windows of the balance run: each
# landing with vout at vss, and the ramp of vout that kicks the line, found
# where vout leaves vss
LINE_STEP = 0.2e-9
FINE_SPAN = 8e-9
FINE_STEPS = 10
# grid steps between the checks of the candidates' errors against their bound
PRUNE_EVERY = 10
LANDING_SPAN = 150e-9
KICK_FOUND = 0.01
KICK_LEAD = 20e-9
KICK_SPAN = 100e-9
# span and grid of the mirror's pole fit
MIRROR_SPAN = (1e6, 300e6)
MIRROR_TAUS = 1 / (2 * math.pi * np.geomspace(20e6, 2e9, 400))
# the parked exponentials are fitted between these shares of their step
PARK_SPAN = (0.6, 0.05)
# settled stretch that every on period of the compared runs must end with
HOLD = 30e-9
# off times before the re-wakes of model/sequence.sp, in order
OFF_TIMES = (20e-9, 100e-9, 10e-9)
OFF_TOLERANCE = 1e-9
# span after a falling edge of en in which a rise of vout counts as its step
EDGE_SPAN = 50e-9


def edges(time, en, vdd):
    """Rising and falling crossings of vdd/2 by en."""
    supply = float(np.median(vdd))
    if supply <= 0:
        raise MeasureError(f"supply reads {supply:g} V")
    return crossings(time, en, supply / 2)


def one_edge(time, en, vdd, rising):
    rises, falls = edges(time, en, vdd)
    found = rises if rising else falls
    kind = "rises" if rising else "falls"
    if len(found) != 1:
        raise MeasureError(f"en {kind} through vdd/2 {len(found)} times, expected once")
    return float(found[0])


def resample(time, signal, start, span):
    """SIGNAL on a grid of FIT_STEP from START over SPAN."""
    if not (time[0] <= start and start + span <= time[-1] + FIT_STEP):
        raise MeasureError(f"the window from {start * 1e9:.1f} ns over {span * 1e9:.0f} ns lies outside the record")
    grid = np.arange(start, start + span, FIT_STEP)
    return grid, np.interp(grid, time, signal)


def first_crossing(time, signal, level, start):
    """Time after START at which SIGNAL first crosses LEVEL from the side on
    which it stands at START, linearly interpolated."""
    after = np.flatnonzero(time >= start)
    if len(after) < 2:
        raise MeasureError(f"the record ends at {start * 1e9:.1f} ns")
    values = signal[after] - level
    side = np.sign(values[0]) or 1.0
    crossed = np.flatnonzero(values * side <= 0)
    if len(crossed) == 0:
        raise MeasureError(f"the signal never crosses {level:.4f} V after {start * 1e9:.1f} ns")
    i = after[crossed[0]]
    if i == after[0]:
        return float(time[i])
    part = (level - signal[i - 1]) / (signal[i] - signal[i - 1])
    return float(time[i - 1] + part * (time[i] - time[i - 1]))


def tail_current(vbn, level, law):
    """Tail current as a share of its working value, from the bias line and
    the law (slope, curvature) of the mirrors."""
    above = vbn - level
    return np.exp(law[0] * above + law[1] * above ** 2)


def tail_time(time, vbn, level, law, start, stop):
    """Integral of the tail current's share from START to STOP: the time
    that the working tail would take to move the same charge."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the span {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the record")
    grid = np.linspace(start, stop, max(int((stop - start) / FIT_STEP), 2) + 1)
    share = tail_current(np.interp(grid, time, vbn), level, law)
    return float(np.sum((share[1:] + share[:-1]) / 2 * np.diff(grid)))


def slew_rate(time, signal, window=SLEW_WINDOW):
    """Steepest rise of SIGNAL in V/s, as a secant over WINDOW seconds, and
    the middle of that secant."""
    if time[-1] - time[0] < 2 * window:
        raise MeasureError("the record is too short for a slew rate")
    grid = np.arange(time[0], time[-1], window / 10)
    resampled = np.interp(grid, time, signal)
    rise = resampled[10:] - resampled[:-10]
    i = int(np.argmax(rise))
    steepest = float(rise[i]) / window
    if steepest <= 0:
        raise MeasureError("the signal never rises")
    return steepest, grid[i] + window / 2


def step_slew(time, vout, n1, vbn, level, law):
    """Slew rate of a step of vout referred to the working tail: the rise
    from where n1 has come within SLEW_SETTLED of its lowest, so that the
    slew has set in, to SLEW_MARGIN below the step's end, where the pair is
    still at its limit, over the tail time that it took."""
    initial, final = float(vout[0]), float(vout[-1])
    if final - initial < 2 * SLEW_MARGIN:
        raise MeasureError(f"vout steps by {(final - initial) * 1e3:.0f} mV, too little for a slew rate")
    high = first_crossing(time, vout, final - SLEW_MARGIN, time[0])
    low = first_crossing(time, n1, float(np.min(n1[time <= high])) + SLEW_SETTLED, time[0])
    if high - low < 2 * SLEW_WINDOW:
        raise MeasureError("the slew of the step is too short to measure")
    rise = float(np.interp(high, time, vout) - np.interp(low, time, vout))
    return rise / tail_time(time, vbn, level, law, low, high)


def bias_law(bias, current, level):
    """ln(I / I at LEVEL) against bias - LEVEL as a quadratic, from settled
    runs at several bias currents: the slope at the level and the curvature,
    in 1/V and 1/V^2."""
    if len(bias) < 3 or np.ptp(bias) <= 0:
        raise MeasureError("the bias sweep does not move the bias line")
    if np.any(current <= 0):
        raise MeasureError("the bias sweep holds a current that is not positive")
    reference = float(np.interp(level, bias, current))
    curvature, slope, _ = np.polyfit(bias - level, np.log(current / reference), 2)
    if slope <= 0:
        raise MeasureError(f"the mirrored current falls as the bias line rises (slope {slope:.2f} /V)")
    return float(slope), float(curvature)


def awake_share(after, delay):
    """The model's awake factor AFTER seconds past a rising edge of en: a lag
    that reaches half at DELAY, through the model's threshold of width 0.02."""
    gate = 1 - np.exp(-math.log(2) * np.clip(after, 0, None) / delay)
    return 0.5 * (1 + np.tanh((gate - 0.5) / 0.02))


def line_run(grid, edge, delay, start, vout, constants, shape, target=None, bound=np.inf):
    """The bias pin and line over GRID, from START (pin and line voltage),
    with en rising at EDGE and the switches following after DELAY, as in the
    model, and vout given on the grid. CONSTANTS are the line's working
    level, vdd, and the source's recharge slope and knee; SHAPE holds the
    pin's share of the capacitance, the sharing time constant, the slope of
    the bias diode, the kick and its swing, each a number or an array of
    candidates. The line holds a charge on (1 - share)(1 - kick tanh(vout /
    swing)), the switch shares it with the pin, and the pin takes the
    source's current less the diode's, exp((pin - level) / slope) times the
    source's at the level. Returns the squared error against TARGET (pin,
    line) at each grid point for each candidate, or without TARGET the pin
    and line of the first. A candidate whose error passes BOUND, a number or
    one for each candidate, is dropped on the way and its error reads inf."""
    level, supply, recharge, knee = constants
    share, tau, slope, kick, swing, bound = np.broadcast_arrays(
        *[np.atleast_1d(np.asarray(x, float)) for x in (*shape, bound)])
    index = np.arange(share.size)
    at_level = math.tanh((supply - level) / knee)
    conductance = share * (1 - share) / tau
    pin = np.full(share.shape, start[0])
    awake = float(awake_share(grid[0] - edge, delay))
    # without a kick, as in the landing fits, the line's capacitance stays
    # put, and its tanh for every candidate at every step is skipped
    kicked = bool(np.any(kick != 0))
    unloaded = 1 - share
    loads = unloaded * (1 - awake * kick * np.tanh(vout[0] / swing)) if kicked else unloaded
    charge = loads * start[1]
    error = np.zeros(share.shape)
    trace = []
    for i in range(len(grid)):
        line = charge / loads
        if target is not None:
            error += (pin - target[0][i]) ** 2 + (line - target[1][i]) ** 2
            # the error only grows, so a candidate past its bound can no
            # longer win and is dropped, which spares most of a search
            if i % PRUNE_EVERY == 0 and np.any(error > bound):
                keep = error <= bound
                index, error, bound, share, slope, kick, swing, conductance, unloaded, loads, charge, pin = (
                    values[keep] for values in
                    (index, error, bound, share, slope, kick, swing, conductance, unloaded, loads, charge, pin))
        else:
            trace.append((float(pin.flat[0]), float(line.flat[0])))
        if i + 1 == len(grid):
            break
        # the diode and the switch are faster than the grid just after the
        # switches close, so the step is cut there
        stiff = -0.5e-9 < grid[i] - edge - delay < FINE_SPAN
        count = FINE_STEPS if stiff else 1
        step = (grid[i + 1] - grid[i]) / count
        for part in range(1, count + 1):
            now = grid[i] + part * step
            awake = float(awake_share(now - edge, delay))
            if kicked:
                loads = unloaded * (1 - awake * kick * np.tanh(np.interp(now, grid, vout) / swing))
            line = charge / loads
            headroom = np.tanh((supply - pin) / knee)
            diode = awake * recharge * at_level * np.exp(np.minimum((pin - level) / slope, 30))
            source = recharge * headroom - diode
            change = -recharge * (1 - headroom ** 2) / knee - diode / slope
            # backward Euler, with the source and the diode linearised about the pin
            held = share / step - share * change
            ratio = step * awake * conductance / loads
            shared = awake * conductance / (1 + ratio)
            pin_next = (share * source + held * pin + shared * line) / (held + shared)
            charge = loads * (line + ratio * pin_next) / (1 + ratio)
            pin = pin_next
    if target is None:
        return np.array(trace)
    full = np.full(len(tau), np.inf)
    full[index] = error
    return full


def bias_fit(time, vbn, pin, edges_up, constants):
    """Delay, pin share, sharing time constant and diode slope of the bias
    line: the least-squares fit of line_run() to the pin and the line after
    each rising edge in EDGES_UP, with vout at vss, over the grids, and then
    over a finer grid about the best."""
    windows = []
    for edge in edges_up:
        grid = np.arange(edge, edge + LANDING_SPAN, LINE_STEP)
        if grid[-1] > time[-1]:
            raise MeasureError(f"the landing window after {edge * 1e9:.1f} ns runs past the record")
        start = (float(np.interp(edge, time, pin)), float(np.interp(edge, time, vbn)))
        windows.append((grid, edge, start, (np.interp(grid, time, pin), np.interp(grid, time, vbn))))
    if np.max(windows[0][3][1]) < 0.5 * constants[0]:
        raise MeasureError("the bias line never reaches half its level after the edge")

    def search(delays, shares, taus, slopes):
        share, tau, slope = [axis.ravel() for axis in np.meshgrid(shares, taus, slopes, indexing="ij")]
        best = None
        for delay in delays:
            # the margin keeps rounding in the bound from dropping a candidate that ties the best
            limit = np.inf if best is None else best[0] * (1 + 1e-9)
            error = 0
            for grid, edge, start, target in windows:
                error = error + line_run(grid, edge, delay, start, np.zeros_like(grid), constants,
                                         (share, tau, slope, 0.0, 1.0), target, limit - error)
            i = int(np.argmin(error))
            if best is None or error[i] < best[0]:
                best = (float(error[i]), float(delay), float(share[i]), float(tau[i]), float(slope[i]))
        return best

    _, delay, share, tau, slope = search(DELAYS, SHARES, SHARE_TAUS, DIODE_SLOPES)
    around = np.linspace(-1, 1, 5)
    _, delay, share, tau, slope = search(
        np.clip(delay + around * 0.1e-9, 0.1e-9, None), np.clip(share + around * 0.02, 0.01, 0.99),
        tau * 1.2 ** around, slope * 1.18 ** around)
    return {"delay_on": delay, "share": share, "tau_bias": tau, "diode_slope": slope}


def kick_fit(time, vbn, pin, vout, constants, landed):
    """Kick of the bias line and the swing of vout over which it comes, from
    KICK_LEAD before vout first rises KICK_FOUND off vss, with the landing of
    LANDED: the least-squares fit of line_run() over the grids."""
    if np.ptp(vout) < 0.1:
        raise MeasureError("vout does not move in the kick window")
    begin = first_crossing(time, vout, float(vout[0]) + KICK_FOUND, time[0]) - KICK_LEAD
    grid = np.arange(begin, begin + KICK_SPAN, LINE_STEP)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError("the kick window runs past the record")
    swing = np.interp(grid, time, vout)
    start = (float(np.interp(begin, time, pin)), float(np.interp(begin, time, vbn)))
    target = (np.interp(grid, time, pin), np.interp(grid, time, vbn))
    kick, width = [axis.ravel() for axis in np.meshgrid(KICKS, KICK_SWINGS, indexing="ij")]
    shape = (landed["share"], landed["tau_bias"], landed["diode_slope"], kick, width)
    error = line_run(grid, grid[0] - 1e-6, landed["delay_on"], start, swing, constants, shape, target)
    i = int(np.argmin(error))
    return {"kick": float(kick[i]), "kick_swing": float(width[i])}


def exponential_park(time, signal, edge, final):
    """Time constant and start of the exponential that SIGNAL follows from
    its value at EDGE toward FINAL: a straight line fitted to the log of the
    remaining step while it lies within PARK_SPAN. The start is where that
    line meets the whole step."""
    initial = float(np.interp(edge, time, signal))
    if initial == final:
        raise MeasureError("the signal does not step after the edge")
    after = time > edge
    remaining = (signal[after] - final) / (initial - final)
    inside = (remaining <= PARK_SPAN[0]) & (remaining >= PARK_SPAN[1])
    # only the first pass through the span counts
    below = np.flatnonzero(remaining < PARK_SPAN[1])
    if len(below):
        inside[below[0]:] = False
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"the signal holds too few points between {PARK_SPAN[0]:.2f} and {PARK_SPAN[1]:.2f} "
                           "of its step after the edge")
    slope, intercept = np.polyfit(time[after][inside], np.log(remaining[inside]), 1)
    if slope >= 0:
        raise MeasureError("the signal does not decay toward its parked level")
    return float(-1 / slope), float(-intercept / slope)


def recharge_fit(time, pin, edge, supply):
    """Slope of the bias pin's recharge after EDGE in V/s and the knee below
    vdd over which it ends: the steepest secant, and the depth below vdd at
    which the slope has fallen to tanh(1) of it."""
    after = time > edge
    steepest, at = slew_rate(time[after], pin[after])
    grid = np.arange(at, time[-1] - SLEW_WINDOW, SLEW_WINDOW / 10)
    values = np.interp(grid, time, pin)
    slopes = (np.interp(grid + SLEW_WINDOW, time, pin) - values) / SLEW_WINDOW
    slowed = np.flatnonzero(slopes <= math.tanh(1) * steepest)
    if len(slowed) == 0:
        raise MeasureError("the bias pin never slows on its way to vdd")
    knee = supply - (values[slowed[0]] + slopes[slowed[0]] * SLEW_WINDOW / 2)
    if knee <= 0:
        raise MeasureError(f"the bias pin slows {-knee * 1e3:.0f} mV above vdd")
    return steepest, float(knee)


def n1_park(time, n1, vout, start, supply, level):
    """Time constant of the park of n1 and the pull of vout's fall on it,
    per volt, from START: the least-squares fit of
    dF/dt = -F / park_n1 - coupling dvout/dt with F = (vdd - n1) / (vdd - level),
    until F has fallen to PARK_SPAN[1]."""
    grid, node = resample(time, n1, start, time[-1] - start - FIT_STEP)
    fall = (supply - node) / (supply - level)
    done = np.flatnonzero(fall < PARK_SPAN[1])
    stop = done[0] if len(done) else len(grid)
    if stop < 20:
        raise MeasureError("n1 parks before its fit window opens")
    grid, fall = grid[:stop], fall[:stop]
    pull = np.gradient(np.interp(grid, time, vout), grid)
    basis = np.column_stack([-fall, -pull])
    rate, coupling = np.linalg.lstsq(basis, np.gradient(fall, grid), rcond=None)[0]
    if rate <= 0:
        raise MeasureError("n1 does not return to vdd while parked")
    return float(1 / rate), float(coupling)


def mirror_pole(frequency, loop, mirror):
    """Time constant of the mirror's pole from MIRROR, nd over the gate of M1,
    with the loop gain LOOP, over MIRROR_SPAN: the least-squares fit of
    a / (1 + s tau) + b s tau / (1 + s tau) + c LOOP over the grid of time
    constants. b carries M1's gate-drain capacitance onto nd, and c the share
    of vout that reaches nd through n1 and the tail."""
    inside = (frequency >= MIRROR_SPAN[0]) & (frequency <= MIRROR_SPAN[1])
    if np.count_nonzero(inside) < 10:
        raise MeasureError("the loop sweep holds too few points for the mirror's pole")
    s = 2j * math.pi * frequency[inside]
    target = mirror[inside]
    weight = 1 / np.abs(target)
    best = None
    for tau in MIRROR_TAUS:
        basis = np.column_stack([1 / (1 + s * tau), s * tau / (1 + s * tau), loop[inside]]) * weight[:, None]
        stacked = np.vstack([basis.real, basis.imag])
        wanted = np.concatenate([(target * weight).real, (target * weight).imag])
        coefficients = np.linalg.lstsq(stacked, wanted, rcond=None)[0]
        error = float(np.sum((stacked @ coefficients - wanted) ** 2))
        if best is None or error < best[0]:
            best = (error, float(tau))
    if best[1] in (MIRROR_TAUS[0], MIRROR_TAUS[-1]):
        pole_mhz = 1e-6 / (2 * math.pi * best[1])
        raise MeasureError(f"the mirror's pole at {pole_mhz:.0f} MHz lies at the edge of its grid")
    return best[1]


def three_pole(crossing_hz, margin_deg, tau_mirror):
    """Unity-gain frequency of the integrator and second pole of the loop
    with the mirror's pole and its zero at twice that frequency, which
    crosses unity at CROSSING_HZ with MARGIN_DEG of phase margin."""
    if crossing_hz <= 0:
        raise MeasureError(f"the loop crosses unity at {crossing_hz:g} Hz")
    if not 0 < margin_deg < 90:
        raise MeasureError(f"a phase margin of {margin_deg:.1f} deg has no second pole")
    crossing = 2 * math.pi * crossing_hz
    doublet = math.atan(crossing * tau_mirror) - math.atan(crossing * tau_mirror / 2)
    rest = 90 - margin_deg - math.degrees(doublet)
    if not 0 < rest < 90:
        raise MeasureError(f"the mirror's pole lags {math.degrees(doublet):.1f} deg at the crossing, so a phase margin "
                           f"of {margin_deg:.1f} deg has no second pole")
    pole = crossing / math.tan(math.radians(rest))
    unity = crossing * math.hypot(1, crossing * tau_mirror) / math.hypot(1, crossing * tau_mirror / 2)
    return unity * math.hypot(1, crossing / pole) / (2 * math.pi), pole / (2 * math.pi)


def ugb_slope(low, high, ratio, tau_mirror):
    """d ln(ugb) / d ln(I) of the integrator from the crossings and phase
    margins LOW and HIGH of loop runs at bias currents RATIO apart."""
    unity_low, _ = three_pole(*low, tau_mirror)
    unity_high, _ = three_pole(*high, tau_mirror)
    return math.log(unity_high / unity_low) / math.log(ratio)


def settled_line(vin, vout):
    """Gain error and offset of vout = (1 + gain_error) vin + offset."""
    if len(vin) < 2 or np.ptp(vin) == 0:
        raise MeasureError("the settled sweep holds fewer than two input levels")
    slope, offset = np.polyfit(vin, vout, 1)
    return float(slope - 1), float(offset)


def agreement_pct(model_s, transistor_s):
    """100 abs(t_model - t_transistor) / t_transistor."""
    if not transistor_s > 0:
        raise MeasureError(f"the transistors' wake-up time is {transistor_s:g} s")
    if not model_s > 0:
        raise MeasureError(f"the model's wake-up time is {model_s:g} s")
    return 100 * abs(model_s - transistor_s) / transistor_s


def mirror_split(levels, bleeders, open_start, balanced):
    """t_mirror, bleed and the pull of n1's fall on nd, from the three runs in
    which nd falls from vdd: with the pair off (the bleeder alone), with M1
    off and M2 taking the whole tail, and with the pair balanced. Each run
    gives the tail time to MEASURE_SHARE of nd's fall and the fall of n1 by
    then, and nd's fall is
    bleeder rate x tail time + pull x n1's fall (+ M1's rate x tail time when balanced).
    t_mirror is the tail time in which half the tail would take nd through
    its whole fall, and the pull is given in the model's states."""
    supply = levels["vdd"]
    swing = supply - levels["nd"]
    fall = MEASURE_SHARE * swing
    (time_off, n1_off), (time_open, n1_open), (time_balanced, n1_balanced) = bleeders, open_start, balanced
    determinant = time_off * n1_open - time_open * n1_off
    if abs(determinant) < 1e-3 * time_off * n1_open:
        raise MeasureError("the runs with the pair off and with M1 off do not tell the bleeder from n1's pull")
    rate = fall * (n1_open - n1_off) / determinant
    pull = fall * (time_off - time_open) / determinant
    half = (fall - pull * n1_balanced) / time_balanced - rate
    if rate <= 0 or half <= 0:
        raise MeasureError(f"nd falls at {rate * 1e-6:.2f} V/us from the bleeder and {half * 1e-6:.2f} V/us from half "
                           "the tail, which cannot both hold")
    return swing / half, rate / half, pull * (supply - levels["n1_on"]) / swing


def conduction_share(time, nd, levels):
    """Share of nd's fall from vdd to its working level at which M3 carries
    the bleeder's current: where nd settles with the pair off."""
    tail = time >= time[-1] - SETTLED_SPAN
    if np.ptp(nd[tail]) > SETTLED_MOVE:
        raise MeasureError(f"nd moves {np.ptp(nd[tail]) * 1e3:.1f} mV in the last {SETTLED_SPAN * 1e9:.0f} ns of the "
                           "run with the pair off, so it has not settled")
    share = (levels["vdd"] - float(nd[-1])) / (levels["vdd"] - levels["nd"])
    if not 0 < share < 1:
        raise MeasureError(f"nd settles at {share:.2f} of its fall with the pair off")
    return share


# readers of the block runs

def read_levels(path):
    """Supply and working levels of nd and n1 at the operating point of model/loop.sp
    point. wrdata after an operating point writes one row, under a scale
    column named after the first vector of the circuit."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) != 2 or lines[0][1:] != LEVEL_COLUMNS or len(lines[1]) != len(lines[0]):
        raise MeasureError(f"{path} is not one operating point of {' '.join(LEVEL_COLUMNS)}")
    try:
        values = [float(field) for field in lines[1][1:]]
    except ValueError:
        raise MeasureError(f"{path} holds a field that is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path} holds a value that is not finite")
    return dict(zip(["vdd", "nd", "n1"], values))


def read_settled(path):
    """Gain error and offset from the settled sweep of model/loop.sp."""
    data = read_table(path, ["v-sweep", "v(vin)", "v(vout)"])
    return settled_line(data[:, 1], data[:, 2])


def read_bias(path):
    """Working level of the bias line at BIAS_CURRENT and the law of the
    mirrored currents against it, from the bias sweep of model/loop.sp."""
    data = read_table(path, ["i-sweep", "v(xdut.xcore.vbn)"])
    current, bias = data[:, 0], data[:, 1]
    if not current[0] < BIAS_CURRENT < current[-1]:
        raise MeasureError(f"the bias sweep from {current[0] * 1e6:.1f} to {current[-1] * 1e6:.1f} uA does not "
                           f"hold {BIAS_CURRENT * 1e6:.0f} uA")
    level = float(np.interp(BIAS_CURRENT, current, bias))
    return level, bias_law(bias, current, level)


def read_loop(path):
    """DC gain in dB, crossing in Hz and phase margin of a loop run of model/loop.sp."""
    data = read_table(path, LOOP_COLUMNS)
    gain_db, ugb_mhz, pm_deg = loop_figures(data[:, 0], data[:, 1] + 1j * data[:, 2])
    return gain_db, ugb_mhz * 1e6, pm_deg


def read_mirror(path):
    """Time constant of the mirror's pole from a loop run of model/loop.sp."""
    data = read_table(path, LOOP_COLUMNS)
    return mirror_pole(data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4])


def mirror_turn_on(time, en, vdd, vbn, nd, n1, level, law, levels):
    """Tail time from the first rising edge of en until nd has covered
    MEASURE_SHARE of its fall, and the fall of n1 from vdd by then."""
    rises, _ = edges(time, en, vdd)
    if len(rises) == 0:
        raise MeasureError("en never rises through vdd/2")
    edge = float(rises[0])
    supply = float(np.median(vdd))
    turn_on = first_crossing(time, nd, supply - MEASURE_SHARE * (supply - levels["nd"]), edge)
    return tail_time(time, vbn, level, law, edge, turn_on), supply - float(np.interp(turn_on, time, n1))


def read_open(path, level, law, levels):
    """From the open start-up of model/start.sp: t_n1, the tail time from the edge until M6
    overtakes the pull of Cc on vout, where the current of the source that
    holds vout turns from drawn to given once n1 is on its way down; n1 at
    that moment, where the model turns M6 on; and nd's fall."""
    time, en, vdd, vbn, nd, n1, held = read_table(path, OPEN_COLUMNS).T
    edge = one_edge(time, en, vdd, rising=True)
    supply = float(np.median(vdd))
    falling = first_crossing(time, n1, supply - START_SHARE * (supply - levels["n1"]), edge)
    drawn = np.flatnonzero((time > falling) & (held < 0))
    if len(drawn) == 0:
        raise MeasureError("Cc never draws current from vout while n1 falls")
    turn_on = first_crossing(time, held, 0.0, float(time[drawn[0]]))
    n1_on = float(np.interp(turn_on, time, n1))
    if not levels["n1"] < n1_on < supply:
        raise MeasureError(f"M6 turns on with n1 at {n1_on:.3f} V, outside its fall from vdd to its working level")
    mirror = mirror_turn_on(time, en, vdd, vbn, nd, n1, level, law, levels)
    return tail_time(time, vbn, level, law, edge, turn_on), n1_on, mirror


def read_bleed(path, level, law, levels):
    """From the start-up with the pair off of model/start.sp: nd's fall, and the share of it
    at which the mirror conducts."""
    time, en, vdd, vbn, nd, n1 = read_table(path, BLEED_COLUMNS).T
    return mirror_turn_on(time, en, vdd, vbn, nd, n1, level, law, levels), conduction_share(time, nd, levels)


def read_balance(path, level, law, levels, source):
    """From the balanced start-up with vout held of model/balance.sp: the landing of the bias
    line from the long park and from the short one, its kick from the ramp
    of vout, and nd's fall. SOURCE is the bias pin's recharge slope and knee."""
    time, en, vdd, vbn, pin, nd, n1, vout = read_table(path, BALANCE_COLUMNS).T
    rises, falls = edges(time, en, vdd)
    if len(rises) != 2 or len(falls) != 1:
        raise MeasureError(f"en rises {len(rises)} and falls {len(falls)} times through vdd/2, expected twice and once")
    constants = (level, float(np.median(vdd)), *source)
    landed = bias_fit(time, vbn, pin, rises, constants)
    kicked = kick_fit(time, vbn, pin, vout, constants, landed)
    return {**landed, **kicked}, mirror_turn_on(time, en, vdd, vbn, nd, n1, level, law, levels)


def read_step(path, level, law, levels, pole):
    """From the reference step and the park after it of model/step.sp: the slew rate referred
    to the working tail, the delays of the switches (vbn at half its level)
    and of vout's park, and the time constants of the park. POLE is the
    second pole in Hz, whose lag the model adds to vout's park."""
    time, en, vout, vdd, vbn, pin, nd, n1 = read_table(path, STEP_COLUMNS).T
    supply = float(np.median(vdd))
    rises, falls = edges(time, en, vdd)
    if len(rises) or len(falls) != 1:
        raise MeasureError(f"en crosses vdd/2 {len(rises) + len(falls)} times, expected one falling edge")
    edge = float(falls[0])

    before = time < edge
    rate = step_slew(time[before], vout[before], n1[before], vbn[before], level, law)

    tau_out, start = exponential_park(time, vout, edge, 0.0)
    delay_out = max(start - edge - 1 / (2 * math.pi * pole), 0.1e-9)
    delay_off = first_crossing(time, vbn, level / 2, edge) - edge
    park_bias, _ = exponential_park(time, vbn, edge, 0.0)
    park_nd, _ = exponential_park(time, nd, edge, supply)
    park_n1, coupling = n1_park(time, n1, vout, edge + delay_off, supply, levels["n1_on"])
    recharge, knee = recharge_fit(time, pin, edge, supply)
    return {"slew_rate": rate, "delay_off": delay_off, "delay_out": delay_out, "tau_out": tau_out,
            "park_bias": park_bias, "park_nd": park_nd, "park_n1": park_n1, "n1_coupling": coupling,
            "recharge": recharge, "recharge_knee": knee}


def read_wakes(path):
    """From the compared run of model/cycle.sp, or the model's of model/model.sp:
    wake-up time and overshoot after the first rising edge of en, and the
    wake-up time after each later rising edge with the off time before it."""
    time, en, vout, vdd = read_table(path, WAKE_COLUMNS).T
    _, falls = edges(time, en, vdd)
    if len(falls) == 0:
        raise MeasureError(f"{path}: en never falls, so the record holds no re-wake")
    first = time <= falls[0]
    t_wake, overshoot = wake_time(time[first], en[first], vout[first], vdd[first], hold=HOLD)
    later = [(cycle.off, cycle.wake) for cycle in settled_cycles(time, en, vout, vdd, path)[1:]]
    return t_wake, overshoot, later


def settled_cycles(time, en, vout, vdd, where):
    """Every on period of a compared run, each settled by its end. WHERE
    names the record in messages."""
    found = cycles(time, en, vout, float(np.median(vdd)) / 2, hold=HOLD)
    if len(found) < 2:
        raise MeasureError(f"{where}: en rises {len(found)} times, so the record holds no re-wake")
    for number, cycle in enumerate(found, start=1):
        if cycle.wake is None:
            raise MeasureError(f"{where}: vout does not settle in on period {number}")
    return found


def off_figures(time, en, vout, vdd, where="the record"):
    """The off time of each re-wake of the compared sequence, the dip of vout
    below its level from the falling edge until it is back in the band and
    the overshoot above that level after the rising edge, and the largest
    rise of vout above the level within EDGE_SPAN of any falling edge. The
    level is vout's just before en falls."""
    found = settled_cycles(time, en, vout, vdd, where)
    offs = [cycle.off for cycle in found[1:]]
    wrong = [abs(off - expected) > OFF_TOLERANCE for off, expected in zip(offs, OFF_TIMES)]
    if len(offs) != len(OFF_TIMES) or any(wrong):
        listed = ", ".join(f"{off * 1e9:.1f}" for off in offs)
        expected = ", ".join(f"{off * 1e9:.0f}" for off in OFF_TIMES)
        raise MeasureError(f"{where}: en is low for {listed} ns before the re-wakes, expected {expected} ns")

    rewakes, steps = [], []
    for cycle in found[1:]:
        fall = cycle.edge - cycle.off
        level = float(np.interp(fall - GUARD, time, vout))
        _, after = window(time, vout, cycle.edge, cycle.end - GUARD)
        _, early = window(time, vout, fall, min(fall + EDGE_SPAN, cycle.edge))
        rewakes.append((cycle.off, cycle.dip, float(np.max(after)) - level))
        steps.append(float(np.max(early)) - level)
    return rewakes, max(steps)


def read_rewakes(path):
    """off_figures() of the transistors' compared run of model/cycle.sp."""
    return off_figures(*read_table(path, WAKE_COLUMNS).T, where=path)
