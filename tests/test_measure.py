from pathlib import Path

import numpy as np
import pytest

from measure import converter, histogram, spectrum, waveform
from measure.waveform import RecordError

CASES = Path(__file__).parent / "cases"
VDD = 1.2
HALF = VDD / 2
PERIOD = 500e-9


# SYNTHETIC CONVERTER RECORD
def square(time, period, delay=0.0):
    phase = ((time - delay) % period) / period
    return np.where((time >= delay) & (phase < 0.5), VDD, 0.0)


def step(time, when, rising=True):
    level = (time >= when).astype(float) * VDD
    return level if rising else VDD - level


def record(cal_edge=30, release=1.1e-6, frames=((2.0e-5, 100), (3.0e-5, 700)), early_done=None):
    time = np.arange(0, 4.2e-5, 10e-9)
    table = {"time": time, "clk": square(time, PERIOD)}
    table["rst_n"] = step(time, release)
    first_edge = np.ceil(release / PERIOD) * PERIOD
    table["cal_done"] = step(time, first_edge + (cal_edge - 1) * PERIOD + 5e-9)
    table["done"] = np.zeros_like(time)
    for bit in range(converter.BITS):
        table[f"code{bit}"] = np.zeros_like(time)
    pulses = list(frames) + ([early_done] if early_done else [])
    for when, code in pulses:
        inside = (time >= when) & (time < when + PERIOD)
        table["done"][inside] = VDD
        for bit in range(converter.BITS):
            if code >> bit & 1:
                table[f"code{bit}"][time >= when] = VDD
            else:
                table[f"code{bit}"][time >= when] = 0.0
    return table


# WAVEFORM READING
def test_reads_columns():
    table = waveform.read_table(CASES / "wrdata_small.txt", ["v(a)", "v(b)"])
    assert table["time"][-1] == pytest.approx(3e-9)
    assert list(table["v(b)"]) == [1.2, 1.2, 0.6, 0.0]


def test_truncated_record_fails():
    with pytest.raises(RecordError, match="fields"):
        waveform.read_table(CASES / "wrdata_truncated.txt", ["v(a)"])


def test_garbled_record_fails():
    with pytest.raises(RecordError, match="unparsed"):
        waveform.read_table(CASES / "wrdata_garbled.txt", ["v(a)"])


def test_missing_column_and_file_fail():
    with pytest.raises(RecordError, match="missing columns"):
        waveform.read_table(CASES / "wrdata_small.txt", ["v(c)"])
    with pytest.raises(RecordError, match="cannot read"):
        waveform.read_table(CASES / "no_such_file.txt", ["v(a)"])


def test_crossing_direction_and_time():
    table = waveform.read_table(CASES / "wrdata_small.txt", ["v(a)", "v(b)"])
    rise = waveform.crossings(table["time"], table["v(a)"], HALF)
    fall = waveform.crossings(table["time"], table["v(b)"], HALF, rising=False)
    assert rise == pytest.approx([1e-9])
    assert fall == pytest.approx([2e-9])
    assert waveform.crossings(table["time"], table["v(a)"], HALF, rising=False).size == 0


