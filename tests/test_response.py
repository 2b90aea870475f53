import numpy as np
import pytest

from alktrim import response


def bandpass(frequency, f0, q, gain=1.0):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    return gain * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


def sweep(start=2e5, stop=8e6, per_decade=200):
    return np.logspace(np.log10(start), np.log10(stop), int(np.log10(stop / start) * per_decade) + 1)


@pytest.mark.parametrize("f0,q", [(0.97e6, 1.0), (1.94e6, 2.0), (2.566e6, 2.646)])
def test_peak_of_a_known_bandpass(f0, q):
    frequency = sweep()
    found_f0, found_q, gain = response.peak(frequency, bandpass(frequency, f0, q, 0.8))
    assert found_f0 == pytest.approx(f0, rel=1e-3)
    assert found_q == pytest.approx(q, rel=5e-3)
    assert gain == pytest.approx(0.8, rel=2e-3)


def test_peak_at_the_sweep_end_fails():
    frequency = sweep(2e5, 1e6)
    with pytest.raises(response.ResponseError):
        response.peak(frequency, bandpass(frequency, 3e6, 2))


def test_worst_error_picks_the_worst_in_either_order():
    ideal = {code: 0.97e6 * np.sqrt(code) for code in range(1, 8)}
    first = ideal | {2: ideal[2] * 1.03, 6: ideal[6] * 0.98}
    second = ideal | {2: ideal[2] * 1.02, 6: ideal[6] * 0.97}
    assert response.worst_error_pct(first) == (2, pytest.approx(3.0))
    assert response.worst_error_pct(second) == (6, pytest.approx(3.0))


def test_tracking_is_relative_to_code_4():
    scaled = {code: 1.1 * 0.97e6 * np.sqrt(code) for code in range(1, 8)}
    assert response.worst_tracking_pct(scaled)[1] == pytest.approx(0.0, abs=1e-9)
    scaled[7] *= 1.05
    assert response.worst_tracking_pct(scaled) == (7, pytest.approx(5.0))


def test_missing_code_4_fails():
    with pytest.raises(response.ResponseError):
        response.worst_tracking_pct({1: 1e6, 2: 1.4e6})


def test_nan_fails():
    with pytest.raises(response.ResponseError):
        response.worst_error_pct({1: float("nan"), 4: 1.94e6})


def test_q_error_picks_the_worst_in_either_order():
    ideal = {code: np.sqrt(code) for code in range(1, 8)}
    assert response.worst_q_error_pct(ideal | {3: ideal[3] * 1.08, 7: ideal[7] * 0.95}) == (3, pytest.approx(8.0))
    assert response.worst_q_error_pct(ideal | {3: ideal[3] * 1.05, 7: ideal[7] * 0.92}) == (7, pytest.approx(8.0))


def test_gain_error_is_against_unity():
    assert response.worst_gain_error_pct({1: 0.9, 4: 1.05, 7: 1.0}) == (1, pytest.approx(10.0))
    assert response.worst_gain_error_pct({1: 1.05, 4: 0.9, 7: 1.0}) == (4, pytest.approx(10.0))
    assert response.worst_gain_error_pct({1: 2.0, 4: 1.0}) == (1, pytest.approx(100.0))
