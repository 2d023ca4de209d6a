"""Datasheet plots of navbuf from the run folders of signoff sim."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))

from loop import COLUMNS as LOOP_COLUMNS, loop_figures  # noqa: E402
from records import crossings  # noqa: E402
from wake import COLUMNS as WAKE_COLUMNS  # noqa: E402
from wrdata import MeasureError, printed_in, read_table  # noqa: E402

LOOP_DIR = ROOT / "build/signoff/navbuf.sim.loop/spec/loop"
OFFSET_DIR = ROOT / "build/signoff/navbuf.sim.offset/spec/offset"
MODEL_DIR = ROOT / "build/signoff/navbuf.sim.model/spec/model"
LIMITS = ROOT / "signoff/navbuf.limits.toml"

LIMIT_BYTES = 200_000
DPI = 100

BOUNDS = ("fast_cold_rw_cb", "slow_hot_rb_cw")
LOADS = ("2p", "4p", "6p", "8p", "10p")
VREFS = ("0.8", "0.9")
SAMPLES = 30
WAKE_CORNERS = ("tt", "slow_cold_bcs", "fast_hot")
WAKE_WINDOW_NS = (-10, 150)
PLOTS = ("loop", "pm_load", "offset", "wake")


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def run_folder(base, corner, **params):
    """The run folder of CORNER at exactly PARAMS (names and values as signoff writes them)."""
    base = Path(base)
    if not base.is_dir():
        raise MeasureError(f"{base}: no such folder")
    found = []
    for folder in base.iterdir():
        if not folder.is_dir() or not folder.name.startswith(corner + "_"):
            continue
        words = folder.name[len(corner) + 1:].split("_")
        if len(words) % 2 == 0 and dict(zip(words[::2], words[1::2])) == params:
            found.append(folder)
    wanted = " ".join(f"{name}={value}" for name, value in params.items())
    if not found:
        raise MeasureError(f"{base} holds no run folder of {corner} at {wanted}")
    if len(found) > 1:
        raise MeasureError(f"{base} holds {len(found)} run folders of {corner} at {wanted}")
    return found[0]


def printed(path, name):
    """The one value that a run's log prints as NAME = number."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    return printed_in(path, text, name)


def limit(row, bound):
    try:
        with open(LIMITS, "rb") as handle:
            rows = {spec["name"]: spec for spec in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read {LIMITS}: {error}") from None
    if bound not in rows.get(row, {}):
        raise MeasureError(f"{LIMITS} gives no {bound} for row {row}")
    return rows[row][bound]


def netlist(folder):
    """Which navbuf netlist a run used, from the cells that signoff wrote into its folder."""
    try:
        lines = (Path(folder) / "cells.spice").read_text().splitlines()
    except OSError:
        return "netlist not recorded"
    if any(line.startswith("* navbuf, extracted") for line in lines):
        return "extracted"
    if "* navbuf" in lines:
        return "schematic"
    return "netlist not recorded"


def save(figure, png, dpi=DPI, limit=LIMIT_BYTES):
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=dpi)
    size = png.stat().st_size
    if size >= limit:
        png.unlink()
        raise MeasureError(f"{png} came out at {size} bytes, over the {limit} byte limit")
    return size


def picofarads(load):
    return f"{load[:-1]} pF"


# loop gain

def read_loop(folder):
    path = folder / "loop.dat"
    data = read_table(path, LOOP_COLUMNS)
    frequency, gain = data[:, 0], data[:, 1] + 1j * data[:, 2]
    try:
        _, ugb_mhz, pm_deg = loop_figures(frequency, gain)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return frequency, gain, ugb_mhz, pm_deg


