"""Records of navbuf outside CI: each record's results file and plot from its
run folders, and doc/records.rst from every results file.

usage: python3 doc/records.py RECORD --command "COMMAND" [--runs FOLDER]
       python3 doc/records.py page"""

import argparse
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
sys.path.insert(0, str(ROOT / "doc"))

from noise import COLUMNS as NOISE_COLUMNS  # noqa: E402
from plots import save as save_png  # noqa: E402
from psrr import COLUMNS as PSRR_COLUMNS, rejection_db  # noqa: E402
from wrdata import MeasureError, printed_in, read_table  # noqa: E402

CONFIGS = [ROOT / "signoff" / "navbuf.limits.toml", ROOT / "signoff" / "navbuf.toml"]
RESULTS = ROOT / "doc" / "records"
PAGE = ROOT / "doc" / "records.rst"
RUNS = ROOT / "build" / "rec"
# files whose changes alter a record; others leave the run's commit standing
SOURCES = ["spice", "tb", "meas", "model", "sweeps", "signoff", "layout", "Makefile"]

LIMIT_BYTES = 100_000
DPI = 80
VREFS = ("0.8", "0.9")
NOISE_LOADS = ("10p", "2p")
NOBIAS_BENCHES = {"nobias_open": "pin left open", "nobias": "source gives nothing"}
NOBIAS_CORNERS = ("tt", "fast_hot")
OVERDRIVE_CORNERS = ("tt", "slow_hot")
# each loop row at its worst corner: corner, vref, load, figure and the spec row
LOOP_ROWS = {
    "loop_gain": ("ff_low_hot", "0.9", "10p", "gain_db"),
    "phase_margin": ("fast_cold_rw_cb", "0.8", "10p", "pm_deg"),
    "ugb": ("slow_hot_rb_cw", "0.9", "5p", "ugb_mhz"),
}
SAMPLES = 30
# the default TOLERANCE_CORNERS of the Makefile
TOLERANCE_CORNERS = ("slow_cold_bcs", "fast_cold_wcs", "fast_hot")
TOLERANCE_GOAL_PCT = 2.0
MODEL_CORNERS = ("tt", "slow_cold_bcs")
MODEL_LOADS = ("2p", "10p")
# spec rows of the model bench's agreements, each with the figures it judges
MODEL_ROWS = {"model_agreement": ("wake_err_pct",),
              "model_rewake": ("rewake20_err_pct", "rewake100_err_pct")}
MODEL_LABELS = {"wake_err_pct": "from a long park", "rewake20_err_pct": "after 20 ns off",
                "rewake100_err_pct": "after 100 ns off"}
# the loop at every level code: corners, loads and the columns of the page
LEVEL_CORNERS = ("tt", "slow_hot_rb_cw", "ff_low_hot")
LEVEL_LOADS = ("5p", "10p")
LEVEL_CODES = range(8)
LEVEL_NAMES = ["gain_db", "ugb_mhz", "pm_deg"]
LEVEL_COLUMNS = [("gain_db", "tt", "10p", "Loop gain, tt (dB)"),
                 ("gain_db", "ff_low_hot", "10p", "Loop gain, ff_low_hot (dB)"),
                 ("gain_db", "slow_hot_rb_cw", "10p", "Loop gain, slow_hot_rb_cw (dB)"),
                 ("ugb_mhz", "tt", "5p", "Crossover, tt, 5 pF (MHz)"),
                 ("ugb_mhz", "slow_hot_rb_cw", "5p", "Crossover, slow_hot_rb_cw, 5 pF (MHz)"),
                 ("pm_deg", "tt", "10p", "Phase margin, tt, 10 pF (deg)")]
RECORDS = ("psrr", "noise", "loop_samples", "tolerance", "overdrive", "nobias", "model_loads", "level_codes")
TARGETS = {"loop_samples": "loop-samples", "model_loads": "model-loads", "level_codes": "level-codes"}


class RecordError(Exception):
    """A record that cannot be made from the runs at hand."""


# configuration

def read_configs():
    rows, corners = {}, []
    for path in CONFIGS:
        try:
            config = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RecordError(f"cannot read {path}: {error}") from None
        rows.update({row["name"]: row for row in config.get("spec", [])})
        corners += [corner["name"] for corner in config.get("corner", [])]
    return rows, corners


def spec_corners():
    return read_configs()[1]


