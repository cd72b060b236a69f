"""The real-number model in Icarus: compiled once a folder, run with its block figures as plusargs."""

import os
import subprocess

from model.blocks import BITS, ROOT, SIDES, SimulationError

SOURCES = ("model/banos.sv", "model/convert.sv", "rtl/sar_ctrl.sv")
CELLS = ("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
         "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v")


def compile_model(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    os.makedirs(folder, exist_ok=True)
    program = os.path.join(folder, "model.vvp")
    command = ["iverilog", "-g2012", "-s", "banos_convert", "-o", program]
    command += [os.path.join(ROOT, source) for source in SOURCES] + [os.path.join(pdk, cell) for cell in CELLS]
    result = subprocess.run(command, capture_output=True, text=True)
    # the kit's cell models draw 'sorry' notes for their timing paths, which Icarus leaves out
    errors = [line for line in result.stderr.splitlines() if "sorry: ifnone" not in line]
    if result.returncode != 0 or errors:
        raise SimulationError("iverilog: " + " | ".join(errors or [f"exit status {result.returncode}"]))
    return program


def plusargs(capacitances, comparator, corner, seed):
    """The model's figures: both arrays, the references, the comparator, the temperature and the noise seed."""
    arguments = []
    for side in SIDES:
        arguments += [f"+cap_{side}{bit}={capacitances[f'cap_{side}{bit}']:.9e}" for bit in range(BITS)]
        arguments += [f"+dummy_{side}={capacitances[f'cap_{side}d']:.9e}",
                      f"+parasitic_{side}={capacitances[f'parasitic_{side}']:.9e}"]
    arguments += [f"+vrefp={corner.vrefp}", f"+vrefn={corner.vrefn}", f"+vcm={corner.vcm}", f"+temp={corner.temp}"]
    arguments += [f"+{name}={comparator[name]:.9e}" for name in ("offset", "chain_noise", "latch_noise", "gain")]
    arguments.append(f"+seed={seed}")
    return arguments


def convert(program, arguments, folder, name, stimulus):
    """Runs the model on one stimulus (+mode=dc, ramp or sine and its plusargs); returns the record it wrote."""
    record = os.path.join(folder, f"{name}.txt")
    if os.path.exists(record):
        os.remove(record)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as stream:
        result = subprocess.run(["vvp", "-n", program] + arguments + stimulus + [f"+out={record}"],
                                cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    with open(log) as stream:
        text = stream.read()
    if result.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise SimulationError(f"the model on {' '.join(stimulus)} failed (see {log})")
    if not os.path.isfile(record):
        raise SimulationError(f"the model on {' '.join(stimulus)} wrote no codes (see {log})")
    return record
