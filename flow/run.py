#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "navbuf_lvl_dec"
PLATFORM = "ihp-sg13g2"
SOURCES = [
    ROOT / "rtl" / "navbuf_lvl_dec.sv",
    FLOW / "config.mk",
    FLOW / "navbuf_lvl_dec.sdc",
    FLOW / "pdn.tcl",
    FLOW / "make_tracks.tcl",
    FLOW / "fastroute.tcl",
    FLOW / "floorplan_pre.tcl",
]
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
PHYSICAL_ONLY = re.compile(r"^sg13g2_fill_\d+$")
FLOW_TIMEOUT = 900
REPORT_TIMEOUT = 300


class FlowError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} not found on PATH")
    return path


def need(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def prepare(work):
    source = work / "src"
    if source.exists():
        shutil.rmtree(source)
    source.mkdir(parents=True)
    for path in SOURCES:
        shutil.copy2(need(path), source)

    # stale results must never be reported
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    return source


def run_flow(flow_home, work, source):
    log = work / "flow.log"
    command = [tool("make"), "-C", str(flow_home), f"DESIGN_CONFIG={source / 'config.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=2"]
    start = time.monotonic()
    with open(log, "w") as stream:
        try:
            done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise FlowError(f"flow timed out after {FLOW_TIMEOUT} s, see {log}")
    seconds = time.monotonic() - start
    if done.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(True)[-30:])
        raise FlowError(f"flow failed with exit status {done.returncode}, see {log}\n{tail}")
    return seconds


def drc_violations(report, route_log):
    text = need(report).read_text(errors="replace")
    listed = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    counts = re.findall(r"Number of violations = (\d+)", need(route_log).read_text(errors="replace"))
    if not counts:
        raise FlowError(f"no violation count in {route_log}")
    if int(counts[-1]) != listed:
        raise FlowError(f"{report} lists {listed} violations, {route_log} counts {counts[-1]}")
    return listed


def parse_report(text, corner):
    figures = {}
    cells = Counter()
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FlowError(f"{corner}: figure not understood: {line!r}")
        elif line.startswith("cell "):
            cells[line.split()[1]] += 1
    for name in ("unconstrained_warnings", "endpoints", "setup_slack_ns", "hold_slack_ns"):
        if name not in figures:
            raise FlowError(f"{corner}: no {name} in the timing report")
    if figures["unconstrained_warnings"] != 0 or figures["endpoints"] == 0:
        raise FlowError(f"{corner}: unconstrained endpoints")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[name]) > 1e3:
            raise FlowError(f"{corner}: {name} is {figures[name]:g}, so no path was timed")
    if not cells:
        raise FlowError(f"{corner}: no cells listed")
    return figures, cells


def report_corner(corner, liberty, results, sdc, work):
    variables = dict(os.environ,
                            REPORT_ODB=str(need(results / "6_final.odb")),
                            REPORT_LIBERTY=str(need(liberty)),
                            REPORT_SDC=str(need(sdc)),
                            REPORT_SPEF=str(need(results / "6_final.spef")))
    command = [tool("openroad"), "-no_init", "-no_splash", "-threads", "1", "-exit", str(need(FLOW / "report.tcl"))]
    done = subprocess.run(command, capture_output=True, text=True, env=variables,
                          timeout=REPORT_TIMEOUT, cwd=work)
    (work / f"report_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"{corner}: openroad exited with {done.returncode}\n{done.stderr}")
    return parse_report(done.stdout, corner)


def netlist_differences(results, work):
    """Lines of the committed gate netlist that differ from the one written from this run."""
    fresh = work / f"{DESIGN}.sp"
    command = [sys.executable, str(need(FLOW / "gates.py")), "--netlist", str(need(results / "6_final.v")),
               "--output", str(fresh)]
    done = subprocess.run(command, capture_output=True, text=True, timeout=REPORT_TIMEOUT)
    if done.returncode != 0 or not fresh.is_file():
        raise FlowError(f"gates.py failed\n{done.stderr}")

    # the comment lines name the source file, which lies elsewhere in each run
    def body(path):
        return [line for line in need(path).read_text().splitlines() if not line.startswith("*")]
    committed, written = body(ROOT / "spice" / f"{DESIGN}.sp"), body(fresh)
    changed = sum(a != b for a, b in zip(committed, written))
    return changed + abs(len(committed) - len(written))


def main():
    try:
        flow_home = environment("FLOW_HOME")
        pdk_root = environment("PDK_ROOT")
        work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
        work.mkdir(parents=True, exist_ok=True)

        source = prepare(work)
        seconds = run_flow(flow_home, work, source)

        results = work / "results" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        violations = drc_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")

        liberty_dir = pdk_root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
        figures = {}
        census = None
        for corner, liberty in LIBERTY.items():
            timing, cells = report_corner(corner, liberty_dir / liberty, results, source / "navbuf_lvl_dec.sdc", work)
            figures[corner] = timing
            if census is not None and cells != census:
                raise FlowError("the two corner sessions list different cells")
            census = cells
        differences = netlist_differences(results, work)
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    logic = {name: count for name, count in census.items() if not PHYSICAL_ONLY.match(name)}
    non_x1 = sum(count for name, count in logic.items() if not name.endswith("_1"))
    decaps = sum(count for name, count in logic.items() if "decap" in name)

    for corner in LIBERTY:
        print(f"setup_slack_{corner}_ns = {figures[corner]['setup_slack_ns']:.4f}")
    for corner in LIBERTY:
        print(f"hold_slack_{corner}_ns = {figures[corner]['hold_slack_ns']:.4f}")
    print(f"drc_violations = {violations}")
    print(f"logic_cells = {sum(logic.values())}")
    print(f"non_x1_cells = {non_x1}")
    print(f"decap_cells = {decaps}")
    print(f"netlist_differences = {differences}")
    print(f"flow took {seconds:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
