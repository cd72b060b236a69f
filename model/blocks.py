"""Block simulations that give the model its figures, run on signoff's header and netlist of the corner."""

import copy as copy_module
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

from measure import frame

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
BENCHES = os.path.join(ROOT, "benches")
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BITS = 9
SIDES = ("p", "n")

# ngspice reports these on a run that gave no valid result, whatever its exit status
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|simulation\(s\) aborted",
                     re.IGNORECASE)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)
STEPPING = re.compile(r"stepping (completed|failed)", re.IGNORECASE)
TRANSIENT = re.compile(r"initial transient solution|transient op", re.IGNORECASE)
RELOAD = re.compile(r"re-loads circuit", re.IGNORECASE)


def first_failure(text):
    """The first line of a log that voids its run, or None.

    With klu, the first newton solve or one gmin step can meet a singular matrix at a psp noise node; the
    stepping then backs off and completes, and that warning voids nothing. One that no completed stepping
    follows does."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if not FAILURE.search(line):
            continue
        if SINGULAR.search(line) and not in_transient(lines[:index]) and stepping_completed(lines[index + 1:]):
            continue
        return line
    return None


def in_transient(lines):
    """True when the last of these lines falls in a transient run rather than an operating point search."""
    for line in reversed(lines):
        if RELOAD.search(line) or STEPPING.search(line) or "starting" in line.lower():
            return False
        if TRANSIENT.search(line):
            return True
    return False


def stepping_completed(lines):
    """True when the operating point search that a warning falls in ends in a completed stepping."""
    for line in lines:
        if TRANSIENT.search(line) or RELOAD.search(line):
            return False
        outcome = STEPPING.search(line)
        if outcome:
            return outcome.group(1).lower() == "completed"
    return False


class SimulationError(Exception):
    """A block simulation failed or did not give its figures."""


class Corner:
    """The corner and the files that signoff hands a command bench, from its environment."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment

        def need(name):
            value = environment.get(f"SIGNOFF_{name}")
            if value is None or value == "none":
                raise SimulationError(f"SIGNOFF_{name} is not set: run this bench through signoff")
            return value

        def number(name):
            value = need(name)
            try:
                return float(value)
            except ValueError:
                raise SimulationError(f"SIGNOFF_{name} = {value!r} is not a number") from None

        self.name = need("CORNER")
        self.header = os.path.abspath(need("HEADER"))
        self.netlist = os.path.abspath(need("NETLIST"))
        self.folder = os.path.abspath(need("DIR"))
        self.vdd = number("VDD")
        self.temp = number("TEMP")
        self.vcm = number("VCM")
        self.vrefp = number("VREFP")
        self.vrefn = number("VREFN")
        seed = environment.get("SIGNOFF_SEED", "none")
        self.seed = int(seed) if seed.isdigit() else 1
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise SimulationError(f"{path} does not exist")
        pdk = environment.get("PDK_ROOT")
        if not pdk:
            raise SimulationError("PDK_ROOT is not set")
        self.standard_cells = os.path.join(pdk, STANDARD_CELLS)
        if not os.path.isfile(self.standard_cells):
            raise SimulationError(f"{self.standard_cells} does not exist")


def subcircuits(path):
    with open(path) as stream:
        return {match.group(1).lower() for match in
                (re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE) for line in stream) if match}


def assemble(bench, corner, parameters=()):
    """A bench deck of benches/ on the corner's header and netlist.

    An include of a block that the netlist defines is dropped, so the corner's own view of that block
    (the extracted core, or the schematic) is simulated; every other include is kept with its path made
    absolute. The parameters are set after the deck's own, as signoff sets them.
    """
    path = os.path.join(BENCHES, f"{bench}.sp")
    with open(path) as stream:
        lines = stream.read().splitlines()
    defined = subcircuits(corner.netlist)
    deck = [lines[0], f".include {corner.header}", f".include {corner.netlist}",
            f".include {corner.standard_cells}"]
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include:
            target = os.path.normpath(os.path.join(BENCHES, include.group(1)))
            block = os.path.splitext(os.path.basename(target))[0].lower()
            if os.path.dirname(target) == os.path.join(ROOT, "blocks") and block in defined:
                continue
            line = f".include {target}"
        if re.match(r"\s*\.end\s*$", line, re.IGNORECASE):
            deck += [f".param {name}={value}" for name, value in parameters]
        deck.append(line)
    return "\n".join(deck) + "\n"


