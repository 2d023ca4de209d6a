import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
RUNNER = ROOT / "tb" / "logic" / "run.py"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("logic_run", RUNNER)
flow = load("flow_run", ROOT / "flow" / "run.py")
gates = load("flow_gates", ROOT / "flow" / "gates.py")


def copy_bench(target):
    """The decoder and its benches in a folder of their own, as a copy of the project."""
    for relative in ("rtl/navbuf_lvl_dec.sv", "tb/logic/run.py", "tb/logic/table_tb.sv",
                     "tb/logic/reset_tb.sv", "tests/faults/lvl_dec_swap.patch"):
        (target / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / relative, target / relative)
    return target


def run_bench(root, **environment):
    work = root / "work"
    work.mkdir(exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(work), **environment)
    return subprocess.run([sys.executable, str(root / "tb" / "logic" / "run.py")],
                          capture_output=True, text=True, env=env, timeout=120)


def figures(text):
    return {name: int(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# bench output parser

def test_parser_reads_figures_and_notes():
    result = bench.parse((CASES / "bench_good.txt").read_text())
    assert result == {"checks": 16, "failures": 1, "unknown_outputs": 0}


@pytest.mark.parametrize("case, message", [
    ("bench_garbled.txt", "not understood"),
    ("bench_missing.txt", "no figure for unknown_outputs"),
    ("bench_stray.txt", "not understood"),
])
def test_parser_rejects(case, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.parse((CASES / case).read_text())


def test_parser_rejects_repeated_figure():
    with pytest.raises(bench.BenchError, match="printed twice"):
        bench.parse("checks = 1\nchecks = 1\nfailures = 0\nunknown_outputs = 0\n")


def test_parser_rejects_no_checks():
    with pytest.raises(bench.BenchError, match="no checks"):
        bench.parse("checks = 0\nfailures = 0\nunknown_outputs = 0\n")


# logic bench on the decoder

def test_bench_passes_decoder(tmp_path):
    result = run_bench(copy_bench(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": 0, "unknown_outputs": 0, "checks": 80}


def test_bench_catches_swapped_codes(tmp_path):
    root = copy_bench(tmp_path)
    patch = subprocess.run(["git", "apply", "tests/faults/lvl_dec_swap.patch"], cwd=root,
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stderr
    result = run_bench(root)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] == 2


def test_bench_fails_without_iverilog(tmp_path, assert_fails):
    empty = tmp_path / "bin"
    empty.mkdir()
    assert_fails(run_bench(copy_bench(tmp_path), PATH=str(empty)), "iverilog not found")


def test_bench_fails_on_compile_error(tmp_path, assert_fails):
    root = copy_bench(tmp_path)
    rtl = root / "rtl" / "navbuf_lvl_dec.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    assert_fails(run_bench(root), "iverilog failed")


# flow report parsers

def test_timing_report_read():
    timing, cells = flow.parse_report((CASES / "timing_good.txt").read_text(), "slow")
    assert timing["setup_slack_ns"] == pytest.approx(1.2203)
    assert timing["hold_slack_ns"] == pytest.approx(0.1774)
    assert cells == {"sg13g2_inv_1": 1, "sg13g2_fill_2": 1}


@pytest.mark.parametrize("case, message", [
    ("timing_no_hold.txt", "no hold_slack_ns"),
    ("timing_unconstrained.txt", "unconstrained"),
])
def test_timing_report_rejects(case, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_report((CASES / case).read_text(), "slow")


def test_drc_count_must_match_router_log(tmp_path):
    with pytest.raises(flow.FlowError, match="lists 1 violations"):
        flow.drc_violations(CASES / "route_drc_one.rpt", CASES / "route_clean.log")
    empty = tmp_path / "5_route_drc.rpt"
    empty.write_text("")
    assert flow.drc_violations(empty, CASES / "route_clean.log") == 0
    with pytest.raises(flow.FlowError, match="missing"):
        flow.drc_violations(tmp_path / "absent.rpt", CASES / "route_clean.log")


# gate netlist to SPICE

def spice_lines(netlist_text):
    library = gates.read_library((CASES / "cells.spice").read_text())
    ports, instances = gates.read_netlist(netlist_text)
    text, used = gates.write_spice(ports, instances, library, source="decoder.v")
    return text.splitlines(), used


def test_library_port_order():
    library = gates.read_library((CASES / "cells.spice").read_text())
    assert library["sg13g2_nand2b_1"] == ["Y", "A_N", "B", "VDD", "VSS"]
    assert library["sg13g2_a21oi_1"] == ["Y", "A1", "A2", "B1", "VDD", "VSS"]


def test_spice_follows_library_pin_order():
    lines, used = spice_lines((CASES / "decoder.v").read_text())
    assert "x_06_ _00_ lvl0 lvl1 vdd vss sg13g2_nand2b_1" in lines
    assert "x_07_ foot lvl2 _00_ park vdd vss sg13g2_a21oi_1" in lines
    assert used == {"sg13g2_inv_1": 1, "sg13g2_nand2b_1": 1, "sg13g2_a21oi_1": 1}
    assert not any("fill" in line for line in lines)


def test_spice_header_and_ports():
    lines, _ = spice_lines((CASES / "decoder.v").read_text())
    assert lines[0].startswith("* navbuf_lvl_dec")
    assert "generated by flow/gates.py from decoder.v" in lines[1]
    assert "do not edit by hand" in lines[2]
    assert ("x_05_ park en vdd vss sg13g2_inv_1") in lines
    header = next(line for line in lines if line.startswith(".subckt"))
    assert header.split()[2:] == gates.PORTS
    assert lines[-1] == ".ends navbuf_lvl_dec"


@pytest.mark.parametrize("old, new, message", [
    ("sg13g2_inv_1 _05_", "sg13g2_buf_1 _05_", "no subcircuit"),
    (".A(en)", ".A()", "not connected"),
    (".B(lvl[1])", ".B(1'b1)", "not supported"),
    ("input en;", "input en;\n input spare;", "extra ['spare']"),
    ("output park;", "", "missing ['park']"),
    ("_00_", "lvl0", "both become lvl0"),
    (".Y(park),\n    .A(en)", ".Y(park),\n    .Z(en)", "has no pin Z"),
])
def test_spice_writer_rejects(old, new, message):
    text = (CASES / "decoder.v").read_text()
    assert old in text
    text = text.replace(old, new)
    with pytest.raises(gates.NetlistError, match=re.escape(message)):
        spice_lines(text)


def test_gates_script_writes_files(tmp_path):
    output = tmp_path / "navbuf_lvl_dec.sp"
    cells = tmp_path / "cells.txt"
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "gates.py"), "--netlist", str(CASES / "decoder.v"),
                             "--library", str(CASES / "cells.spice"), "--output", str(output), "--cells", str(cells)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert cells.read_text().split() == ["sg13g2_a21oi_1", "sg13g2_inv_1", "sg13g2_nand2b_1"]
    assert "generated by flow/gates.py from tests/cases/logic/decoder.v" in output.read_text()


def test_gates_script_fails_on_missing_netlist(tmp_path, assert_fails):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "gates.py"), "--netlist", str(tmp_path / "none.v"),
                             "--library", str(CASES / "cells.spice"), "--output", str(tmp_path / "out.sp")],
                            capture_output=True, text=True, timeout=60)
    assert_fails(result, "none.v")
    assert not (tmp_path / "out.sp").exists()
