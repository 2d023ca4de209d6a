"""Supply rejection of navbuf from the psrr bench's psrr.dat."""

import sys

import numpy as np

from wrdata import MeasureError, data_path, read_table

COLUMNS = ["frequency", "gain", "gain"]
LOW_HZ = 1.0
HIGH_HZ = 100e6
SPOTS = {"1meg": 1e6, "10meg": 10e6, "100meg": 100e6}


def rejection_db(frequency, gain):
    """20 log10 |v(vdd)/v(vout)| at each frequency, from the gain vout/vdd."""
    if np.any(frequency <= 0):
        raise MeasureError("frequency column holds values that are not positive")
    if np.any(gain == 0):
        raise MeasureError("the supply gain is exactly zero at some frequency")
    return -20 * np.log10(np.abs(gain))


def psrr_figures(frequency, gain):
    """Rejection at the lowest frequency, at each spot, and the least over the
    band with its frequency, in dB and Hz."""
    if frequency[0] > LOW_HZ * 1.001 or frequency[-1] < HIGH_HZ * 0.999:
        raise MeasureError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not span {LOW_HZ:g} Hz to {HIGH_HZ:g} Hz")
    psrr = rejection_db(frequency, gain)
    spots = {name: float(np.interp(np.log(hz), np.log(frequency), psrr)) for name, hz in SPOTS.items()}
    inside = frequency <= HIGH_HZ * 1.001
    least = int(np.argmin(np.where(inside, psrr, np.inf)))
    return float(psrr[0]), spots, float(psrr[least]), float(frequency[least])


def main(argv):
    try:
        data = read_table(data_path(argv, "psrr.dat"), COLUMNS)
        dc, spots, least, at = psrr_figures(data[:, 0], data[:, 1] + 1j * data[:, 2])
    except MeasureError as error:
        print(f"psrr.py: {error}", file=sys.stderr)
        return 1
    print(f"psrr_dc_db = {dc:.6g}")
    for name, value in spots.items():
        print(f"psrr_{name}_db = {value:.6g}")
    print(f"psrr_min_db = {least:.6g}")
    print(f"psrr_min_mhz = {at / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
