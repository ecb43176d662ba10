import numpy as np

from .waveform import RecordError, average, crossings, value_at

BITS = 10
FULL_SCALE = 1.2
LSB = FULL_SCALE / 2**BITS


def ideal_code(differential, full_scale=FULL_SCALE):
    """Code of an ideal converter whose differential full scale is the reference, code 0 at -full_scale/2."""
    code = np.floor((np.asarray(differential) + full_scale / 2) / (full_scale / 2**BITS))
    return np.clip(code, 0, 2**BITS - 1).astype(int)


def logic_level(table, name, when, threshold):
    """0 or 1 of a logic output, read against half the supply.

    A level between a quarter and three quarters of the supply is no logic level,
    for example a bridge driving its undefined state, and fails the record.
    """
    value = value_at(table["time"], table[name], when)
    if abs(value - threshold) < threshold / 2:
        raise RecordError(f"{name} is at {value:.3f} V at {when:g} s, no logic level")
    return int(value > threshold)


def code_word(table, when, threshold):
    return sum(logic_level(table, f"code{bit}", when, threshold) << bit for bit in range(BITS))


def trim_code(table, when, threshold):
    return sum(logic_level(table, f"trim{bit}", when, threshold) << bit for bit in range(5))


def reference_gain_error(table, start, stop):
    """Mean of v(reference pin)/v(reference source) - 1 over a window, the gain error the source impedance makes."""
    ratio = table["vref_pin"] / table["vref"]
    return average(table["time"], ratio, start, stop) - 1.0


def reference_input(table, start, stop):
    """Mean current into the reference pin over a window, and the pin's mean voltage over it."""
    current = average(table["time"], table["iref"], start, stop)
    if current <= 0:
        raise RecordError(f"reference current {current:g} A flows out of the pin")
    return current, average(table["time"], table["vref_pin"], start, stop) / current


def clock_edges(table, threshold):
    return crossings(table["time"], table["clk"], threshold)


def calibration_cycles(table, threshold):
    """Rising clock edges from the first one that sees rst_n high up to the one that raises cal_done."""
    time = table["time"]
    release = crossings(time, table["rst_n"], threshold)
    if release.size == 0:
        raise RecordError("rst_n never rises")
    finish = crossings(time, table["cal_done"], threshold)
    if finish.size == 0:
        raise RecordError("cal_done never rises")
    edges = clock_edges(table, threshold)
    first = np.searchsorted(edges, release[0])
    last = np.searchsorted(edges, finish[0]) - 1
    if first >= edges.size or last < first:
        raise RecordError("cal_done rises before the first clock edge after reset release")
    return int(last - first + 1), finish[0]


def early_outputs(table, threshold, cal_done_time):
    """done pulses and code-word changes seen before cal_done rises."""
    time = table["time"]
    before = time < cal_done_time
    pulses = crossings(time[before], table["done"][before], threshold).size
    changes = 0
    for bit in range(BITS):
        level = table[f"code{bit}"][before] > threshold
        changes += int(np.count_nonzero(level[1:] != level[:-1]) + level[0])
    return pulses + changes


def conversions(table, threshold):
    """(done time, code) for every done pulse, read at the middle of the pulse."""
    time = table["time"]
    rise = crossings(time, table["done"], threshold)
    fall = crossings(time, table["done"], threshold, rising=False)
    result = []
    for start in rise:
        after = fall[fall > start]
        if after.size == 0:
            raise RecordError(f"done pulse at {start:g} s never ends")
        middle = 0.5 * (start + after[0])
        result.append((start, code_word(table, middle, threshold)))
    return result


def track_windows(table, threshold):
    """(start, stop) of each tracking phase, from the sample control."""
    time = table["time"]
    rise = crossings(time, table["sample"], threshold)
    fall = crossings(time, table["sample"], threshold, rising=False)
    windows = []
    for stop in fall:
        starts = rise[rise < stop]
        start = starts[-1] if starts.size else time[0]
        windows.append((start, stop))
    return windows


def frame_inputs(table, windows, settle):
    """Differential input at the end of each tracking phase, and its largest move over the last part of it."""
    time = table["time"]
    differential = table["vinp"] - table["vinn"]
    result = []
    for start, stop in windows:
        held = (time >= stop - settle) & (time <= stop)
        end = value_at(time, differential, stop)
        spread = np.max(np.abs(differential[held] - end)) if np.any(held) else 0.0
        result.append((stop, end, spread))
    return result


def code_errors(expected, measured):
    """Worst absolute difference between paired codes, in LSB."""
    if len(expected) != len(measured) or not expected:
        raise RecordError(f"{len(measured)} codes measured against {len(expected)} expected")
    return int(max(abs(int(a) - int(b)) for a, b in zip(expected, measured)))


def frame_power(table, frame_starts):
    """Mean power into the VDD and VREF pins over the whole frames between the first and last start."""
    if len(frame_starts) < 2:
        raise RecordError("power needs at least one whole frame")
    supply = table["vdd"] * table["idd"] + table["vref_pin"] * table["iref"]
    return average(table["time"], supply, frame_starts[0], frame_starts[-1])
