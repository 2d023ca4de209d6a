"""Burst-mode record of the navbuf model: wake-up after every rising edge of
en over a long fixed-seed sequence of on and off times.

usage: python3 model/burst.py [--bench] FIGURES CORNER VREF

FIGURES is a model-bench output (a file of "name = value" lines, or a run
folder holding command.log). The run is written to build/burst/CORNER_vref_VREF.
With --bench the model runs the sequence of tb/burst.sp instead, into
build/burst/CORNER_vref_VREF_bench, and prints the wake-up after each edge."""

import math
import re
import shutil
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))

from records import cycles  # noqa: E402
from spice import PARAMETERS, RunError, compile_model, simulate  # noqa: E402
from wrdata import MeasureError, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "navbuf.toml"
OUTPUT = ROOT / "build" / "burst"

# figure of the model bench: parameter of navbuf_model, scale
FIGURES = {figure: (name, 1 / scale) for name, (figure, scale) in PARAMETERS.items()}
POSITIVE = {"delay_on", "delay_off", "delay_out", "vbn", "share", "tau_bias", "diode_slope", "kick_swing", "recharge",
            "recharge_knee", "t_n1", "n1_working", "park_n1", "mirror_share", "t_mirror", "tau_mirror", "slew_rate", "ugb", "fp2",
            "tau_out", "park_bias", "park_nd"}
NON_NEGATIVE = {"bias_slope", "bleed", "kick", "ugb_slope"}

# Upstream bursts in a burst-mode optical link last a few us and follow each
# other after guard times of tens of ns or idle gaps of several us. On times
# are drawn uniform over 1 to 10 us, and off times log-uniform over 10 ns to
# 5 us so that the short gaps, where the preset is only partly recharged, are
# drawn as often as the long ones.
SEED = 20250
CYCLES = 1000
ON_RANGE = (1e-6, 10e-6)
OFF_RANGE = (10e-9, 5e-6)
EDGE = 0.2e-9
LEAD = 50e-9
# each run after the first repeats the last on and off period of the one
# before it, so that its first measured edge follows the drawn off time
CHUNK = 25
# tb/burst.sp: on for 1 us from the parked state, then off for each of these
# before a further 1 us on
BENCH_ON = 1e-6
BENCH_OFF = (10e-9, 20e-9, 100e-9, 1e-6)
STEP = 0.5e-9
# the 1 mV band is 0.1% of vout, so the default reltol is too coarse
RELTOL = 1e-5
TIMEOUT = 900
RUN_NAME = re.compile(r"^(\w+)_vref_([0-9]+(?:\.[0-9]+)?)$")
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class BurstError(Exception):
    """A record that cannot be made."""


def read_figures(path):
    """navbuf_model parameters from a model-bench output."""
    path = Path(path)
    if path.is_dir():
        path = path / "command.log"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BurstError(f"cannot read {path}: {error.strerror}") from None

    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise BurstError(f"{path} line {number}: {name} reads '{field}', not a number") from None
        if not math.isfinite(value):
            raise BurstError(f"{path} line {number}: {name} is not finite")
        if name in found and found[name] != value:
            raise BurstError(f"{path} gives {name} twice, as {found[name]:g} and {value:g}")
        found[name] = value

    if not found:
        first = next((line.strip() for line in text.splitlines() if line.strip()), "")
        raise BurstError(f"{path} holds no model-bench figures; it begins '{first[:120]}'")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BurstError(f"{path} lacks {', '.join(missing)}; the model needs all of {', '.join(FIGURES)}")
    parameters = {}
    for name, (parameter, scale) in FIGURES.items():
        parameters[parameter] = found[name] * scale
        if parameter in POSITIVE and parameters[parameter] <= 0:
            raise BurstError(f"{path}: {name} must be positive, reads {found[name]:g}")
        if parameter in NON_NEGATIVE and parameters[parameter] < 0:
            raise BurstError(f"{path}: {name} must not be negative, reads {found[name]:g}")
    return parameters


def corner_supply(name, config=CONFIG):
    """vdd of corner NAME in the configuration and the files it includes."""
    corners = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        try:
            with open(path, "rb") as handle:
                table = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise BurstError(f"cannot read {path}: {error}") from None
        include = table.get("include", [])
        pending.extend(ROOT / item for item in ([include] if isinstance(include, str) else include))
        for corner in table.get("corner", []):
            corners[corner["name"]] = float(corner["vdd"])
    if name not in corners:
        raise BurstError(f"corner {name} is not in {config}; known: {', '.join(sorted(corners))}")
    return corners[name]


def draw_sequence(count=CYCLES, seed=SEED):
    """On and off times in seconds, rounded to 1 ps. Cycle i is on for on[i]
    and then off for off[i]; the record starts parked."""
    generator = np.random.default_rng(seed)
    on = generator.uniform(*ON_RANGE, count)
    off = np.exp(generator.uniform(math.log(OFF_RANGE[0]), math.log(OFF_RANGE[1]), count))
    return np.round(on, 12), np.round(off, 12)


def bench_sequence():
    """The on and off times of tb/burst.sp. The last off time only sets where
    the record ends."""
    off = [*BENCH_OFF, BENCH_OFF[-1]]
    return np.full(len(off), BENCH_ON), np.array(off)


def enable_pwl(on, off, supply):
    """PWL points of en, low for LEAD and then the given periods."""
    points = [(0.0, 0.0)]
    now = LEAD
    for high, low in zip(on, off):
        points += [(now, 0.0), (now + EDGE, supply), (now + high, supply), (now + high + EDGE, 0.0)]
        now += high + low
    return points, now


