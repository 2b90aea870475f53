import dataclasses

import numpy as np
import pytest

from alktrim import model, modelbench, rawfile, response

C, R, RX = 8e-12, 20e3, 300.0


def ideal_parameters(r_x=1e-3, k_bits=(1.0, 2.0, 4.0), c_fixed=C, c_bits=(0.0,) * 5):
    """The filter with every parasitic at zero, so it must follow the ideal form."""
    def conveyor():
        return model.Conveyor(r_x=r_x, follow=1.0, follow_delay=0.0, gain=1.0, delay=0.0, g_z=0.0, c_z=0.0, g_y=0.0,
                              c_y=0.0, c_x=0.0)

    return model.Parameters(
        conveyor_a=conveyor(), conveyor_b=conveyor(),
        dac=model.Dac(k_bits=list(k_bits), g_z_bits=[0.0] * 3, c_z_bits=[0.0] * 3),
        bank1=model.Bank(c_fixed, list(c_bits)), bank2=model.Bank(c_fixed, list(c_bits)),
        buffer=model.Buffer(gain=1.0, pole=0.0, g_y=0.0, c_y=0.0),
        r1=R, r2=R, c_r1=0.0, c_r2=0.0, c_v1=0.0, c_lead_a=0.0, c_lead_b=0.0,
        c_wire_v1=0.0, c_wire_v2=0.0, c_wire_xa=0.0, c_wire_xb=0.0)


FREQUENCY = model.sweep_frequencies()
S = 2j * np.pi * FREQUENCY


# IDEAL FORM

def test_ideal_band_pass_has_known_f0_q_and_gain():
    f0, q, gain = response.peak(FREQUENCY, model.ideal_transfer(S, C, C, R, R, 4))
    assert f0 == pytest.approx(2 / (2 * np.pi * C * R), rel=1e-4)
    assert q == pytest.approx(2.0, rel=1e-3)
    assert gain == pytest.approx(1.0, rel=1e-4)


def test_ideal_q_and_gain_follow_the_capacitor_ratio():
    f0, q, gain = response.peak(FREQUENCY, model.ideal_transfer(S, 2 * C, C, R, R, 4))
    assert f0 == pytest.approx(model.ideal_f0(2 * C, C, R, R, 4), rel=1e-4)
    assert q == pytest.approx(model.ideal_q(2 * C, C, R, R, 4), rel=1e-3)
    assert q == pytest.approx(2 * np.sqrt(2), rel=1e-3)
    assert gain == pytest.approx(2.0, rel=1e-4)


# TERMS

def test_r_prime_with_zero_rx_is_r():
    assert model.r_prime(R, ideal_parameters(r_x=0.0).conveyor_a) == R


def test_k_equals_the_code_for_exact_bits():
    dac = ideal_parameters().dac
    assert [model.k_of_code(dac, code) for code in range(8)] == list(range(8))


def test_k_follows_each_bit():
    dac = ideal_parameters(k_bits=(1.01, 1.98, 4.04)).dac
    assert model.k_of_code(dac, 5) == pytest.approx(5.05)
    assert model.k_of_code(dac, 6) == pytest.approx(6.02)


def test_zero_delay_leaves_the_gain():
    assert model.mirror(4.0, 0.0, 2j * np.pi * 2e6) == 4.0
    lag = model.mirror(4.0, 5e-9, 2j * np.pi * 2e6)
    assert np.degrees(np.angle(lag)) == pytest.approx(-360 * 2e6 * 5e-9)


def test_bank_adds_each_selected_bit():
    bank = model.Bank(5e-12, [0.1e-12 * 2 ** bit for bit in range(5)])
    assert [float(bank.capacitance(trim)) for trim in (0, 1, 16, 31)] == pytest.approx(
        [5e-12, 5.1e-12, 6.6e-12, 8.1e-12])


# NODAL MODEL AGAINST THE IDEAL FORM

@pytest.mark.parametrize("code", [1, 4, 7])
def test_nodal_model_without_parasitics_is_the_ideal_form(code):
    parameters = ideal_parameters()
    expected = model.ideal_transfer(S, C, C, R + 1e-3, R + 1e-3, code)
    assert np.allclose(model.transfer(parameters, code, 0, FREQUENCY), expected, rtol=1e-6)


