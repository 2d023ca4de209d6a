"""Output noise of navbuf from the noise bench's noise.dat, and the check that
the bench's lone rppd segment shows its thermal noise."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from wrdata import MeasureError, data_path, printed_in, read_table

COLUMNS = ["frequency", "onoise_spectrum"]
LOW_HZ = 1e3
HIGH_HZ = 1e9
SPOT_HZ = 1e6
# measured over expected squared density of the rppd segment
RPPD_RATIO = (0.9, 1.1)


def integrated_rms(frequency, density, low=LOW_HZ, high=HIGH_HZ):
    """RMS of a noise density in V/rtHz from LOW to HIGH. The square is
    integrated over log frequency, which is exact for any power law between
    points."""
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise MeasureError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not span {low:g} to {high:g} Hz")
    if np.any(density < 0):
        raise MeasureError("the noise density holds negative values")
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    log_frequency = np.log(frequency[inside])
    power = density[inside] ** 2 * frequency[inside]
    return float(np.sqrt(np.sum(np.diff(log_frequency) * (power[1:] + power[:-1]) / 2)))


def spot_density(frequency, density, at=SPOT_HZ):
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"the sweep does not hold {at:g} Hz")
    if np.any(density <= 0):
        raise MeasureError("the noise density is not positive everywhere")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def rppd_ratio(log_path):
    """rppd_noise_ratio from the deck's log, which must lie within RPPD_RATIO."""
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {log_path}: {error.strerror}") from None
    if re.search(r"using klu", text, re.IGNORECASE):
        raise MeasureError(f"{log_path}: the run used KLU, whose noise analysis is wrong; use the sparse solver")
    ratio = printed_in(log_path, text, "rppd_noise_ratio")
    if not RPPD_RATIO[0] <= ratio <= RPPD_RATIO[1]:
        raise MeasureError(f"the rppd segment shows {ratio:.3g} of its thermal noise power, so the resistor noise is not modelled")
    return ratio


def main(argv):
    try:
        path = Path(data_path(argv, "noise.dat"))
        data = read_table(path, COLUMNS)
        frequency, density = data[:, 0], data[:, 1]
        total = integrated_rms(frequency, density)
        spot = spot_density(frequency, density)
        log = Path(argv[2]) if len(argv) > 2 else Path(os.environ.get("SIGNOFF_DIR", path.parent)) / "run.log"
        ratio = rppd_ratio(log)
    except MeasureError as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    print(f"noise_uv = {total * 1e6:.6g}")
    print(f"density_1meg_nv = {spot * 1e9:.6g}")
    print(f"rppd_ratio = {ratio:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
