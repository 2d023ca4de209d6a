"""Model bench: block runs of navbuf at one corner, the model's parameters
taken from them, and the model's wake-up and re-wakes against the
transistors'.

usage: python3 model/bench.py [loop]

With loop, only the loop block runs, and the bench prints the unity-gain
bandwidth at 5 pF that the model takes from it. Runs under signoff as a
command bench, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST.
Figures go to stdout, everything else to stderr."""

import os
import sys
from pathlib import Path

import fit
from spice import PARAMETERS, RunError, compile_model, simulate
from wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]
# decks of the block runs that the parameters come from, and of the compared run
BLOCKS = {name: ROOT / "model" / f"{name}.sp" for name in ("loop", "start", "balance", "step")}
COMPARED = ROOT / "model" / "cycle.sp"
MODEL_DECK = ROOT / "model" / "model.sp"
POINTS = ROOT / "model" / "points.sp"
# re-wakes that the row model_rewake judges, by their off time in ns
JUDGED = (20, 100)
# operating point that each deck starts from. Newton from the kit's defaults
# fails on every deck and gmin stepping takes about 2 s an operating point,
# so the points deck solves the two states once and the others start there.
# the step deck starts from its own offset, which neither point is near
NODESETS = {"loop": "awake", "start": "parked", "balance": "parked", "cycle": "parked"}


class BenchError(Exception):
    """A run that failed or cannot be made."""


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the model bench runs under signoff")
    return [Path(os.environ[name]) for name in names]


def compose(deck, extra):
    """The deck with relative includes made absolute and EXTRA lines placed
    just before .control, so that they override the deck's own parameters."""
    lines = deck.read_text().splitlines()
    out = []
    placed = False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include" and len(words) == 2 and not words[1].startswith(("/", "$")):
            line = f".include {ROOT / words[1]}"
        if words and words[0].lower() == ".control" and not placed:
            out.extend(extra)
            placed = True
        out.append(line)
    if not placed:
        raise BenchError(f"{deck} has no .control section")
    return "\n".join(out) + "\n"


def run(folder, name, text):
    """Write deck NAME into FOLDER and simulate it."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    simulate(folder, deck)


def nodesets(folder):
    """Nodeset files in FOLDER from the node voltages that the points deck wrote."""
    for state in set(NODESETS.values()):
        written = folder / f"{state}.ic"
        try:
            lines = written.read_text().splitlines()
        except OSError as error:
            raise BenchError(f"cannot read {written}: {error.strerror}") from None
        found = [".nodeset " + line[4:] for line in lines if line.startswith(".ic v(")]
        if not found:
            raise BenchError(f"{written} holds no node voltages")
        (folder / f"{state}.ns").write_text("\n".join(found) + "\n")


def model_card(parameters):
    values = " ".join(f"{name}={parameters[name]:.6e}" for name in PARAMETERS)
    return f".model navbuf_model navbuf_model {values}"


def run_model(folder, header, parameters):
    run(folder, "model", compose(MODEL_DECK, [f".include {header}", model_card(parameters)]))
    return folder / "model.dat"


def loop_figures(folder):
    """Loop figures of the loop block: the gain, crossing and phase margin
    at the bench's load and at 5 pF."""
    gain_db, crossing, margin = fit.read_loop(folder / "loop.dat")
    _, crossing5, margin5 = fit.read_loop(folder / "loop5.dat")
    return {
        "ugb_mhz": crossing5 * 1e-6,
        "pm5_deg": margin5,
        "ugb_load_mhz": crossing * 1e-6,
        "pm_load_deg": margin,
        "gain_db": gain_db,
    }


