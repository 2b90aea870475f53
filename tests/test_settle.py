import numpy as np
import pytest

from alktrim import rawfile, settle

VCM = 1.65


def exponential(start, step, tau, stop=300e-6, points=6000):
    """VOUT at VCM + step until start, then decaying to VCM with time constant tau."""
    time = np.linspace(0, stop, points)
    vout = VCM + step * np.exp(-np.clip(time - start, 0, None) / tau)
    return time, vout


@pytest.mark.parametrize("step", [1.0, -0.7])
def test_exponential_settling_has_a_known_time(step):
    time, vout = exponential(5e-6, step, 10e-6)
    expected = 10e-6 * np.log(abs(step) / settle.BAND)
    assert settle.settle_time(time, vout, 5e-6) == pytest.approx(expected, rel=0.01)


def test_count_starts_at_the_given_time():
    time, vout = exponential(20e-6, 1.0, 10e-6)
    assert settle.settle_time(time, vout, 20e-6) == pytest.approx(10e-6 * np.log(100), rel=0.01)
    assert settle.settle_time(time, vout, 0) == pytest.approx(20e-6 + 10e-6 * np.log(100), rel=0.01)


def test_signal_inside_the_band_settles_at_once():
    time = np.linspace(0, 100e-6, 1000)
    vout = VCM + 0.005 * np.sin(2 * np.pi * 1e5 * time)
    assert settle.settle_time(time, vout, 10e-6) == 0.0


def test_settling_before_the_count_starts_reads_zero():
    time, vout = exponential(0, 1.0, 1e-6)
    assert settle.settle_time(time, vout, 50e-6) == 0.0


def test_late_excursion_is_counted():
    time, vout = exponential(5e-6, 1.0, 1e-6)
    vout = vout + 0.05 * ((time > 150e-6) & (time < 160e-6))
    assert settle.settle_time(time, vout, 5e-6) == pytest.approx(155e-6, rel=0.01)


@pytest.mark.parametrize("start", [-1e-6, 300e-6, 400e-6])
def test_count_outside_the_run_fails(start):
    time, vout = exponential(5e-6, 1.0, 10e-6)
    with pytest.raises(settle.SettleError):
        settle.settle_time(time, vout, start)


def test_mismatched_or_falling_time_fails():
    time, vout = exponential(5e-6, 1.0, 10e-6)
    with pytest.raises(settle.SettleError):
        settle.settle_time(time[:-1], vout, 5e-6)
    with pytest.raises(settle.SettleError):
        settle.settle_time(time[::-1], vout, 5e-6)


def write_run(folder, v2_end, vout_end, start_us=5, step=1.0):
    time, vout = exponential(start_us * 1e-6, step, 10e-6)
    vout = vout + (vout_end - VCM) * (time > start_us * 1e-6)
    v2 = vout - vout_end + v2_end
    rawfile.write(folder / settle.RAW, ["time", "v(vout)", "v(vcm)", "v(xdut.v2)"], [time, vout, VCM + 0 * time, v2])
    (folder / "run.log").write_text(f"noise\nsettle_from_us = {start_us}\n")


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}


@pytest.mark.parametrize("v2_end,vout_end,worst", [(VCM + 0.03, VCM - 0.06, 60.0), (VCM - 0.06, VCM + 0.03, 60.0)])
def test_end_offset_is_the_larger_in_either_order(tmp_path, capsys, v2_end, vout_end, worst):
    write_run(tmp_path, v2_end, vout_end)
    settle.report(tmp_path, "recovery_us")
    figures = printed(capsys)
    assert figures["end_offset_mv"] == pytest.approx(worst, abs=0.01)
    assert figures["v2_end_offset_mv"] == pytest.approx(1e3 * (v2_end - VCM), abs=0.01)
    assert figures["vout_end_offset_mv"] == pytest.approx(1e3 * (vout_end - VCM), abs=0.01)
    assert figures["recovery_us"] == pytest.approx(10 * np.log(100), rel=0.01)


def test_parked_part_reads_its_offset(tmp_path, capsys):
    write_run(tmp_path, VCM - 0.72, VCM - 0.70)
    settle.report(tmp_path, "settle_us")
    assert printed(capsys)["end_offset_mv"] == pytest.approx(720, abs=0.01)


def test_missing_start_fails(tmp_path):
    write_run(tmp_path, VCM, VCM)
    (tmp_path / "run.log").write_text("settle_from_us failed\n")
    with pytest.raises(SystemExit):
        settle.report(tmp_path, "settle_us")


def test_missing_v2_fails(tmp_path):
    time, vout = exponential(5e-6, 1.0, 10e-6)
    rawfile.write(tmp_path / settle.RAW, ["time", "v(vout)", "v(vcm)"], [time, vout, VCM + 0 * time])
    (tmp_path / "run.log").write_text("settle_from_us = 5\n")
    with pytest.raises(rawfile.RawFileError):
        settle.report(tmp_path, "settle_us")


def test_garbled_raw_file_fails(tmp_path, monkeypatch):
    (tmp_path / settle.RAW).write_bytes(b"Title: x\nBinary:\n" + bytes(range(200)))
    (tmp_path / "run.log").write_text("settle_from_us = 5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        settle.main(["settle_us"])


def test_unknown_figure_fails():
    with pytest.raises(SystemExit):
        settle.main(["settle_ms"])
