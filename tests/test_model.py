import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import converter
from measure.waveform import RecordError
from model import parameters, run

ROOT = Path(__file__).resolve().parents[1]
IDEAL = ROOT / "tests/cases/model_ideal.txt"
LSB = converter.LSB
BOLTZMANN = 1.380649e-23
TRIM_STEP = 0.6e-3
QUIET = {"noise_comparator": {0: 0.0}, "noise_dac": {0: 0.0}, "temperature": {0: 1e-9}}
# a tenth of the real array, so that kT/C is near a third of an LSB at room temperature
SMALL_ARRAY = {"group_pos": {0: 29.6e-15, 1: 14.8e-15, 2: 7.4e-15, 3: 7.4e-15},
               "group_neg": {0: 29.6e-15, 1: 14.8e-15, 2: 7.4e-15, 3: 7.4e-15},
               "top_pos": {0: 6.5e-15}, "top_neg": {0: 6.5e-15}}


def parameter_file(folder, **changes):
    values = parameters.read_parameters(IDEAL)
    for name, entries in changes.items():
        assert name in values, name
        values[name] = dict(entries)
    Path(folder).mkdir(parents=True, exist_ok=True)
    return parameters.write_parameters(Path(folder) / "parameters.txt", values)


def spread_inputs(count, low=100, high=900):
    """Differential inputs over codes low to high, their places within a code spread evenly."""
    golden = (np.sqrt(5) - 1) / 2
    index = np.arange(count)
    position = low + np.floor(index * (high - low) / count) + (index * golden) % 1.0
    return -0.6 + position * LSB


def budget_terms(path):
    """Input-referred rms of each noise term of the budget, from a parameter file."""
    values = parameters.read_parameters(path)
    total = {side: sum(values[f"group_{side}"].values()) + values[f"top_{side}"][0] for side in ("pos", "neg")}
    gain = sum(values["group_pos"].values()) / total["pos"]
    kt = BOLTZMANN * values["temperature"][0]
    return {"quantisation": LSB / np.sqrt(12),
            "comparator": values["noise_comparator"][0] / gain,
            "dac": values["noise_dac"][0] / gain,
            "kTC": np.sqrt(kt / total["pos"] + kt / total["neg"]) / gain}


# PARAMETER FILE
def test_case_files_are_what_the_generator_types(tmp_path):
    written = parameters.write_parameters(tmp_path / "ideal.txt", parameters.ideal_values())
    assert written.read_text() == IDEAL.read_text()
    written = parameters.write_parameters(tmp_path / "quiet.txt", parameters.quiet_values())
    assert written.read_text() == (ROOT / "tests/cases/model_quiet.txt").read_text()


def test_missing_and_unknown_entries_stop_the_model(tmp_path):
    lines = IDEAL.read_text().splitlines()
    missing = tmp_path / "missing.txt"
    missing.write_text("\n".join(line for line in lines if line != "ladder_neg 100 0.46875") + "\n")
    with pytest.raises(RecordError, match="ladder_neg 100 is missing"):
        run.convert_dc(tmp_path, missing, [0.0])
    unknown = tmp_path / "unknown.txt"
    unknown.write_text("\n".join(lines + ["trip_offset 0 1e-3"]) + "\n")
    with pytest.raises(RecordError, match="unknown entry trip_offset"):
        run.convert_dc(tmp_path, unknown, [0.0])
    twice = tmp_path / "twice.txt"
    twice.write_text("\n".join(lines + ["trip_half 0 1e-3"]) + "\n")
    with pytest.raises(RecordError, match="trip_half 0 given twice"):
        run.convert_dc(tmp_path, twice, [0.0])
    with pytest.raises(RecordError, match="cannot open"):
        run.convert_dc(tmp_path, tmp_path / "no_such_file.txt", [0.0])


# TRANSFER
def test_quiet_model_gives_every_ideal_code(tmp_path):
    centres = -0.6 + (np.arange(1024) + 0.5) * LSB
    result = run.convert_dc(tmp_path, parameter_file(tmp_path, **QUIET), list(centres))
    assert result["decode_faults"] == 0
    assert result["metastable"] == 0
    assert result["codes"] == list(range(1024))
    assert result["expected"] == list(range(1024))


