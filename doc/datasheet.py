#!/usr/bin/env python3
"""Write doc/datasheet.rst from a sign-off run: its spec/values.csv, the adc runs' power split, the rows."""

import argparse
import csv
import glob
import os
import re
import sys
import tomllib
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")
POWER_SOURCES = ("vdd", "vrefp", "vrefn", "vcm", "clk", "rst")

# what each bench simulates; the configuration is of kind models, so signoff labels every figure schematic
SOURCES = {
    "offset": "extracted comparator core and latch",
    "noise": "extracted comparator core and latch",
    "latch": "extracted latch",
    "cmfb": "extracted comparator core and latch",
    "startup": "extracted comparator core and latch, schematic bias",
    "adc": "transistors: extracted core, schematic DAC, switches, bias, synthesised logic",
    "model": "model against transistors: figures from the extracted core and the DAC schematic",
    "linearity": "model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core",
    "sar": "RTL of sar_ctrl with the model, Icarus",
    "reset": "RTL of sar_ctrl with the kit's cell models, Icarus",
    "flow": "sar_ctrl routed by the stock OpenROAD flow, slow and fast Liberty",
}

PORTS = [
    ("vinp, vinn", "in", "0.3 to 0.9 V", "input, 1.2 V differential full scale, common mode 0.6 V"),
    ("vcm", "in", "0.55 to 0.65 V", "bottom-plate mid level"),
    ("vrefp, vrefn", "in", "0.9 V, 0.3 V", "DAC references"),
    ("clk", "in", "20 MHz", "20 cycles a conversion, 1 MS/s"),
    ("rst_n", "in", "", "asynchronous assert, synchronous release; holds tracking"),
    ("code[9:0]", "out", "", "offset binary, 512 just above vinp = vinn, held for one frame"),
    ("eoc", "out", "", "high for cycle 18 of every frame, as the new code appears"),
    ("vdd, vss", "supply", "1.08 to 1.32 V", "sg13_lv devices, -20 to 85 C"),
]

FRAME = [
    ("18 of the last frame", "tracking: tg, az0, az1, az2 closed, bottom plates follow the input"),
    ("6", "az1 opens: preamp1's output offset held on Cos1"),
    ("6.5", "az2 opens: preamp2's output offset held on Cos2"),
    ("7", "az0 opens: sampling instant"),
    ("7.5", "tg opens"),
    ("8", "bottom plates to vcm"),
    ("8.5 + k", "latch strobe for decision k, 0 (MSB) to 9"),
    ("9 + k", "decision k taken, the next bit's capacitors switched"),
    ("18", "code register loaded, eoc high, tracking again"),
]

BLOCKS = [
    ("bpswitch", "one bit's bottom-plate switches: input and vcm transmission gates, vrefp pmos, vrefn nmos"),
    ("cdac", "one side's binary cap_cmim array, 256 to 1 units and a dummy, 2 x 2 um units"),
    ("comparator", "az0 switches, two current-reuse inverter preamplifiers with resistive CMFB, output offset "
                   "storage on Cos1 and Cos2, the latch; drawn and extracted"),
    ("latch", "strong-arm latch with dynamic output inverters and an SR latch; drawn and extracted"),
    ("bias", "constant-gm reference for both preamplifier tails, with start-up"),
    ("sar_ctrl", "frame counter, phases, strobe clock gate, SAR and code registers; synthesised onto the "
                 "kit's cells"),
]


def rows_of(config):
    """[[spec]] rows of a configuration and the files it includes, in order."""
    text = tomllib.loads(Path(config).read_text())
    found = []
    for included in [text.get("include", [])] if isinstance(text.get("include"), str) else text.get("include", []):
        found += rows_of(included)
    return found + text.get("spec", [])


def read_values(path):
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise SystemExit(f"error: {path} has columns {reader.fieldnames}, not {', '.join(COLUMNS)}")
        values = list(reader)
    for entry in values:
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise SystemExit(f"error: {path}: {entry['row']} at {entry['where']} has no number") from None
    return values


def power_split(spec):
    """Each bench source's mean power over the adc frames at the typical corner, from their post logs."""
    logs = sorted(glob.glob(os.path.join(spec, "adc", "tt_1p20V_27C_vin_*", "post.log")))
    if not logs:
        raise SystemExit(f"error: {spec} holds no adc runs at tt_1p20V_27C")
    totals = {name: [] for name in POWER_SOURCES}
    for log in logs:
        text = Path(log).read_text()
        for name in POWER_SOURCES:
            match = re.search(rf"^power_{name}_uw = (\S+)$", text, re.MULTILINE)
            if not match:
                raise SystemExit(f"error: {log} prints no power_{name}_uw")
            totals[name].append(float(match.group(1)))
    return {name: sum(values) / len(values) for name, values in totals.items()}, len(logs)


