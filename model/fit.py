"""Fits of the model's parameters to block runs of the transistors, and the
comparison of wake-up times."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))

from loop import loop_figures  # noqa: E402
from wake import rising_edge, wake_time  # noqa: E402
from wrdata import MeasureError, read_table  # noqa: E402

# 1 - 1/e of a first-order step
SETTLED_SHARE = 1 - math.exp(-1)
# share of the fall of nd at which the mirror counts as conducting, one
# constant for every corner, chosen for the least worst agreement over them
MIRROR_SHARE = 0.25
# rise of vout that marks the end of the n1 fall
START_RISE = 0.05
# secant over which the slew rate is taken
SLEW_WINDOW = 2e-9
# time constants tried for the recovery of the bias line
KICK_TAUS = np.geomspace(2e-9, 500e-9, 120)
# resampling step of the kick fit, and how long before the start delay it begins
KICK_STEP = 0.1e-9
KICK_LEAD = 3e-9
# the tail fit starts TAIL_LAG after the last exit from TAIL_BAND
TAIL_BAND = 3e-3
TAIL_LAG = 10e-9


def share_time(time, signal, start, share):
    """Time from START until SIGNAL first covers SHARE of its step from its
    value at START to its value at the end of the record."""
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the step at {start * 1e9:.1f} ns lies outside the record")
    initial = np.interp(start, time, signal)
    final = signal[-1]
    if final == initial:
        raise MeasureError("the signal does not step")
    after = time > start
    covered = (signal[after] - initial) / (final - initial)
    reached = np.flatnonzero(covered >= share)
    if len(reached) == 0:
        raise MeasureError(f"the signal never covers {share:.2f} of its step")
    i = reached[0]
    times = time[after]
    if i == 0:
        return times[0] - start
    part = (share - covered[i - 1]) / (covered[i] - covered[i - 1])
    return times[i - 1] + part * (times[i] - times[i - 1]) - start


def step_time_constant(time, signal, start):
    """Time from START until SIGNAL first covers 1 - 1/e of its step."""
    return share_time(time, signal, start, SETTLED_SHARE)


def rise_delay(time, signal, start, rise=START_RISE):
    """Time from START until SIGNAL first stands RISE above its value at START."""
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the edge at {start * 1e9:.1f} ns lies outside the record")
    level = np.interp(start, time, signal) + rise
    after = np.flatnonzero(time > start)
    above = np.flatnonzero(signal[after] >= level)
    if len(above) == 0:
        raise MeasureError(f"the signal never rises {rise * 1e3:.0f} mV after the edge")
    i = after[above[0]]
    if time[i - 1] <= start:
        return time[i] - start
    part = (level - signal[i - 1]) / (signal[i] - signal[i - 1])
    return time[i - 1] + part * (time[i] - time[i - 1]) - start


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


def high_pass(time, signal, tau):
    """SIGNAL through s tau / (1 + s tau), starting from zero."""
    decay = np.exp(-np.diff(time) / tau)
    steps = np.diff(signal)
    out = np.zeros_like(signal)
    for i in range(len(steps)):
        out[i + 1] = out[i] * decay[i] + steps[i]
    return out


def kick_fit(time, bias, vout, start):
    """Coupling of vout into the bias line after START: the gain and time
    constant of bias - bias_end = kick * high_pass(vout, tau) + constant,
    fitted by least squares over the time constants in KICK_TAUS."""
    if not time[0] <= start < time[-1] - 10 * KICK_STEP:
        raise MeasureError(f"the kick fit window at {start * 1e9:.1f} ns lies outside the record")
    grid = np.arange(start, time[-1], KICK_STEP)
    deviation = np.interp(grid, time, bias) - bias[-1]
    swing = np.interp(grid, time, vout)
    if np.ptp(swing) < 0.05:
        raise MeasureError("vout does not move in the kick fit window")
    best = None
    for tau in KICK_TAUS:
        basis = np.column_stack([high_pass(grid, swing, tau), np.ones_like(grid)])
        coefficients, residual, _, _ = np.linalg.lstsq(basis, deviation, rcond=None)
        error = float(np.sum((basis @ coefficients - deviation) ** 2))
        if best is None or error < best[0]:
            best = (error, float(coefficients[0]), float(tau))
    return best[1], best[2]


def preset_fit(time, bias, vout, edge, start, tau):
    """Kick of vout into the bias line and the excess of the preset at the
    enable EDGE, from bias - bias_end = kick high_pass(vout, tau) + preset
    exp(-(t - EDGE) / tau) + constant, fitted by least squares after START."""
    if not time[0] <= edge <= start < time[-1] - 10 * KICK_STEP:
        raise MeasureError(f"the preset fit window at {start * 1e9:.1f} ns lies outside the record")
    grid = np.arange(start, time[-1], KICK_STEP)
    swing = np.interp(grid, time, vout)
    if np.ptp(swing) < 0.05:
        raise MeasureError("vout does not move in the preset fit window")
    deviation = np.interp(grid, time, bias) - bias[-1]
    basis = np.column_stack([high_pass(grid, swing, tau), np.exp(-(grid - edge) / tau), np.ones_like(grid)])
    kick, preset, _ = np.linalg.lstsq(basis, deviation, rcond=None)[0]
    return float(kick), float(preset)


def bias_slope(bias, current):
    """d ln(I) / d bias in 1/V, from settled runs at several bias currents."""
    if len(bias) < 2 or np.ptp(bias) <= 0:
        raise MeasureError("the bias sweep does not move the bias line")
    if np.any(current <= 0):
        raise MeasureError("the bias sweep holds a current that is not positive")
    return float(np.polyfit(bias, np.log(current), 1)[0])


def tail_gain(time, bias, vout, ugb_hz):
    """Output error per volt on the bias line inside a loop of unity-gain
    frequency UGB_HZ: the gain of vout - vout_end = gain * high_pass(bias -
    bias_end, 1 / (2 pi UGB_HZ)), fitted over the tail that follows the last
    exit from TAIL_BAND, once the ringing has had TAIL_LAG to decay."""
    error = vout - vout[-1]
    outside = np.flatnonzero(np.abs(error) > TAIL_BAND)
    if len(outside) == 0:
        raise MeasureError("vout never steps in the tail fit")
    begin = time[outside[-1]] + TAIL_LAG
    if begin >= time[-1] - 10 * KICK_STEP:
        raise MeasureError("vout settles too late for the tail fit")
    grid = np.arange(time[0], time[-1], KICK_STEP)
    response = high_pass(grid, np.interp(grid, time, bias) - bias[-1], 1 / (2 * math.pi * ugb_hz))
    window = grid >= begin
    basis = response[window]
    if not np.any(basis):
        raise MeasureError("the bias line does not move in the tail fit")
    target = np.interp(grid[window], time, error)
    return float(basis @ target / (basis @ basis))


def two_pole(crossing_hz, margin_deg):
    """Unity-gain frequency of the integrator and second pole of the two-pole
    loop that crosses unity at CROSSING_HZ with MARGIN_DEG of phase margin."""
    if crossing_hz <= 0:
        raise MeasureError(f"the loop crosses unity at {crossing_hz:g} Hz")
    if not 0 < margin_deg < 90:
        raise MeasureError(f"a phase margin of {margin_deg:.1f} deg has no two-pole equivalent")
    pole_hz = crossing_hz / math.tan(math.radians(90 - margin_deg))
    return crossing_hz * math.hypot(1, crossing_hz / pole_hz), pole_hz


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


def read_start(path, tau_kick):
    """From the open-loop start run: the bias time constant, the start delay,
    the kick of vout into the bias line and the excess of the preset."""
    data = read_table(path, ["time", "v(en)", "v(xdut.vbn)", "v(vout)", "v(vdd)"])
    time, en, vbn, vout, vdd = data.T
    edge = rising_edge(time, en, float(np.median(vdd)) / 2)
    delay = rise_delay(time, vout, edge)
    kick, preset = preset_fit(time, vbn, vout, edge, edge + delay - KICK_LEAD, tau_kick)
    return step_time_constant(time, vbn, edge), delay, kick, preset


def read_mirror(path, tau_bias):
    """Time for M1 to discharge nd from vdd, with the pair balanced, less the
    bias time constant that the model adds in front of it."""
    data = read_table(path, ["time", "v(en)", "v(xdut.nd)", "v(vdd)"])
    time, en, nd, vdd = data.T
    edge = rising_edge(time, en, float(np.median(vdd)) / 2)
    return max(share_time(time, nd, edge, MIRROR_SHARE) - tau_bias, 0.1e-9)


def read_park(path):
    """Time constants of vout and of the bias pin after en falls: the clamp
    and the string discharge the load, and the bias source recharges the
    preset."""
    data = read_table(path, ["time", "v(en)", "v(vout)", "v(ibias)", "v(vdd)"])
    time, en, vout, ibias, vdd = data.T
    edge = rising_edge(time, -en, -float(np.median(vdd)) / 2)
    return step_time_constant(time, vout, edge), step_time_constant(time, ibias, edge)


def fill_time_constant(time, bias, edge, charge):
    """Time constant in which the bias current alone fills the bias line,
    from its 1 - 1/e time after an EDGE at which the preset held only CHARGE
    of its full charge: bias = charge + (1 - charge) (1 - exp(-t / tau))."""
    if not 0 <= charge < SETTLED_SHARE:
        raise MeasureError(f"the preset holds {charge:.2f} of its charge, too much to see the bias current fill the line")
    return share_time(time, bias, edge, SETTLED_SHARE) / math.log((1 - charge) / (1 - SETTLED_SHARE))


def read_rewake(path, off, tau_recharge):
    """Fill time constant of the bias line from the run whose enable is low
    for OFF seconds, with the preset recharging in TAU_RECHARGE."""
    data = read_table(path, ["time", "v(en)", "v(xdut.vbn)", "v(vdd)"])
    time, en, vbn, vdd = data.T
    supply = float(np.median(vdd))
    low = np.flatnonzero(en < supply / 2)
    if len(low) == 0:
        raise MeasureError("en never falls through vdd/2")
    edge = rising_edge(time[low[0]:], en[low[0]:], supply / 2)
    return fill_time_constant(time, vbn, edge, 1 - math.exp(-off / tau_recharge))


def read_slew(path, slope, ugb_hz):
    """From the step run in unity gain: the slew rate referred to the settled
    bias line, the output error per volt on the bias line, and the time
    constant in which the bias line recovers from the kick of vout."""
    data = read_table(path, ["time", "v(xdut.vbn)", "v(vout)"])
    time, vbn, vout = data.T
    steepest, at = slew_rate(time, vout)
    referred = steepest / math.exp(slope * (np.interp(at, time, vbn) - vbn[-1]))
    _, tau_kick = kick_fit(time, vbn, vout, at - SLEW_WINDOW)
    return referred, tail_gain(time, vbn, vout, ugb_hz), tau_kick


def read_loop(path):
    """DC gain in dB, crossing in Hz and phase margin of a loop.dat."""
    data = read_table(path, ["frequency", "loop", "loop"])
    gain_db, ugb_mhz, pm_deg = loop_figures(data[:, 0], data[:, 1] + 1j * data[:, 2])
    return gain_db, ugb_mhz * 1e6, pm_deg


def read_settled(path):
    data = read_table(path, ["v-sweep", "v(vin)", "v(vout)"])
    return settled_line(data[:, 1], data[:, 2])


def read_bias(path):
    """Bias-line slope of the mirrored currents, from settled runs at
    several bias currents."""
    data = read_table(path, ["i-sweep", "v(xdut.vbn)"])
    return bias_slope(data[:, 1], data[:, 0])


def read_wake(path):
    """Wake-up time and overshoot of a wake.dat or model.dat."""
    data = read_table(path, ["time", "v(en)", "v(vout)", "v(vdd)"])
    return wake_time(*data.T)


def read_model_start(path):
    """Start delay of the model, measured as on the transistors."""
    data = read_table(path, ["time", "v(en)", "v(vout)", "v(vdd)"])
    time, en, vout, vdd = data.T
    return rise_delay(time, vout, rising_edge(time, en, float(np.median(vdd)) / 2))