def test_quiet_model_edges_within_a_tenth_of_an_lsb(tmp_path):
    codes = np.arange(1, 1024, 37)
    below = -0.6 + (codes - 0.1) * LSB
    above = -0.6 + (codes + 0.1) * LSB
    result = run.convert_dc(tmp_path, parameter_file(tmp_path, **QUIET), list(below) + list(above))
    assert result["codes"] == list(codes - 1) + list(codes)


def test_pin_pairs_and_common_mode(tmp_path):
    pairs = [(0.4501, 0.7499), (0.7499, 0.4501), (0.5504, 0.5497)]
    result = run.convert_dc(tmp_path, parameter_file(tmp_path, **QUIET), pairs)
    assert result["codes"] == [256, 767, 512]


# CALIBRATION AND TRIM
@pytest.mark.parametrize("offset", [1e-3, -4e-3, 8e-3])
def test_calibration_leaves_at_most_half_a_step(tmp_path, offset):
    ideal_base = -15.5 * TRIM_STEP
    path = parameter_file(tmp_path, trip_base={0: ideal_base + offset}, **QUIET)
    result = run.convert_dc(tmp_path, path, [0.0])
    expected_trim = int(np.floor(15.5 - offset / TRIM_STEP))
    assert result["trim"] == expected_trim
    assert abs(result["residual"]) <= TRIM_STEP / 2 + 1e-9
    assert result["cal_cycles"] <= 40


def test_reset_levels_are_calibrated_out(tmp_path):
    path = parameter_file(tmp_path, reset_pos={0: 0.752}, reset_neg={0: 0.749}, **QUIET)
    result = run.convert_dc(tmp_path, path, [0.1])
    assert abs(result["residual"]) <= TRIM_STEP / 2 + 1e-9
    assert result["codes"] == [int(converter.ideal_code(0.1))]


def test_forced_trim_moves_the_codes_by_its_trip_point(tmp_path):
    path = parameter_file(tmp_path, **QUIET)
    centres = [-0.6 + (code + 0.5) * LSB for code in (300, 600)]
    free = run.convert_dc(tmp_path, path, centres)
    assert free["codes"] == [300, 600]
    # trip at trim 31 with the half step is 9.6 mV at the comparator, 10.65 mV or 9.1 LSB at the input
    forced = run.convert_dc(tmp_path, path, centres, trim=31)
    assert forced["trim"] == 31
    assert forced["residual"] == pytest.approx(9.6e-3, abs=1e-9)
    assert forced["codes"] == [309, 609]
    assert forced["expected"] == forced["codes"]
    # and -9.0 mV at trim 0, -8.5 LSB
    low = run.convert_dc(tmp_path, path, centres, trim=0)
    assert low["residual"] == pytest.approx(-9.0e-3, abs=1e-9)
    assert low["codes"] == [291, 591]


def test_bow_shortens_combined_trim_codes(tmp_path):
    # A bow of 5e-8 V per unit cubed takes about 1.5 mV off trim 15 and trim 31,
    # and only the half step's share off a single bit.
    path = parameter_file(tmp_path, trip_cubic={0: 5e-8}, **QUIET)
    centres = [-0.6 + 500.5 * LSB]
    straight = {0: -9.0e-3, 16: 0.6e-3, 15: 0.0, 31: 9.6e-3}
    for trim, level in straight.items():
        forced = run.convert_dc(tmp_path, path, centres, trim=trim)
        units = [2**bit for bit in range(5) if trim >> bit & 1] + [0.5]
        total = sum(units)
        bow = 8 * (total**3 - sum(u**3 for u in units)) - 372 * (total**2 - sum(u**2 for u in units))
        assert forced["residual"] == pytest.approx(level + 5e-8 * bow, abs=1e-9)


# NOISE
# The model's rms code error on a DC record spread evenly within codes must be
# the root sum of squares of the budget's input-referred terms, to 4 %. Terms
# are kept near a third of an LSB, where noise at each decision acts as input
# noise: at a whole LSB of comparator noise the SAR search reads about 10 % low.
NOISE_CASES = {
    "quantisation": QUIET,
    "comparator": {"noise_comparator": {0: 0.3e-3}, "noise_dac": {0: 0.0}, "temperature": {0: 1e-9}},
    "dac": {"noise_comparator": {0: 0.0}, "noise_dac": {0: 0.3e-3}, "temperature": {0: 1e-9}},
    "kTC": {"noise_comparator": {0: 0.0}, "noise_dac": {0: 0.0}, **SMALL_ARRAY},
    "all": {"noise_comparator": {0: 0.25e-3}, "noise_dac": {0: 0.15e-3}, **SMALL_ARRAY},
    "budget": {},
}