def simulate(bench, corner, folder, parameters=()):
    """Runs one deck in a folder of its own; returns its printed figures and the cpu seconds it took."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as stream:
        stream.write(assemble(bench, corner, parameters))
    log = os.path.join(folder, "run.log")
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    with open(log) as stream:
        text = stream.read()
    if process.returncode != 0:
        raise SimulationError(f"{bench} at {corner.name}: ngspice exited with {process.returncode} (see {log})")
    failure = first_failure(text)
    if failure:
        raise SimulationError(f"{bench} at {corner.name}: {failure.strip()} (see {log})")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return figures, cpu


def need(figures, names, bench):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise SimulationError(f"{bench} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def capacitances(corner, folder):
    """Each bit's capacitance to the top plate, the dummy's, and the top-plate wiring, of both arrays."""
    figures, _ = simulate("cdac_caps", corner, folder)
    names = [f"cap_{side}{bit}" for side in SIDES for bit in list(range(BITS)) + ["d"]]
    names += [f"parasitic_{side}" for side in SIDES]
    values = dict(zip(names, need(figures, names, "cdac_caps")))
    for name, value in values.items():
        if not value > 0:
            raise SimulationError(f"cdac_caps: {name} = {value:g} F is not a capacitance")
    return values


def nominal(corner, folder):
    """The corner without its mismatch draw: the header's .lib sections with _mismatch taken off."""
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "nominal.spice")
    with open(corner.header) as stream:
        text = re.sub(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", stream.read(), flags=re.MULTILINE)
    with open(header, "w") as stream:
        stream.write(text)
    copy = copy_module.copy(corner)
    copy.header = header
    return copy


def comparator_noise(corner, folder):
    """The chain's input noise, the latch's own input noise and the gain to the latch, in volts and V/V.

    The noise bench runs on nominal devices, as the noise row does: it takes the lone latch's own noise at
    its balanced point, which a mismatch draw moves away. It flags an unsettled operating point or an
    unbalanced latch by printing 1 V of input noise.
    """
    figures, _ = simulate("noise", nominal(corner, folder), folder)
    chain, latch, gain, total = need(figures, ["chain_uv", "latch_own_uv", "g", "input_uv"], "noise")
    if total >= 1e6:
        raise SimulationError("noise: the operating point was not settled or the lone latch not balanced")
    if not gain > 1:
        raise SimulationError(f"noise: a gain of {gain:g} to the latch is no amplifier")
    return {"chain_noise": chain * 1e-6, "latch_noise": latch * 1e-6, "gain": gain, "input_noise": total * 1e-6}


def comparator_offset(corner, folder):
    """The residual offset after cancellation, referred to the bottom plates, in volts.

    The offset bench decides by successive approximation and prints decided = 1 only for a search that
    flipped from a settled operating point; any other search is a failed simulation here.
    """
    figures, _ = simulate("offset", corner, folder, [("vcm", corner.vcm)])
    residual, decided = need(figures, ["residual_mv", "decided"], "offset")
    if decided != 1:
        raise SimulationError("offset: the search did not decide inside its window from a settled point")
    return {"offset": residual * 1e-3}


def transistor_code(corner, folder, vin):
    """The whole ADC on transistors, one frame after reset at a dc input: its code and its cpu seconds."""
    _, cpu = simulate("adc", corner, folder, [("vin", vin)])
    try:
        found = frame.measure(os.path.join(folder, "frame.txt"), vin, corner.vdd)
    except frame.MeasureError as error:
        raise SimulationError(f"adc at vin = {vin}: {error}") from None
    return found["code"], cpu


def run_all(tasks, jobs):
    """Runs (function, arguments) pairs in parallel, one ngspice each; every failure is raised, the first one."""
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in tasks]
        results, errors = [], []
        for future in futures:
            try:
                results.append(future.result())
            except SimulationError as error:
                results.append(None)
                errors.append(str(error))
    if errors:
        raise SimulationError("; ".join(errors))
    return results