def limit(row):
    parts = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
    return " and ".join(part for part in parts if part) or "printed only"


def table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    out.append("")
    for line in [header, *lines]:
        out += [f"   * - {line[0]}"] + [f"     - {cell}" for cell in line[1:]]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a sign-off run of the configuration")
    parser.add_argument("--config", default="signoff/banos.toml")
    parser.add_argument("--run", required=True, help="the command and commit that made the run, for the text")
    parser.add_argument("--out", default="doc/datasheet.rst")
    args = parser.parse_args(argv)
    values = read_values(os.path.join(args.spec, "values.csv"))
    rows = rows_of(args.config)
    powers, frames = power_split(args.spec)

    lines = ["Datasheet", "=========", "",
             "Banos is a 10-bit, 1 MS/s differential SAR ADC on IHP SG13G2 with Vcm-based switching of a",
             "binary cap_cmim DAC and a comparator that cancels its own offset by output offset storage.",
             f"Every figure below is from ``{args.run}`` and was written by doc/datasheet.py. Circuit figures",
             "are from ngspice 45 on the kit's models, model figures from the real-number SystemVerilog model in",
             "Icarus with its figures taken from block simulations at the same corner, and logic figures from",
             "Icarus and OpenROAD. The source column names what was simulated.", "",
             "Ports", "-----", ""]
    lines += table(["Port", "Direction", "Range", "Function"], PORTS)
    lines += ["", "One LSB is 1.2 V / 1024 = 1.172 mV. The ideal code of a differential input Vd is",
              "floor(Vd / LSB) + 512, clipped to 0 and 1023.", "", "Frame", "-----", "",
              "A conversion is 20 clock cycles. Edge n is the rising edge of cycle n, and n.5 its falling edge.", ""]
    lines += table(["Edge", "Event"], FRAME)
    lines += ["", "Blocks", "------", ""]
    lines += table(["Block", "Function"], BLOCKS)

    summary, missing = [], []
    for row in rows:
        found = [entry for entry in values if entry["row"] == row["name"]]
        bench = row["figure"].split(".")[0]
        if not found:
            missing.append(row["name"])
            continue
        numbers = [entry["value"] for entry in found]
        if "min" in row:
            worst = min(found, key=lambda entry: entry["value"])
        else:
            worst = max(found, key=lambda entry: entry["value"])
        summary.append([row.get("about", row["name"]), limit(row) + (" (stretch)" if row.get("stretch") else ""),
                        f"{worst['value']:.4g} {row.get('unit', '')}".strip(), worst["where"],
                        f"{min(numbers):.4g} to {max(numbers):.4g}", SOURCES.get(bench, "schematic")])
    lines += ["", "Results", "-------", "",
              "Each row is the specification's, with its worst figure over the corners, inputs and samples that",
              "the row names, the place of that figure, and the range of every figure of the row.", ""]
    lines += table(["Row", "Limit", "Worst", "Where", "Range", "Source"], summary)
    lines += ["", "Rows with no figure in this run: " + (", ".join(missing) if missing else "none") + "."]

    total = sum(powers.values())
    lines += ["", "Power", "-----", "",
              f"Mean over the {frames} adc frames at tt_1p20V_27C of ``{args.run}``, each source's frame",
              "average of abs(v i), so that a reference which sinks charge counts as a cost. The clock and",
              "reset sources drive the logic's inputs through 50 ohm, and what they deliver is counted.", ""]
    lines += table(["Source", "Power (uW)"],
                   [[name, f"{powers[name]:.3g}"] for name in POWER_SOURCES] + [["total", f"{total:.4g}"]])

    lines += ["", "Noise", "-----", "",
              "The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and",
              "its devices are silent in transient. The noise bench takes the preamplifier chain's output noise",
              "around the decision state over its mid-band gain, counts it twice (once stored, once at the",
              "decision), and adds the lone latch's own input noise at its balanced point over the chain's",
              "gain. The model draws the same three terms as seeded normal samples.", "",
              "Plots", "-----", "",
              "DNL and INL of the model (end-point INL), one mismatch sample of the DAC at tt_1p20V_27C:", "",
              ".. image:: linearity.png", "",
              "Output spectrum of the model, same sample, coherent sine at -0.5 dBFS, 4096 points:", "",
              ".. image:: spectrum.png", "",
              "Residual offset after cancellation over the mismatch samples of the extracted core, vcm 0.6 V:", "",
              ".. image:: offset.png", "",
              "The comparator core as drawn:", "",
              ".. image:: layout.png", "",
              "Every figure", "------------", ""]
    lines += table(["Row", "Where", "Value", "Source"],
                   [[entry["row"], entry["where"], f"{entry['value']:.5g} {entry['unit']}".strip(),
                     SOURCES.get(next((row["figure"].split(".")[0] for row in rows if row["name"] == entry["row"]),
                                      ""), "schematic")] for entry in values])
    Path(args.out).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