@pytest.mark.parametrize("case", NOISE_CASES)
def test_noise_total_matches_the_budget_terms(tmp_path, case):
    path = parameter_file(tmp_path, **NOISE_CASES[case])
    terms = budget_terms(path)
    inputs = spread_inputs(2000)
    result = run.convert_dc(tmp_path, path, list(inputs), seed=5)
    error = (np.array(result["codes"]) + 0.5) * LSB - 0.6 - inputs
    measured = np.std(error)
    expected = np.sqrt(sum(value**2 for value in terms.values()))
    assert measured == pytest.approx(expected, rel=0.04), terms
    # the term alone, quantisation taken out
    if case in ("comparator", "dac", "kTC"):
        alone = np.sqrt(measured**2 - terms["quantisation"] ** 2)
        assert alone == pytest.approx(terms[case], rel=0.08)


def test_seed_repeats_the_codes(tmp_path):
    path = parameter_file(tmp_path)
    inputs = list(spread_inputs(200))
    first = run.convert_dc(tmp_path / "a", path, inputs, seed=7)["codes"]
    again = run.convert_dc(tmp_path / "b", path, inputs, seed=7)["codes"]
    other = run.convert_dc(tmp_path / "c", path, inputs, seed=8)["codes"]
    assert first == again
    assert first != other


def test_quiet_run_draws_no_noise(tmp_path):
    # the ideal file with its noise gives the zero-noise file's codes once quiet
    inputs = list(spread_inputs(300))
    quiet = run.convert_dc(tmp_path / "quiet", IDEAL, inputs, seed=3, noise=False)
    silent = run.convert_dc(tmp_path / "silent", parameter_file(tmp_path, **QUIET), inputs, seed=3)
    noisy = run.convert_dc(tmp_path / "noisy", IDEAL, inputs, seed=3)
    assert quiet["codes"] == silent["codes"] == [int(converter.ideal_code(x)) for x in inputs]
    assert noisy["codes"] != quiet["codes"]


def test_quiet_run_keeps_droop(tmp_path):
    leak = {i: 1e-9 for i in range(9)}
    path = parameter_file(tmp_path, leak_pos=leak)
    code = 300
    result = run.convert_dc(tmp_path, path, [-0.6 + (code + 0.5) * LSB], noise=False)
    assert result["codes"][0] - code >= 2


# DROOP AND DECISION
@pytest.mark.parametrize("side, sign", [("pos", 1), ("neg", -1)])
def test_droop_moves_codes_by_its_side(tmp_path, side, sign):
    # 1 nA off a 0.657 pF plate is 1.5 mV a microsecond, 8 mV by the last decision. The
    # calibration takes out the 1.1 mV of its own strobe, which sees the MSB's droop.
    leak = {i: 1e-9 for i in range(9)}
    path = parameter_file(tmp_path, **{f"leak_{side}": leak}, **QUIET)
    codes = [300, 600, 700]
    result = run.convert_dc(tmp_path, path, [-0.6 + (code + 0.5) * LSB for code in codes])
    assert result["residual"] == pytest.approx(-sign * 1.2e-3, abs=1e-9)
    shifts = [sign * (found - code) for found, code in zip(result["codes"], codes)]
    assert all(2 <= shift <= 8 for shift in shifts), shifts


def test_leak_follows_the_plate_difference(tmp_path):
    # leak only while the positive plate is above the negative one by 0.3 V or more
    leak = {i: (1e-9 if difference >= 0.3 else 0.0) for i, difference in enumerate(parameters.LEAK_DIFFERENCE)}
    path = parameter_file(tmp_path, leak_pos=leak, **QUIET)
    # a negative input puts the trial levels above it, so top_pos sits high while the MSB is tried
    result = run.convert_dc(tmp_path, path, [-0.5, 0.5])
    assert result["codes"][0] > int(converter.ideal_code(-0.5))
    assert result["codes"][1] == int(converter.ideal_code(0.5))


