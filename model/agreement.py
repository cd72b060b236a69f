"""Model codes against transistor codes on the specification's five dc inputs, at one corner.

The block simulations (the arrays' capacitances by .ac, the comparator's residual offset, noise and gain on
its extracted core) and the whole-ADC frames all run here, on the corner's netlist, because benches share no
results. Each frame stops 35 ns after eoc.
"""

import os
import sys
import tomllib

from model import blocks, icarus

LIMITS = os.path.join(blocks.ROOT, "signoff", "banos.limits.toml")
JOBS = int(os.environ.get("BANOS_JOBS", "5"))


def locked_inputs():
    """The dc inputs of the row codes_typical, from the specification's locked rows."""
    with open(LIMITS, "rb") as stream:
        limits = tomllib.load(stream)
    for row in limits.get("spec", []):
        if row.get("name") == "codes_typical":
            inputs = row.get("at", {}).get("vin")
            if inputs:
                return [float(vin) for vin in inputs]
    raise blocks.SimulationError(f"{LIMITS} holds no row codes_typical with its inputs")


def main():
    try:
        corner = blocks.Corner()
        inputs = locked_inputs()
        folder = corner.folder
        tasks = [(blocks.capacitances, (corner, os.path.join(folder, "cdac"))),
                 (blocks.comparator_offset, (corner, os.path.join(folder, "offset"))),
                 (blocks.comparator_noise, (corner, os.path.join(folder, "noise")))]
        tasks += [(blocks.transistor_code, (corner, os.path.join(folder, f"adc_{index}"), vin))
                  for index, vin in enumerate(inputs)]
        results = blocks.run_all(tasks, JOBS)
        capacitances, offset, noise = results[:3]
        frames = results[3:]

        comparator = {**offset, **noise}
        program = icarus.compile_model(folder)
        stimulus = os.path.join(folder, "inputs.txt")
        with open(stimulus, "w") as stream:
            stream.write("".join(f"{vin}\n" for vin in inputs))
        record = icarus.convert(program, icarus.plusargs(capacitances, comparator, corner, corner.seed),
                                folder, "codes", ["+mode=dc", f"+inputs={stimulus}"])
        with open(record) as stream:
            model_codes = [int(line) for line in stream if line.strip()]
        if len(model_codes) != len(inputs):
            raise blocks.SimulationError(f"the model gave {len(model_codes)} codes for {len(inputs)} inputs")
    except blocks.SimulationError as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    for index, (vin, model_code, (transistor_code, _)) in enumerate(zip(inputs, model_codes, frames)):
        print(f"input {index}: vin {vin} V, model code {model_code}, transistor code {transistor_code}")
    print(f"offset_mv = {comparator['offset'] * 1e3:.6g}")
    print(f"gain = {comparator['gain']:.6g}")
    print(f"chain_noise_uv = {comparator['chain_noise'] * 1e6:.6g}")
    print(f"latch_noise_uv = {comparator['latch_noise'] * 1e6:.6g}")
    print(f"frame_cpu_s = {max(cpu for _, cpu in frames):.6g}")
    agreement = max(abs(model_code - transistor_code)
                    for model_code, (transistor_code, _) in zip(model_codes, frames))
    print(f"agreement_lsb = {agreement}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
