#!/usr/bin/env python3
"""Write the datasheet's plots (doc/linearity.png, doc/spectrum.png, doc/offset.png) from a sign-off run."""

import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import linearity  # noqa: E402

CORNERS = ("tt_1p20V_27C", "ss_1p08V_m20C", "ff_1p32V_85C")
STYLE = {"figure.figsize": (6.4, 3.6), "figure.dpi": 100, "font.size": 9, "axes.grid": True, "grid.alpha": 0.3}


def figure_of(path, name):
    """The last value printed under a name in a run's log."""
    found = None
    with open(path, errors="replace") as stream:
        for line in stream:
            match = re.match(rf"^{name}\s*=\s*(\S+)\s*$", line.strip())
            if match:
                found = float(match.group(1))
    if found is None:
        raise SystemExit(f"error: {path} prints no {name}")
    return found


def linearity_plots(folder, sample, out):
    run = os.path.join(folder, "linearity", f"tt_1p20V_27C_sample_{sample}")
    static = linearity.ramp_linearity(linearity.read_codes(os.path.join(run, "ramp.txt")))
    dynamic = linearity.sine_spectrum(linearity.read_codes(os.path.join(run, "sine.txt")))

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4))
    upper.plot(static["codes"], static["dnl"], linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"Model, tt_1p20V_27C, sample {sample}: |DNL| {static['dnl_lsb']:.3f}, "
                    f"|INL| {static['inl_lsb']:.3f} LSB (end-point)")
    lower.plot(static["codes"], static["inl"], linewidth=0.8, color="tab:red")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "linearity.png"))
    plt.close(figure)

    figure, axes = plt.subplots()
    bins = np.arange(len(dynamic["spectrum_dbfs"]))
    axes.plot(bins / (2 * (len(bins) - 1)) * 1e3, dynamic["spectrum_dbfs"], linewidth=0.5)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("Frequency (kHz), 1 MS/s")
    axes.set_ylabel("dBFS")
    axes.set_title(f"Model, tt_1p20V_27C, sample {sample}: SNDR {dynamic['sndr_db']:.1f} dB, "
                   f"SFDR {dynamic['sfdr_db']:.1f} dB")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "spectrum.png"))
    plt.close(figure)


def offset_plot(folder, vcm, out):
    figure, axes = plt.subplots()
    for corner in CORNERS:
        logs = sorted(glob.glob(os.path.join(folder, "offset", f"{corner}_vcm_{vcm}_sample_*", "run.log")))
        if not logs:
            raise SystemExit(f"error: {folder} holds no offset runs at {corner}, vcm {vcm}")
        residual = np.array([figure_of(log, "residual_mv") for log in logs])
        axes.hist(residual, bins=np.linspace(-0.6, 0.2, 33), histtype="step", linewidth=1.2,
                  label=f"{corner}: sigma {residual.std(ddof=1):.3f} mV, {len(residual)} samples")
    axes.set_xlabel("Residual offset after cancellation (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(f"Extracted comparator core, vcm {vcm} V")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "offset.png"))
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a sign-off run, e.g. build/signoff/banos/spec")
    parser.add_argument("--sample", type=int, default=1, help="the linearity bench's mismatch sample to plot")
    parser.add_argument("--vcm", default="0.6")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    plt.rcParams.update(STYLE)
    try:
        linearity_plots(args.spec, args.sample, args.out)
    except (linearity.MeasureError, OSError) as error:
        raise SystemExit(f"error: {error}") from None
    offset_plot(args.spec, args.vcm, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
