"""Binary search of the trim code for zero output phase at the trim tone."""

import dataclasses
import math

BITS = 5
TOP_CODE = 2 ** BITS - 1

# Aim of the last rounding step, in codes added to the zero-phase crossing. Each point is the
# model's centre of the f0 drift band over supply, temperature and code at one process corner, in
# codes of that corner, placed at its crossing; between points the aim is interpolated. The points
# come from the model bench on the extracted arrays and passive network of the four-bit filter.
AIM = ((2.42, -0.33), (12.70, -0.19), (26.94, -0.20))  # slow_cold, tt, fast_hot


@dataclasses.dataclass
class Trim:
    code: int
    crossing: float          # estimated code of zero phase
    readings: list           # (code, phase in degrees), in the order measured
    out_of_range: str = ""   # "low" or "high" where the crossing lies beyond an end code
    aim: float = 0.0         # codes added to the crossing before rounding

    @property
    def last_phase(self):
        return self.readings[-1][1]


def search(phase_at, aim=()):
    """phase_at(code) runs one measurement and returns the phase in degrees.

    More capacitance lowers f0, so the phase at the tone falls as the code rises. A positive phase
    means f0 is still above the tone and the bit under test is kept. aim is a table of (crossing,
    codes) points, as AIM; empty, the code nearest the crossing is taken.
    """
    code, readings = 0, []
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        phase = phase_at(trial)
        readings.append((trial, phase))
        if phase > 0:
            code = trial
    crossing = _crossing(readings)
    offset = aim_at(crossing, aim)
    # The crossing is held to the code found and the next one, as the readings bracket it there
    final = math.floor(min(max(crossing, code), code + 1) + offset + 0.5)
    final = min(max(final, 0), TOP_CODE)
    side = "low" if crossing < -0.5 else "high" if crossing > TOP_CODE + 0.5 else ""
    return Trim(final, crossing, readings, side, offset)


def aim_at(crossing, table):
    """Codes to add to the crossing, interpolated in the table and held at its end points."""
    if not table:
        return 0.0
    points = sorted(table)
    if any(not (math.isfinite(x) and math.isfinite(y) and abs(y) < 1) for x, y in points) or \
            len({x for x, _ in points}) != len(points):
        raise ValueError(f"aim table {table} needs distinct crossings and finite aims under one code")
    if crossing <= points[0][0]:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if crossing <= x1:
            return y0 + (y1 - y0) * (crossing - x0) / (x1 - x0)
    return points[-1][1]


def _crossing(readings):
    """Zero-phase code from the last reading and the local slope of the two readings nearest zero."""
    last_code, last_phase = readings[-1]
    nearest = sorted(readings, key=lambda reading: abs(reading[1]))
    (code_a, phase_a), (code_b, phase_b) = nearest[0], next(r for r in nearest[1:] if r[0] != nearest[0][0])
    slope = (phase_a - phase_b) / (code_a - code_b)
    if slope >= 0:
        raise ValueError(f"phase rises with code ({readings}); the trim bus or the phase sign is reversed")
    return last_code - last_phase / slope
