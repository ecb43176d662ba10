import numpy as np

from .waveform import RecordError


def coherent_tone(samples, rate, target):
    """Input frequency of an odd number of cycles in the record, nearest to target."""
    cycles = int(round(target * samples / rate))
    if cycles % 2 == 0:
        cycles += 1
    return cycles * rate / samples, cycles


def sndr_db(codes, cycles):
    """SNDR of a coherently sampled record: the tone's bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 64:
        raise RecordError(f"record of {codes.size} samples is too short")
    if codes.size & (codes.size - 1):
        raise RecordError(f"record of {codes.size} samples is no power of two")
    if not 0 < cycles < codes.size // 2:
        raise RecordError(f"{cycles} cycles do not fit a record of {codes.size}")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    noise = power[1:].sum() - signal
    if noise <= 0:
        raise RecordError("no noise in the record")
    return 10 * np.log10(signal / noise)
