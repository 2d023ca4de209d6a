"""Reader for the tables that ngspice writes with wrdata."""

import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    """A figure that cannot be measured from the data at hand."""


def data_path(argv, name):
    """The file named on the command line, else NAME in $SIGNOFF_DIR."""
    if len(argv) > 1:
        return argv[1]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError(f"no file given and SIGNOFF_DIR is not set, so {name} cannot be found")
    return os.path.join(folder, name)


def read_table(path, columns):
    """Read a table written with wr_singlescale and wr_vecnames.

    COLUMNS lists the header names that must be there, in order. A complex
    vector takes two columns under the same name (real, then imaginary).
    Returns the data as a 2-D float array, one column per header name.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    if not lines:
        raise MeasureError(f"{path} is empty")
    header, rows = lines[0], lines[1:]
    if header != list(columns):
        raise MeasureError(f"{path} has columns {' '.join(header)}, expected {' '.join(columns)}")
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} data rows, too few to measure")

    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path} line {number} has {len(row)} fields, expected {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a field that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: the scale column {header[0]} does not rise strictly")
    return data


def printed_in(path, text, name):
    """The one value that TEXT, read from PATH, prints as NAME = number."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path} prints {name} {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} = {found[0]} is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{path}: {name} = {found[0]} is not finite")
    return value


def report(script, measure):
    """Print the figures of MEASURE() as name = value lines, or its error
    under SCRIPT's name on stderr. Returns the exit status."""
    try:
        figures = measure()
    except MeasureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
