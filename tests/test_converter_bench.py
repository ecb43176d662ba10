import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import converter
from measure.waveform import RecordError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
PERIOD = 500e-9
FRAME = 20 * PERIOD
RELEASE = 1.1e-6
CAL_EDGE = 29
REFERENCE = 1.2 * 0.99          # far enough from the source that a code read against it is off
OFFSETS = (0, 1, -2, 0)         # measured minus ideal code of each frame
TRIM = 0b10011


def load_bench():
    spec = importlib.util.spec_from_file_location("converter_bench", ROOT / "benches" / "converter.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def level(time, start, stop=np.inf):
    return np.where((time >= start) & (time < stop), VDD, 0.0)


def synthetic_record(folder, mid_supply_bit=None):
    """A converter record with known answers, written as ngspice wrdata would."""
    bench = load_bench()
    time = np.arange(0, 6.0e-5, 10e-9)
    table = {"time": time}
    table["clk"] = np.where(((time - PERIOD / 2) % PERIOD < PERIOD / 2) & (time >= PERIOD / 2), VDD, 0.0)
    table["rst_n"] = level(time, RELEASE)
    first_edge = np.ceil((RELEASE - PERIOD / 2) / PERIOD) * PERIOD + PERIOD / 2
    cal_done = first_edge + (CAL_EDGE - 1) * PERIOD + 2e-9
    table["cal_done"] = level(time, cal_done)

    # trim bit 0 is written on the cal_done edge, so it reads wrong at cal_done itself
    for bit in range(5):
        table[f"trim{bit}"] = level(time, 0.0) if TRIM >> bit & 1 and bit else np.zeros_like(time)
    table["trim0"] = level(time, cal_done + 1e-9)

    table["done"] = np.zeros_like(time)
    table["sample"] = np.zeros_like(time)
    for bit in range(converter.BITS):
        table[f"code{bit}"] = np.zeros_like(time)
    table["vinp"] = np.full_like(time, 0.6)
    table["vinn"] = np.full_like(time, 0.6)
    expected = []
    for index, target in enumerate(bench.TARGETS):
        start = cal_done + index * FRAME
        stop = start + 9 * PERIOD
        table["sample"] += level(time, start + PERIOD / 2, stop)
        differential = (target + 0.5) * REFERENCE / 1024 - REFERENCE / 2
        held = time >= start - FRAME / 4 if index else time >= 0
        table["vinp"][held] = 0.6 + differential / 2
        table["vinn"][held] = 0.6 - differential / 2
        expected.append(target)
        code = target + OFFSETS[index]
        done = start + FRAME
        table["done"] += level(time, done, done + PERIOD)
        for bit in range(converter.BITS):
            table[f"code{bit}"][time >= done] = VDD if code >> bit & 1 else 0.0
    if mid_supply_bit is not None:
        table[f"code{mid_supply_bit}"][time >= cal_done + FRAME] = VDD / 2
    table["vdd"] = np.full_like(time, VDD)
    table["idd"] = np.full_like(time, 30e-6)
    table["vref"] = np.full_like(time, 1.2)
    table["vref_pin"] = np.full_like(time, REFERENCE)
    table["iref"] = np.full_like(time, 46e-6)

    names = ["time"] + bench.SIGNALS
    data = np.column_stack([table[name] for name in names])
    with open(folder / "waves.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")
    return bench


def test_measure_on_known_record(tmp_path):
    bench = synthetic_record(tmp_path)
    figures, differentials, measured = bench.measure(tmp_path, VDD)
    assert figures["cal_cycles"] == CAL_EDGE
    assert figures["early_outputs"] == 0
    assert figures["trim_code"] == TRIM
    assert figures["code_error_lsb"] == 2
    assert figures["power_uw"] == pytest.approx((VDD * 30e-6 + REFERENCE * 46e-6) * 1e6, rel=1e-6)
    assert figures["reference_gain_error_pct"] == pytest.approx(-1.0, rel=1e-6)
    assert figures["reference_current_ua"] == pytest.approx(46.0, rel=1e-6)
    assert figures["reference_input_kohm"] == pytest.approx(REFERENCE / 46e-6 * 1e-3, rel=1e-6)
    # the model gets the same inputs in the same order, and is held to the same codes
    assert differentials == pytest.approx([(target + 0.5) * REFERENCE / 1024 - REFERENCE / 2
                                           for target in bench.TARGETS], abs=1e-6)
    assert measured == [target + offset for target, offset in zip(bench.TARGETS, OFFSETS)]


def test_measure_fails_on_mid_supply_code(tmp_path):
    bench = synthetic_record(tmp_path, mid_supply_bit=4)
    with pytest.raises(RecordError, match="code4"):
        bench.measure(tmp_path, VDD)


def test_measure_fails_on_missing_record(tmp_path):
    bench = load_bench()
    with pytest.raises(RecordError, match="cannot read"):
        bench.measure(tmp_path, VDD)


# MODEL AGREEMENT
def agreement_on_ideal_file(tmp_path, measured):
    bench = load_bench()
    differentials = [(target + 0.5) * converter.LSB - 0.6 for target in bench.TARGETS]
    return bench.agreement(tmp_path, ROOT / "tests/cases/model_ideal.txt", differentials, measured, trim=None, sample=1)


@pytest.mark.parametrize("offsets", [(0, 1, -2, 0), (0, -2, 1, 0)])
def test_agreement_takes_the_noise_free_codes(tmp_path, capsys, offsets):
    # the ideal file's noise is a third of an LSB, so code centres are its noise-free codes
    bench = load_bench()
    measured = [target + offset for target, offset in zip(bench.TARGETS, offsets)]
    quiet, noisy = agreement_on_ideal_file(tmp_path, measured)
    assert quiet == 2
    assert noisy >= 1
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("model input")]
    assert len(lines) == len(bench.TARGETS)
    assert all("noise-free code" in line and "with noise" in line for line in lines)


def test_agreement_fails_on_a_missing_code(tmp_path):
    bench = load_bench()
    with pytest.raises(RecordError):
        agreement_on_ideal_file(tmp_path, list(bench.TARGETS[:3]))
