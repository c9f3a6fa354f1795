import numpy as np

from .codes import CODE_MAX


def _largest_magnitude(values):
    values = np.asarray(values, dtype=float)
    return float(np.max(np.abs(values)))


def _endpoint_errors(vin, codes, vrefn, lsb):
    # Code errors against a truncating SAR, and their means at the lowest and the highest
    # level, where repeated conversions of one end level are averaged.
    vin = np.asarray(vin, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if vin.shape != codes.shape or vin.ndim != 1:
        raise ValueError("vin and codes must be one-dimensional and of equal length")
    if lsb <= 0:
        raise ValueError(f"lsb must be positive, got {lsb}")
    if not np.all(np.isfinite(vin)) or not np.all(np.isfinite(codes)):
        raise ValueError("vin or codes hold a value that is not finite")

    low = vin.min()
    high = vin.max()
    if high <= low:
        raise ValueError("the end-point fit needs at least two distinct levels")

    error = codes - ((vin - vrefn) / lsb - 0.5)
    return vin, error, low, high, error[vin == low].mean(), error[vin == high].mean()


def endpoint_error_lsb(vin, codes, vrefn=0.4, lsb=1 / 1020):
    """Largest code error in LSB after an end-point fit.

    Each code is compared with the ideal code of its level, (vin - vrefn) / lsb
    less half an LSB because the SAR truncates. The straight line through the
    errors at the lowest and the highest level is then removed, so offset and
    gain error drop out. Repeated conversions of one end level are averaged.
    """
    vin, error, low, high, error_low, error_high = _endpoint_errors(vin, codes, vrefn, lsb)
    line = error_low + (error_high - error_low) * (vin - low) / (high - low)
    return _largest_magnitude(error - line)


def endpoint_gain_error_pct(vin, codes, vrefn=0.4, lsb=1 / 1020):
    """Gain error in percent of the end-point line against the ideal slope of 1 / lsb.

    Positive when the codes span more than the ideal over the same levels.
    """
    _, _, low, high, error_low, error_high = _endpoint_errors(vin, codes, vrefn, lsb)
    return 100 * (error_high - error_low) * lsb / (high - low)


def _sine_widths(hits):
    # Transition levels of a sine histogram follow T = C - A cos(pi P), where P is
    # the share of samples below the transition. C and A drop out of the DNL.
    cumulative = np.concatenate(([0], np.cumsum(hits)))
    transitions = -np.cos(np.pi * cumulative / cumulative[-1])
    return np.diff(transitions)


def dnl_from_histogram(codes, kind="ramp", first=None, last=None):
    """DNL in LSB from the code histogram of a ramp or a sine.

    Codes first..last are analysed (by default the hit range less its two end
    codes, which collect the overrange). Returns the DNL array of those codes,
    the largest |DNL| and the list of codes in that range with no hit.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("no codes")
    if not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("codes must be integers")
    if codes.min() < 0 or codes.max() > CODE_MAX:
        raise ValueError(f"codes outside 0..{CODE_MAX}")
    if kind not in ("ramp", "sine"):
        raise ValueError(f"kind must be 'ramp' or 'sine', got {kind!r}")

    first = int(codes.min()) + 1 if first is None else int(first)
    last = int(codes.max()) - 1 if last is None else int(last)
    if last - first < 1:
        raise ValueError(f"code range {first}..{last} is too short for a DNL")

    hits = np.bincount(codes, minlength=CODE_MAX + 1).astype(float)
    if kind == "ramp":
        widths = hits[first:last + 1]
    else:
        widths = _sine_widths(hits)[first:last + 1]
    mean = widths.mean()
    if mean <= 0:
        raise ValueError(f"no hits in codes {first}..{last}")

    dnl = widths / mean - 1
    missing = [first + int(index) for index in np.flatnonzero(hits[first:last + 1] == 0)]
    return dnl, _largest_magnitude(dnl), missing


def dnl_from_transitions(codes, levels):
    """DNL in LSB from the transition levels of consecutive codes.

    levels[i] is where the output reaches codes[i] from below, so code
    codes[i] is levels[i + 1] - levels[i] wide. Each width is taken against
    the mean width of those codes, as the ramp histogram takes it. Returns the
    DNL of codes[0] to codes[-1] - 1, the largest |DNL| and the list of those
    codes that are no wider than nothing, whose transitions coincide or cross.
    """
    codes = np.asarray(codes)
    levels = np.asarray(levels, dtype=float)
    if codes.ndim != 1 or codes.shape != levels.shape:
        raise ValueError("codes and levels must be one-dimensional and of equal length")
    if codes.size < 3:
        raise ValueError(f"{codes.size} transitions are too few for a DNL")
    if not np.issubdtype(codes.dtype, np.integer) or np.any(np.diff(codes) != 1):
        raise ValueError("codes must be consecutive rising integers")
    if not np.all(np.isfinite(levels)):
        raise ValueError("levels hold a value that is not finite")

    widths = np.diff(levels)
    mean = (levels[-1] - levels[0]) / widths.size
    if mean <= 0:
        raise ValueError(f"the last transition lies at or below the first, at {levels[-1]:g}")

    dnl = widths / mean - 1
    missing = [int(code) for code in codes[:-1][widths <= 0]]
    return dnl, _largest_magnitude(dnl), missing
