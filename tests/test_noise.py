import re

import numpy as np
import pytest

from alktrim import noise, rawfile, spice

BAND_WIDTH = noise.BAND[1] - noise.BAND[0]


def sweep(start=1e5, stop=21e6, per_decade=100):
    return start * 10 ** (np.arange(int(np.log10(stop / start) * per_decade) + 1) / per_decade)


def bandpass(frequency, f0, q, gain):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    return gain * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


def write_complex(path, names, columns, plotname="AC Analysis"):
    """A complex binary raw file as ngspice writes an AC run."""
    lines = ["Title: test", "Date: none", f"Plotname: {plotname}", "Flags: complex",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Binary:")
    body = np.empty((len(columns[0]), 2 * len(names)))
    for index, column in enumerate(columns):
        body[:, 2 * index], body[:, 2 * index + 1] = np.real(column), np.imag(column)
    path.write_bytes(("\n".join(lines) + "\n").encode("ascii") + body.astype("<f8").tobytes())


# SPECTRUM ARITHMETIC

@pytest.mark.parametrize("density", [10e-9, 20e-9, 352e-9])
def test_flat_density_integrates_to_density_times_root_bandwidth(density):
    frequency = sweep()
    total = noise.integrated(frequency, np.full(frequency.size, density))
    assert total == pytest.approx(density * np.sqrt(BAND_WIDTH), rel=1e-9)


def test_one_over_f_power_integrates_to_the_log_of_the_band():
    frequency = sweep()
    corner_power = 1e-14  # V^2, so the power density is 1e-14 / f
    total = noise.integrated(frequency, np.sqrt(corner_power / frequency))
    assert total == pytest.approx(np.sqrt(corner_power * np.log(noise.BAND[1] / noise.BAND[0])), rel=1e-9)


def test_white_plus_one_over_f_on_a_coarse_grid():
    frequency = sweep(stop=30e6, per_decade=10)
    white, corner = 40e-9, 3e5
    density = white * np.sqrt(1 + corner / frequency)
    expected = white * np.sqrt(BAND_WIDTH + corner * np.log(noise.BAND[1] / noise.BAND[0]))
    assert noise.integrated(frequency, density) == pytest.approx(expected, rel=2e-3)


def test_twice_the_density_gives_twice_the_total():
    frequency = sweep()
    single = noise.integrated(frequency, np.full(frequency.size, 50e-9))
    double = noise.integrated(frequency, np.full(frequency.size, 100e-9))
    assert double / single == pytest.approx(2.0, rel=1e-9)
    assert single == pytest.approx(50e-9 * np.sqrt(BAND_WIDTH), rel=1e-9)


def test_half_the_band_is_not_the_band():
    frequency = sweep()
    density = np.full(frequency.size, 50e-9)
    half = noise.integrated(frequency, density, 1e5, 10.05e6)
    assert half == pytest.approx(50e-9 * np.sqrt(9.95e6), rel=1e-9)
    assert half < 0.75 * noise.integrated(frequency, density)


def test_a_sweep_short_of_the_band_fails():
    frequency = sweep(stop=19e6)
    with pytest.raises(noise.NoiseError):
        noise.integrated(frequency, np.full(frequency.size, 1e-8))


def test_spot_between_points_follows_a_power_law():
    frequency = sweep()
    density = 1e-6 / np.sqrt(frequency)
    assert noise.spot(frequency, density, 1.9111e6) == pytest.approx(1e-6 / np.sqrt(1.9111e6), rel=1e-9)


def test_spot_outside_the_sweep_fails():
    frequency = sweep()
    with pytest.raises(noise.NoiseError):
        noise.spot(frequency, np.full(frequency.size, 1e-8), 30e6)


@pytest.mark.parametrize("bad", [0.0, -1e-9, np.nan])
def test_zero_negative_or_nan_density_fails(bad):
    frequency = sweep()
    density = np.full(frequency.size, 1e-8)
    density[40] = bad
    with pytest.raises(noise.NoiseError):
        noise.integrated(frequency, density)


def test_falling_frequencies_fail():
    frequency = sweep()[::-1]
    with pytest.raises(noise.NoiseError):
        noise.integrated(frequency, np.full(frequency.size, 1e-8))


def test_thermal_density_of_20_kohm():
    assert noise.thermal_density(20e3, 27) == pytest.approx(18.20e-9, rel=1e-3)


# BENCH POST

MACRO = {"f0": 1.9e6, "q": 2.0, "gain": 0.5, "density": 300e-9}
IDEAL = {"f0": 2.15e6, "q": 2.0, "gain": 1.0, "density": 40e-9}


def write_noise(folder, stem, density, total_scale=1.0):
    frequency = sweep()
    values = np.full(frequency.size, density) if np.isscalar(density) else density
    rawfile.write(folder / f"{stem}.raw", ["frequency", "onoise_spectrum", "inoise_spectrum"],
                  [frequency, values, values], plotname="Noise Spectral Density Curves")
    total = total_scale * noise.integrated(frequency, values, frequency[0], frequency[-1])
    rawfile.write(folder / f"{stem}_total.raw", ["v(onoise_total)", "v(inoise_total)"], [[total], [total]],
                  plotname="Integrated Noise")


def bench_folder(folder, macro=MACRO, ideal=IDEAL, total_scale=1.0):
    names = ["v(xdut.v1)", "v(xdut.v2)", "v(vout)", "v(vcm)"]
    rawfile.write(folder / "op.raw", names, [[1.647], [1.652], [1.652], [1.649]], plotname="Operating Point")
    frequency = np.logspace(np.log10(2e5), np.log10(1e7), 681)
    mid = np.full(frequency.size, 1.0 + 0j)
    sig = mid + 1.0
    write_complex(folder / "response.raw", ["frequency", "v(vout)", "v(sig)", "v(mid)", "v(v2i)", "v(sigi)", "v(vcmi)"],
                  [frequency, bandpass(frequency, macro["f0"], macro["q"], macro["gain"]), sig, mid,
                   bandpass(frequency, ideal["f0"], ideal["q"], ideal["gain"]), sig, mid])
    write_noise(folder, "noise", macro["density"], total_scale)
    write_noise(folder, "ideal_noise", ideal["density"])
    return folder


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}