def parameters_from_blocks(folder):
    """Every parameter of the model from the block runs in FOLDER."""
    gain_error, offset = fit.read_settled(folder / "settled.dat")
    level, law = fit.read_bias(folder / "bias.dat")
    levels = fit.read_levels(folder / "levels.dat")
    figures = loop_figures(folder)
    tau_mirror = fit.read_mirror(folder / "loop.dat")
    ugb, pole = fit.three_pole(figures["ugb_load_mhz"] * 1e6, figures["pm_load_deg"], tau_mirror)
    low, high = (fit.read_loop(folder / f"loop_{name}.dat")[1:] for name in ("low", "high"))
    slope_ugb = fit.ugb_slope(low, high, fit.BIAS_RATIO, tau_mirror)

    t_n1, levels["n1_on"], open_nd = fit.read_open(folder / "open.dat", level, law, levels)
    park = fit.read_step(folder / "step.dat", level, law, levels, pole)
    bleed_nd, mirror_share = fit.read_bleed(folder / "bleed.dat", level, law, levels)
    source = (park["recharge"], park["recharge_knee"])
    bias, balance_nd = fit.read_balance(folder / "balance.dat", level, law, levels, source)
    t_mirror, bleed, coupling = fit.mirror_split(levels, bleed_nd, open_nd, balance_nd)

    parameters = {
        **bias,
        **park,
        "vbn": level,
        "bias_slope": law[0],
        "bias_curve": law[1],
        "t_n1": t_n1,
        "n1_working": (levels["vdd"] - levels["n1"]) / (levels["vdd"] - levels["n1_on"]),
        "mirror_share": mirror_share,
        "t_mirror": t_mirror,
        "bleed": bleed,
        "mirror_coupling": coupling,
        "tau_mirror": tau_mirror,
        "ugb": ugb,
        "ugb_slope": slope_ugb,
        "fp2": pole,
        "offset": offset,
        "gain_error": gain_error,
    }
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise BenchError(f"no block run gives {', '.join(missing)}")
    return parameters, figures


def compare(folder, header):
    """The model from the block runs in FOLDER, its run on the compared
    sequence, and the figures of both."""
    parameters, figures = parameters_from_blocks(folder)
    t_transistor, overshoot, rewakes = fit.read_wakes(folder / "cycle.dat")
    compile_model(folder)
    t_model, model_overshoot, model_rewakes = fit.read_wakes(run_model(folder, header, parameters))
    if len(model_rewakes) != len(rewakes):
        raise BenchError(f"the model's run holds {len(model_rewakes)} re-wakes, the transistors' {len(rewakes)}")

    out = {
        "wake_err_pct": fit.agreement_pct(t_model, t_transistor),
        "t_transistor_ns": t_transistor * 1e9,
        "t_model_ns": t_model * 1e9,
        "overshoot_mv": overshoot * 1e3,
        "model_overshoot_mv": model_overshoot * 1e3,
    }
    judged = []
    for (off, transistor), (_, model) in zip(rewakes, model_rewakes):
        name = f"rewake{off * 1e9:.0f}"
        out[f"{name}_err_pct"] = fit.agreement_pct(model, transistor)
        out[f"{name}_transistor_ns"] = transistor * 1e9
        out[f"{name}_model_ns"] = model * 1e9
        if round(off * 1e9) in JUDGED:
            judged.append(out[f"{name}_err_pct"])
    if len(judged) != len(JUDGED):
        raise BenchError(f"the compared run holds {len(judged)} of the re-wakes after {JUDGED} ns off")
    out["rewake_err_pct"] = max(judged)

    off_figures, edge_step = fit.read_rewakes(folder / "cycle.dat")
    for off, dip, overshoot in off_figures:
        name = f"rewake{off * 1e9:.0f}"
        out[f"{name}_dip_mv"] = dip * 1e3
        out[f"{name}_overshoot_mv"] = overshoot * 1e3
    out["edge_step_mv"] = edge_step * 1e3
    out.update(figures)
    for name, (figure, scale) in PARAMETERS.items():
        out[figure] = parameters[name] * scale
    return out


def main(argv):
    if argv[1:] not in ([], ["loop"]):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        folder, header, netlist = environment()
        # the 1 mV band is about 0.1% of vout, so the block runs take a reltol ten times finer than the benches
        transistor = [f".include {header}", f".include {netlist}", ".option reltol=1e-4"]
        decks = {"loop": BLOCKS["loop"]} if argv[1:] == ["loop"] else {**BLOCKS, "cycle": COMPARED}
        run(folder, "points", compose(POINTS, transistor))
        nodesets(folder)
        for name, deck in decks.items():
            start = [f".include {folder / NODESETS[name]}.ns"] if name in NODESETS else []
            run(folder, name, compose(deck, transistor + start))
        if argv[1:] == ["loop"]:
            figures = loop_figures(folder)
        else:
            figures = compare(folder, header)
    except (BenchError, RunError, MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
