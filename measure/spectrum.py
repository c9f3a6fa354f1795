import numpy as np


def sndr_db(samples, signal_bin):
    """SNDR in dB of a coherent record.

    The record must hold a whole number of cycles, signal_bin of them, so no
    window is applied. The signal power is set against everything else but DC.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise ValueError("samples must be one-dimensional")
    count = samples.size
    if count < 8:
        raise ValueError(f"record of {count} samples is too short")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples hold a value that is not finite")
    if int(signal_bin) != signal_bin or not 1 <= signal_bin < count / 2:
        raise ValueError(f"signal bin {signal_bin} must be an integer in 1..{(count - 1) // 2}")
    signal_bin = int(signal_bin)

    power = np.abs(np.fft.fft(samples)) ** 2
    signal = power[signal_bin] + power[count - signal_bin]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise ValueError(f"no power in signal bin {signal_bin}")
    if rest <= 0:
        raise ValueError("no noise or distortion power, so the record is not a converter output")
    return float(10 * np.log10(signal / rest))


def largest_bin(samples):
    """Bin of the largest spectral line between DC and Nyquist."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 8:
        raise ValueError(f"record of {count} samples is too short")
    power = np.abs(np.fft.rfft(samples)) ** 2
    upper = (count - 1) // 2
    return int(np.argmax(power[1:upper + 1])) + 1
