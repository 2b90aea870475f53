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