def spec_limit(row, bound="min"):
    rows, _ = read_configs()
    if bound not in rows.get(row, {}):
        side = "lower" if bound == "min" else "upper"
        raise RecordError(f"the specification gives no {side} limit for row {row}")
    return float(rows[row][bound])


# run folders

def run_folders(base, corners):
    """Run folders under BASE by (corner, sorted parameter items)."""
    base = Path(base)
    if not base.is_dir():
        raise RecordError(f"{base}: no such folder")
    found = {}
    for folder in sorted(base.iterdir()):
        if not folder.is_dir():
            continue
        corner = max((name for name in corners if folder.name.startswith(name + "_")), key=len, default=None)
        if corner is None:
            raise RecordError(f"{folder} names no corner of the specification")
        words = folder.name[len(corner) + 1:].split("_")
        if len(words) % 2:
            raise RecordError(f"cannot read the parameters of {folder.name}")
        found[corner, tuple(sorted(zip(words[::2], words[1::2])))] = folder
    return found


def folder_at(folders, base, corner, **params):
    key = (corner, tuple(sorted(params.items())))
    if key not in folders:
        wanted = " ".join(f"{name}={value}" for name, value in params.items())
        raise RecordError(f"{base} holds no run of {corner} at {wanted}")
    return folders[key]


def figures(path, names):
    """Each of NAMES printed exactly once as 'name = number' in PATH."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    try:
        return {name: printed_in(path, text, name) for name in names}
    except MeasureError as error:
        raise RecordError(str(error)) from None


def worst(runs, name, lowest):
    """The run with the least (LOWEST) or greatest value of NAME."""
    if not runs:
        raise RecordError(f"no runs to pick the worst {name} from")
    pick = min if lowest else max
    return pick(runs, key=lambda run: run["figures"][name])


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def where(run):
    return " ".join([run["corner"]] + [f"{name} {value}" for name, value in sorted(run["params"].items())])


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--"] + SOURCES, cwd=ROOT, capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"cannot read the commit: {error}") from None
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


# plots

def save(figure, png):
    try:
        save_png(figure, png, DPI, LIMIT_BYTES)
    except MeasureError as error:
        raise RecordError(str(error)) from None
    return Path(png)


def plot_curves(curves, title, ylabel, png, logy=False):
    figure = Figure(figsize=(6, 3.8))
    axes = figure.subplots()
    for frequency, values, label in curves:
        (axes.loglog if logy else axes.semilogx)(frequency, values, label=label)
    axes.set_title(title)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    return save(figure, png)


# records

def collect(base, bench, corners, grid, names, log="post.log"):
    """Every run of BENCH at CORNERS and each parameter set of GRID, with the
    figures NAMES from each run's LOG."""
    base = Path(base) / "spec" / bench
    folders = run_folders(base, spec_corners())
    runs = []
    for corner in corners:
        for params in grid:
            folder = folder_at(folders, base, corner, **params)
            runs.append({"corner": corner, "params": params, "folder": shown(folder),
                         "figures": figures(folder / log, names)})
    return runs


PSRR_NAMES = ["psrr_dc_db", "psrr_1meg_db", "psrr_10meg_db", "psrr_100meg_db", "psrr_min_db", "psrr_min_mhz"]


def record_psrr(base, out):
    runs = collect(base, "psrr", spec_corners(), [{"vref": vref} for vref in VREFS], PSRR_NAMES)
    typical = worst([run for run in runs if run["corner"] == "tt"], "psrr_min_db", lowest=True)
    least = worst(runs, "psrr_min_db", lowest=True)
    least_dc = worst(runs, "psrr_dc_db", lowest=True)
    curves = []
    for run in (typical, least):
        data = read_table(ROOT / run["folder"] / "psrr.dat", PSRR_COLUMNS)
        curves.append((data[:, 0], rejection_db(data[:, 0], data[:, 1] + 1j * data[:, 2]), where(run)))
    png = plot_curves(curves, "navbuf supply rejection, 10 pF and string", "PSRR (dB)", out / "records_psrr.png")
    return {"typical": typical, "worst": least, "worst_dc": least_dc, "runs": len(runs), "plot": png.name}


NOISE_NAMES = ["noise_uv", "density_1meg_nv", "rppd_ratio"]


