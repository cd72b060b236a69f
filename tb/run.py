#!/usr/bin/env python3
"""Icarus benches of the SAR control: python3 tb/run.py sar|reset."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
         "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v")

UNIT = 6.3e-15


def ideal_figures():
    """The model's plusargs for an ideal converter: binary units, no offset, no noise but kT/C, a fixed seed."""
    arguments = []
    for side in ("p", "n"):
        arguments += [f"+cap_{side}{bit}={UNIT * 2 ** bit:.6e}" for bit in range(9)]
        arguments += [f"+dummy_{side}={UNIT:.6e}", f"+parasitic_{side}=60e-15"]
    arguments += ["+vrefp=0.9", "+vrefn=0.3", "+vcm=0.6", "+offset=0", "+chain_noise=0", "+latch_noise=0",
                  "+gain=39", "+temp=27", "+seed=1"]
    return arguments


BENCHES = {
    "sar": {"top": "sar_tb", "sources": ("tb/sar_tb.sv", "model/banos.sv", "rtl/sar_ctrl.sv"),
            "figures": ("failures", "checks"), "plusargs": ideal_figures()},
    "reset": {"top": "reset_tb", "sources": ("tb/reset_tb.sv", "rtl/sar_ctrl.sv"),
              "figures": ("unknown_outputs",), "plusargs": []},
}

FIGURE = re.compile(r"^(\w+) = (\d+)$")

# the benches' own report lines: a failed check, an unknown output, a remark
OWN_LINE = re.compile(r"^(fail|unknown|note): ")

# $finish prints where it was called
FINISH = re.compile(r"^.+:\d+: \$finish called at \d+ \(\w+\)$")


class BenchError(Exception):
    pass


def compile_errors(text):
    """Lines of iverilog's output other than the notes that Icarus leaves the cells' ifnone paths out."""
    return [line for line in text.splitlines() if line.strip() and "sorry: ifnone" not in line]


def parse_output(lines, figures):
    """The figures of a bench's vvp output; raises BenchError on any other line or a missing or repeated figure."""
    values = {}
    for line in lines:
        line = line.rstrip("\n")
        if not line.strip() or OWN_LINE.match(line) or FINISH.match(line):
            continue
        match = FIGURE.match(line)
        if not match:
            raise BenchError(f"vvp reported: {line}")
        name, value = match.groups()
        if name not in figures:
            raise BenchError(f"unknown figure {name}")
        if name in values:
            raise BenchError(f"figure {name} printed twice")
        values[name] = int(value)
    missing = [name for name in figures if name not in values]
    if missing:
        raise BenchError("no figure line for " + ", ".join(missing))
    return values


def compile_bench(bench, folder, pdk):
    program = os.path.join(folder, f"{bench['top']}.vvp")
    if os.path.exists(program):
        os.remove(program)
    command = ["iverilog", "-g2012", "-s", bench["top"], "-o", program]
    command += [os.path.join(ROOT, source) for source in bench["sources"]]
    command += [os.path.join(pdk, cell) for cell in CELLS]
    result = subprocess.run(command, capture_output=True, text=True)
    errors = compile_errors(result.stdout + result.stderr)
    if result.returncode != 0 or errors:
        raise BenchError("iverilog: " + " | ".join(errors or [f"exit status {result.returncode}"]))
    return program


def run_bench(bench, program, folder):
    """Runs vvp, echoing its lines as they come, and returns them."""
    lines = []
    with subprocess.Popen(["vvp", "-n", program] + bench["plusargs"], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            print(line, end="", flush=True)
            lines.append(line)
    if process.returncode != 0:
        raise BenchError(f"vvp: exit status {process.returncode}")
    return lines


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        raise BenchError("usage: python3 tb/run.py " + "|".join(BENCHES))
    bench = BENCHES[arguments[0]]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "tb"))
    os.makedirs(folder, exist_ok=True)
    program = compile_bench(bench, folder, pdk)
    lines = run_bench(bench, program, folder)
    parse_output(lines, bench["figures"])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, OSError) as error:
        print(f"tb/run.py: {error}", file=sys.stderr)
        sys.exit(1)