def test_rx_enters_in_series_with_each_resistor():
    parameters = ideal_parameters(r_x=RX)
    expected = model.ideal_transfer(S, C, C, R + RX, R + RX, 4)
    assert np.allclose(model.transfer(parameters, 4, 0, FREQUENCY), expected, rtol=1e-6)
    f0 = model.peak(parameters, 4, 0)[0]
    assert f0 == pytest.approx(2 / (2 * np.pi * C * (R + RX)), rel=1e-4)


def test_z_conductance_of_b_loads_v1():
    parameters = ideal_parameters()
    parameters.conveyor_b.g_z = 2e-6
    c1 = C + 2e-6 / S
    expected = model.ideal_transfer(S, c1, C, R + 1e-3, R + 1e-3, 4)
    assert np.allclose(model.transfer(parameters, 4, 0, FREQUENCY), expected, rtol=1e-6)
    assert model.peak(parameters, 4, 0)[1] < 0.97 * 2.0


def test_mirror_delay_is_a_lag_on_k_and_raises_q():
    parameters = ideal_parameters()
    parameters.conveyor_b.delay = 5e-9
    expected = model.ideal_transfer(S, C, C, R + 1e-3, R + 1e-3, 4 * np.exp(-S * 5e-9))
    assert np.allclose(model.transfer(parameters, 4, 0, FREQUENCY), expected, rtol=1e-6)
    assert model.peak(parameters, 4, 0)[1] > 1.05 * 2.0


def test_follower_delay_of_b_acts_as_a_delay_on_k():
    parameters = ideal_parameters()
    parameters.conveyor_b.follow_delay = 0.6e-9
    expected = model.ideal_transfer(S, C, C, R + 1e-3, R + 1e-3, 4 * np.exp(-S * 0.6e-9))
    assert np.allclose(model.transfer(parameters, 4, 0, FREQUENCY), expected, rtol=1e-6)


def test_follower_delay_of_a_delays_the_input():
    parameters = ideal_parameters()
    parameters.conveyor_a.follow_delay = 0.6e-9
    expected = model.ideal_transfer(S, C, C, R + 1e-3, R + 1e-3, 4) * np.exp(-S * 0.6e-9)
    assert np.allclose(model.transfer(parameters, 4, 0, FREQUENCY), expected, rtol=1e-6)


def test_buffer_gain_and_pole_scale_the_output():
    parameters = ideal_parameters()
    parameters.buffer = model.Buffer(gain=0.99, pole=1e-9, g_y=0.0, c_y=0.0)
    expected = model.ideal_transfer(S, C, C, R + 1e-3, R + 1e-3, 4) * 0.99 / (1 + S * 1e-9)
    assert np.allclose(model.transfer(parameters, 4, 0, FREQUENCY), expected, rtol=1e-6)


def test_tone_phase_is_zero_at_f0_and_falls_above():
    parameters = ideal_parameters()
    f0 = 2 / (2 * np.pi * C * (R + 1e-3))
    assert model.tone_phase_deg(parameters, 4, 0, f0) == pytest.approx(0.0, abs=1e-6)
    assert model.tone_phase_deg(parameters, 4, 0, 1.1 * f0) < -5


# NOISE

def test_excess_noise_current_reproduces_the_measured_density():
    parameters = ideal_parameters(r_x=RX)
    f0 = model.peak(parameters, 4, 0)[0]
    floor = model.passive_noise(parameters, 4, 0, f0)
    assert 20e-9 < floor < 100e-9
    excess = model.excess_noise_current(parameters, 4, 0, f0, 10 * floor)
    assert model.output_noise(parameters, 4, 0, f0, excess) == pytest.approx(10 * floor, rel=1e-9)


def test_passive_noise_follows_absolute_temperature():
    parameters = ideal_parameters(r_x=RX)
    hot = dataclasses.replace(parameters, temp=4 * 300.15 - 273.15)
    cold = dataclasses.replace(parameters, temp=27.0)
    ratio = model.passive_noise(hot, 4, 0, 2e6) / model.passive_noise(cold, 4, 0, 2e6)
    assert ratio == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("measured", [1e-9, float("nan")])
def test_noise_below_the_floor_or_missing_fails(measured):
    with pytest.raises(model.ModelError):
        model.excess_noise_current(ideal_parameters(r_x=RX), 4, 0, 2e6, measured)


# YIELD

