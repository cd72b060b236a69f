"""DNL, INL and SNDR of the model, with the arrays' capacitances of one mismatch sample.

Each bit's capacitance comes from .ac on both cdac arrays with the sample's cap_cmim draw and the schematic's
wire loads, and the comparator's gain and noise from the noise bench at the same sample. The comparator's
offset is left at zero, because a constant offset moves every code edge alike and changes none of the three
figures. The ramp gives 64 conversions a code, so its histogram DNL carries the comparator noise as it would
on the bench.
"""

import os
import sys

from measure import linearity as measure
from model import blocks, icarus

JOBS = int(os.environ.get("BANOS_JOBS", "2"))
LSB = 1.2 / 1024
HITS = 64
RAMP_EDGE = 513 * LSB
SINE_FRAMES = 4096
SINE_CYCLES = 1021
SINE_AMPLITUDE = 0.6 * 10 ** (-0.5 / 20)


def main():
    try:
        corner = blocks.Corner()
        folder = corner.folder
        capacitances, noise = blocks.run_all(
            [(blocks.capacitances, (corner, os.path.join(folder, "cdac"))),
             (blocks.comparator_noise, (corner, os.path.join(folder, "noise")))], JOBS)
        comparator = {"offset": 0.0, **noise}

        program = icarus.compile_model(folder)
        arguments = icarus.plusargs(capacitances, comparator, corner, corner.seed)
        frames = HITS * 1026
        ramp = icarus.convert(program, arguments, folder, "ramp",
                              ["+mode=ramp", f"+frames={frames}", f"+start={-RAMP_EDGE}", f"+stop={RAMP_EDGE}"])
        sine = icarus.convert(program, arguments, folder, "sine",
                              ["+mode=sine", f"+frames={SINE_FRAMES}", f"+cycles={SINE_CYCLES}",
                               f"+amplitude={SINE_AMPLITUDE}"])
        static = measure.measure_ramp(ramp)
        dynamic = measure.measure_sine(sine, cycles=SINE_CYCLES)
    except (blocks.SimulationError, measure.MeasureError) as error:
        print(f"error: linearity: {error}", file=sys.stderr)
        return 1

    print(f"gain = {comparator['gain']:.6g}")
    print(f"input_noise_uv = {comparator['input_noise'] * 1e6:.6g}")
    for found, names in ((static, measure.RAMP_FIGURES), (dynamic, measure.SINE_FIGURES)):
        for name in names:
            print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
