"""Loop gain, unity-gain bandwidth and phase margin from the loop bench's loop.dat."""

import sys

import numpy as np

from wrdata import MeasureError, data_path, read_table

COLUMNS = ["frequency", "loop", "loop"]
LOW_HZ = 10.0


def unity_crossings(frequency, gain):
    """Every crossing of abs(gain) = 1, as (frequency, unwrapped phase in
    degrees, True where the magnitude falls), interpolated on log scales."""
    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_frequency = np.log(frequency)

    above = magnitude > 0
    crossings = []
    for i in np.flatnonzero(above[:-1] != above[1:]):
        share = magnitude[i] / (magnitude[i] - magnitude[i + 1])
        at = np.exp(log_frequency[i] + share * (log_frequency[i + 1] - log_frequency[i]))
        crossings.append((at, phase[i] + share * (phase[i + 1] - phase[i]), bool(above[i])))
    return crossings


def loop_figures(frequency, gain):
    """gain_db at LOW_HZ, the first unity crossing in MHz, and the least phase
    margin over every unity crossing in degrees."""
    if np.any(frequency <= 0):
        raise MeasureError("frequency column holds values that are not positive")
    if not frequency[0] <= LOW_HZ <= frequency[-1]:
        raise MeasureError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not hold {LOW_HZ:g} Hz")
    if np.any(gain == 0):
        raise MeasureError("loop gain is exactly zero at some frequency")

    low = np.interp(np.log(LOW_HZ), np.log(frequency), np.log(np.abs(gain)))
    gain_db = 20 * low / np.log(10)

    if abs(np.angle(gain[0], deg=True)) > 90:
        raise MeasureError(
            f"loop gain at {frequency[0]:g} Hz has phase {np.angle(gain[0], deg=True):.0f} deg, "
            "so the loop is not negative feedback there")
    if abs(gain[0]) <= 1:
        raise MeasureError(f"loop gain at {frequency[0]:g} Hz is {abs(gain[0]):.3g}, not above unity")

    crossings = unity_crossings(frequency, gain)
    falling = [at for at, _, falls in crossings if falls]
    if not falling:
        raise MeasureError(f"abs(T) does not fall through 1 below {frequency[-1]:g} Hz")
    ugb_hz = falling[0]
    pm_deg = min(180 + phase for _, phase, _ in crossings)
    return gain_db, ugb_hz / 1e6, pm_deg


def main(argv):
    try:
        data = read_table(data_path(argv, "loop.dat"), COLUMNS)
        gain_db, ugb_mhz, pm_deg = loop_figures(data[:, 0], data[:, 1] + 1j * data[:, 2])
    except MeasureError as error:
        print(f"loop.py: {error}", file=sys.stderr)
        return 1
    print(f"gain_db = {gain_db:.6g}")
    print(f"ugb_mhz = {ugb_mhz:.6g}")
    print(f"pm_deg = {pm_deg:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