def test_share_within_counts_dies_good_at_every_code_and_point():
    codes = [1, 4]
    target = response.UNIT_F0 * np.sqrt(np.array(codes, float))
    f0 = np.ones((2, 2, 4)) * target[None, :, None]
    f0[0, 0, 1] *= 1.025      # die 1 misses at the first point and code
    f0[1, 1, 2] *= 0.97       # die 2 misses at the last point and code
    f0[1, 1, 3] *= 1.019      # die 3 stays within
    share, error = model.share_within(f0, codes)
    assert share == pytest.approx(50.0)
    assert error.max() == pytest.approx(3.0)


@pytest.mark.parametrize("table", [np.full((1, 2, 3), np.nan), np.ones((1, 3, 3)), np.ones((2, 2))])
def test_share_within_refuses_a_garbled_table(table):
    with pytest.raises(model.ModelError):
        model.share_within(table, [1, 4])


def test_group_errors_against_the_reference():
    vt = np.zeros((1, 16))
    vt[0, :2] = 1e-3
    errors = model.group_errors(vt, 10.0)
    assert [float(error[0]) for error in errors] == pytest.approx([-0.01, -0.01, -0.01])
    vt = np.zeros((1, 16))
    vt[0, 8:16] = 1e-3
    errors = model.group_errors(vt, 10.0)
    assert [float(error[0]) for error in errors] == pytest.approx([0.0, 0.0, 0.01])


def test_trim_and_f0_on_a_toy_population():
    """Banks of 5 pF plus 0.125 pF a code put 1.94 MHz at trim code 18.3; every die must trim to 18."""
    unit = 0.125e-12
    target = 2 / (2 * np.pi * R * model.TRIM_TONE)
    crossing = (target - 5e-12) / unit
    nominal = ideal_parameters(c_fixed=5e-12, c_bits=[unit * 2 ** bit for bit in range(5)])
    parameters = dataclasses.replace(nominal, r1=np.full(3, R), r2=np.full(3, R))
    trims, outside = model.trim_population(parameters)
    assert list(trims) == [round(crossing)] * 3 and outside == 0
    f0 = model.population_f0(parameters, nominal, 4, trims)
    expected = 2 / (2 * np.pi * R * (5e-12 + unit * trims))
    assert np.allclose(f0, expected, rtol=2e-5)