def record_noise(base, out):
    grid = [{"cload": load, "vref": vref} for load in NOISE_LOADS for vref in VREFS]
    runs = collect(base, "noise", spec_corners(), grid, NOISE_NAMES)
    summary = {"runs": len(runs), "loads": {}}
    curves = []
    for load in NOISE_LOADS:
        at_load = [run for run in runs if run["params"]["cload"] == load]
        typical = worst([run for run in at_load if run["corner"] == "tt"], "noise_uv", lowest=False)
        loudest = worst(at_load, "noise_uv", lowest=False)
        summary["loads"][load] = {"typical": typical, "worst": loudest}
        for run in (typical, loudest):
            data = read_table(ROOT / run["folder"] / "noise.dat", NOISE_COLUMNS)
            curves.append((data[:, 0], data[:, 1] * 1e9, where(run)))
    ratios = [run["figures"]["rppd_ratio"] for run in runs]
    summary["rppd_ratio"] = [min(ratios), max(ratios)]
    png = plot_curves(curves, "navbuf output noise density", "noise (nV/rtHz)", out / "records_noise.png", logy=True)
    summary["plot"] = png.name
    return summary


NOBIAS_NAMES = ["vout_mv", "idd_ua", "vbn_mv", "ibias_mv", "vout_peak_mv"]


def record_nobias(base, out):
    runs = []
    for bench in NOBIAS_BENCHES:
        for run in collect(base, bench, NOBIAS_CORNERS, [{"vref": "0.9"}], NOBIAS_NAMES, log="run.log"):
            run["bench"] = bench
            runs.append(run)
    return {"runs": runs}


OVERDRIVE_NAMES = ["clip_mv", "vout_top_mv", "err_095_mv", "err_100_mv", "recovery_ns", "return_error_mv"]


def record_overdrive(base, out):
    return {"runs": collect(base, "overdrive", OVERDRIVE_CORNERS, [{"vdd": "1.08", "vref": "0.9"}], OVERDRIVE_NAMES)}


def record_loop_samples(base, out):
    rows = {}
    for row, (corner, vref, load, name) in LOOP_ROWS.items():
        grid = [{"cload": load, "sample": str(number), "vref": vref} for number in range(1, SAMPLES + 1)]
        runs = collect(Path(base) / row, "loop_samples", [corner], grid, [name])
        lowest = worst(runs, name, lowest=True)
        limit = spec_limit(row)
        values = [run["figures"][name] for run in runs]
        rows[row] = {"corner": corner, "vref": vref, "cload": load, "figure": name, "limit": limit,
                     "worst": lowest["figures"][name], "sample": lowest["params"]["sample"],
                     "margin": lowest["figures"][name] - limit, "mean": float(np.mean(values)),
                     "below": sum(value < limit for value in values), "samples": len(values)}
    return {"rows": rows}


TOLERANCE_NAMES = ["t_wake_coarse_ns", "t_wake_fine_ns", "move_pct"]


def record_tolerance(base, out):
    runs = collect(base, "tolerance", TOLERANCE_CORNERS, [{"vref": vref} for vref in VREFS], TOLERANCE_NAMES,
                   log="command.log")
    largest = max(runs, key=lambda run: abs(run["figures"]["move_pct"]))
    return {"runs": runs, "largest": largest}


MODEL_NAMES = ["t_transistor_ns", "t_model_ns", "wake_err_pct", "rewake20_err_pct", "rewake100_err_pct",
               "ugb_load_mhz"]


def record_model_loads(base, out):
    grid = [{"cload": load, "vref": "0.9"} for load in MODEL_LOADS]
    runs = collect(base, "model", MODEL_CORNERS, grid, MODEL_NAMES, log="command.log")
    # identical loop figures at both loads would mean that cload never reached the decks
    for corner in MODEL_CORNERS:
        crossings = {run["figures"]["ugb_load_mhz"] for run in runs if run["corner"] == corner}
        if len(crossings) < len(MODEL_LOADS):
            raise RecordError(f"the loop crossover at {corner} is the same at every load; cload did not reach the decks")
    limits = {row: spec_limit(row, "max") for row in MODEL_ROWS}
    return {"runs": runs, "limits": limits}


def record_level_codes(base, out):
    grid = [{"cload": load, "code": f"{code}.0", "vref": "0.8"} for code in LEVEL_CODES for load in LEVEL_LOADS]
    return {"runs": collect(base, "level_loop", LEVEL_CORNERS, grid, LEVEL_NAMES)}


MAKERS = {
    "psrr": record_psrr,
    "noise": record_noise,
    "nobias": record_nobias,
    "overdrive": record_overdrive,
    "loop_samples": record_loop_samples,
    "tolerance": record_tolerance,
    "model_loads": record_model_loads,
    "level_codes": record_level_codes,
}


