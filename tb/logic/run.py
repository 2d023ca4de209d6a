#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "navbuf_lvl_dec.sv"
BENCHES = ("table_tb", "reset_tb")
FIGURES = ("checks", "failures", "unknown_outputs")

FIGURE_LINE = re.compile(r"^([a-z_]+) = (-?\d+)$")


class BenchError(Exception):
    pass


def parse(text, bench="bench"):
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        # mismatch notes of the benches
        if line.startswith("# "):
            print(f"{bench}: {line[2:]}", file=sys.stderr)
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise BenchError(f"{bench}: line {number} not understood: {line!r}")
        name, value = match.group(1), int(match.group(2))
        if name in figures:
            raise BenchError(f"{bench}: {name} printed twice")
        figures[name] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"{bench}: no figure for {', '.join(missing)}")
    if figures["checks"] <= 0:
        raise BenchError(f"{bench}: no checks were made")
    return figures


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} not found on PATH")
    return path


def run_bench(bench, work):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    image = work / f"{bench}.vvp"
    source = Path(__file__).resolve().parent / f"{bench}.sv"
    for path in (RTL, source):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    image.unlink(missing_ok=True)

    compiled = subprocess.run([iverilog, "-g2012", "-Wall", "-o", str(image), str(RTL), str(source)],
                              capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"{bench}: iverilog failed\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=120, cwd=work)
    if ran.returncode != 0:
        raise BenchError(f"{bench}: vvp exited with {ran.returncode}\n{ran.stdout}{ran.stderr}")
    if ran.stderr.strip():
        print(ran.stderr, file=sys.stderr, end="")
    return parse(ran.stdout, bench)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or os.getcwd())
    work.mkdir(parents=True, exist_ok=True)
    totals = dict.fromkeys(FIGURES, 0)
    try:
        for bench in BENCHES:
            figures = run_bench(bench, work)
            for name in FIGURES:
                totals[name] += figures[name]
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in ("failures", "unknown_outputs", "checks"):
        print(f"{name} = {totals[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
