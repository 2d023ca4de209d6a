import importlib.util
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "records"

spec = importlib.util.spec_from_file_location("records", ROOT / "doc" / "records.py")
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def check_png(path):
    data = Path(path).read_bytes()
    assert data.startswith(PNG_SIGNATURE)
    assert 0 < len(data) < 100_000


def run_folder(base, bench, name, post=None, run=None, log="post.log"):
    folder = base / "spec" / bench / name
    folder.mkdir(parents=True)
    if post is not None:
        (folder / log).write_text("".join(f"{key} = {value:.6g}\n" for key, value in post.items()))
    if run is not None:
        (folder / "run.log").write_text(run)
    return folder


# supply rejection

def psrr_runs(base, least):
    """PSRR runs at every corner, each with a flat rejection of 40 dB except
    LEAST, a (corner, vref) pair with 20 dB."""
    frequency = 10 ** (np.arange(161) / 20)
    for corner in records.spec_corners():
        for vref in records.VREFS:
            level = 20.0 if (corner, vref) == least else 40.0 + (vref == "0.9")
            folder = run_folder(base, "psrr", f"{corner}_vref_{vref}", {
                "psrr_dc_db": level, "psrr_1meg_db": level, "psrr_10meg_db": level, "psrr_100meg_db": level,
                "psrr_min_db": level, "psrr_min_mhz": 100})
            gain = 10 ** (-level / 20) + 0 * frequency
            rows = [" frequency gain gain"] + [f" {f:.6e} {g:.6e} 0" for f, g in zip(frequency, gain)]
            (folder / "psrr.dat").write_text("\n".join(rows) + "\n")
    return base


@pytest.mark.parametrize("least", [("fast_hot", "0.8"), ("slow_cold", "0.9")])
def test_psrr_worst_is_picked(tmp_path, least):
    base = psrr_runs(tmp_path / "runs", least)
    summary = records.record_psrr(base, tmp_path)
    assert (summary["worst"]["corner"], summary["worst"]["params"]["vref"]) == least
    assert summary["typical"]["corner"] == "tt"
    assert summary["typical"]["params"]["vref"] == "0.8"
    assert summary["runs"] == 2 * len(records.spec_corners())
    check_png(tmp_path / summary["plot"])


def test_psrr_missing_run_fails(tmp_path):
    base = psrr_runs(tmp_path / "runs", ("fast_hot", "0.8"))
    shutil.rmtree(base / "spec" / "psrr" / "slow_hot_vref_0.9")
    with pytest.raises(records.RecordError, match="no run of slow_hot at vref=0.9"):
        records.record_psrr(base, tmp_path)


def test_psrr_garbled_log_fails(tmp_path):
    base = psrr_runs(tmp_path / "runs", ("fast_hot", "0.8"))
    (base / "spec" / "psrr" / "tt_vref_0.8" / "post.log").write_text("psrr_dc_db = high\n")
    with pytest.raises(records.RecordError, match="not a number"):
        records.record_psrr(base, tmp_path)


def test_unknown_corner_fails(tmp_path):
    base = psrr_runs(tmp_path / "runs", ("fast_hot", "0.8"))
    (base / "spec" / "psrr" / "nokit_vref_0.8").mkdir()
    with pytest.raises(records.RecordError, match="names no corner"):
        records.record_psrr(base, tmp_path)


# worst pick

@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_either_order(values):
    runs = [{"corner": "tt", "params": {}, "figures": {"x": value}} for value in values]
    assert records.worst(runs, "x", lowest=True)["figures"]["x"] == 1.0
    assert records.worst(runs, "x", lowest=False)["figures"]["x"] == 2.0


def test_worst_of_nothing_fails():
    with pytest.raises(records.RecordError):
        records.worst([], "x", lowest=True)


# loop rows under mismatch

def loop_runs(base, low_sample=7, skip=None):
    for row, (corner, vref, load, name) in records.LOOP_ROWS.items():
        for number in range(1, records.SAMPLES + 1):
            if (row, number) == skip:
                continue
            value = records.spec_limit(row) + (-0.25 if number == low_sample else 1.0 + number / 100)
            run_folder(base / row, "loop_samples", f"{corner}_cload_{load}_sample_{number}_vref_{vref}", {name: value})
    return base


