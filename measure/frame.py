"""Code, code error and power of a whole-ADC frame, or the codes of back-to-back frames, from a wrdata file."""

import argparse
import glob
import math
import os
import re
import sys

import numpy as np

FULL_SCALE = 1.2
BITS = 10
LSB = FULL_SCALE / 2**BITS
FRAME = 1e-6

# every bench source that feeds the converter, the analog input aside
SOURCES = ("vdd", "vrefp", "vrefn", "vcm", "clk", "rst")
ORDINALS = ("first", "second", "third", "fourth")


class MeasureError(Exception):
    """The simulation output can't give the figure."""


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds {len(lines)} lines, not a header and samples")
    names = [name.lower() for name in lines[0]]
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: a sample is not a number ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not all have the {len(names)} columns of the header")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a sample is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return dict(zip(names, table.T))


def column(data, name):
    if name not in data:
        raise MeasureError(f"no column {name}; there are {', '.join(data)}")
    return data[name]


def rising_edges(time, wave, level):
    """Every time the wave crosses level upwards, interpolated."""
    above = wave >= level
    if above[0]:
        raise MeasureError("the signal starts high, so no rising edge is seen")
    edges = []
    for index in np.flatnonzero(above[1:] & ~above[:-1]) + 1:
        t0, t1, v0, v1 = time[index - 1], time[index], wave[index - 1], wave[index]
        edges.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    if not edges:
        raise MeasureError("the signal never rises")
    return edges


def rising_edge(time, wave, level):
    """The first time the wave crosses level upwards, interpolated."""
    return rising_edges(time, wave, level)[0]


def code_at(data, when, vdd):
    """The output code at a time: each bit must lie within 10 % of a rail."""
    if when > data["time"][-1]:
        raise MeasureError(f"the code is read at {when * 1e9:.1f} ns, after the run ends")
    code = 0
    for bit in range(BITS):
        level = np.interp(when, data["time"], column(data, f"code_{bit}")) / vdd
        if 0.1 < level < 0.9:
            raise MeasureError(f"code_{bit} is at {level:.0%} of vdd at {when * 1e9:.1f} ns, neither 0 nor 1")
        code |= (level >= 0.9) << bit
    return code


def ideal_code(vd):
    return min(max(math.floor(vd / LSB) + 2**(BITS - 1), 0), 2**BITS - 1)


def code_error(code, vd):
    """|code - (vd / LSB + 511.5)| in LSB: either sign of error counts."""
    return abs(code - (vd / LSB + 2**(BITS - 1) - 0.5))


def source_power(data, name, start, stop):
    """Mean of |v i| of one bench source over [start, stop], from its columns v_NAME and i_NAME.

    The magnitude is taken at every instant because a reference or clock driver spends power whether
    it sources or sinks the current, so charge a source takes back is a cost, never a credit.
    """
    time = data["time"]
    if not stop > start >= time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start * 1e9:.1f} to {stop * 1e9:.1f} ns is not inside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    volts = np.interp(grid, time, column(data, f"v_{name}"))
    amperes = np.interp(grid, time, column(data, f"i_{name}"))
    return np.trapezoid(np.abs(volts * amperes), grid) / (stop - start)


def frame_power(data, stop):
    """Each source's power over the frame that ends at stop, and their total, in uW."""
    powers = {f"power_{name}_uw": source_power(data, name, stop - FRAME, stop) * 1e6 for name in SOURCES}
    powers["power_uw"] = sum(powers.values())
    return powers


def measure(path, vin, vdd):
    data = read_wrdata(path)
    column(data, "time")
    eoc = rising_edge(data["time"], column(data, "eoc"), vdd / 2)
    code = code_at(data, eoc + 10e-9, vdd)
    return {"code": code, "ideal_code": ideal_code(vin), "code_error_lsb": code_error(code, vin),
            **frame_power(data, eoc), "eoc_ns": eoc * 1e9}


def measure_step(path, vins, vdd):
    """Codes of back-to-back frames, one input each, and the worst code error."""
    if not 0 < len(vins) <= len(ORDINALS):
        raise MeasureError(f"{len(vins)} frames asked for, 1 to {len(ORDINALS)} can be read")
    data = read_wrdata(path)
    column(data, "time")
    edges = rising_edges(data["time"], column(data, "eoc"), vdd / 2)
    if len(edges) < len(vins):
        raise MeasureError(f"eoc rises {len(edges)} times, not once for each of {len(vins)} frames")
    found = {}
    errors = []
    for order, eoc, vin in zip(ORDINALS, edges, vins):
        code = code_at(data, eoc + 10e-9, vdd)
        errors.append(code_error(code, vin))
        found.update({f"code_{order}": code, f"ideal_code_{order}": ideal_code(vin),
                      f"code_error_{order}_lsb": errors[-1], f"eoc_{order}_ns": eoc * 1e9})
    found["code_error_lsb"] = max(errors)
    return found


def collect(folder):
    """One line for each run of a signoff sim folder: its figures from post.log, or why it gave none."""
    runs = sorted(path for path in glob.glob(os.path.join(folder, "spec", "*", "*")) if os.path.isdir(path))
    if not runs:
        raise MeasureError(f"{folder} holds no runs")
    lines, failed = [], 0
    for run in runs:
        where = os.path.basename(run)
        figures = _figures(os.path.join(run, "post.log"))
        if figures:
            lines.append(f"{where} " + " ".join(f"{name}={value}" for name, value in figures))
            continue
        failed += 1
        lines.append(f"{where} failed: {_first_error(run)}")
    return lines, failed


def _figures(path):
    try:
        with open(path) as stream:
            return [tuple(part.strip() for part in line.split("=", 1)) for line in stream
                    if re.match(r"^\w+ = \S+$", line.strip())]
    except OSError:
        return []


def _first_error(run):
    for name in ("post.log", "run.log"):
        try:
            with open(os.path.join(run, name)) as stream:
                for line in stream:
                    if re.search(r"error|too small|aborted", line, re.IGNORECASE):
                        return line.strip()
        except OSError:
            continue
    return "no figures and no error message (the run may not have finished)"


def _environment(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"SIGNOFF_{name.upper()} = {value!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/frame.txt)")
    parser.add_argument("--vin", type=float, help="differential input in volts (default: $SIGNOFF_VIN)")
    parser.add_argument("--step", action="store_true",
                        help="two frames, at $SIGNOFF_VIN_FIRST and $SIGNOFF_VIN_SECOND")
    parser.add_argument("--collect", metavar="FOLDER", help="list the figures of every run in a signoff sim folder")
    args = parser.parse_args(argv)
    if args.collect:
        try:
            lines, failed = collect(args.collect)
        except MeasureError as error:
            print(f"error: measure.frame: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        print(f"runs = {len(lines)}, failed = {failed}")
        return 1 if failed else 0
    try:
        path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "frame.txt")
        vdd = _environment("vdd")
        if args.step:
            found = measure_step(path, [_environment("vin_first"), _environment("vin_second")], vdd)
        else:
            vin = args.vin if args.vin is not None else _environment("vin")
            found = measure(path, vin, vdd)
    except MeasureError as error:
        print(f"error: measure.frame: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
