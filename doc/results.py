"""Writes doc/results.rst, the results tables of the datasheet, from a whole
signoff run of signoff/navbuf.toml.

usage: python3 doc/results.py RUN_NAME [RUN_FOLDER] [OUTPUT]

RUN_NAME says which run made the figures (for example "signoff run
signoff/navbuf.toml on commit abc1234") and is printed above the tables.
RUN_FOLDER defaults to build/signoff/navbuf, OUTPUT to doc/results.rst."""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = [ROOT / "signoff" / "navbuf.limits.toml", ROOT / "signoff" / "navbuf.toml"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# rows of the model benches come from the model fitted to the extracted cell
MODEL_BENCHES = ("model", "model_loop")
# figures of the model bench read from its transistor run, not from the model
TRANSISTOR_FIGURES = {"model": ("edge_step_mv",)}
# benches that run no analog netlist of the cell
SOURCES = {"logic": "RTL in Icarus", "flow": "stock OpenROAD flow", "gates": "gate netlist, kit cells extracted"}


class ResultsError(Exception):
    """A table that cannot be written from the run at hand."""


def rows_of_spec():
    """Every [[spec]] row of the configuration, in order, with its limit."""
    rows = []
    for path in CONFIGS:
        try:
            config = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ResultsError(f"cannot read {path}: {error}") from None
        rows += config.get("spec", [])
    return rows


def read_values(path):
    """values.csv of a run: for each row, a list of (where, value, unit)."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error.strerror}") from None
    if not records or set(records[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise ResultsError(f"{path} is empty or lacks the columns row, where, value, unit, netlist")
    values = {}
    for number, record in enumerate(records, start=2):
        try:
            value = float(record["value"])
        except ValueError:
            raise ResultsError(f"{path} line {number}: {record['value']!r} is not a number") from None
        values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    return values


def read_figures(path):
    """name = value lines of a run's log."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ResultsError(f"{path}: {line.strip()!r} holds no number") from None
    return figures


def figure(path, name):
    figures = read_figures(path)
    if name not in figures:
        raise ResultsError(f"{path} has no figure {name}")
    return figures[name]


def worst(row, values):
    """The least or greatest value of a row, by its limit, with where it is."""
    if "max" in row:
        return max(values, key=lambda item: item[1])
    return min(values, key=lambda item: item[1])


def number(value):
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:.0f}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    return " and ".join(parts)


def margin(row, value):
    return value - row["min"] if "min" in row else row["max"] - value


def source(row):
    bench, name = row["figure"].split(".", 1)
    if name in TRANSISTOR_FIGURES.get(bench, ()):
        return "extracted core and level cell, the model bench's compared run"
    if bench in MODEL_BENCHES:
        return "model, from block runs of the extracted layout"
    if bench in SOURCES:
        return SOURCES[bench]
    if row.get("samples"):
        return "extracted core and level cell, mismatch"
    return "extracted core and level cell"


def table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return out


def spec_table(rows, values):
    lines = []
    for row in rows:
        name = row["name"]
        if name not in values:
            raise ResultsError(f"the run holds no value of row {name}")
        unit = row.get("unit", values[name][0][2])
        where, value, _ = worst(row, values[name])
        typical = [item for item in values[name] if item[0].split()[0] == "tt"]
        typical_text = f"{number(worst(row, typical)[1])} {unit}" if typical else "not run at tt"
        kind = " (stretch)" if row.get("stretch") else ""
        lines.append([f"{name}{kind}", f"{limit_text(row)} {unit}", typical_text, f"{number(value)} {unit}",
                      where, f"{number(margin(row, value))} {unit}{' (missed)' if margin(row, value) < 0 else ''}",
                      source(row)])
    header = ["Row", "Limit", "Typical (tt)", "Worst", "Where", "Margin", "Source"]
    return table(header, lines, [16, 12, 10, 10, 22, 10, 20])


def wake_table(folder, values):
    """Wake-up and overshoot of the transistors and the model at each corner,
    at the vref where the transistors are slowest."""
    corners = {}
    for where, _, _ in values.get("wake", []):
        corner, _, vref = where.partition(" ")
        corners.setdefault(corner, []).append(vref)
    if not corners:
        raise ResultsError("the run holds no value of row wake")
    lines = []
    for corner, vrefs in corners.items():
        runs = []
        for vref in vrefs:
            label = f"{corner}_{vref.replace('=', '_')}"
            post = folder / "spec" / "wake" / label / "post.log"
            model = folder / "spec" / "model" / label / "command.log"
            runs.append((figure(post, "t_wake_ns"), figure(post, "tail_ns"), figure(post, "overshoot_mv"),
                         figure(model, "t_transistor_ns"), figure(model, "t_model_ns"),
                         figure(model, "model_overshoot_mv"), figure(model, "wake_err_pct"),
                         figure(model, "rewake20_err_pct"), figure(model, "rewake100_err_pct"),
                         figure(model, "rewake10_err_pct"), figure(model, "edge_step_mv"), vref))
        slowest = max(runs)
        lines.append([corner, slowest[-1].replace("vref=", "")] + [f"{value:.1f}" for value in slowest[:-1]])
    header = ["Corner", "vref (V)", "Wake-up (ns)", "Tail (ns)", "Overshoot (mV)", "Wake-up, model bench (ns)",
              "Model wake-up (ns)", "Model overshoot (mV)", "Agreement (%)", "After 20 ns off (%)",
              "After 100 ns off (%)", "After 10 ns off (%)", "Step at en's fall (mV)"]
    return table(header, lines, [14, 6, 8, 7, 8, 10, 8, 8, 8, 8, 8, 8, 8])


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    name = argv[1]
    folder = Path(argv[2]) if len(argv) > 2 else ROOT / "build" / "signoff" / "navbuf"
    output = Path(argv[3]) if len(argv) > 3 else ROOT / "doc" / "results.rst"
    try:
        values = read_values(folder / "spec" / "values.csv")
        lines = [".. generated by doc/results.py; change the generator or rerun it, not this file", "",
                 f"Figures from {name}.", ""]
        lines += spec_table(rows_of_spec(), values)
        lines += ["", "Wake-up at each corner with 10 pF, at the reference where the wake bench is slowest. The model "
                  "bench runs the transistors' wake-up again in its own deck with a reltol of 1e-4, followed by three "
                  "re-wakes after en was low for 20, 100 and 10 ns, and compares the model with those. The tail is the "
                  "time from the last exit of the 1 mV band to that of the 0.5 mV band, and the step is the largest rise "
                  "of vout at the deck's disabling edges, from the transistors.", ""]
        lines += wake_table(folder, values)
    except ResultsError as error:
        print(f"results.py: {error}", file=sys.stderr)
        return 1
    output.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
