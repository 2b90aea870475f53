import numpy as np
import pytest

from alktrim import measure, rawfile

TONE = 1.94e6


def tone(phase_deg=0.0, amplitude=1.0, frequency=TONE, cycles=12, steps=4000, jitter=True):
    time = np.linspace(0, cycles / frequency, steps)
    if jitter:  # uneven steps, as a transient with a variable timestep gives
        time[1:-1] += (np.random.default_rng(7).random(steps - 2) - 0.5) * 0.2 * (time[1] - time[0])
    return time, amplitude * np.sin(2 * np.pi * frequency * time + np.radians(phase_deg))


def test_phase_of_a_known_shift():
    time, vin = tone()
    _, vout = tone(25.0, 0.4)
    assert measure.phase_deg(time, vin, vout, TONE, 8) == pytest.approx(25.0, abs=0.05)


def test_lagging_output_reads_negative():
    time, vin = tone()
    _, vout = tone(-40.0)
    assert measure.phase_deg(time, vin, vout, TONE, 8) == pytest.approx(-40.0, abs=0.05)


def test_swapped_inputs_swap_the_sign():
    time, vin = tone()
    _, vout = tone(12.0)
    assert measure.phase_deg(time, vout, vin, TONE, 8) == pytest.approx(-12.0, abs=0.05)


def test_amplitude_is_peak_not_peak_to_peak():
    time, signal = tone(amplitude=0.1)
    assert measure.amplitude(time, signal, TONE, 8) == pytest.approx(0.1, rel=1e-3)


def test_thd_of_a_known_harmonic():
    time, fundamental = tone()
    signal = fundamental + 0.01 * np.sin(2 * 2 * np.pi * TONE * time) + 0.005 * np.sin(3 * 2 * np.pi * TONE * time)
    expected = 20 * np.log10(np.hypot(0.01, 0.005))
    assert measure.thd_dbc(time, signal, TONE, 8) == pytest.approx(expected, abs=0.1)


def test_short_run_fails():
    time, signal = tone(cycles=3)
    with pytest.raises(measure.MeasureError):
        measure.phasor(time, signal, TONE, 8)


def test_raw_round_trip(tmp_path):
    time, vin = tone()
    _, vout = tone(-33.0)
    path = tmp_path / "run.raw"
    rawfile.write(path, ["time", "v(vin)", "v(vout)"], [time, vin, vout])
    plot = rawfile.read(path)[0]
    phase = measure.phase_deg(rawfile.vector(plot, "time"), rawfile.vector(plot, "v(vin)"), rawfile.vector(plot, "v(vout)"), TONE, 8)
    assert phase == pytest.approx(-33.0, abs=0.05)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "absent.raw")


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"this is not a raw file\n\x00\x01\x02" * 20)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_truncated_raw_file_fails(tmp_path):
    time, vin = tone()
    path = tmp_path / "short.raw"
    rawfile.write(path, ["time", "v(vin)"], [time, vin])
    path.write_bytes(path.read_bytes()[:-800])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_nan_in_raw_file_fails(tmp_path):
    time, vin = tone()
    vin[100] = np.nan
    path = tmp_path / "nan.raw"
    rawfile.write(path, ["time", "v(vin)"], [time, vin])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_absent_vector_fails(tmp_path):
    time, vin = tone()
    path = tmp_path / "run.raw"
    rawfile.write(path, ["time", "v(vin)"], [time, vin])
    with pytest.raises(rawfile.RawFileError):
        rawfile.vector(rawfile.read(path)[0], "v(vout)")


def test_average_is_the_dc_level_not_twice_it():
    time, signal = tone(amplitude=0.3)
    assert measure.average(time, signal + 1.65, TONE, 8) == pytest.approx(1.65, abs=1e-3)
