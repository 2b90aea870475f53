import numpy as np
import pytest

from alktrim import codestep, rawfile, settle

VCM = 1.65
EDGES = {"up": 10e-6, "down": 20e-6, "climb": 30e-6, "major_up": 35e-6, "major_down": 45e-6}
STOP = 55e-6
TAU = 0.2e-6


def ringing(time, start, peak, tau=TAU, frequency=1.94e6):
    """A step of size peak at start that decays as exp(-t/tau) on a cosine at f0."""
    age = np.clip(time - start, 0, None)
    return np.where(time > start, peak * np.exp(-age / tau) * np.cos(2 * np.pi * frequency * age), 0.0)


def write_run(folder, peak_up, peak_down, v2_offset=0.002, points=22001, major=(0.005, -0.005), climb=0.008):
    """Ringing after each measured edge, and a plain step at climb that no figure may see."""
    time = np.linspace(0, STOP, points)
    vout = (VCM + ringing(time, EDGES["up"], peak_up) + ringing(time, EDGES["down"], peak_down)
            + climb * (time > EDGES["climb"]) + ringing(time, EDGES["major_up"], major[0])
            + ringing(time, EDGES["major_down"], major[1]))
    rawfile.write(folder / codestep.RAW, ["time", "v(vout)", "v(vcm)", "v(xdut.v2)"],
                  [time, vout, VCM + 0 * time, vout + v2_offset])
    (folder / "run.log").write_text("".join(f"edge_{name}_us = {value * 1e6:g}\n" for name, value in EDGES.items()))


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}


def exponential(peak):
    time = np.linspace(0, 10e-6, 10001)
    return time, VCM + peak * np.exp(-np.clip(time - 2e-6, 0, None) / 1e-6) * (time >= 2e-6)


@pytest.mark.parametrize("peak", [0.05, -0.03])
def test_step_has_known_peak_sign_and_settling(peak):
    time, vout = exponential(peak)
    glitch, settled = codestep.step(time, vout, 2e-6, 10e-6)
    assert glitch == pytest.approx(peak, rel=1e-3)
    assert settled == pytest.approx(1e-6 * np.log(abs(peak) / settle.BAND), rel=0.01)


def test_peak_is_taken_against_the_value_at_the_window_end():
    time = np.linspace(0, 10e-6, 1001)
    vout = VCM + 0.004 * (time >= 2e-6)
    glitch, settled = codestep.step(time, vout, 1e-6, 10e-6)
    assert glitch == pytest.approx(-0.004, rel=1e-6)
    assert settled == 0.0


def test_window_ignores_what_follows_it():
    time, vout = exponential(0.02)
    vout = vout + 0.5 * (time > 8e-6)
    glitch, _ = codestep.step(time, vout, 2e-6, 7e-6)
    assert glitch == pytest.approx(0.02 * (1 - np.exp(-5)), rel=1e-3)


@pytest.mark.parametrize("peak_up,peak_down", [(0.04, -0.012), (0.012, -0.04)])
def test_report_takes_the_worse_edge_in_either_order(tmp_path, capsys, peak_up, peak_down):
    write_run(tmp_path, peak_up, peak_down)
    codestep.report(tmp_path)
    figures = printed(capsys)
    assert figures["up_glitch_mv"] == pytest.approx(1e3 * peak_up, rel=0.02)
    assert figures["down_glitch_mv"] == pytest.approx(1e3 * peak_down, rel=0.02)
    assert figures["glitch_mv"] == pytest.approx(40.0, rel=0.02)
    worse = max(abs(peak_up), abs(peak_down))
    assert figures["settle_us"] == pytest.approx(1e6 * TAU * np.log(worse / settle.BAND), rel=0.05)
    assert figures["settle_us"] == max(figures[f"{edge}_settle_us"] for edge in ("up", "down", "major_up", "major_down"))
    assert figures["end_offset_mv"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("major", [(0.06, -0.01), (0.01, -0.06)])
def test_report_takes_the_major_carry_when_it_is_worse(tmp_path, capsys, major):
    write_run(tmp_path, 0.02, -0.02, major=major)
    codestep.report(tmp_path)
    figures = printed(capsys)
    assert figures["major_up_glitch_mv"] == pytest.approx(1e3 * major[0], rel=0.02)
    assert figures["major_down_glitch_mv"] == pytest.approx(1e3 * major[1], rel=0.02)
    assert figures["glitch_mv"] == pytest.approx(60.0, rel=0.02)
    larger = "major_up" if major[0] > abs(major[1]) else "major_down"
    assert figures["settle_us"] == figures[f"{larger}_settle_us"]
    assert figures["settle_us"] > max(figures["up_settle_us"], figures["down_settle_us"]) + 0.05


def test_step_at_climb_is_not_measured(tmp_path, capsys):
    write_run(tmp_path, 0.02, -0.02, climb=0.008)
    codestep.report(tmp_path)
    figures = printed(capsys)
    assert figures["down_glitch_mv"] == pytest.approx(-20.0, rel=0.02)
    assert figures["vout_step_mv"] == pytest.approx(0.0, abs=0.5)


def test_false_state_fails(tmp_path):
    write_run(tmp_path, 0.02, 0.02, v2_offset=-0.5)
    with pytest.raises(settle.SettleError):
        codestep.report(tmp_path)


@pytest.mark.parametrize("start,stop", [(-1e-6, 5e-6), (5e-6, 11e-6), (6e-6, 6e-6), (7e-6, 5e-6)])
def test_window_outside_the_run_fails(start, stop):
    time, vout = exponential(0.02)
    with pytest.raises(settle.SettleError):
        codestep.step(time, vout, start, stop)


def test_nan_fails():
    time, vout = exponential(0.02)
    vout[500] = np.nan
    with pytest.raises(settle.SettleError):
        codestep.step(time, vout, 2e-6, 10e-6)


def test_missing_edge_time_fails(tmp_path):
    write_run(tmp_path, 0.02, 0.02)
    (tmp_path / "run.log").write_text("edge_up_us = 10\nedge_down_us = 20\nedge_climb_us = 30\nedge_major_up_us = 35\n")
    with pytest.raises(SystemExit):
        codestep.report(tmp_path)


def test_missing_raw_file_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("".join(f"edge_{name}_us = {value * 1e6:g}\n" for name, value in EDGES.items()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        codestep.main([])


def test_garbled_raw_file_fails(tmp_path, monkeypatch):
    write_run(tmp_path, 0.02, 0.02)
    (tmp_path / codestep.RAW).write_bytes(b"Title: x\nBinary:\n" + bytes(range(200)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        codestep.main([])
