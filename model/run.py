import resource
import subprocess
from pathlib import Path

import numpy as np

from measure.waveform import RecordError

ROOT = Path(__file__).resolve().parents[1]
# The model file comes first, so that its timescale also covers the sequencer.
SOURCES = [ROOT / "model/sar_adc_model.sv", ROOT / "rtl/sar_sequencer.sv"]
BENCHES = {"dc": ROOT / "model/tb_dc.sv", "linearity": ROOT / "model/tb_linearity.sv"}
FRAME_RATE = 100e3
COMMON_MODE = 0.6


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench_cpu_seconds():
    """CPU of this process and of every child it has waited for, ngspice and Icarus runs included."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def compile_bench(bench, folder):
    """Icarus executable of a model bench ("dc" or "linearity") in folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    executable = folder / f"{bench}.vvp"
    command = ["iverilog", "-g2012", "-s", f"tb_{bench}", "-o", str(executable)] + \
        [str(path) for path in SOURCES + [BENCHES[bench]]]
    try:
        status = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise RecordError(f"cannot run iverilog: {error}") from error
    (folder / f"{bench}.compile.log").write_text(status.stdout + status.stderr)
    if status.returncode or not executable.exists():
        raise RecordError(f"iverilog failed on the {bench} bench:\n{status.stderr.strip()}")
    return executable


def simulate(executable, plusargs, log):
    """Run vvp with +name=value arguments; the output must close with 'end'."""
    command = ["vvp", "-n", str(executable)] + [f"+{name}={value}" for name, value in plusargs.items()]
    try:
        status = subprocess.run(command, capture_output=True, text=True, cwd=Path(executable).parent)
    except OSError as error:
        raise RecordError(f"cannot run vvp: {error}") from error
    Path(log).write_text(status.stdout + status.stderr)
    lines = status.stdout.splitlines()
    if status.returncode or any("FATAL" in line or "ERROR" in line for line in lines):
        raise RecordError(f"model run failed, see {log}:\n{(status.stdout + status.stderr)[-2000:]}")
    if "end" not in lines:
        raise RecordError(f"model run stopped early, see {log}")
    return lines[:lines.index("end")]


def fields(lines, name, count, kinds):
    """Values of the lines that start with name, each with count values of the given kinds."""
    values = []
    for line in lines:
        words = line.split()
        if not words or words[0] != name:
            continue
        if len(words) != count + 1:
            raise RecordError(f"'{line}' should hold {count} values after {name}")
        try:
            values.append(tuple(kind(word) for kind, word in zip(kinds, words[1:])))
        except ValueError as error:
            raise RecordError(f"unreadable value in '{line}'") from error
    return values


def single(lines, name, kind=int):
    values = fields(lines, name, 1, (kind,))
    if len(values) != 1:
        raise RecordError(f"expected one '{name}' line, found {len(values)}")
    return values[0][0]


def write_inputs(path, inputs):
    """Inputs as differential voltages around 0.6 V, or as (vinp, vinn) pairs."""
    rows = []
    for value in inputs:
        if np.ndim(value) == 0:
            value = (COMMON_MODE + value / 2, COMMON_MODE - value / 2)
        rows.append(f"{float(value[0])!r} {float(value[1])!r}")
    if not rows:
        raise RecordError("no DC inputs")
    Path(path).write_text("\n".join(rows) + "\n")


def convert_dc(folder, parameters, inputs, seed=1, trim=None, noise=True):
    """Codes of the model for DC inputs after calibration, optionally with the trim code forced.

    With noise False the model draws no comparator, DAC or kT/C noise, and its codes are its
    noise-free codes, droop and decision time included. Returns trim (in use), calibrated_trim
    (the model's own search), cal_cycles, residual (trip point left at the comparator input, V),
    codes, expected (codes of the transfer equations alone at the trim in use, without droop),
    metastable, decode_faults and decisions.
    """
    folder = Path(folder).resolve()
    executable = compile_bench("dc", folder)
    write_inputs(folder / "dc_inputs.txt", inputs)
    plusargs = {"parameters": Path(parameters).resolve(), "inputs": (folder / "dc_inputs.txt").resolve(), "seed": seed,
                "quiet": 0 if noise else 1}
    if trim is not None:
        if not 0 <= int(trim) < 32:
            raise RecordError(f"trim code {trim} outside 0 to 31")
        plusargs["trim"] = int(trim)
    lines = simulate(executable, plusargs, folder / "dc.log")
    conversions = fields(lines, "code", 4, (float, float, int, int))
    if len(conversions) != len(inputs):
        raise RecordError(f"{len(conversions)} codes for {len(inputs)} inputs")
    return {"trim": single(lines, "trim"), "calibrated_trim": single(lines, "calibrated_trim"),
            "cal_cycles": single(lines, "cal_cycles"),
            "residual": single(lines, "residual", float),
            "codes": [row[2] for row in conversions], "expected": [row[3] for row in conversions],
            "metastable": single(lines, "metastable"), "decode_faults": single(lines, "decode_faults"),
            "decisions": single(lines, "decisions")}


def read_codes(path, ramp, sine):
    """Ramp and sine codes from the linearity bench's file, which must be whole."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if not lines or lines[-1] != "end":
        raise RecordError(f"{path} has no closing 'end'")
    records = {"ramp": [], "sine": []}
    for line in lines[:-1]:
        words = line.split()
        if len(words) != 2 or words[0] not in records or not words[1].isdigit() or int(words[1]) > 1023:
            raise RecordError(f"{path}: unreadable line '{line}'")
        records[words[0]].append(int(words[1]))
    if len(records["ramp"]) != ramp or len(records["sine"]) != sine:
        raise RecordError(f"{path}: {len(records['ramp'])} ramp and {len(records['sine'])} sine codes, "
                          f"expected {ramp} and {sine}")
    return np.array(records["ramp"]), np.array(records["sine"])


def linearity(folder, parameters, seed=1, hits=16, over=4, samples=4096, cycles=1925, level_db=0.5):
    """Ramp codes (hits conversions per LSB, over LSB beyond each end) and coherent sine codes.

    Returns ramp, sine, trim, frequency, metastable, decode_faults and cpu_seconds.
    """
    folder = Path(folder).resolve()
    start = cpu_seconds()
    executable = compile_bench("linearity", folder)
    output = folder / "linearity_codes.txt"
    if output.exists():
        output.unlink()
    plusargs = {"parameters": Path(parameters).resolve(), "output": output.resolve(), "seed": seed,
                "hits": hits, "over": over, "samples": samples, "cycles": cycles, "level_db": level_db}
    lines = simulate(executable, plusargs, folder / "linearity.log")
    ramp, sine = read_codes(output, (1024 + 2 * over) * hits, samples)
    return {"ramp": ramp, "sine": sine, "trim": single(lines, "trim"),
            "frequency": single(lines, "frequency_hz", float), "metastable": single(lines, "metastable"),
            "decode_faults": single(lines, "decode_faults"), "cpu_seconds": cpu_seconds() - start}
