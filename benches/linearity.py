import argparse
import os
import sys
import traceback
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from measure import histogram, spectrum  # noqa: E402
from measure.waveform import RecordError  # noqa: E402
from model import run  # noqa: E402

BITS = 10
RATE = 100e3
TARGET = 47e3
LEVEL_DB = 0.5      # sine amplitude below full scale
OVER = 6            # ramp LSB beyond each end of the range, for offset and gain error
# 32 conversions per LSB keep the histogram's own scatter near 0.1 LSB rms at
# the worst corner's noise. The long record sets more through the environment.
HITS = int(os.environ.get("LINEARITY_HITS", "32"))
SAMPLES = int(os.environ.get("LINEARITY_SAMPLES", "4096"))


def figures(ramp, sine, cycles):
    dnl, inl, missing = histogram.code_density(ramp, BITS)
    return {"dnl_lsb": histogram.worst(dnl), "inl_lsb": histogram.worst(inl),
            "sndr_db": spectrum.sndr_db(sine, cycles), "missing_codes": len(missing)}


def characterised_parameters(folder):
    """Parameter file from the block simulations at this corner and sample."""
    from model.characterise import characterise
    return Path(characterise(folder))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--parameters", type=Path,
                        help="run the model on this parameter file rather than characterising the blocks")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/linearity"))
    folder.mkdir(parents=True, exist_ok=True)
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # PARAMETERS
    characterise_seconds = None
    if arguments.parameters:
        parameters = arguments.parameters
        print(f"parameters from {parameters}, not characterised")
    else:
        start = run.cpu_seconds()
        try:
            parameters = characterised_parameters(folder)
            characterise_seconds = run.cpu_seconds() - start
        except Exception:
            traceback.print_exc()
            print("linearity bench failed: no parameters from characterisation", file=sys.stderr)
            return 1

    # MODEL
    samples = SAMPLES
    _, cycles = spectrum.coherent_tone(samples, RATE, TARGET)
    try:
        result = run.linearity(folder, parameters, seed=seed, hits=HITS, over=OVER, samples=samples,
                               cycles=cycles, level_db=LEVEL_DB)
        values = figures(result["ramp"], result["sine"], cycles)
    except RecordError as error:
        print(f"linearity bench failed: {error}", file=sys.stderr)
        return 1
    values.update({"trim_code": result["trim"], "metastable_decisions": result["metastable"],
                   "decode_faults": result["decode_faults"], "ramp_conversions": len(result["ramp"]),
                   "sine_frequency_hz": result["frequency"], "model_cpu_seconds": round(result["cpu_seconds"], 1)})
    if characterise_seconds is not None:
        values["characterise_cpu_seconds"] = round(characterise_seconds, 1)
    values["cpu_seconds"] = round(run.bench_cpu_seconds(), 1)
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