def test_average_of_known_ramp():
    time = np.linspace(0, 1, 11)
    assert waveform.average(time, 2 * time, 0.0, 1.0) == pytest.approx(1.0)
    assert waveform.average(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(RecordError):
        waveform.average(time, time, 0.5, 1.5)


# CONVERTER FIGURES
def test_ideal_code_edges_and_sign():
    lsb = converter.LSB
    assert converter.ideal_code(-0.6) == 0
    assert converter.ideal_code(-0.6 + 1.5 * lsb) == 1
    assert converter.ideal_code(0.0) == 512
    assert converter.ideal_code(-lsb / 2) == 511
    assert converter.ideal_code(0.7) == 1023
    assert converter.ideal_code(0.3) == 768


def test_calibration_cycles_counts_edges():
    for edges in (12, 30, 41):
        cycles, _ = converter.calibration_cycles(record(cal_edge=edges), HALF)
        assert cycles == edges


def test_calibration_needs_both_edges():
    table = record()
    table["cal_done"] = np.zeros_like(table["time"])
    with pytest.raises(RecordError, match="cal_done"):
        converter.calibration_cycles(table, HALF)
    table = record()
    table["rst_n"] = np.zeros_like(table["time"])
    with pytest.raises(RecordError, match="rst_n"):
        converter.calibration_cycles(table, HALF)


def test_conversions_read_codes():
    table = record(frames=((2.0e-5, 100), (3.0e-5, 700), (3.5e-5, 1023)))
    codes = [code for _, code in converter.conversions(table, HALF)]
    assert codes == [100, 700, 1023]


def test_early_outputs_counted():
    clean = record()
    _, finish = converter.calibration_cycles(clean, HALF)
    assert converter.early_outputs(clean, HALF, finish) == 0
    # one done pulse and two code bits rising
    early = record(early_done=(5e-6, 3))
    _, finish = converter.calibration_cycles(early, HALF)
    assert converter.early_outputs(early, HALF, finish) == 3


def test_code_error_worst_in_both_orders():
    assert converter.code_errors([100, 400, 700], [101, 397, 700]) == 3
    assert converter.code_errors([101, 397, 700], [100, 400, 700]) == 3
    assert converter.code_errors([700, 400, 100], [700, 397, 101]) == 3
    with pytest.raises(RecordError):
        converter.code_errors([1, 2], [1])
    with pytest.raises(RecordError):
        converter.code_errors([], [])


def test_frame_power_known_value():
    time = np.linspace(0, 1e-5, 1001)
    table = {"time": time, "vdd": np.full_like(time, 1.2), "idd": np.full_like(time, 20e-6),
             "vref": np.full_like(time, 1.2), "vref_pin": np.full_like(time, 1.1),
             "iref": np.where(time < 5e-6, 10e-6, 30e-6)}
    # the window runs from the first start to the last, whatever lies between
    power = converter.frame_power(table, [0.0, 2.5e-6, 1e-5])
    assert power == pytest.approx(1.2 * 20e-6 + 1.1 * 20e-6, rel=1e-3)
    power = converter.frame_power(table, [0.0, 2.5e-6, 5e-6])
    assert power == pytest.approx(1.2 * 20e-6 + 1.1 * 10e-6, rel=1e-3)
    with pytest.raises(RecordError):
        converter.frame_power(table, [0.0])


def test_ideal_code_follows_reference():
    assert converter.ideal_code(0.3, 1.2) == 768
    assert converter.ideal_code(0.3, 1.0) == 819
    assert converter.ideal_code(-0.3, 1.0) == 204
    assert converter.ideal_code(0.0, 1.0) == 512


def test_reference_gain_error_sign_and_size():
    time = np.linspace(0, 1e-5, 101)
    table = {"time": time, "vref": np.full_like(time, 1.2), "vref_pin": np.full_like(time, 1.2 * 0.998)}
    assert converter.reference_gain_error(table, 0.0, 1e-5) == pytest.approx(-0.002)
    table["vref_pin"] = np.full_like(time, 1.2 * 1.001)
    assert converter.reference_gain_error(table, 0.0, 1e-5) == pytest.approx(0.001)


def test_reference_input_resistance():
    time = np.linspace(0, 1e-5, 1001)
    table = {"time": time, "vref_pin": np.full_like(time, 1.1), "iref": np.where(time < 5e-6, 40e-6, 60e-6)}
    current, resistance = converter.reference_input(table, 0.0, 1e-5)
    assert current == pytest.approx(50e-6, rel=1e-3)
    assert resistance == pytest.approx(22e3, rel=1e-3)
    table["iref"] = -table["iref"]
    with pytest.raises(RecordError):
        converter.reference_input(table, 0.0, 1e-5)


def test_mid_supply_output_fails():
    table = record(frames=((2.0e-5, 5),))
    assert converter.code_word(table, 2.5e-5, HALF) == 5
    table["code3"][table["time"] >= 2.4e-5] = 0.5 * VDD
    with pytest.raises(RecordError, match="code3"):
        converter.code_word(table, 2.5e-5, HALF)
    table["code3"][table["time"] >= 2.4e-5] = 0.3 * VDD
    with pytest.raises(RecordError, match="no logic level"):
        converter.code_word(table, 2.5e-5, HALF)


def test_frame_inputs_and_windows():
    time = np.linspace(0, 2e-5, 2001)
    sample = np.where((time % 1e-5) < 4.75e-6, VDD, 0.0)
    vinp = np.where(time < 1e-5, 0.7, 0.4)
    table = {"time": time, "sample": sample, "vinp": vinp, "vinn": 1.2 - vinp}
    windows = converter.track_windows(table, HALF)
    assert len(windows) == 2
    inputs = converter.frame_inputs(table, windows, 1e-6)
    assert inputs[0][1] == pytest.approx(0.2)
    assert inputs[1][1] == pytest.approx(-0.4)
    assert all(spread < 1e-9 for _, _, spread in inputs)


# SPECTRUM AND HISTOGRAM
def test_ideal_quantiser_sndr():
    samples, rate = 4096, 100e3
    frequency, cycles = spectrum.coherent_tone(samples, rate, 47e3)
    assert cycles % 2 == 1
    time = np.arange(samples) / rate
    differential = 0.6 * np.sin(2 * np.pi * frequency * time + 0.3)
    codes = converter.ideal_code(differential)
    assert spectrum.sndr_db(codes, cycles) == pytest.approx(61.96, abs=0.15)


def test_sndr_sees_one_bit_less():
    samples, rate = 4096, 100e3
    frequency, cycles = spectrum.coherent_tone(samples, rate, 47e3)
    time = np.arange(samples) / rate
    codes = converter.ideal_code(0.6 * np.sin(2 * np.pi * frequency * time + 0.3)) // 2
    assert spectrum.sndr_db(codes, cycles) == pytest.approx(61.96 - 6.02, abs=0.3)


def test_truncated_spectrum_record_fails():
    codes = np.arange(4096) % 1024
    with pytest.raises(RecordError):
        spectrum.sndr_db(codes[:4000], 1927)
    with pytest.raises(RecordError):
        spectrum.sndr_db(codes[:32], 5)


def test_histogram_flags_missing_code():
    ramp = np.repeat(np.arange(1024), 16)
    dnl, inl, missing = histogram.code_density(ramp, 10)
    assert missing == []
    assert np.max(np.abs(dnl)) == pytest.approx(0.0)
    holed = ramp[ramp != 300]
    dnl, _, missing = histogram.code_density(holed, 10)
    assert missing == [300]
    assert dnl[300 - 1] == pytest.approx(-1.0, abs=0.01)


def test_histogram_wide_code_sign():
    ramp = np.repeat(np.arange(1024), 16)
    wide = np.concatenate([ramp, np.full(16, 500)])
    dnl, _, _ = histogram.code_density(wide, 10)
    assert dnl[500 - 1] == pytest.approx(1.0, abs=0.01)
    assert dnl[499 - 1] == pytest.approx(0.0, abs=0.01)


def test_histogram_rejects_short_or_bad_record():
    with pytest.raises(RecordError):
        histogram.code_density(np.arange(1024), 10)
    with pytest.raises(RecordError):
        histogram.code_density(np.array([1, 2, 2000]), 10)
    with pytest.raises(RecordError):
        histogram.code_density(np.array([]), 10)


# FACTORS, SIGNS AND WORST VALUES
def noisy_tone(noise, samples=4096, amplitude=100.0):
    frequency, cycles = spectrum.coherent_tone(samples, 100e3, 47e3)
    time = np.arange(samples) / 100e3
    rng = np.random.default_rng(3)
    return amplitude * np.sin(2 * np.pi * frequency * time) + noise * rng.standard_normal(samples), cycles


def test_sndr_of_known_noise_and_half_of_it():
    # 100 peak is 70.7 rms, so noise of 1 rms gives 36.99 dB and half of it 43.01 dB
    record, cycles = noisy_tone(1.0)
    assert spectrum.sndr_db(record, cycles) == pytest.approx(36.99, abs=0.15)
    record, cycles = noisy_tone(0.5)
    assert spectrum.sndr_db(record, cycles) == pytest.approx(43.01, abs=0.15)


def test_sndr_ignores_sign_and_offset_of_the_record():
    record, cycles = noisy_tone(1.0)
    assert spectrum.sndr_db(512 - record, cycles) == pytest.approx(spectrum.sndr_db(record, cycles))


def test_histogram_widths_and_signs():
    ramp = np.repeat(np.arange(1024), 16)
    # code 400 three times as wide, code 600 half as wide
    record = np.concatenate([ramp, np.full(32, 400)])
    record = np.delete(record, np.nonzero(record == 600)[0][:8])
    dnl, inl, _ = histogram.code_density(record, 10)
    assert dnl[400 - 1] == pytest.approx(2.0, abs=0.05)
    assert dnl[600 - 1] == pytest.approx(-0.5, abs=0.05)
    # INL climbs by the wide code's 2 LSB at code 400 and falls by half an LSB at 600
    assert inl[400 - 1] - inl[399 - 1] == pytest.approx(2.0, abs=0.05)
    assert inl[600 - 1] - inl[599 - 1] == pytest.approx(-0.5, abs=0.05)
    assert inl[500 - 1] > 0 > inl[300 - 1]


def test_worst_picks_the_largest_magnitude_in_both_orders():
    assert histogram.worst([0.3, -0.6]) == pytest.approx(0.6)
    assert histogram.worst([-0.6, 0.3]) == pytest.approx(0.6)
    assert histogram.worst([0.6, -0.3]) == pytest.approx(0.6)
    assert histogram.worst([-0.3, 0.6]) == pytest.approx(0.6)
    with pytest.raises(RecordError):
        histogram.worst([])
    with pytest.raises(RecordError):
        histogram.worst([0.1, np.nan])


def load_linearity_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("linearity_bench", Path(__file__).parents[1] / "benches/linearity.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_linearity_figures_pick_the_worst_code_in_both_orders():
    bench = load_linearity_bench()
    sine = converter.ideal_code(0.59 * np.sin(2 * np.pi * 1925 * np.arange(4096) / 4096 + 0.3))
    ramp = np.repeat(np.arange(1024), 16)
    wide_first = np.concatenate([ramp, np.full(16, 200)])
    wide_first = np.delete(wide_first, np.nonzero(wide_first == 800)[0][:8])
    narrow_first = np.concatenate([ramp, np.full(8, 800)])
    narrow_first = np.delete(narrow_first, np.nonzero(narrow_first == 200)[0][:16])
    first = bench.figures(wide_first, sine, 1925)
    second = bench.figures(narrow_first, sine, 1925)
    assert first["dnl_lsb"] == pytest.approx(1.0, abs=0.02)
    assert second["dnl_lsb"] == pytest.approx(1.0, abs=0.02)
    assert first["missing_codes"] == 0
    assert second["missing_codes"] == 1
    assert first["sndr_db"] == pytest.approx(61.8, abs=0.3)


# CPU BY BENCH
def spec_folder(root, runs):
    for (bench, point, name), text in runs.items():
        folder = root / bench / point
        folder.mkdir(parents=True)
        (folder / name).write_text(text)
    return root


def test_run_cpu_sums_each_bench(tmp_path):
    from measure import run_cpu
    spec = spec_folder(tmp_path, {("offset", "tt_sample_1", "run.log"): "trim_code = 15\ncpu_seconds = 30.5\n",
                                  ("offset", "tt_sample_2", "run.log"): "cpu_seconds = 12.0\ncpu_seconds = 40.5\n",
                                  ("converter", "tt", "command.log"): "cpu_seconds = 200\n"})
    benches = run_cpu.bench_runs(spec)
    assert benches == {"converter": [200.0], "offset": [30.5, 40.5]}
    text = run_cpu.table(benches)
    assert "| offset | 2 | 40 | 71 |" in text
    assert "| all | 3 | | 271 |" in text


def test_run_cpu_lists_runs_without_figure(tmp_path):
    from measure import run_cpu
    spec = spec_folder(tmp_path, {("droop", "tt", "run.log"): "top_mv = 0.1\n",
                                  ("droop", "ss_cold", "run.log"): "cpu_seconds = 9\n"})
    assert "| droop | 2 | 9 | 9, 1 of 2 printed none |" in run_cpu.table(run_cpu.bench_runs(spec))


def test_run_cpu_garbled_and_empty_fail(tmp_path):
    from measure import run_cpu
    spec = spec_folder(tmp_path / "spec", {("noise", "tt", "run.log"): "cpu_seconds = 1.2.3\n"})
    with pytest.raises(run_cpu.CpuError):
        run_cpu.bench_runs(spec)
    (tmp_path / "empty").mkdir()
    with pytest.raises(run_cpu.CpuError):
        run_cpu.bench_runs(tmp_path / "empty")