def write_deck(path, points, stop, parameters, supply, vref):
    pairs = [f"{time:.12g} {level:.6g}" for time, level in points]
    rows = [" ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    enable = "\n+ ".join(rows)
    model = " ".join(f"{name}={value:.6e}" for name, value in parameters.items())
    text = f"""navbuf model burst record, {path.stem}

.option method=gear reltol={RELTOL:g}
vdd vdd 0 {supply:g}
vss vss 0 0
vref vin 0 {vref:g}
ven en 0 pwl({enable})

* the model drives vout as an ideal source and draws nothing from vin, so the
* string, the load capacitor and the source resistance are left out
nbuf vdd vss en vin vout navbuf_model
.model navbuf_model navbuf_model {model}

.control
pre_osdi navbuf.osdi
set num_threads=1
save v(en) v(vout) v(vdd)
tran {STEP:g} {stop:.12g} 0 {STEP:g}

* steps near an edge late in the record are finer than the default 9 digits
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata {path.with_suffix(".dat").name} v(en) v(vout) v(vdd)
.endc
.end
"""
    path.write_text(text)


def measure(path, expected):
    """Wake-up times in seconds (None where unsettled) of the on periods in a
    chunk's data, which must hold exactly EXPECTED of them."""
    time, en, vout, vdd = read_table(path, ["time", "v(en)", "v(vout)", "v(vdd)"]).T
    found = cycles(time, en, vout, float(np.median(vdd)) / 2)
    if len(found) != expected:
        raise BurstError(f"{path.name} holds {len(found)} on periods, expected {expected}")
    return [cycle.wake for cycle in found]


def summarise(wakes):
    """Worst wake-up time, its cycle (counted from 1) and the cycles that
    ended before vout settled."""
    unsettled = [number for number, wake in enumerate(wakes, start=1) if wake is None]
    settled = [wake for wake in wakes if wake is not None]
    if not settled:
        raise BurstError("vout settled in no on period")
    worst = max(settled)
    return worst, wakes.index(worst) + 1, unsettled


def check_source(figures, corner, vref):
    """A model-bench run folder is named CORNER_vref_VREF, and a copy of its
    command.log may carry the same name; either must match the corner and
    vref asked for."""
    path = Path(figures)
    match = RUN_NAME.match(path.name if path.is_dir() else path.stem)
    if match and (match.group(1) != corner or float(match.group(2)) != vref):
        raise BurstError(f"{path} is from a run at {match.group(1)} with vref {match.group(2)}, "
                         f"not {corner} with vref {vref:g}")


def run(figures, corner, vref, bench=False):
    check_source(figures, corner, vref)
    parameters = read_figures(figures)
    supply = corner_supply(corner)
    on, off = bench_sequence() if bench else draw_sequence()
    count = len(on)

    folder = OUTPUT / f"{corner}_vref_{vref:g}{'_bench' if bench else ''}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    compile_model(folder)

    wakes = []
    for start in range(0, count, CHUNK):
        stop = min(start + CHUNK, count)
        first = max(start - 1, 0)
        points, end = enable_pwl(on[first:stop], off[first:stop], supply)
        deck = folder / f"chunk{start // CHUNK:02d}.sp"
        write_deck(deck, points, end - off[stop - 1] + 20e-9, parameters, supply, vref)
        simulate(folder, deck, TIMEOUT)
        # a chunk's data runs to tens of MB, so only its deck and log are kept
        measured = measure(deck.with_suffix(".dat"), stop - first)
        deck.with_suffix(".dat").unlink()
        wakes += measured[start - first:]

    with open(folder / "cycles.csv", "w") as handle:
        handle.write("cycle,off_before_ns,on_ns,wake_ns\n")
        for number, wake in enumerate(wakes, start=1):
            before = f"{off[number - 2] * 1e9:.3f}" if number > 1 else ""
            value = f"{wake * 1e9:.3f}" if wake is not None else "unsettled"
            handle.write(f"{number},{before},{on[number - 1] * 1e9:.3f},{value}\n")

    worst, cycle, unsettled = summarise(wakes)
    print(f"cycles = {len(wakes)}")
    if bench:
        for number, wake in enumerate(wakes, start=1):
            if number > 1:
                print(f"off{number}_ns = {off[number - 2] * 1e9:.6g}")
            if wake is not None:
                print(f"wake{number}_ns = {wake * 1e9:.6g}")
    print(f"worst_wake_ns = {worst * 1e9:.6g}")
    print(f"worst_cycle = {cycle}")
    if cycle > 1:
        print(f"worst_off_ns = {off[cycle - 2] * 1e9:.6g}")
    print(f"median_wake_ns = {np.median([wake for wake in wakes if wake is not None]) * 1e9:.6g}")
    print(f"unsettled = {len(unsettled)}")
    for number in unsettled:
        print(f"cycle {number} ended before vout settled (on {on[number - 1] * 1e6:.3f} us)")
    print(f"run folder: {folder}", file=sys.stderr)


def main(argv):
    arguments = argv[1:]
    bench = "--bench" in arguments
    arguments = [argument for argument in arguments if argument != "--bench"]
    if len(arguments) != 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    figures, corner, level = arguments
    try:
        vref = float(level)
    except ValueError:
        print(f"burst.py: vref reads '{level}', not a number", file=sys.stderr)
        return 2
    try:
        run(figures, corner, vref, bench)
    except (BurstError, RunError, MeasureError) as error:
        print(f"burst.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