def plot_loop(base, png):
    figure = Figure(figsize=(7, 6))
    magnitude_axes, phase_axes = figure.subplots(2, 1, sharex=True)
    folders = []
    for corner, colour in zip(BOUNDS, ("C0", "C3")):
        for load, style in (("2p", "--"), ("10p", "-")):
            folder = run_folder(base, corner, cload=load, vref="0.9")
            frequency, gain, ugb_mhz, pm_deg = read_loop(folder)
            folders.append(folder)
            label = f"{corner}, {picofarads(load)}: PM {pm_deg:.1f} deg, UGB {ugb_mhz:.1f} MHz"
            magnitude_axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour, linestyle=style, label=label)
            phase_axes.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=colour, linestyle=style)

    magnitude_axes.axhline(0, color="grey", linewidth=0.8)
    phase_axes.axhline(-180, color="grey", linewidth=0.8)
    magnitude_axes.set_title("navbuf loop gain, vref 0.9 V")
    magnitude_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (magnitude_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    magnitude_axes.legend(fontsize="small", loc="lower left")
    figure.tight_layout()
    return save(figure, png), folders, [folder.name for folder in folders]


# phase margin against load

def phase_margins(base):
    """Phase margin in degrees by (corner, load, vref), with the folders read."""
    margins, folders = {}, []
    for corner in BOUNDS + ("tt",):
        for load in LOADS:
            for vref in VREFS:
                folder = run_folder(base, corner, cload=load, vref=vref)
                margins[corner, load, vref] = read_loop(folder)[3]
                folders.append(folder)
    return margins, folders


def plot_pm_load(base, png):
    margins, folders = phase_margins(base)
    loads = [float(load[:-1]) for load in LOADS]
    minimum = limit("phase_margin", "min")

    figure = Figure(figsize=(6, 4))
    axes = figure.subplots()
    for corner in BOUNDS + ("tt",):
        worst = [min(margins[corner, load, vref] for vref in VREFS) for load in LOADS]
        axes.plot(loads, worst, marker="o", label=corner)
    axes.axhline(minimum, color="grey", linestyle="--", label=f"limit, {minimum:g} deg")

    axes.set_title("navbuf phase margin against load")
    axes.set_xlabel("load capacitance (pF)")
    axes.set_ylabel("phase margin (deg)")
    axes.set_xticks(loads)
    axes.set_ylim(bottom=minimum - 5)
    axes.grid(True, linewidth=0.3)
    axes.legend(title="worse of vref 0.8 and 0.9 V", fontsize="small", title_fontsize="small")
    figure.tight_layout()

    notes = []
    for load in LOADS:
        corner, vref = min(((corner, vref) for corner in BOUNDS + ("tt",) for vref in VREFS),
                           key=lambda where: margins[where[0], load, where[1]])
        notes.append(f"{corner}_cload_{load}_vref_{vref}: least phase margin at {picofarads(load)}, "
                     f"{margins[corner, load, vref]:.1f} deg")
    return save(figure, png), folders, notes


# offset

def offset_samples(base, count=SAMPLES):
    folders = [run_folder(base, "tt", vref="0.9", sample=str(number)) for number in range(1, count + 1)]
    return np.array([printed(folder / "run.log", "vos_mv") for folder in folders]), folders


def check_sigma(base, sigma):
    """Compare with the sigma that signoff wrote beside the folders, where it has one, so that
    the plot cannot mix samples of two runs."""
    path = Path(base).parent / "values.csv"
    if not path.is_file():
        return
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") == "offset_sigma" and row.get("where", "").startswith("tt vref=0.9,"):
                if not np.isclose(float(row["value"]), sigma, rtol=1e-6):
                    raise MeasureError(
                        f"{path} gives sigma {float(row['value']):.4g} mV at tt vref=0.9, "
                        f"the run folders {sigma:.4g} mV, so they are from different runs")


def plot_offset(base, png, count=SAMPLES):
    values, folders = offset_samples(base, count)
    sigma = float(np.std(values, ddof=1))
    check_sigma(base, sigma)
    maximum = limit("offset_sigma", "max")

    figure = Figure(figsize=(6, 4))
    axes = figure.subplots()
    counts, _, _ = axes.hist(values, bins=10, color="C0", edgecolor="black", label=f"{count} mismatch samples")
    axes.axvline(np.mean(values), color="black", linewidth=0.8, label="mean")
    note = f"sigma {sigma:.2f} mV\nmean {np.mean(values):.2f} mV\nlimit: sigma at most {maximum:g} mV"
    axes.text(0.03, 0.95, note, transform=axes.transAxes, verticalalignment="top", fontsize="small")

    axes.set_title("navbuf input offset at tt, vref 0.9 V")
    axes.set_xlabel("offset, vout - vin (mV)")
    axes.set_ylabel("samples")
    axes.set_ylim(0, 1.4 * counts.max())
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.legend(fontsize="small", loc="upper right")
    figure.tight_layout()
    notes = [f"{folders[0].name} to {folders[-1].name}: sigma {sigma:.3f} mV, mean {np.mean(values):.3f} mV"]
    return save(figure, png), folders, notes


# wake-up against the model

def read_wake(path):
    """vout against the time after the first rising edge of en, in ns."""
    time, en, vout, vdd = read_table(path, WAKE_COLUMNS).T
    supply = float(np.median(vdd))
    if supply <= 0:
        raise MeasureError(f"{path}: supply reads {supply:g} V")
    rises, _ = crossings(time, en, supply / 2)
    if len(rises) == 0:
        raise MeasureError(f"{path}: en never rises through vdd/2")
    return (time - rises[0]) * 1e9, vout


def plot_wake(base, png):
    figure = Figure(figsize=(7, 4.5))
    axes = figure.subplots()
    folders = []
    for corner, colour in zip(WAKE_CORNERS, ("C0", "C1", "C2")):
        folder = run_folder(base, corner, vref="0.8")
        folders.append(folder)
        transistors = "transistors, extracted" if netlist(folder) == "extracted" else "transistors"
        for name, style, kind in (("cycle.dat", "-", transistors), ("model.dat", "--", "model")):
            nanoseconds, vout = read_wake(folder / name)
            inside = (nanoseconds >= WAKE_WINDOW_NS[0]) & (nanoseconds <= WAKE_WINDOW_NS[1])
            axes.plot(nanoseconds[inside], vout[inside], color=colour, linestyle=style, label=f"{corner}, {kind}")

    axes.set_title("navbuf wake-up, vref 0.8 V")
    axes.set_xlabel("time after en rises through vdd/2 (ns)")
    axes.set_ylabel("vout (V)")
    axes.set_xlim(*WAKE_WINDOW_NS)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize="small", loc="lower right")
    figure.tight_layout()
    return save(figure, png), folders, [folder.name for folder in folders]