def test_peak_search_from_a_far_start_fails():
    parameters = ideal_parameters(r_x=RX)
    f0 = 2 / (2 * np.pi * C * (R + RX))
    assert model.refine_peak(parameters, 4, 0, 1.01 * f0) == pytest.approx(f0, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.refine_peak(parameters, 4, 0, 1.3 * f0)


def test_population_f0_matches_the_grid_peak_with_parasitics():
    parameters = ideal_parameters(r_x=RX)
    parameters.conveyor_b.c_y, parameters.conveyor_b.delay = 0.9e-12, 4e-9
    dies = dataclasses.replace(parameters, r1=R * np.array([0.999, 1.0, 1.002]))
    f0 = model.population_f0(dies, parameters, 7, np.zeros(3, int))
    for die in range(3):
        one = dataclasses.replace(parameters, r1=float(dies.r1[die]))
        assert f0[die] == pytest.approx(model.peak(one, 7, 0)[0], rel=2e-5)


def test_draws_are_fixed_by_the_seed_and_scaled_by_sigma():
    mismatch = model.Mismatch(1e-3, 2e-3, 0, 0, 0.01, 0.01, 0, 0.001, 0, 0)
    first, second = model.draw(mismatch, 20000, 7), model.draw(mismatch, 20000, 7)
    assert np.array_equal(first["vt_p"], second["vt_p"])
    assert np.std(first["vt_n"]) == pytest.approx(2e-3, rel=0.02)
    assert np.std(first["r"][:, 0]) == pytest.approx(0.01, rel=0.02)
    assert np.std(first["c_bits"][:, 0, 4]) == pytest.approx(0.001 / 4, rel=0.03)


# BLOCK RESULTS

TRUE = {"r_x": 300.0, "follow": 0.995, "follow_delay": 0.6e-9, "gain_a": 1.002, "delay_a": 5e-9, "delay_b": 4e-9, "k_bits": [1.01, 2.02, 3.98],
        "g_z": 1e-6, "c_z": 100e-15, "g_z_bits": [1e-7, 2e-7, 4e-7], "c_z_bits": [5e-15, 10e-15, 20e-15],
        "g_y": 1e-9, "c_y": 400e-15, "c_x": 50e-15, "r": 20e3, "c_r": 18e-15, "bank": 5e-12, "lsb": 129e-15,
        "buffer": 0.995, "pole": 1.2e-9, "caps": {"xcv1": 330e-15, "xcl1": 190e-15, "xcl2": 400e-15,
                                                   "xwv1": 40e-15, "xwv2": 50e-15, "xwxa": 15e-15, "xwxb": 15e-15}}


def block_plots():
    """The three plots of a block deck, written from TRUE as ngspice would give them."""
    low, tone = {}, {}
    for frequency, vectors in ((1e3, low), (modelbench.REFERENCE_FREQUENCY, tone)):
        s = 2j * np.pi * frequency

        def put(name, value):
            vectors[name] = np.array([complex(value)])

        def conveyor(x_tag, y_tag, gain, delay):
            transfer = gain * np.exp(-s * delay)
            put(f"v({x_tag})", TRUE["r_x"])
            put(f"i(vz_{x_tag[2:]})", -transfer)
            v_x = (TRUE["follow"] * np.exp(-s * TRUE["follow_delay"])
                   / (1 + TRUE["r_x"] * (1 / TRUE["r"] + s * (TRUE["c_x"] + TRUE["c_r"]))))
            put(f"v(x_{y_tag})", v_x)
            put(f"i(vr_{y_tag})", v_x / TRUE["r"])
            put(f"i(vz_{y_tag})", transfer * v_x * (1 / TRUE["r"] + s * (TRUE["c_x"] + TRUE["c_r"])))
            put(f"i(vy_{y_tag})", -(TRUE["g_y"] + s * TRUE["c_y"]))

        conveyor("x_ax", "ay", TRUE["gain_a"], TRUE["delay_a"])
        put("i(vz_az)", -(TRUE["g_z"] + s * TRUE["c_z"]))
        for bit in range(3):
            put(f"v(x_bx{1 << bit})", TRUE["r_x"])
            put(f"i(vz_bx{1 << bit})", -TRUE["k_bits"][bit] * np.exp(-s * TRUE["delay_b"]))
        conveyor("x_bx4", "by", sum(TRUE["k_bits"][2:]), TRUE["delay_b"])
        put("i(vz_bz0)", -(TRUE["g_z"] + s * TRUE["c_z"]))
        put("i(vz_bz4)", -(TRUE["g_z"] + TRUE["g_z_bits"][2] + s * (TRUE["c_z"] + TRUE["c_z_bits"][2])))
        put("v(out_ob)", TRUE["buffer"] / (1 + s * TRUE["pole"]))
        put("i(vy_ob)", -(TRUE["g_y"] + s * TRUE["c_y"]))
        for code in modelbench.BANK_CODES:
            put(f"i(vtop_t{code})", -s * (TRUE["bank"] + TRUE["lsb"] * code))
        for name, value in TRUE["caps"].items():
            put(f"i(vpa_{name})", -s * value)
        for name in ("xr1", "xr2"):
            put(f"i(vpa_{name})", -(1 / TRUE["r"] + s * TRUE["c_r"]))
            put(f"i(vpb_{name})", 1 / TRUE["r"])
    op = {"unit_p_ids": np.array([-45e-6]), "unit_p_gm": np.array([8 * 45e-6]),
          "unit_n_ids": np.array([45e-6]), "unit_n_gm": np.array([9 * 45e-6])}
    return ({"name": "op", "vectors": op}, {"name": "low", "vectors": low}, {"name": "tone", "vectors": tone})


def test_fit_recovers_every_block_term():
    parameters, gm_id = modelbench.fit(*block_plots(), 27.0)
    a, b = parameters.conveyor_a, parameters.conveyor_b
    assert a.r_x == pytest.approx(TRUE["r_x"]) and b.r_x == pytest.approx(TRUE["r_x"])
    assert a.follow == pytest.approx(TRUE["follow"], rel=1e-6)
    assert b.follow_delay == pytest.approx(TRUE["follow_delay"], rel=1e-3)
    assert a.gain == pytest.approx(TRUE["gain_a"])
    assert parameters.dac.k_bits == pytest.approx(TRUE["k_bits"])
    assert a.delay == pytest.approx(TRUE["delay_a"], rel=1e-6) and b.delay == pytest.approx(TRUE["delay_b"], rel=1e-6)
    assert a.c_x == pytest.approx(TRUE["c_x"], rel=1e-3) and b.c_x == pytest.approx(TRUE["c_x"], rel=1e-3)
    assert a.c_y == pytest.approx(TRUE["c_y"]) and a.g_y == pytest.approx(TRUE["g_y"])
    assert a.g_z == pytest.approx(TRUE["g_z"]) and a.c_z == pytest.approx(TRUE["c_z"])
    assert parameters.dac.g_z_bits == pytest.approx(TRUE["g_z_bits"])
    assert parameters.dac.c_z_bits == pytest.approx(TRUE["c_z_bits"])
    assert float(parameters.bank1.capacitance(16)) == pytest.approx(TRUE["bank"] + 16 * TRUE["lsb"])
    assert parameters.r1 == pytest.approx(TRUE["r"]) and parameters.c_r1 == pytest.approx(TRUE["c_r"])
    assert parameters.c_lead_b == pytest.approx(TRUE["caps"]["xcl2"])
    assert parameters.buffer.pole == pytest.approx(TRUE["pole"], rel=1e-6)
    assert gm_id == pytest.approx({"p": 8.0, "n": 9.0})


def test_missing_block_result_fails():
    op, low, tone = block_plots()
    del low["vectors"]["i(vz_bx2)"]
    with pytest.raises(rawfile.RawFileError):
        modelbench.fit(op, low, tone, 27.0)


@pytest.mark.parametrize("name, value", [("v(x_ax)", float("nan")), ("v(x_ax)", -300.0), ("i(vz_bx1)", 1.0),
                                         ("i(vtop_t16)", 0.0)])
def test_garbled_block_result_fails(name, value):
    op, low, tone = block_plots()
    low["vectors"][name] = np.array([complex(value)])
    tone["vectors"][name] = np.array([complex(value)])
    with pytest.raises(modelbench.BlockError):
        modelbench.fit(op, low, tone, 27.0)


# NETLIST TEXT

def test_numbers_with_scale_suffixes():
    assert modelbench.number("154.6u") == pytest.approx(154.6e-6)
    assert modelbench.number("10meg") == pytest.approx(1e7)
    assert modelbench.number("40f") == pytest.approx(40e-15)
    with pytest.raises(modelbench.BlockError):
        modelbench.number("twenty")


def test_top_parts_are_read_and_a_missing_one_fails():
    text = (".subckt alktrimbandpass VDD VSS\nxr1 xa v1 VSS rppd w=2u l=154.6u ; comment\n"
            "xout VDD VSS v2 VOUT xpo VSS nb nc tl_input\n.ends alktrimbandpass\n")
    parts = modelbench.top_parts(["xr1", "xout"], text)
    assert parts["xr1"] == (["xa", "v1", "VSS"], "rppd", "w=2u l=154.6u")
    assert parts["xout"][1] == "tl_input" and parts["xout"][2] == ""
    with pytest.raises(modelbench.BlockError):
        modelbench.top_parts(["xr1", "xr2"], text)


def test_unit_sizes_are_read_from_the_arrays_and_the_ccii():
    assert modelbench.unit_size("alktrim_dac_parray", "pmos") == pytest.approx((50.0, 0.8))
    assert modelbench.unit_size("alktrim_dac_narray", "nmos") == pytest.approx((28.0, 1.4))
    sizes = modelbench.ccii_unit_sizes()
    assert sizes["p"] == pytest.approx((84.0, 0.7)) and sizes["n"] == pytest.approx((56.0, 1.4))


def test_kit_mismatch_of_the_filter_resistors_and_bank_units():
    units = {"p": (50.0, 0.8), "n": (28.0, 1.4)}
    mismatch = modelbench.kit_mismatch(units, (2.0, 154.6), {"fixed": (57.62, 57.62), "unit": (9.34, 9.34),
                                                              "xcv1": (14.8, 14.8), "xcl1": (11.3, 11.3)})
    assert mismatch.r1 == pytest.approx(9.44e-4, rel=0.01)
    assert mismatch.c_unit == pytest.approx(0.01 / 9.34, rel=1e-6)
    assert mismatch.vt_p_unit == pytest.approx(4.5e-3 / np.sqrt(40), rel=1e-6)
    assert mismatch.vt_n_unit == pytest.approx(7e-3 / np.sqrt(39.2), rel=1e-6)


def test_kit_mismatch_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(OSError):
        modelbench.kit_mismatch({"p": (1, 1), "n": (1, 1)}, (2.0, 154.6), {})
