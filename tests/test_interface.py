import numpy as np
import pytest

from alktrim import interface, response, spice


def first_order(frequency, low, high, gain=1.0):
    """A high-pass at low times a low-pass at high."""
    s = 1j * frequency
    return gain * (s / low) / (1 + s / low) / (1 + s / high)


FREQUENCY = np.logspace(3, 7.3, 300)


# PASS BAND EDGES

def test_edges_of_a_wide_band():
    gain, low, high = response.band_edges(FREQUENCY, first_order(FREQUENCY, 1e4, 1e6, 0.9))
    assert gain == pytest.approx(0.9, rel=0.01)
    assert low == pytest.approx(1e4, rel=0.02)
    assert high == pytest.approx(1e6, rel=0.02)


def test_edges_of_a_band_pass_follow_q():
    s = 1j * FREQUENCY / 1e6
    gain, low, high = response.band_edges(FREQUENCY, (s / 2) / (s * s + s / 2 + 1))
    assert gain == pytest.approx(1.0, rel=3e-3)
    assert low == pytest.approx(1e6 * (np.sqrt(1 + 1 / 16) - 0.25), rel=0.005)
    assert high == pytest.approx(1e6 * (np.sqrt(1 + 1 / 16) + 0.25), rel=0.005)


def test_edges_of_close_corners_match_a_fine_sweep():
    fine = np.logspace(3, 7.3, 200001)
    magnitude = np.abs(first_order(fine, 3e5, 2e6))
    inside = fine[magnitude >= magnitude.max() / np.sqrt(2)]
    _, low, high = response.band_edges(FREQUENCY, first_order(FREQUENCY, 3e5, 2e6))
    assert low == pytest.approx(inside[0], rel=0.002)
    assert high == pytest.approx(inside[-1], rel=0.002)


@pytest.mark.parametrize("frequency,values", [
    (FREQUENCY[::-1], first_order(FREQUENCY, 1e4, 1e6)[::-1]),                  # falling frequencies
    (FREQUENCY, first_order(FREQUENCY, 1e4, 1e9)),                              # no upper edge in the sweep
    (FREQUENCY, first_order(FREQUENCY, 1e2, 1e6)),                              # no lower edge in the sweep
    (FREQUENCY, np.where(FREQUENCY > 1e5, np.nan, first_order(FREQUENCY, 1e4, 1e6))),
    (FREQUENCY, np.zeros_like(FREQUENCY)),
    (FREQUENCY[:-1], first_order(FREQUENCY, 1e4, 1e6)),
    (FREQUENCY[:3], first_order(FREQUENCY[:3], 1e4, 1e6)),
])
def test_a_sweep_without_two_edges_fails(frequency, values):
    with pytest.raises(response.ResponseError):
        response.band_edges(frequency, values)


# WORST SHIFT

@pytest.mark.parametrize("cases", [
    {"iref_9ua": 1.86, "load_5pf": 2.00},
    {"load_5pf": 2.00, "iref_9ua": 1.86},
])
def test_worst_shift_in_either_order(cases):
    case, shift = interface.worst_shift_pct(1.94, cases)
    assert case == "iref_9ua"
    assert shift == pytest.approx(100 * 0.08 / 1.94)


def test_a_shift_down_counts_as_much_as_one_up():
    case, shift = interface.worst_shift_pct(2.0, {"up": 2.02, "down": 1.97})
    assert (case, shift) == ("down", pytest.approx(1.5))


@pytest.mark.parametrize("nominal,cases", [(0.0, {"a": 1.0}), (float("nan"), {"a": 1.0}), (1.0, {}),
                                           (1.0, {"a": float("nan")})])
def test_a_shift_without_a_nominal_or_cases_fails(nominal, cases):
    with pytest.raises(response.ResponseError):
        interface.worst_shift_pct(nominal, cases)


# FIXTURE

def test_fixture_defaults_are_the_trim_conditions():
    text = spice.bench(4, 15)
    assert "IREF vref iref 1e-05" in text
    assert "Rsource sig vin 1000" in text
    assert "Cload vout 0 2p" in text


def test_fixture_takes_iref_source_and_load():
    text = spice.bench(4, 15, iref=9e-6, source=0.0, load="5p")
    assert "IREF vref iref 9e-06" in text
    assert "Vsource sig vin 0" in text and "Rsource" not in text
    assert "Cload vout 0 5p" in text
    assert "IREF vref iref 1.1e-05" in spice.bench(4, 15, iref=11e-6)


@pytest.mark.parametrize("fixture", [{"iref": 0.0}, {"iref": -1e-5}, {"source": -1.0}, {"iref": float("nan")}])
def test_a_fixture_out_of_range_fails(fixture):
    with pytest.raises(ValueError):
        spice.bench(4, 15, **fixture)


def test_every_case_changes_one_condition():
    assert interface.CASES["nominal"] == {}
    assert [len(fixture) for name, fixture in interface.CASES.items() if name != "nominal"] == [1, 1, 1, 1]
    for name, fixture in interface.CASES.items():
        spice.bench(4, 15, **fixture)
