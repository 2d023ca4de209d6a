"""Wake-up time and overshoot of navbuf from the wake bench's wake.dat."""

import sys

import numpy as np

from wrdata import MeasureError, data_path, read_table

COLUMNS = ["time", "v(en)", "v(vout)", "v(vdd)"]
BAND = 1e-3
# inner band of the settling tail
TAIL_BAND = 0.5e-3
# least settled stretch after the last exit
HOLD = 1e-6


def rising_edge(time, signal, threshold):
    """Time of the one rising crossing of THRESHOLD, linearly interpolated."""
    above = signal >= threshold
    rises = np.flatnonzero(~above[:-1] & above[1:])
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if len(rises) == 0:
        raise MeasureError("en never rises through vdd/2")
    if len(rises) > 1 or len(falls) > 0:
        raise MeasureError(f"en crosses vdd/2 {len(rises) + len(falls)} times, expected one rising edge")
    i = rises[0]
    share = (threshold - signal[i]) / (signal[i + 1] - signal[i])
    return time[i] + share * (time[i + 1] - time[i])


def last_exit(time, signal, final, band):
    """Time at which SIGNAL last leaves the band of +-BAND around FINAL."""
    deviation = np.abs(signal - final)
    outside = np.flatnonzero(deviation > band)
    if len(outside) == 0:
        return None
    i = outside[-1]
    if i == len(signal) - 1:
        return time[-1]
    share = (deviation[i] - band) / (deviation[i] - deviation[i + 1])
    return time[i] + share * (time[i + 1] - time[i])


def settled_exit(time, vout, band, hold, event):
    """Last exit of VOUT from the band of +-BAND around its value at the end
    of the record, which must come at least HOLD before the end. EVENT names
    what a record without any exit failed to show."""
    exit_time = last_exit(time, vout, vout[-1], band)
    if exit_time is None:
        raise MeasureError(f"vout never leaves the band around its final value, so no {event} was seen")
    if time[-1] - exit_time < hold:
        raise MeasureError(
            f"vout is not settled: it leaves the band {(time[-1] - exit_time) * 1e9:.0f} ns before the end, "
            f"less than the {hold * 1e9:.0f} ns that the final value needs")
    return exit_time


def wake_time(time, en, vout, vdd, band=BAND, hold=HOLD):
    """Seconds from en crossing vdd/2 to the last exit of vout from the band
    around its value at the end of the run, and the peak of vout above that
    value after the edge in volts."""
    supply = float(np.median(vdd))
    if supply <= 0:
        raise MeasureError(f"supply reads {supply:g} V")
    edge = rising_edge(time, en, supply / 2)

    after = time >= edge
    if not np.any(after[:-1]):
        raise MeasureError("the run ends at the enable edge")
    exit_time = settled_exit(time[after], vout[after], band, hold, "wake-up")
    overshoot = float(np.max(vout[after]) - vout[-1])
    return exit_time - edge, overshoot


def tail_time(time, en, vout, vdd, band=BAND, inner=TAIL_BAND, hold=HOLD):
    """Seconds from the last exit of vout from the band of +-BAND around its
    final value to its last exit from the band of +-INNER."""
    outer, _ = wake_time(time, en, vout, vdd, band, hold)
    tight, _ = wake_time(time, en, vout, vdd, inner, hold)
    return tight - outer


def main(argv):
    try:
        data = read_table(data_path(argv, "wake.dat"), COLUMNS)
        seconds, overshoot = wake_time(*data.T)
        tail = tail_time(*data.T)
    except MeasureError as error:
        print(f"wake.py: {error}", file=sys.stderr)
        return 1
    print(f"t_wake_ns = {seconds * 1e9:.6g}")
    print(f"tail_ns = {tail * 1e9:.6g}")
    print(f"overshoot_mv = {overshoot * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