def make_record(name, command, base, out=ROOT / "doc", results=RESULTS):
    summary = MAKERS[name](base, out)
    summary.update({"record": name, "commit": commit(), "command": command})
    results.mkdir(parents=True, exist_ok=True)
    path = results / f"{name}.json"
    path.write_text(json.dumps(summary, indent=1, default=str) + "\n")
    return path


# page

def number(value, digits=3):
    return f"{value:.{digits}g}" if abs(value) < 10 ** digits else f"{value:.0f}"


def table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return out + [""]


def source(result):
    return f"From ``{result['command']}`` on commit {result['commit']}."


def page_psrr(result):
    lines = ["Supply rejection", "----------------", "",
             "The supply rejection is 20 log10 of v(vdd) over v(vout) for a small signal on the cell's vdd pin, "
             "with en high, vin held by its 1 kOhm source, the string and 10 pF in unity gain. The bias mirror and "
             "the enable inverter of the testbench run from their own supply, so ibias and en hold still. "
             f"It was run at every corner of the specification with vref 0.8 and 0.9 V ({result['runs']} runs), and "
             "the worst corner is the one with the least rejection over 1 Hz to 100 MHz. A negative figure means "
             "that the ripple reaches vout amplified. " + source(result), ""]
    rows = [("tt", result["typical"]), ("worst over the band", result["worst"])]
    if result["worst_dc"]["folder"] != result["worst"]["folder"]:
        rows.append(("worst at DC", result["worst_dc"]))
    lines += table(["Run", "Where", "DC (dB)", "1 MHz (dB)", "10 MHz (dB)", "100 MHz (dB)", "Least (dB)", "Least at (MHz)"],
                   [[label, where(run)] + [number(run["figures"][name]) for name in PSRR_NAMES] for label, run in rows])
    lines += [f".. image:: {result['plot']}", "   :alt: supply rejection against frequency at tt and the worst corner", ""]
    return lines


def page_noise(result):
    low, high = result["rppd_ratio"]
    lines = ["Output noise", "------------", "",
             "The output noise at vout is integrated from 1 kHz to 1 GHz. The string and the load see everything "
             "that the loop passes, so the band reaches well above the loop's bandwidth, and drift below 1 kHz "
             "cannot be told from offset within a burst. The input source is vin's. The spot density is read at "
             "1 MHz. The worst corner has the most integrated noise at each load, over every corner of the "
             f"specification with vref 0.8 and 0.9 V ({result['runs']} runs). The noise analysis runs on ngspice's "
             "default sparse solver because KLU returns wrong noise. Each run also checks that a lone rppd segment "
             f"shows its thermal noise 4kTR, and the measured power was {low:.3f} to {high:.3f} of it. "
             + source(result), ""]
    rows = []
    for load, pair in result["loads"].items():
        for label, run in (("tt", pair["typical"]), ("worst", pair["worst"])):
            rows.append([f"{load[:-1]} pF", label, where(run), number(run["figures"]["noise_uv"]),
                         number(run["figures"]["density_1meg_nv"])])
    lines += table(["Load", "Run", "Where", "Noise, 1 kHz to 1 GHz (uV rms)", "Density at 1 MHz (nV/rtHz)"], rows)
    lines += [f".. image:: {result['plot']}", "   :alt: output noise density at tt and the worst corner, 10 and 2 pF", ""]
    return lines


def page_loop_samples(result):
    lines = ["Loop rows under mismatch", "------------------------", "",
             f"Each loop row was run with {SAMPLES} fixed-seed mismatch samples at the corner where it is worst "
             "without mismatch. The margin is the worst sample's figure less the limit, so a negative margin is a "
             "miss. " + source(result), ""]
    rows = []
    for row, entry in result["rows"].items():
        rows.append([row, f"{entry['corner']}, vref {entry['vref']}, {entry['cload'][:-1]} pF",
                     f"at least {number(entry['limit'])}", number(entry["mean"], 4), number(entry["worst"], 4),
                     entry["sample"], number(entry["margin"], 2), f"{entry['below']} of {entry['samples']}"])
    lines += table(["Row", "Where", "Limit", "Mean", "Worst", "Worst sample", "Margin", "Samples below the limit"], rows)
    lines += ["The loop bench took its operating point with a nodeset on vout alone, and two samples at ff_low_hot "
              "then stalled in gmin stepping. Holding vout at vref opens the loop while the nodeset is applied, "
              "and each sample's own offset drives n1 towards a rail, from where the Newton steps and the gmin "
              "steps that follow start far from the solution. Which samples stall depends on where n1 lands, not "
              "on the size of the offset. The loop bench (tb/loop.sp) now sets n1 beside vout, so "
              "the first stage's error lands in the nodeset and no node is driven to a rail, and every sample "
              "converges.", ""]
    return lines