def test_post_of_a_known_filter(tmp_path, capsys):
    noise.post(bench_folder(tmp_path))
    figures = printed(capsys)
    root_band = np.sqrt(BAND_WIDTH)
    assert figures["noise_f0_mhz"] == pytest.approx(1.9, rel=1e-3)
    assert figures["noise_gain_f0"] == pytest.approx(0.5, rel=2e-3)
    assert figures["out_noise_f0_est_nv_rthz"] == pytest.approx(300, rel=1e-4)
    assert figures["out_noise_band_est_uvrms"] == pytest.approx(300e-3 * root_band, rel=1e-4)
    assert figures["in_noise_f0_est_nv_rthz"] == pytest.approx(600, rel=3e-3)
    assert figures["in_noise_band_est_uvrms"] == pytest.approx(600e-3 * root_band, rel=3e-3)
    assert figures["ideal_f0_mhz"] == pytest.approx(2.15, rel=1e-3)
    assert figures["ideal_out_noise_f0_est_nv_rthz"] == pytest.approx(40, rel=1e-4)
    assert figures["ideal_out_noise_band_est_uvrms"] == pytest.approx(40e-3 * root_band, rel=1e-4)
    assert figures["noise_over_ideal_f0_db"] == pytest.approx(20 * np.log10(300 / 40), abs=0.01)


def test_spot_is_taken_at_the_measured_f0(tmp_path, capsys):
    folder = bench_folder(tmp_path)
    frequency = sweep()
    write_noise(folder, "noise", 1e-6 * np.sqrt(1.9e6 / frequency))
    noise.post(folder)
    figures = printed(capsys)
    assert figures["out_noise_f0_est_nv_rthz"] == pytest.approx(1000, rel=2e-3)