@pytest.mark.parametrize("low_sample", [3, 28])
def test_loop_worst_sample_and_margin(tmp_path, low_sample):
    rows = records.record_loop_samples(loop_runs(tmp_path, low_sample), tmp_path)["rows"]
    entry = rows["loop_gain"]
    assert entry["limit"] == 50
    assert entry["sample"] == str(low_sample)
    assert entry["worst"] == pytest.approx(49.75)
    assert entry["margin"] == pytest.approx(-0.25)
    assert entry["below"] == 1
    assert rows["phase_margin"]["limit"] == 55
    assert rows["ugb"]["corner"] == "slow_hot_rb_cw"


def test_loop_missing_sample_fails(tmp_path):
    with pytest.raises(records.RecordError, match="sample=12"):
        records.record_loop_samples(loop_runs(tmp_path, skip=("ugb", 12)), tmp_path)


def test_loop_sample_without_figure_fails(tmp_path):
    base = loop_runs(tmp_path)
    folder = base / "loop_gain" / "spec" / "loop_samples" / "ff_low_hot_cload_10p_sample_5_vref_0.9"
    (folder / "post.log").write_text("ugb_mhz = 33\n")
    with pytest.raises(records.RecordError, match="gain_db 0 times"):
        records.record_loop_samples(base, tmp_path)


# tolerance

def test_tolerance_largest_move_either_sign(tmp_path):
    moves = {("slow_cold_bcs", "0.8"): 1.0, ("slow_cold_bcs", "0.9"): -4.0,
             ("fast_cold_wcs", "0.8"): 2.0, ("fast_cold_wcs", "0.9"): -0.2,
             ("fast_hot", "0.8"): 3.0, ("fast_hot", "0.9"): 0.5}
    for (corner, vref), move in moves.items():
        run_folder(tmp_path, "tolerance", f"{corner}_vref_{vref}",
                   {"t_wake_coarse_ns": 70 * (1 + move / 100), "t_wake_fine_ns": 70, "move_pct": move}, log="command.log")
    largest = records.record_tolerance(tmp_path, tmp_path)["largest"]
    assert (largest["corner"], largest["params"]["vref"]) == ("slow_cold_bcs", "0.9")


# model agreement at 2 and 10 pf

def model_runs(base, rewake20=None, same_crossover=False):
    """Model bench runs at each corner and load of the record, every agreement
    5% except the re-wake after 20 ns at each (corner, load) in REWAKE20."""
    for corner in records.MODEL_CORNERS:
        for load in records.MODEL_LOADS:
            light = load == "2p" and not same_crossover
            run_folder(base, "model", f"{corner}_cload_{load}_vref_0.9", {
                "t_transistor_ns": 50, "t_model_ns": 52.5, "wake_err_pct": 5, "rewake100_err_pct": 5,
                "rewake20_err_pct": (rewake20 or {}).get((corner, load), 5), "ugb_load_mhz": 48 if light else 43,
                "rewake_err_pct": 5, "fp2_mhz": 900}, log="command.log")
    return base


def test_model_loads_known_answer(tmp_path):
    summary = records.record_model_loads(model_runs(tmp_path, {("slow_cold_bcs", "2p"): 21.25}), tmp_path)
    assert summary["limits"] == {"model_agreement": 15, "model_rewake": 15}
    assert [(run["corner"], run["params"]["cload"]) for run in summary["runs"]] == [
        ("tt", "2p"), ("tt", "10p"), ("slow_cold_bcs", "2p"), ("slow_cold_bcs", "10p")]
    assert summary["runs"][2]["figures"]["rewake20_err_pct"] == 21.25
    summary.update({"command": "make model-loads", "commit": "abc1234"})
    text = "\n".join(records.page_model_loads(summary))
    assert "exceeds the limit of its row at slow_cold_bcs cload 2p vref 0.9 (21.2% after 20 ns off)." in text
    assert "     - 21.2\n" in text
    assert "From ``make model-loads`` on commit abc1234." in text


def test_model_loads_within_limits(tmp_path):
    summary = records.record_model_loads(model_runs(tmp_path), tmp_path)
    summary.update({"command": "make model-loads", "commit": "abc1234"})
    assert "Every agreement is within its limit at both loads." in "\n".join(records.page_model_loads(summary))


def test_model_loads_missing_load_fails(tmp_path):
    base = model_runs(tmp_path)
    shutil.rmtree(base / "spec" / "model" / "slow_cold_bcs_cload_2p_vref_0.9")
    with pytest.raises(records.RecordError, match="no run of slow_cold_bcs at cload=2p vref=0.9"):
        records.record_model_loads(base, tmp_path)


