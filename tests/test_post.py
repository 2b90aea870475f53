import numpy as np
import pytest

from alktrim import post, rawfile, spice


def test_logged_value_is_read(tmp_path):
    (tmp_path / "run.log").write_text("noise\nthd_tone_hz         =  1.93e+06\nmore\n")
    assert post.logged(tmp_path, "thd_tone_hz") == pytest.approx(1.93e6)


def test_absent_logged_value_fails(tmp_path):
    (tmp_path / "run.log").write_text("thd_tone_hz failed\n")
    with pytest.raises(SystemExit):
        post.logged(tmp_path, "thd_tone_hz")


def test_garbled_logged_value_fails(tmp_path):
    (tmp_path / "run.log").write_text("thd_tone_hz = nonsense\n")
    with pytest.raises(SystemExit):
        post.logged(tmp_path, "thd_tone_hz")


def test_thd_from_a_known_signal(tmp_path, capsys):
    tone = 1.9e6
    time = np.linspace(0, 20 / tone, 8000)
    vin = 0.2 * np.sin(2 * np.pi * tone * time)
    vout = 1.65 + 0.2 * np.sin(2 * np.pi * tone * time) + 0.002 * np.sin(3 * 2 * np.pi * tone * time)
    rawfile.write(tmp_path / "thd.raw", ["time", "v(vin)", "v(vout)"], [time, vin, vout])
    (tmp_path / "run.log").write_text(f"thd_tone_hz = {tone}\n")
    post.thd(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["thd_dbc"]) == pytest.approx(-40.0, abs=0.1)
    assert float(printed["thd_input_peak_mv"]) == pytest.approx(200.0, abs=0.5)


def operating_point(path, v1, v2, vcm=1.5, vout=None):
    vout = v2 if vout is None else vout
    rawfile.write(path, ["v(xdut.v1)", "v(xdut.v2)", "v(vout)", "v(vcm)"], [[v1], [v2], [vout], [vcm]],
                  plotname="Operating Point")
    return rawfile.read(path)[0]


def test_operating_point_near_vcm_passes(tmp_path):
    spice.check_operating_point(operating_point(tmp_path / "op.raw", 1.498, 1.504), "test")


# A mismatch offset of 0.1 V on either node, either sign, and offsets just inside the 0.25 V guard.
@pytest.mark.parametrize("v1,v2", [(1.40, 1.40), (1.60, 1.60), (1.5, 1.251), (1.5, 1.749), (1.251, 1.5), (1.749, 1.5)])
def test_operating_point_with_an_offset_passes(tmp_path, v1, v2):
    spice.check_operating_point(operating_point(tmp_path / "op.raw", v1, v2), "test")


# The false equilibrium (both near 1.0 V), and offsets just outside the guard on each side of each node.
@pytest.mark.parametrize("v1,v2", [(1.017, 1.004), (1.50, 1.004), (1.5, 1.249), (1.5, 1.751), (1.249, 1.5), (1.751, 1.5)])
def test_false_operating_point_fails(tmp_path, v1, v2):
    with pytest.raises(spice.SimulationError):
        spice.check_operating_point(operating_point(tmp_path / "op.raw", v1, v2), "test")


def test_operating_point_nan_fails(tmp_path):
    with pytest.raises((spice.SimulationError, rawfile.RawFileError)):
        spice.check_operating_point(operating_point(tmp_path / "op.raw", 1.5, float("nan")), "test")


def test_operating_point_without_v2_fails(tmp_path):
    rawfile.write(tmp_path / "op.raw", ["v(xdut.v1)", "v(vcm)"], [[1.5], [1.5]], plotname="Operating Point")
    with pytest.raises(rawfile.RawFileError):
        spice.check_operating_point(rawfile.read(tmp_path / "op.raw")[0], "test")


def test_offsets_have_known_values_and_signs(tmp_path):
    offsets = spice.dc_offsets(operating_point(tmp_path / "op.raw", 1.598, 1.45, vcm=1.5, vout=1.52))
    assert offsets == pytest.approx({"v1": 0.098, "v2": -0.05, "vout": 0.02})


def test_offsets_without_vout_fail(tmp_path):
    rawfile.write(tmp_path / "op.raw", ["v(xdut.v1)", "v(xdut.v2)", "v(vcm)"], [[1.5], [1.5], [1.5]], plotname="Operating Point")
    with pytest.raises(rawfile.RawFileError):
        spice.dc_offsets(rawfile.read(tmp_path / "op.raw")[0])


def test_offsets_print_in_millivolts(capsys):
    post.print_offsets({1: {"v1": 0.098, "v2": -0.1005, "vout": 0.0}, 7: {"v1": -0.002, "v2": 0.014, "vout": 0.0131}})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert printed == {"offset_v1_k1_mv": "98.00", "offset_v2_k1_mv": "-100.50", "offset_vout_k1_mv": "0.00",
                       "offset_v1_k7_mv": "-2.00", "offset_v2_k7_mv": "14.00", "offset_vout_k7_mv": "13.10"}


def settled_run(path, v2_level):
    tone = 1.94e6
    time = np.linspace(0, 20 / tone, 6000)
    ripple = 0.05 * np.sin(2 * np.pi * tone * time)
    rawfile.write(path, ["time", "v(xdut.v2)", "v(vcm)"], [time, v2_level + ripple, 1.5 + 0 * time])
    return rawfile.read(path)[0]


def test_settled_transient_passes(tmp_path):
    spice.check_settled(settled_run(tmp_path / "run.raw", 1.504), 1.94e6, 8, "test")


@pytest.mark.parametrize("level", [1.40, 1.60, 1.255, 1.745])
def test_transient_with_an_offset_passes(tmp_path, level):
    spice.check_settled(settled_run(tmp_path / "run.raw", level), 1.94e6, 8, "test")


@pytest.mark.parametrize("level", [1.004, 1.245, 1.755, 2.0])
def test_transient_away_from_vcm_fails(tmp_path, level):
    with pytest.raises(spice.SimulationError):
        spice.check_settled(settled_run(tmp_path / "run.raw", level), 1.94e6, 8, "test")


# The decks write the AC's own operating point with setplot previous; the AC sweep itself must not pass.
def test_plot_that_is_no_operating_point_fails(tmp_path):
    rawfile.write(tmp_path / "ac.raw", ["frequency", "v(xdut.v1)", "v(xdut.v2)", "v(vout)", "v(vcm)"],
                  [[1e5, 2e5], [1.5, 1.5], [1.5, 1.5], [1.5, 1.5], [1.5, 1.5]], plotname="AC Analysis")
    with pytest.raises(spice.SimulationError):
        spice.check_operating_point(rawfile.read(tmp_path / "ac.raw")[0], "test")


def test_ac_operating_point_plot_passes(tmp_path):
    rawfile.write(tmp_path / "op.raw", ["v(xdut.v1)", "v(xdut.v2)", "v(vout)", "v(vcm)"], [[1.5], [1.5], [1.5], [1.5]],
                  plotname="AC Operating Point")
    spice.check_operating_point(rawfile.read(tmp_path / "op.raw")[0], "test")