def test_post_fails_when_ngspice_total_disagrees(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.post(bench_folder(tmp_path, total_scale=2.0))


def test_post_fails_on_the_false_operating_point(tmp_path):
    folder = bench_folder(tmp_path)
    rawfile.write(folder / "op.raw", ["v(xdut.v1)", "v(xdut.v2)", "v(vout)", "v(vcm)"],
                  [[1.017], [1.004], [1.004], [1.649]], plotname="Operating Point")
    with pytest.raises(spice.SimulationError):
        noise.post(folder)


@pytest.mark.parametrize("name", ["noise.raw", "noise_total.raw", "ideal_noise.raw", "response.raw", "op.raw"])
def test_post_fails_on_a_missing_file(tmp_path, name):
    folder = bench_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(rawfile.RawFileError):
        noise.post(folder)


def test_post_fails_on_a_garbled_noise_file(tmp_path):
    folder = bench_folder(tmp_path)
    header = ["Title: alktrimbandpass output noise estimate", "Date: none", "Plotname: Noise Spectral Density Curves",
              "Flags: real", "No. Variables: 3", "No. Points: two hundred", "Variables:",
              "\t0\tfrequency\tfrequency", "\t1\tonoise_spectrum\tvoltage", "\t2\tinoise_spectrum\tvoltage", "Binary:"]
    (folder / "noise.raw").write_bytes(("\n".join(header) + "\n").encode() + bytes(48))
    with pytest.raises(rawfile.RawFileError):
        noise.post(folder)


def test_post_fails_on_a_truncated_noise_file(tmp_path):
    folder = bench_folder(tmp_path)
    data = (folder / "noise.raw").read_bytes()
    (folder / "noise.raw").write_bytes(data[:-100])
    with pytest.raises(rawfile.RawFileError):
        noise.post(folder)


def test_post_fails_without_an_onoise_spectrum(tmp_path):
    folder = bench_folder(tmp_path)
    frequency = sweep()
    rawfile.write(folder / "noise.raw", ["frequency", "inoise_spectrum"], [frequency, np.full(frequency.size, 1e-8)],
                  plotname="Noise Spectral Density Curves")
    with pytest.raises(rawfile.RawFileError):
        noise.post(folder)


# ATTRIBUTION

NETLIST = """.subckt part VDD VSS A B
xr1 A B VSS rppd w=2u l=154.6u ; 20 kOhm
XM1 A B VSS VSS sg13_hv_nmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u ; sink
XC1 A VSS cap_cmim w=10u l=10u
.ends part
.subckt other VDD VSS A
XM1 A A VSS VSS sg13_hv_nmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u
.ends other
"""
VALUES = {("2u", "154.6u"): 20013.24}


def test_share_of_a_part():
    assert noise.share(5.0, 3.0) == pytest.approx(4.0)
    assert noise.share(354.7, 295.2) == pytest.approx(np.sqrt(354.7 ** 2 - 295.2 ** 2))


def test_share_is_none_when_the_rest_is_not_lower():
    assert noise.share(3.0, 5.0) is None
    assert noise.share(3.0, 3.0) is None


def test_silence_makes_quiet_copies_of_kit_devices():
    netlists = {"part": NETLIST}
    noise.silence(netlists, "part", r"x\S*", VALUES, subckt="part")
    lines = netlists["part"].split("\n")
    assert lines[1].startswith("xr1 A B VSS rppd_quiet w=2u l=154.6u")
    assert lines[2].startswith("XM1 A B VSS VSS sg13_hv_nmos_quiet w=10u")
    assert lines[3] == "XC1 A VSS cap_cmim w=10u l=10u"
    assert lines[6] == "XM1 A A VSS VSS sg13_hv_nmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u"


def test_plain_resistor_of_the_same_value():
    netlists = {"part": NETLIST}
    noise.silence(netlists, "part", "xr1", VALUES, method="plain")
    assert "Rxr1 A B 20013.24 noisy=0" in netlists["part"].split("\n")
    assert "sg13_hv_nmos_quiet" not in netlists["part"]


def test_channel_copy_keeps_the_rppd_quiet():
    netlists = {"part": NETLIST}
    noise.silence(netlists, "part", r"x\S*", VALUES, subckt="part", method="channel")
    assert " rppd_quiet " in netlists["part"] and " sg13_hv_nmos_channel " in netlists["part"]


def test_silence_of_no_part_fails():
    with pytest.raises(noise.NoiseError):
        noise.silence({"part": NETLIST}, "part", "xr9", VALUES)


def test_fork_moves_one_instance_to_a_copy():
    netlists = {"other": NETLIST, "top": "xa VDD VSS n1 other\nxb VDD VSS n2 other\n"}
    noise.fork(netlists, "other", "other_b", "top", "xb")
    assert netlists["top"] == "xa VDD VSS n1 other\nxb VDD VSS n2 other_b\n"
    assert ".subckt other_b VDD VSS A" in netlists["other"] and ".ends other_b" in netlists["other"]
    noise.silence(netlists, "other", r"x\S*", VALUES, subckt="other_b")
    assert netlists["other"].count("sg13_hv_nmos_quiet") == 1


def test_fork_of_a_missing_instance_fails():
    netlists = {"other": NETLIST, "top": "xa VDD VSS n1 other\n"}
    with pytest.raises(noise.NoiseError):
        noise.fork(netlists, "other", "other_b", "top", "xb")


def test_quiet_library_turns_the_kit_noise_off(tmp_path):
    noise.quiet_library(tmp_path)
    library = (tmp_path / "quiet.lib").read_text()
    assert "+sw_noise=0" in library and ".subckt rppd_quiet" in library
    assert ".subckt sg13_hv_nmos_quiet" in library and ".subckt sg13_hv_pmos_channel" in library
    quiet = (tmp_path / "quiet_moshv_parm.lib").read_text()
    channel = (tmp_path / "channel_moshv_parm.lib").read_text()
    assert re.search(r"\bfnto\s*=\s*0\.0\b", quiet) and re.search(r"\brgo\s*=\s*0\.0\b", quiet)
    assert re.search(r"\bfnto\s*=\s*0\.0\b", channel) and not re.search(r"\brgo\s*=\s*0\.0\b", channel)
