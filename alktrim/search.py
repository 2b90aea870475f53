"""Binary search of the trim code for zero output phase at the trim tone."""

import dataclasses

BITS = 5
TOP_CODE = 2 ** BITS - 1


@dataclasses.dataclass
class Trim:
    code: int
    crossing: float          # estimated code of zero phase
    readings: list           # (code, phase in degrees), in the order measured
    out_of_range: str = ""   # "low" or "high" where the crossing lies beyond an end code

    @property
    def last_phase(self):
        return self.readings[-1][1]


def search(phase_at):
    """phase_at(code) runs one measurement and returns the phase in degrees.

    More capacitance lowers f0, so the phase at the tone falls as the code rises. A positive phase
    means f0 is still above the tone and the bit under test is kept.
    """
    code, readings = 0, []
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        phase = phase_at(trial)
        readings.append((trial, phase))
        if phase > 0:
            code = trial
    crossing = _crossing(readings)
    final = code + 1 if crossing - code >= 0.5 else code
    final = min(max(final, 0), TOP_CODE)
    side = "low" if crossing < -0.5 else "high" if crossing > TOP_CODE + 0.5 else ""
    return Trim(final, crossing, readings, side)


def _crossing(readings):
    """Zero-phase code from the last reading and the local slope of the two readings nearest zero."""
    last_code, last_phase = readings[-1]
    nearest = sorted(readings, key=lambda reading: abs(reading[1]))
    (code_a, phase_a), (code_b, phase_b) = nearest[0], next(r for r in nearest[1:] if r[0] != nearest[0][0])
    slope = (phase_a - phase_b) / (code_a - code_b)
    if slope >= 0:
        raise ValueError(f"phase rises with code ({readings}); the trim bus or the phase sign is reversed")
    return last_code - last_phase / slope
