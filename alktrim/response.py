"""Centre frequency, Q and gain of a band-pass response, and the errors the rows judge."""

import numpy as np

UNIT_F0 = 0.97e6


class ResponseError(Exception):
    pass


def peak(frequency, response):
    """f0 at the magnitude peak (parabola in dB over log f), Q from the -3 dB points, and the peak gain."""
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(np.asarray(response))
    if frequency.size < 5 or np.any(np.diff(frequency) <= 0):
        raise ResponseError("the sweep needs five or more rising frequencies")
    db, logf = 20 * np.log10(np.maximum(magnitude, 1e-300)), np.log10(frequency)
    top = int(np.argmax(db))
    if top in (0, len(db) - 1):
        raise ResponseError(f"the peak lies at the sweep's end ({frequency[top]:.4g} Hz)")
    a, b, c = db[top - 1:top + 2]
    shift = 0.5 * (a - c) / (a - 2 * b + c) if a - 2 * b + c != 0 else 0.0
    step = logf[top + 1] - logf[top]
    f0 = 10 ** (logf[top] + shift * step)
    gain_db = b - 0.25 * (a - c) * shift
    level = gain_db - 3.0103
    below, above = np.nonzero(db[:top] < level)[0], np.nonzero(db[top:] < level)[0]
    if below.size == 0 or above.size == 0:
        raise ResponseError("the sweep does not reach 3 dB below the peak on both sides")
    low, high = below[-1], top + above[0]
    f_low = 10 ** np.interp(level, [db[low], db[low + 1]], [logf[low], logf[low + 1]])
    f_high = 10 ** np.interp(level, [db[high], db[high - 1]], [logf[high], logf[high - 1]])
    return float(f0), float(f0 / (f_high - f_low)), float(10 ** (gain_db / 20))


def worst_error_pct(f0_by_code):
    """|f0(code) / (0.97 MHz sqrt(code)) - 1| in percent, worst code first: (code, error)."""
    errors = {code: 100 * abs(f0 / (UNIT_F0 * np.sqrt(code)) - 1) for code, f0 in f0_by_code.items()}
    return _worst(errors)


def worst_tracking_pct(f0_by_code):
    """|f0(code) / (f0(4) sqrt(code/4)) - 1| in percent, worst code first: (code, error)."""
    if 4 not in f0_by_code:
        raise ResponseError("tracking is taken against code 4, which is missing")
    errors = {code: 100 * abs(f0 / (f0_by_code[4] * np.sqrt(code / 4)) - 1) for code, f0 in f0_by_code.items()}
    return _worst(errors)


def worst_q_error_pct(q_by_code):
    """|Q(code) / sqrt(code) - 1| in percent, worst code first: (code, error)."""
    return _worst({code: 100 * abs(q / np.sqrt(code) - 1) for code, q in q_by_code.items()})


def worst_gain_error_pct(gain_by_code):
    """|gain at f0 - 1| in percent, worst code first: (code, error)."""
    return _worst({code: 100 * abs(gain - 1) for code, gain in gain_by_code.items()})


def _worst(errors):
    if not errors or not all(np.isfinite(list(errors.values()))):
        raise ResponseError(f"no finite error to judge in {errors}")
    code = max(errors, key=errors.get)
    return code, float(errors[code])


def band_edges(frequency, response):
    """Largest gain of a wide pass band and the frequencies 3 dB below it: (gain, f_low, f_high).

    The sweep must fall 3 dB below the largest gain at both ends.
    """
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(np.asarray(response))
    if frequency.size < 5 or frequency.size != magnitude.size or np.any(np.diff(frequency) <= 0):
        raise ResponseError("the sweep needs five or more rising frequencies, one gain each")
    if not np.all(np.isfinite(magnitude)) or not np.all(magnitude > 0):
        raise ResponseError("the sweep holds a gain that is zero or not finite")
    db, logf = 20 * np.log10(magnitude), np.log10(frequency)
    top = int(np.argmax(db))
    level = db[top] - 3.0103
    below, above = np.nonzero(db[:top] < level)[0], np.nonzero(db[top:] < level)[0]
    if below.size == 0 or above.size == 0:
        raise ResponseError("the sweep does not reach 3 dB below the largest gain on both sides")
    low, high = below[-1], top + above[0]
    f_low = 10 ** np.interp(level, [db[low], db[low + 1]], [logf[low], logf[low + 1]])
    f_high = 10 ** np.interp(level, [db[high], db[high - 1]], [logf[high], logf[high - 1]])
    return float(magnitude[top]), float(f_low), float(f_high)