# command line

def main(argv):
    parser = argparse.ArgumentParser(prog="doc/plots.py", description="Datasheet plots from signoff sim run folders.")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {', '.join(PLOTS)}, all by default")
    parser.add_argument("--loop", type=Path, default=LOOP_DIR, help="run folders of the loop bench")
    parser.add_argument("--offset", type=Path, default=OFFSET_DIR, help="run folders of the offset bench")
    parser.add_argument("--model", type=Path, default=MODEL_DIR, help="run folders of the model bench")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    options = parser.parse_args(argv[1:])
    for name in options.plots:
        if name not in PLOTS:
            parser.error(f"no plot named {name}, choose from {', '.join(PLOTS)}")
    wanted = options.plots or PLOTS

    plotters = {
        "loop": (plot_loop, options.loop),
        "pm_load": (plot_pm_load, options.loop),
        "offset": (plot_offset, options.offset),
        "wake": (plot_wake, options.model),
    }
    failed = 0
    for name in wanted:
        plot, source = plotters[name]
        png = options.out / f"{name}.png"
        try:
            size, folders, notes = plot(source, png)
        except (MeasureError, OSError) as error:
            print(f"plots.py: {name}: {error}", file=sys.stderr)
            failed += 1
            continue

        kinds = ", ".join(sorted({netlist(folder) for folder in folders}))
        print(f"{shown(png)}: {size} bytes, from {shown(source)}, navbuf {kinds}")
        for note in notes:
            print(f"  {note}")

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