def page_tolerance(result):
    largest = result["largest"]
    lines = ["Solver tolerance of the wake-up", "-------------------------------", "",
             "The wake bench was run with reltol 1e-4 and 1e-5 on top of the project's own options. The move is "
             "the coarse figure less the fine one, in percent of the fine one. "
             f"The largest move is {number(largest['figures']['move_pct'])}% at {where(largest)}, and the figure "
             f"should move by less than {TOLERANCE_GOAL_PCT:g}%. "
             + source(result), ""]
    rows = [[where(run), number(run["figures"]["t_wake_coarse_ns"], 4), number(run["figures"]["t_wake_fine_ns"], 4),
             number(run["figures"]["move_pct"])] for run in result["runs"]]
    lines += table(["Where", "Wake-up, reltol 1e-4 (ns)", "Wake-up, reltol 1e-5 (ns)", "Move (%)"], rows)
    return lines


def page_overdrive(result):
    lines = ["vin above 0.90 V", "----------------", "",
             "vin was swept from 0.90 V to vdd at 1.08 V with en high, the string and 10 pF, and then stepped from "
             "0.90 V to 0.95 V, 1.00 V and vdd for 4 us each and back to 0.90 V. vout stops following where it "
             "leaves vin by more than 5 mV in the sweep. The errors are vout less vin at the end of each step, the "
             "recovery is the last exit from 1 mV after vin has returned, and the return error is vout at the end "
             "less vout before the first step, which would show a latch. " + source(result), ""]
    rows = [[where(run)] + [number(run["figures"][name], 4) for name in OVERDRIVE_NAMES] for run in result["runs"]]
    lines += table(["Where", "Follows up to (mV)", "vout at vin = vdd (mV)", "Error at 0.95 V (mV)",
                    "Error at 1.00 V (mV)", "Recovery (ns)", "Return error (mV)"], rows)
    return lines


def page_nobias(result):
    lines = ["Enabled without bias current", "----------------------------", "",
             "en rises at 300 ns with nothing flowing into ibias, either with the pin left open or with the "
             "testbench's mirror still attached but its 10 uA reference removed. The figures are means over the "
             "last microsecond of a 10 us run, and the peak is the highest vout after the edge. " + source(result), ""]
    rows = [[NOBIAS_BENCHES[run["bench"]], where(run)] + [number(run["figures"][name], 3) for name in NOBIAS_NAMES]
            for run in result["runs"]]
    lines += table(["Bias pin", "Where", "vout (mV)", "Supply current (uA)", "vbn (mV)", "ibias (mV)",
                    "Peak of vout (mV)"], rows)
    return lines


def page_model_loads(result):
    wake, rewake = (result["limits"][row] for row in MODEL_ROWS)
    beyond = [f"{where(run)} ({run['figures'][name]:.1f}% {MODEL_LABELS[name]})"
              for run in result["runs"] for row, names in MODEL_ROWS.items() for name in names
              if run["figures"][name] > result["limits"][row]]
    held = ("Every agreement is within its limit at both loads." if not beyond else
            "The agreement exceeds the limit of its row at " + ", ".join(beyond) + ".")
    lines = ["Model agreement at 2 and 10 pF", "------------------------------", "",
             "The model bench was run with vref 0.9 V and a load of 2 and 10 pF at tt and slow_cold_bcs. Every "
             "parameter of the model comes from block decks of the extracted cell at the same load, and the model "
             "takes the load through the second pole and the slew rate measured there. The agreement is the "
             "difference between the model's and the transistors' wake-up to 1 mV, in percent of the "
             "transistors', on model/cycle.sp: from a long park, and after en was low for 20 ns and for 100 ns. "
             f"The specification's row model_agreement holds the first to at most {number(wake)}% and the "
             f"project's row model_rewake the worse of the re-wakes to at most {number(rewake)}%, both at 10 pF. "
             "The loop crossover at the load "
             "shows that the load reached the block decks. " + held + " " + source(result), ""]
    columns = ("ugb_load_mhz", "t_transistor_ns", "t_model_ns", *MODEL_LABELS)
    rows = [[where(run)] + [f"{run['figures'][name]:.1f}" for name in columns] for run in result["runs"]]
    lines += table(["Where", "Crossover at the load (MHz)", "Wake-up, transistors (ns)", "Wake-up, model (ns)",
                    "Agreement, long park (%)", "Agreement, 20 ns off (%)", "Agreement, 100 ns off (%)"], rows)
    return lines


