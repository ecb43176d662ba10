import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
SEQUENCER = ROOT / "rtl" / "sar_sequencer.sv"
BENCH = ROOT / "tb" / "sequencer_bench.sv"
RESET_TEST = ROOT / "tb" / "sequencer_reset.sv"
MODEL = ROOT / "model" / "sar_adc_model.sv"
PARAMETERS = ROOT / "tests" / "cases" / "sequencer_parameters.txt"
SEED = 1

# The bench converts 112 frames and the reset test makes 170 checks; fewer means a
# run that stopped early. The bench prints its first 200 failures by name.
MINIMUM_CONVERSIONS = 100
MINIMUM_CHECKS = 100
SHOWN_LIMIT = 200

FIGURE = re.compile(r"^(\w+) = (\d+)$", re.MULTILINE)
COUNT = re.compile(r"^(conversions checked|checks made): (\d+)$", re.MULTILINE)


class OutputError(Exception):
    pass


def read_count(text, name, ending):
    """One non-negative count printed as 'name = N' before the run's closing line."""
    if ending not in text.splitlines():
        raise OutputError(f"no '{ending}' line, the run stopped early")
    values = [int(value) for key, value in FIGURE.findall(text) if key == name]
    if len(values) != 1:
        raise OutputError(f"{len(values)} lines of '{name} = N'")
    if not re.search(rf"^{name} = \d+$", text, re.MULTILINE):
        raise OutputError(f"'{name}' garbled")
    return values[0]


def read_progress(text, label, minimum):
    values = [int(value) for key, value in COUNT.findall(text) if key == label]
    if len(values) != 1:
        raise OutputError(f"{len(values)} lines of '{label}: N'")
    if values[0] < minimum:
        raise OutputError(f"{label} {values[0]}, fewer than {minimum}")
    return values[0]


def read_bench(text):
    failures = read_count(text, name="failures", ending="bench complete")
    read_progress(text, "conversions checked", MINIMUM_CONVERSIONS)
    named = sum(1 for line in text.splitlines() if line.startswith("failure: "))
    if named != min(failures, SHOWN_LIMIT):
        raise OutputError(f"failures = {failures} but {named} failure lines")
    return failures


def read_reset(text):
    unknown = read_count(text, name="unknown_outputs", ending="reset test complete")
    read_progress(text, "checks made", MINIMUM_CHECKS)
    return unknown


def simulate(folder, name, top, sources, plusargs):
    """Compiles with Icarus and runs; the simulator's output is returned."""
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise OutputError(f"{name}: no {', '.join(missing)}")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(s) for s in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not image.exists():
        raise OutputError(f"{name} does not compile:\n{compiled.stdout}{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)] + plusargs, capture_output=True, text=True,
                         cwd=folder, timeout=600)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise OutputError(f"{name} exited with {run.returncode}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequencer"))
    folder.mkdir(parents=True, exist_ok=True)
    status = 0

    # SELF-CHECKING BENCH
    try:
        text = simulate(folder, "bench", "sequencer_bench", [BENCH, MODEL, SEQUENCER],
                        [f"+parameters={PARAMETERS}", f"+seed={SEED}"])
        failures = read_bench(text)
        for line in text.splitlines():
            if line.startswith(("failure: ", "calibration ")):
                print(line)
        print(f"failures = {failures}")
    except (OutputError, OSError, subprocess.SubprocessError) as error:
        print(f"sequencer bench failed: {error}", file=sys.stderr)
        status = 1

    # RESET TEST
    try:
        text = simulate(folder, "reset", "sequencer_reset", [RESET_TEST, SEQUENCER], [])
        unknown = read_reset(text)
        for line in text.splitlines():
            if line.startswith("unknown: "):
                print(line)
        print(f"unknown_outputs = {unknown}")
    except (OutputError, OSError, subprocess.SubprocessError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        status = 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
