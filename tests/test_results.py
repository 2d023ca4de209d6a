import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "results.py"


def write_run(folder, wake_rows, extra_rows=(), model_logs=True):
    """A run folder with values.csv, and the wake and model logs of each corner."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for where, t_wake, overshoot, t_model in wake_rows:
        lines.append(f"wake,{where},{t_wake},ns,schematic")
        label = where.replace(" ", "_").replace("=", "_")
        post = spec / "wake" / label
        post.mkdir(parents=True)
        (post / "post.log").write_text(f"t_wake_ns = {t_wake}\ntail_ns = 3.5\novershoot_mv = {overshoot}\n")
        if model_logs:
            model = spec / "model" / label
            model.mkdir(parents=True)
            error = 100 * abs(t_model - t_wake) / t_wake
            (model / "command.log").write_text(
                f"wake_err_pct = {error}\nt_transistor_ns = {t_wake}\nt_model_ns = {t_model}\nmodel_overshoot_mv = 50\n"
                f"rewake20_err_pct = 4.5\nrewake100_err_pct = 2.5\nrewake10_err_pct = 6.5\nedge_step_mv = 1.5\n")
    lines += list(extra_rows)
    (spec / "values.csv").write_text("\n".join(lines) + "\n")


def run(folder, output):
    return subprocess.run([sys.executable, str(SCRIPT), "the test run", str(folder), str(output)],
                          capture_output=True, text=True)


def every_other_row():
    """A value for each row of the configuration other than wake, met at tt."""
    import tomllib
    rows = []
    for name in ["navbuf.limits.toml", "navbuf.toml"]:
        rows += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
    lines = []
    for row in rows:
        if row["name"] == "wake":
            continue
        value = row.get("max", row.get("min", 1)) * (0.5 if "max" in row else 2)
        lines.append(f"{row['name']},tt vref=0.8,{value},{row.get('unit', '')},schematic")
    return lines


def test_worst_corner_and_slowest_vref_in_both_orders(tmp_path):
    for order, rows in enumerate([
        [("tt vref=0.8", 60.0, 50.0, 62.0), ("tt vref=0.9", 65.0, 40.0, 66.0), ("slow_cold vref=0.8", 80.0, 83.0, 84.0)],
        [("slow_cold vref=0.8", 80.0, 83.0, 84.0), ("tt vref=0.9", 65.0, 40.0, 66.0), ("tt vref=0.8", 60.0, 50.0, 62.0)],
    ]):
        folder = tmp_path / f"run{order}"
        write_run(folder, rows, every_other_row())
        output = tmp_path / f"results{order}.rst"
        result = run(folder, output)
        assert result.returncode == 0, result.stderr
        text = output.read_text()
        assert "Figures from the test run." in text
        wake_row = text[text.index("   * - wake\n"):].split("   * - ")[1]
        assert "80 ns" in wake_row and "slow_cold vref=0.8" in wake_row
        assert "65 ns" in wake_row
        tt_line = text[text.index("   * - tt\n"):].split("   * - ")[1]
        assert "0.9" in tt_line and "65.0" in tt_line and "40.0" in tt_line and "3.5" in tt_line
        ugb_row = text[text.index("   * - model_ugb\n"):].split("   * - ")[1]
        assert "model, from block runs of the extracted layout" in ugb_row


def test_missing_model_log_fails(tmp_path):
    write_run(tmp_path / "run", [("tt vref=0.8", 60.0, 50.0, 62.0)], every_other_row(), model_logs=False)
    result = run(tmp_path / "run", tmp_path / "results.rst")
    assert result.returncode != 0
    assert "command.log" in result.stderr
    assert not (tmp_path / "results.rst").exists()


def test_missing_row_fails(tmp_path):
    write_run(tmp_path / "run", [("tt vref=0.8", 60.0, 50.0, 62.0)])
    result = run(tmp_path / "run", tmp_path / "results.rst")
    assert result.returncode != 0
    assert "holds no value of row" in result.stderr


def test_garbled_value_fails(tmp_path):
    write_run(tmp_path / "run", [("tt vref=0.8", 60.0, 50.0, 62.0)], ["power,tt vref=0.8,lots,mW,schematic"])
    result = run(tmp_path / "run", tmp_path / "results.rst")
    assert result.returncode != 0
    assert "is not a number" in result.stderr
