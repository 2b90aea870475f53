import numpy as np
import pytest

from alktrim import measure, rawfile, search

TONE = 1.94e6


def bandpass_phase(code, crossing, q=2.0, step=0.016):
    """Phase at the tone of a band-pass whose f0 equals the tone at code `crossing`; each code lowers f0 by `step`."""
    f0 = TONE * (1 + step) ** (crossing - code)
    ratio = TONE / f0
    return float(np.degrees(np.arctan(q * (1 / ratio - ratio))))


@pytest.mark.parametrize("crossing", [3.2, 13.7, 14.4, 29.1])
def test_finds_the_nearest_code(crossing):
    result = search.search(lambda code: bandpass_phase(code, crossing))
    assert result.code == round(crossing)
    assert result.out_of_range == ""
    assert len(result.readings) == 5


def test_crossing_estimate_is_close():
    result = search.search(lambda code: bandpass_phase(code, 14.3))
    assert result.crossing == pytest.approx(14.3, abs=0.1)


def test_crossing_below_code_zero_is_out_of_range():
    result = search.search(lambda code: bandpass_phase(code, -0.7))
    assert (result.code, result.out_of_range) == (0, "low")


def test_crossing_above_code_31_is_out_of_range():
    result = search.search(lambda code: bandpass_phase(code, 31.7))
    assert (result.code, result.out_of_range) == (31, "high")


def test_swapped_phase_sign_is_caught():
    with pytest.raises(ValueError):
        search.search(lambda code: -bandpass_phase(code, 14.0))


def test_search_from_raw_files(tmp_path):
    """The whole chain: a band-pass response written as raw files, read back and measured."""
    time = np.linspace(0, 12 / TONE, 3000)
    vin = 0.05 * np.sin(2 * np.pi * TONE * time)

    def run(code):
        phase = bandpass_phase(code, 17.6)
        path = tmp_path / f"code{code}.raw"
        rawfile.write(path, ["time", "v(vin)", "v(vout)"], [time, vin, 0.05 * np.sin(2 * np.pi * TONE * time + np.radians(phase))])
        plot = rawfile.read(path)[0]
        return measure.phase_deg(plot["vectors"]["time"], plot["vectors"]["v(vin)"], plot["vectors"]["v(vout)"], TONE, 8)

    assert search.search(run).code == 18


# AIM OF THE LAST ROUNDING STEP

@pytest.mark.parametrize("crossing, aim, code", [(14.6, -0.3, 14), (14.6, 0.0, 15), (14.4, 0.2, 15), (14.4, 0.0, 14),
                                                 (14.75, -0.3, 14), (14.85, -0.3, 15)])
def test_aim_moves_the_rounding_either_way(crossing, aim, code):
    result = search.search(lambda trial: bandpass_phase(trial, crossing), [(10.0, aim)])
    assert result.code == code
    assert result.aim == pytest.approx(aim)


def test_aim_may_take_the_code_below_the_bracket():
    """A crossing just above code 14 with an aim of -0.7 codes rounds down to 13."""
    result = search.search(lambda trial: bandpass_phase(trial, 14.1), [(0.0, -0.7)])
    assert result.code == 13


def test_aim_is_interpolated_between_crossings_and_held_at_the_ends():
    table = [(29.0, -0.1), (4.0, -0.4), (15.0, -0.2)]
    assert search.aim_at(9.5, table) == pytest.approx(-0.3)
    assert search.aim_at(22.0, table) == pytest.approx(-0.15)
    assert search.aim_at(-3.0, table) == pytest.approx(-0.4)
    assert search.aim_at(35.0, table) == pytest.approx(-0.1)
    assert search.aim_at(15.0, ()) == 0.0


@pytest.mark.parametrize("table", [[(4.0, float("nan"))], [(4.0, -1.2)], [(4.0, -0.1), (4.0, -0.2)]])
def test_garbled_aim_table_fails(table):
    with pytest.raises(ValueError):
        search.search(lambda trial: bandpass_phase(trial, 14.0), table)


def test_aim_keeps_the_clamp_and_the_out_of_range_flag():
    result = search.search(lambda trial: bandpass_phase(trial, 31.2), [(0.0, 0.6)])
    assert (result.code, result.out_of_range) == (31, "")
    result = search.search(lambda trial: bandpass_phase(trial, 0.1), [(0.0, -0.9)])
    assert (result.code, result.out_of_range) == (0, "")