def page_level_codes(result):
    found = {(run["corner"], run["params"]["cload"], run["params"]["code"]): run["figures"] for run in result["runs"]}
    lines = ["Loop at every level code", "------------------------", "",
             "The loop bench of the level (tb/level_loop.sp, double injection in the sense line) was run at every "
             "code with vin 0.80 V, the string and a load of 5 and 10 pF. The loop gain falls with the code, by the "
             "feedback factor 56/(56 + k) and by the level string's load on vout. " + source(result), ""]
    rows = []
    for code in LEVEL_CODES:
        cells = [str(code)]
        for name, corner, load, _ in LEVEL_COLUMNS:
            try:
                cells.append(number(found[corner, load, f"{code}.0"][name], 4))
            except KeyError:
                raise RecordError(f"no run of {corner} at code {code} and {load}") from None
        rows.append(cells)
    lines += table(["Code"] + [title for *_, title in LEVEL_COLUMNS], rows)
    return lines


PAGES = {
    "psrr": page_psrr,
    "noise": page_noise,
    "loop_samples": page_loop_samples,
    "tolerance": page_tolerance,
    "overdrive": page_overdrive,
    "nobias": page_nobias,
    "model_loads": page_model_loads,
    "level_codes": page_level_codes,
}

INTRODUCTION = [
    "navbuf records",
    "==============",
    "",
    "These records hold navbuf beyond the rows of the specification. Each runs outside CI on the netlist that "
    "signoff extracts from the drawn cell, with the testbench of tb/fixture.sp, and is rerun by its own make "
    "target, which rewrites its results file in doc/records and this page. Every table names the command and "
    "the commit of its run.",
    "",
    ".. list-table::",
    "   :header-rows: 1",
    "",
    "   * - Record",
    "     - Make target",
    "     - Deck",
]


def write_page(results=RESULTS, page=PAGE):
    loaded = {}
    for name in RECORDS:
        path = results / f"{name}.json"
        try:
            loaded[name] = json.loads(path.read_text())
        except OSError:
            raise RecordError(f"{path} is missing; run make {TARGETS.get(name, name)}") from None
        except json.JSONDecodeError as error:
            raise RecordError(f"{path} cannot be read: {error}") from None
    sections = {}
    for name in RECORDS:
        try:
            sections[name] = PAGES[name](loaded[name])
        except (KeyError, TypeError) as error:
            raise RecordError(f"{results / (name + '.json')} lacks {error}") from None
    decks = {"psrr": "tb/psrr.sp", "noise": "tb/noise.sp", "loop_samples": "tb/loop.sp",
             "tolerance": "tb/wake.sp", "overdrive": "tb/overdrive.sp", "nobias": "tb/nobias.sp, tb/nobias_open.sp",
             "model_loads": "model/cycle.sp, model/model.sp", "level_codes": "tb/level_loop.sp"}
    lines = list(INTRODUCTION)
    for name in RECORDS:
        lines += [f"   * - {sections[name][0]}", f"     - make {TARGETS.get(name, name)}", f"     - {decks[name]}"]
    lines.append("")
    for name in RECORDS:
        lines += sections[name]
    page.write_text("\n".join(lines).rstrip() + "\n")
    return page


def main(argv):
    parser = argparse.ArgumentParser(prog="doc/records.py", description="Records of navbuf outside CI.")
    parser.add_argument("record", choices=list(MAKERS) + ["page"])
    parser.add_argument("--command", help="the command that made the runs, for the results file")
    parser.add_argument("--runs", type=Path, help="the run folder, build/rec/RECORD by default")
    options = parser.parse_args(argv[1:])
    try:
        if options.record != "page":
            if not options.command:
                parser.error("a record needs --command")
            path = make_record(options.record, options.command, options.runs or RUNS / options.record)
            print(f"{path.relative_to(ROOT)} written")
        print(f"{write_page().relative_to(ROOT)} written")
    except (RecordError, MeasureError) as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