def test_slow_decisions_are_metastable(tmp_path):
    path = parameter_file(tmp_path, decision_time={0: 300e-9}, **QUIET)
    result = run.convert_dc(tmp_path, path, [0.0, 0.2])
    assert result["metastable"] == result["decisions"] > 0
    path = parameter_file(tmp_path, regeneration_tau={0: 30e-9}, **QUIET)
    edge = run.convert_dc(tmp_path, path, [0.0])
    assert edge["metastable"] >= 1
    # a code centre keeps every decision 0.5 LSB or more off its trip point, so
    # the latch is fast, and an input on a code edge is not
    result = run.convert_dc(tmp_path, path, [-0.6 + 600.5 * LSB])
    assert result["metastable"] == 0


# LINEARITY RECORD
def test_quiet_ramp_hits_every_code_once_per_step(tmp_path):
    path = parameter_file(tmp_path, **QUIET)
    result = run.linearity(tmp_path, path, hits=8, over=2, samples=256, cycles=121)
    counts = np.bincount(result["ramp"], minlength=1024)
    assert np.all(counts[1:1023] == 8)
    assert counts[0] >= 8 and counts[1023] >= 8
    assert result["decode_faults"] == 0


def test_short_or_garbled_code_file_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("ramp 1\nramp 2\nsine 3\nend\n")
    ramp, sine = run.read_codes(path, 2, 1)
    assert list(ramp) == [1, 2] and list(sine) == [3]
    with pytest.raises(RecordError, match="expected"):
        run.read_codes(path, 3, 1)
    path.write_text("ramp 1\nramp 2\nsine 3\n")
    with pytest.raises(RecordError, match="end"):
        run.read_codes(path, 2, 1)
    path.write_text("ramp 1\nramp x\nsine 3\nend\n")
    with pytest.raises(RecordError, match="unreadable"):
        run.read_codes(path, 2, 1)


@pytest.mark.parametrize("error", [ModuleNotFoundError("No module named 'model.characterise'"),
                                   RuntimeError("ngspice failed")])
def test_linearity_bench_fails_without_characterised_parameters(tmp_path, monkeypatch, capsys, error):
    spec = importlib.util.spec_from_file_location("linearity_bench", ROOT / "benches/linearity.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)

    def characterise(folder):
        raise error

    monkeypatch.setattr(bench, "characterised_parameters", characterise)
    monkeypatch.setattr(sys, "argv", ["linearity.py"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() != 0
    assert "dnl_lsb" not in capsys.readouterr().out


def test_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    result = run.convert_dc("relative/dc", IDEAL, [0.1])
    assert len(result["codes"]) == 1


def sine_sndr(folder, path, samples=256, cycles=121):
    result = run.linearity(folder, path, hits=0, samples=samples, cycles=cycles)
    assert len(result["ramp"]) == 0
    from measure import spectrum
    return spectrum.sndr_db(result["sine"], cycles)


def test_tracking_lag_is_a_delay_until_it_varies(tmp_path):
    # A constant time constant only delays the sine. One that moves with the input
    # level distorts it, unless it moves linearly, which the differential input
    # cancels. 47 kHz at 0.28 V peak a side moves 83 V/ms at most.
    steady = {i: 20e-9 for i in range(3)}
    varying = {0: 400e-9, 1: 0.0, 2: 400e-9}
    none = sine_sndr(tmp_path / "none", parameter_file(tmp_path / "none", tracking_tau_pos={i: 0.0 for i in range(3)},
                                                       tracking_tau_neg={i: 0.0 for i in range(3)}, **QUIET))
    delayed = sine_sndr(tmp_path / "steady", parameter_file(tmp_path / "steady", tracking_tau_pos=steady,
                                                            tracking_tau_neg=steady, **QUIET))
    distorted = sine_sndr(tmp_path / "varying", parameter_file(tmp_path / "varying", tracking_tau_pos=varying,
                                                               tracking_tau_neg=varying, **QUIET))
    assert none == pytest.approx(61.5, abs=1.0)
    assert delayed == pytest.approx(none, abs=0.5)
    assert distorted < none - 6