def test_model_loads_failed_run_fails(tmp_path):
    base = model_runs(tmp_path)
    shutil.copy(CASES / "model_failed.log", base / "spec" / "model" / "tt_cload_10p_vref_0.9" / "command.log")
    with pytest.raises(records.RecordError, match="prints t_transistor_ns 0 times"):
        records.record_model_loads(base, tmp_path)


def test_model_loads_garbled_agreement_fails(tmp_path):
    base = model_runs(tmp_path)
    log = base / "spec" / "model" / "tt_cload_2p_vref_0.9" / "command.log"
    log.write_text(log.read_text().replace("wake_err_pct = 5\n", "wake_err_pct = nan\n", 1))
    with pytest.raises(records.RecordError, match="wake_err_pct = nan is not finite"):
        records.record_model_loads(base, tmp_path)


def test_model_loads_load_not_reached_fails(tmp_path):
    with pytest.raises(records.RecordError, match="cload did not reach the decks"):
        records.record_model_loads(model_runs(tmp_path, same_crossover=True), tmp_path)


def test_model_loads_page(tmp_path):
    summary = records.record_model_loads(model_runs(tmp_path / "runs"), tmp_path)
    summary.update({"record": "model_loads", "command": "make model-loads", "commit": "abc1234"})
    for name in records.RECORDS:
        if name != "model_loads":
            shutil.copy(records.RESULTS / f"{name}.json", tmp_path)
    (tmp_path / "model_loads.json").write_text(json.dumps(summary))
    assert "Model agreement at 2 and 10 pF" in records.write_page(tmp_path, tmp_path / "records.rst").read_text()

    del summary["limits"]
    (tmp_path / "model_loads.json").write_text(json.dumps(summary))
    with pytest.raises(records.RecordError, match="model_loads.json lacks 'limits'"):
        records.write_page(tmp_path, tmp_path / "records.rst")


# page

def test_page_from_results(tmp_path):
    results = tmp_path / "records"
    base = psrr_runs(tmp_path / "runs", ("fast_hot", "0.8"))
    records.make_record("psrr", "make psrr", base, out=tmp_path, results=results)
    loop_runs(tmp_path / "loop")
    records.make_record("loop_samples", "make loop-samples", tmp_path / "loop", out=tmp_path, results=results)
    with pytest.raises(records.RecordError, match="noise.json is missing; run make noise"):
        records.write_page(results, tmp_path / "records.rst")

    saved = json.loads((results / "psrr.json").read_text())
    assert saved["command"] == "make psrr"
    assert saved["commit"]
    for name in ("noise", "tolerance", "overdrive", "nobias", "model_loads", "level_codes"):
        (results / f"{name}.json").write_text("{}")
    with pytest.raises(records.RecordError, match="lacks"):
        records.write_page(results, tmp_path / "records.rst")


def test_garbled_results_file_fails(tmp_path):
    for name in records.RECORDS:
        (tmp_path / f"{name}.json").write_text("{")
    with pytest.raises(records.RecordError, match="cannot be read"):
        records.write_page(tmp_path, tmp_path / "records.rst")


# loop at every level code

def level_runs(base, skip=None):
    for corner in records.LEVEL_CORNERS:
        for code in records.LEVEL_CODES:
            for load in records.LEVEL_LOADS:
                if (corner, code, load) == skip:
                    continue
                run_folder(base, "level_loop", f"{corner}_cload_{load}_code_{code}.0_vref_0.8",
                           {"gain_db": 60 - code, "ugb_mhz": 30 - code / 10, "pm_deg": 60 + code})
    return base


def test_level_codes_table(tmp_path):
    summary = records.record_level_codes(level_runs(tmp_path / "runs"), tmp_path)
    summary.update({"record": "level_codes", "command": "make level-codes", "commit": "abc1234"})
    lines = records.page_level_codes(summary)
    assert "   * - 7" in lines
    seventh = lines[lines.index("   * - 7") + 1:lines.index("   * - 7") + 7]
    assert seventh == ["     - 53", "     - 53", "     - 53", "     - 29.3", "     - 29.3", "     - 67"]


def test_level_codes_missing_run_fails(tmp_path):
    with pytest.raises(records.RecordError, match="holds no run of ff_low_hot"):
        records.record_level_codes(level_runs(tmp_path / "runs", skip=("ff_low_hot", 3, "5p")), tmp_path)
