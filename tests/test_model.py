import dataclasses
import os
import pathlib

import numpy as np
import pytest

from alktrim import model, modelbench, rawfile, response

C, R, RX = 8e-12, 20e3, 300.0


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx without its absolute tolerance of 1e-12, which would pass any femtofarad or nanosecond."""
    return pytest.approx(expected, rel=rel, abs=abs)


def ideal_parameters(r_x=1e-3, k_bits=(1.0, 2.0, 4.0, 8.0), c_fixed=C, c_bits=(0.0,) * 5):
    """The filter with every parasitic at zero, so it must follow the ideal form."""
    def conveyor():
        return model.Conveyor(r_x=r_x, follow=1.0, follow_delay=0.0, gain=1.0, delay=0.0, g_z=0.0, c_z=0.0, g_y=0.0,
                              c_y=0.0, c_x=0.0)

    return model.Parameters(
        conveyor_a=conveyor(), conveyor_b=conveyor(),
        dac=model.Dac(k_bits=list(k_bits), g_z_bits=[0.0] * 4, c_z_bits=[0.0] * 4),
        bank1=model.Bank(c_fixed, list(c_bits)), bank2=model.Bank(c_fixed, list(c_bits)),
        buffer=model.Buffer(gain=1.0, pole=0.0, g_y=0.0, c_y=0.0),
        r1=R, r2=R, c_r1=0.0, c_r2=0.0, c_v1=0.0, c_lead_a=0.0, c_lead_b=0.0,
        c_wire_v1=0.0, c_wire_v2=0.0, c_wire_xa=0.0, c_wire_xb=0.0)


FREQUENCY = model.sweep_frequencies()
S = 2j * np.pi * FREQUENCY


# IDEAL FORM

def test_ideal_band_pass_has_known_f0_q_and_gain():
    f0, q, gain = response.peak(FREQUENCY, model.ideal_transfer(S, C, C, R, R, 4))
    assert f0 == approx(2 / (2 * np.pi * C * R), rel=1e-4)
    assert q == approx(2.0, rel=1e-3)
    assert gain == approx(1.0, rel=1e-4)


def test_ideal_q_and_gain_follow_the_capacitor_ratio():
    f0, q, gain = response.peak(FREQUENCY, model.ideal_transfer(S, 2 * C, C, R, R, 4))
    assert f0 == approx(model.ideal_f0(2 * C, C, R, R, 4), rel=1e-4)
    assert q == approx(model.ideal_q(2 * C, C, R, R, 4), rel=1e-3)
    assert q == approx(2 * np.sqrt(2), rel=1e-3)
    assert gain == approx(2.0, rel=1e-4)


# TERMS

def test_r_prime_with_zero_rx_is_r():
    assert model.r_prime(R, ideal_parameters(r_x=0.0).conveyor_a) == R


def test_k_equals_the_code_for_exact_bits():
    dac = ideal_parameters().dac
    assert [model.k_of_code(dac, code) for code in range(16)] == list(range(16))


def test_k_follows_each_bit():
    dac = ideal_parameters(k_bits=(1.01, 1.98, 4.04, 7.9)).dac
    assert model.k_of_code(dac, 5) == approx(5.05)
    assert model.k_of_code(dac, 6) == approx(6.02)
    assert model.k_of_code(dac, 8) == approx(7.9)
    assert model.k_of_code(dac, 15) == approx(14.93)


def test_zero_delay_leaves_the_gain():
    assert model.mirror(4.0, 0.0, 2j * np.pi * 2e6) == 4.0
    lag = model.mirror(4.0, 5e-9, 2j * np.pi * 2e6)
    assert np.degrees(np.angle(lag)) == approx(-360 * 2e6 * 5e-9)


def test_bank_adds_its_coupling_at_each_code():
    coupling = np.zeros(32)
    coupling[12], coupling[3] = -54e-15, 20e-15
    bank = model.Bank(5e-12, [0.1e-12 * 2 ** bit for bit in range(5)], tuple(coupling))
    assert [float(bank.capacitance(trim)) for trim in (3, 4, 12)] == approx([5.32e-12, 5.4e-12, 6.146e-12])
    assert bank.capacitance(np.array([12, 3])) == approx([6.146e-12, 5.32e-12])


def test_bank_adds_each_selected_bit():
    bank = model.Bank(5e-12, [0.1e-12 * 2 ** bit for bit in range(5)])
    assert [float(bank.capacitance(trim)) for trim in (0, 1, 16, 31)] == approx(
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
    assert f0 == approx(2 / (2 * np.pi * C * (R + RX)), rel=1e-4)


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


def test_mirror_lag_of_b_is_a_pole_on_k():
    parameters = ideal_parameters()
    parameters.conveyor_b.lag = 8e-9
    expected = model.ideal_transfer(S, C, C, R + 1e-3, R + 1e-3, 4 / (1 + S * 8e-9))
    assert np.allclose(model.transfer(parameters, 4, 0, FREQUENCY), expected, rtol=1e-6)


def test_mirror_lag_of_a_acts_as_a_pole_on_c2():
    parameters = ideal_parameters()
    parameters.conveyor_a.lag = 13e-9
    expected = model.ideal_transfer(S, C, C * (1 + S * 13e-9), R + 1e-3, R + 1e-3, 4)
    assert np.allclose(model.transfer(parameters, 4, 0, FREQUENCY), expected, rtol=1e-6)


def test_cross_capacitor_adds_a_lead_to_r1():
    parameters = ideal_parameters()
    parameters.c_cross_a = 0.4e-12
    admittance = 1 / (R + 1e-3) + S * 0.4e-12
    expected = S * C * R * admittance / (S ** 2 * C * C * R + S * C * R * admittance + 4 * admittance)
    assert np.allclose(model.transfer(parameters, 4, 0, FREQUENCY), expected, rtol=1e-6)
    # K R1 Cx adds 32 ns to the damping term of 160 ns at code 4, and Cx adds 5 % to C1 in f0
    f0, q, _ = model.peak(parameters, 4, 0)
    assert q == approx(1.708, abs=0.01)
    assert f0 == approx(2 / (2 * np.pi * R * np.sqrt(C * (C + 0.4e-12))), rel=0.01)


def test_x_inductance_enters_in_series_with_each_resistor():
    parameters = ideal_parameters(r_x=RX)
    parameters.conveyor_a.l_x = parameters.conveyor_b.l_x = 0.8e-6
    r_prime = R + RX + S * 0.8e-6
    expected = model.ideal_transfer(S, C, C, r_prime, r_prime, 4)
    assert np.allclose(model.transfer(parameters, 4, 0, FREQUENCY), expected, rtol=1e-6)


def test_y_lead_of_b_loads_v2_as_a_capacitance():
    parameters = ideal_parameters(r_x=RX)
    parameters.conveyor_b.y_lead = 0.8e-9
    expected = model.ideal_transfer(S, C, C + 0.8e-9 / (R + RX), R + RX, R + RX, 4)
    assert np.allclose(model.transfer(parameters, 4, 0, FREQUENCY), expected, rtol=1e-6)


def test_y_lead_of_a_draws_the_x_current_through_the_source():
    parameters = ideal_parameters(r_x=RX)
    plain = model.node_voltages(parameters, 4, 0, FREQUENCY)
    parameters.conveyor_a.y_lead = 0.8e-9
    x_current = (1 - plain[..., model.V1] / plain[..., model.VIN]) / (R + RX)
    expected = plain[..., model.V2] / (1 + model.SOURCE_OHM * S * 0.8e-9 * x_current)
    assert np.allclose(model.transfer(parameters, 4, 0, FREQUENCY), expected, rtol=1e-6)


def test_v1_v2_coupling_is_one_capacitor_stamp():
    parameters = ideal_parameters()
    s = 2j * np.pi * 2e6
    plain = model.node_matrix(parameters, 4, 0, s)[0]
    parameters.c_v1_v2 = 17e-15
    added = model.node_matrix(parameters, 4, 0, s)[0] - plain
    expected = np.zeros((model.NODES, model.NODES), complex)
    expected[model.V1, model.V1] = expected[model.V2, model.V2] = s * 17e-15
    expected[model.V1, model.V2] = expected[model.V2, model.V1] = -s * 17e-15
    assert np.allclose(added, expected, rtol=1e-12, atol=0)


def test_delay_of_b_follows_the_code():
    parameters = ideal_parameters()
    parameters.dac.delay_codes, parameters.dac.delays, parameters.dac.lags = (1, 7, 8, 15), (4e-9, 3e-9, 2e-9, 1e-9), (0.0,) * 4
    assert model.delay_of_code(parameters.dac, 4, parameters.conveyor_b) == approx((3.5e-9, 0.0))
    assert model.delay_of_code(parameters.dac, 8, parameters.conveyor_b) == approx((2e-9, 0.0))
    expected = model.ideal_transfer(S, C, C, R + 1e-3, R + 1e-3, 8 * np.exp(-S * 2e-9))
    assert np.allclose(model.transfer(parameters, 8, 0, FREQUENCY), expected, rtol=1e-6)
    parameters.conveyor_b.delay = 5e-9
    assert model.delay_of_code(parameters.dac, 15, parameters.conveyor_b) == approx((1e-9, 0.0))


@pytest.mark.parametrize("codes, delays", [((1, 7, 8), (4e-9, 3e-9, 2e-9, 1e-9)), ((1, 8, 7, 15), (4e-9, 3e-9, 2e-9, 1e-9)),
                                           ((1, 7, 8, 15), (4e-9, float("nan"), 2e-9, 1e-9))])
def test_garbled_delay_list_fails(codes, delays):
    parameters = ideal_parameters()
    parameters.dac.delay_codes, parameters.dac.delays, parameters.dac.lags = codes, delays, (0.0,) * len(delays)
    with pytest.raises(model.ModelError):
        model.transfer(parameters, 4, 0, FREQUENCY)


def test_phase_delay_counts_the_lag():
    omega = 2 * np.pi * model.TRIM_TONE
    assert model.phase_delay(-1.5e-9, 8.6e-9) == approx(-1.5e-9 + np.arctan(omega * 8.6e-9) / omega)
    assert model.phase_delay(2e-9, 0.0) == 2e-9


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
    assert model.tone_phase_deg(parameters, 4, 0, f0) == approx(0.0, abs=1e-6)
    assert model.tone_phase_deg(parameters, 4, 0, 1.1 * f0) < -5


# NOISE

def test_excess_noise_current_reproduces_the_measured_density():
    parameters = ideal_parameters(r_x=RX)
    f0 = model.peak(parameters, 4, 0)[0]
    floor = model.passive_noise(parameters, 4, 0, f0)
    assert 20e-9 < floor < 100e-9
    excess = model.excess_noise_current(parameters, 4, 0, f0, 10 * floor)
    assert model.output_noise(parameters, 4, 0, f0, excess) == approx(10 * floor, rel=1e-9)


def test_passive_noise_follows_absolute_temperature():
    parameters = ideal_parameters(r_x=RX)
    hot = dataclasses.replace(parameters, temp=4 * 300.15 - 273.15)
    cold = dataclasses.replace(parameters, temp=27.0)
    ratio = model.passive_noise(hot, 4, 0, 2e6) / model.passive_noise(cold, 4, 0, 2e6)
    assert ratio == approx(2.0, rel=1e-9)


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
    assert share == approx(50.0)
    assert error.max() == approx(3.0)


@pytest.mark.parametrize("table", [np.full((1, 2, 3), np.nan), np.ones((1, 3, 3)), np.ones((2, 2))])
def test_share_within_refuses_a_garbled_table(table):
    with pytest.raises(model.ModelError):
        model.share_within(table, [1, 4])


def test_group_errors_against_the_reference():
    vt = np.zeros((1, 32))
    vt[0, :2] = 1e-3
    errors = model.group_errors(vt, 10.0)
    assert [float(error[0]) for error in errors] == approx([-0.01, -0.01, -0.01, -0.01])
    vt = np.zeros((1, 32))
    vt[0, 8:16] = 1e-3
    errors = model.group_errors(vt, 10.0)
    assert [float(error[0]) for error in errors] == approx([0.0, 0.0, 0.01, 0.0])
    vt = np.zeros((1, 32))
    vt[0, 16:32] = -1e-3
    errors = model.group_errors(vt, 10.0)
    assert [float(error[0]) for error in errors] == approx([0.0, 0.0, 0.0, -0.01])


def test_trim_and_f0_on_a_toy_population():
    """Banks of 5 pF plus 0.125 pF a code put 1.94 MHz at trim code 25.63; every die must trim to 26."""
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
    assert model.refine_peak(parameters, 4, 0, 1.01 * f0) == approx(f0, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.refine_peak(parameters, 4, 0, 1.3 * f0)


def test_population_f0_matches_the_grid_peak_with_parasitics():
    parameters = ideal_parameters(r_x=RX)
    parameters.conveyor_b.c_y, parameters.conveyor_b.delay = 0.9e-12, 4e-9
    dies = dataclasses.replace(parameters, r1=R * np.array([0.999, 1.0, 1.002]))
    f0 = model.population_f0(dies, parameters, 7, np.zeros(3, int))
    for die in range(3):
        one = dataclasses.replace(parameters, r1=float(dies.r1[die]))
        assert f0[die] == approx(model.peak(one, 7, 0)[0], rel=2e-5)


def test_draws_are_fixed_by_the_seed_and_scaled_by_sigma():
    mismatch = model.Mismatch(1e-3, 2e-3, 0, 0, 0.01, 0.01, 0, 0.001, 0, 0)
    first, second = model.draw(mismatch, 20000, 7), model.draw(mismatch, 20000, 7)
    assert np.array_equal(first["vt_p"], second["vt_p"])
    assert np.std(first["vt_n"]) == approx(2e-3, rel=0.02)
    assert np.std(first["r"][:, 0]) == approx(0.01, rel=0.02)
    assert np.std(first["c_bits"][:, 0, 4]) == approx(0.001 / 4, rel=0.03)


def test_rhigh_draws_come_last_and_follow_the_kit_spreads():
    plain = model.Mismatch(1e-3, 2e-3, 0, 0, 0.01, 0.01, 0, 0.001, 0, 0)
    rhigh = dataclasses.replace(plain, r_high=0.0229, die_high=0.0833, die_ppd=0.033)
    first, second = model.draw(plain, 20000, 7), model.draw(rhigh, 20000, 7)
    assert all(np.array_equal(first[key], second[key]) for key in first if key not in ("r_high", "ratio"))
    assert np.std(second["r_high"][:, 1]) == approx(0.0229, rel=0.03)
    assert np.std(second["ratio"]) == approx(np.hypot(0.0833, 0.033), rel=0.03)
    assert not np.any(first["ratio"]) and not np.any(first["r_high"])


def test_ratio_moves_only_the_rhigh_part_of_both_resistors():
    nominal = dataclasses.replace(ideal_parameters(), r1=21.8e3, r2=21.9e3, r1_high=1.8e3, r2_high=1.9e3)
    draws = model.draw(model.Mismatch(0, 0, 0, 0, 0, 0, 0, 0, 0, 0), 3, 1)
    draws["ratio"] = np.array([0.0, 0.1, -0.2])
    draws["r"] = np.array([[0.0, 0.0], [0.0, 0.0], [0.01, 0.0]])
    dies = model.population(nominal, draws, 10.0, 10.0)
    assert dies.r1 == approx([21.8e3, 21.98e3, 20e3 * 1.01 + 1.8e3 * 0.8])
    assert dies.r2 == approx([21.9e3, 22.09e3, 21.9e3 - 0.2 * 1.9e3])


def test_drift_against_code_4_at_the_trim_point():
    codes = [1, 4]
    target = response.UNIT_F0 * np.sqrt(np.array(codes, float))
    f0 = np.array([target * [1.002, 1.001], target * [0.994, 0.996], target * [1.003, 1.004]])
    assert np.allclose(model.drift(f0, codes), [[0.1, 0.0], [-0.7, -0.5], [0.2, 0.3]], atol=1e-9)
    assert model.drift_band(f0[:, :, None], codes) == approx((-0.7, 0.3), abs=1e-9)


def test_drift_band_leaves_out_the_share_at_each_side():
    """Dies whose code 4 drifts by -k/100 % at the second point, k = 0 to 100, and by +k/50 % at the third."""
    codes = [4]
    steps = np.arange(101)
    f0 = response.UNIT_F0 * 2 * np.stack([np.ones(101), 1 - steps * 1e-4, 1 + steps * 2e-4])[:, None, :]
    assert model.drift_band(f0, codes, share=0.0) == approx((-1.0, 2.0), abs=1e-6)
    assert model.drift_band(f0, codes, share=10.0) == approx((-0.9, 1.8), abs=1e-6)
    assert model.drift_band(f0[[0, 2, 1]], codes, share=10.0) == approx((-0.9, 1.8), abs=1e-6)


@pytest.mark.parametrize("table, codes", [(np.ones((2, 3)), [1, 4]), (np.ones((2, 2)), [1, 2]),
                                          (np.full((2, 2), np.nan), [1, 4]), (np.ones(4), [4])])
def test_drift_refuses_a_garbled_table(table, codes):
    with pytest.raises(model.ModelError):
        model.drift(table, codes)


def test_trim_population_takes_the_aim():
    """The toy population of the test below, whose crossing lies at code 25.63, aimed either way."""
    unit = 0.125e-12
    nominal = ideal_parameters(c_fixed=5e-12, c_bits=[unit * 2 ** bit for bit in range(5)])
    parameters = dataclasses.replace(nominal, r1=np.full(2, R), r2=np.full(2, R))
    assert (2 / (2 * np.pi * R * model.TRIM_TONE) - 5e-12) / unit == approx(25.63, abs=0.01)
    assert list(model.trim_population(parameters)[0]) == [26, 26]
    assert list(model.trim_population(parameters, aim=[(0.0, -0.3)])[0]) == [25, 25]
    assert list(model.trim_population(parameters, aim=[(0.0, 0.3)])[0]) == [26, 26]


# BLOCK RESULTS

TRUE = {"r_x": 300.0, "l_x": 0.8e-6, "y_lead": 0.8e-9, "c12": 17e-15, "follow": 0.995, "follow_delay": 0.6e-9, "gain_a": 1.002, "delay_a": 1.5e-9, "lag_a": 13.5e-9,
        "lag_b": 8.6e-9, "delays_b": {code: -1.4e-9 - 0.02e-9 * code for code in modelbench.X_CODES}, "k_bits": [1.01, 2.02, 3.98, 8.03],
        "g_z": 1e-6, "c_z": 100e-15, "g_z_bits": [1e-7, 2e-7, 4e-7, 9e-7], "c_z_bits": [5e-15, 10e-15, 20e-15, 35e-15],
        "g_y": 1e-9, "c_y": 400e-15, "c_x": 50e-15, "r": 21.8e3, "r_high": 1.83e3, "c_r": 18e-15,
        "bank": 5e-12, "bank2": 5.2e-12, "lsb": 129e-15, "lsb2": 127e-15, "coupling2": -54e-15,
        "buffer": 0.995, "pole": 1.2e-9, "cross": 389e-15, "caps": {"xcv1": 300e-15, "xcl1": 190e-15, "xcx": 392e-15, "xcl2": 400e-15,
                                                   "xwv1": 40e-15, "xwv2": 50e-15, "xwxa": 15e-15, "xwxb": 15e-15,
                                                   "xwella": 30e-15, "xwellb": 31e-15}}


def block_plots(true=None):
    """The three plots of a block deck, written from TRUE (or a changed copy) as ngspice would give them."""
    true = TRUE if true is None else true
    low, tone = {}, {}
    for frequency, vectors in ((1e3, low), (modelbench.REFERENCE_FREQUENCY, tone)):
        s = 2j * np.pi * frequency

        def put(name, value):
            vectors[name] = np.array([complex(value)])

        follow = true["follow"] * np.exp(-s * true["follow_delay"])
        # the X drive's 1 A draws s y_lead out of Y, whose 1 kOhm hold puts it on X through the follower
        x_impedance = true["r_x"] + s * true["l_x"] + follow * modelbench.HOLD_OHM * s * true["y_lead"]

        def conveyor(x_tag, y_tag, gain, delay, lag, load, c_end):
            # the Y drive loads X with a resistor whose near end carries c_end
            transfer = gain * np.exp(-s * delay) / (1 + s * lag)
            put(f"v({x_tag})", x_impedance)
            put(f"i(vy_{x_tag[2:]})", s * true["y_lead"])
            put(f"i(vz_{x_tag[2:]})", -transfer)
            v_x = follow / (1 + (true["r_x"] + s * true["l_x"]) * (1 / load + s * (true["c_x"] + c_end)))
            put(f"v(x_{y_tag})", v_x)
            put(f"i(vr_{y_tag})", v_x / load)
            put(f"i(vz_{y_tag})", transfer * v_x * (1 / load + s * (true["c_x"] + c_end)))
            put(f"i(vy_{y_tag})", -(true["g_y"] + s * true["c_y"]) - s * true["y_lead"] * v_x * (1 / load + s * c_end))

        conveyor("x_ax", "ay", true["gain_a"], true["delay_a"], true["lag_a"], true["r"], true["c_r"])
        put("i(vz_az)", -(true["g_z"] + s * true["c_z"]))
        for code in modelbench.X_CODES:
            bits = [(code >> bit) & 1 for bit in range(4)]
            put(f"v(x_bx{code})", x_impedance)
            put(f"i(vy_bx{code})", s * true["y_lead"])
            put(f"i(vz_bx{code})", -np.dot(bits, true["k_bits"]) * np.exp(-s * true["delays_b"][code]) / (1 + s * true["lag_b"]))
            put(f"i(vz_bz{code})", -(true["g_z"] + np.dot(bits, true["g_z_bits"]) + s * (true["c_z"] + np.dot(bits, true["c_z_bits"]))))
        conveyor("x_bx4", "by", true["k_bits"][2], true["delays_b"][4], true["lag_b"], modelbench.PLAIN_LOAD_OHM, 0.0)
        put("i(vz_bz0)", -(true["g_z"] + s * true["c_z"]))
        put("v(out_ob)", true["buffer"] / (1 + s * true["pole"]))
        put("i(vy_ob)", -(true["g_y"] + s * true["c_y"]))
        # V1 also carries xcv1, R1's end, 1/R1 to the held X_A and the coupling to the held V2
        for code in modelbench.BANK_CODES:
            put(f"i(vpa_nc1t{code})", -(1 / true["r"] + s * (true["bank"] + true["lsb"] * code + true["caps"]["xcv1"]
                                                           + true["c_r"] + true["c12"])))
            # bank 2's bit 2 and bit 3 lines couple: 54 fF less whenever both are on
            both = true["coupling2"] if (code >> 2) & 1 and (code >> 3) & 1 else 0.0
            put(f"i(vpa_nc2t{code})", -s * (true["bank2"] + true["lsb2"] * code + both + true["c12"]))
        for name, value in true["caps"].items():
            put(f"i(vpa_{name})", -s * value)
        put("i(vpb_xcx)", s * true["cross"])
        put("i(vpb_n12)", s * true["c12"])
        for side in (1, 2):
            put(f"i(vpa_nr{side})", -(1 / true["r"] + s * true["c_r"]))
            put(f"i(vpb_nr{side})", 1 / true["r"])
            put(f"i(vpa_xr{side}h)", -(1 / true["r_high"] + s * 2e-15))
            put(f"i(vpb_xr{side}h)", 1 / true["r_high"])
    op = {"unit_p_ids": np.array([-45e-6]), "unit_p_gm": np.array([8 * 45e-6]),
          "unit_n_ids": np.array([45e-6]), "unit_n_gm": np.array([9 * 45e-6])}
    return ({"name": "op", "vectors": op}, {"name": "low", "vectors": low}, {"name": "tone", "vectors": tone})


def test_fit_recovers_every_block_term():
    parameters, gm_id = modelbench.fit(*block_plots(), 27.0)
    a, b = parameters.conveyor_a, parameters.conveyor_b
    assert a.r_x == approx(TRUE["r_x"]) and b.r_x == approx(TRUE["r_x"])
    assert a.l_x == approx(TRUE["l_x"], rel=1e-3) and b.y_lead == approx(TRUE["y_lead"], rel=1e-6)
    assert parameters.c_v1_v2 == approx(TRUE["c12"])
    assert a.follow == approx(TRUE["follow"], rel=1e-6)
    assert b.follow_delay == approx(TRUE["follow_delay"], rel=1e-3)
    assert a.gain == approx(TRUE["gain_a"])
    assert parameters.dac.k_bits == approx(TRUE["k_bits"])
    assert a.delay == approx(TRUE["delay_a"], rel=1e-5) and a.lag == approx(TRUE["lag_a"], rel=1e-5)
    assert b.delay == approx(TRUE["delays_b"][4], rel=1e-6) and b.lag == approx(TRUE["lag_b"], rel=1e-6)
    assert parameters.dac.delay_codes == modelbench.X_CODES
    assert parameters.dac.delays == approx([TRUE["delays_b"][code] for code in modelbench.X_CODES], rel=1e-6)
    assert parameters.dac.lags == approx([TRUE["lag_b"]] * len(modelbench.X_CODES), rel=1e-6)
    assert parameters.c_cross_a == approx(TRUE["cross"])
    assert parameters.c_wire_xa == approx(TRUE["caps"]["xwxa"] + TRUE["caps"]["xcx"] - TRUE["cross"])
    assert a.c_x == approx(TRUE["c_x"], rel=1e-3) and b.c_x == approx(TRUE["c_x"], rel=1e-3)
    assert a.c_y == approx(TRUE["c_y"]) and a.g_y == approx(TRUE["g_y"])
    assert a.g_z == approx(TRUE["g_z"]) and a.c_z == approx(TRUE["c_z"])
    assert parameters.dac.g_z_bits == approx(TRUE["g_z_bits"])
    assert parameters.dac.c_z_bits == approx(TRUE["c_z_bits"])
    assert float(parameters.bank1.capacitance(16)) == approx(TRUE["bank"] + 16 * TRUE["lsb"])
    assert float(parameters.bank2.capacitance(16)) == approx(TRUE["bank2"] + 16 * TRUE["lsb2"])
    assert parameters.c_v1 == approx(TRUE["caps"]["xcv1"])
    assert parameters.r1 == approx(TRUE["r"]) and parameters.c_r1 == approx(TRUE["c_r"])
    assert parameters.r2_high == approx(TRUE["r_high"])
    assert parameters.c_wire_v2 == approx(TRUE["caps"]["xwv2"] + TRUE["caps"]["xwellb"])
    assert parameters.c_lead_b == approx(TRUE["caps"]["xcl2"])
    assert parameters.buffer.pole == approx(TRUE["pole"], rel=1e-6)
    assert gm_id == approx({"p": 8.0, "n": 9.0})


def test_end_fit_scales_the_trim_point_bits():
    reference, _ = modelbench.fit(*block_plots(), 27.0)
    end = dict(TRUE, k_bits=[value * 1.01 for value in TRUE["k_bits"]], c_z_bits=[value * 1.1 for value in TRUE["c_z_bits"]],
               g_z_bits=[value * 0.9 for value in TRUE["g_z_bits"]])
    parameters, _ = modelbench.fit(*block_plots(end), 105.0, x_codes=modelbench.END_X_CODES, reference=reference)
    assert parameters.dac.k_bits == approx(end["k_bits"], rel=1e-6)
    assert parameters.dac.c_z_bits == approx(end["c_z_bits"], rel=1e-6)
    assert parameters.dac.g_z_bits == approx(end["g_z_bits"], rel=1e-6)
    assert parameters.dac.delay_codes == modelbench.END_X_CODES
    assert parameters.dac.delays == approx([TRUE["delays_b"][code] for code in modelbench.END_X_CODES], rel=1e-6)


def test_end_fit_without_a_reference_fails():
    with pytest.raises(modelbench.BlockError):
        modelbench.fit(*block_plots(), 27.0, x_codes=modelbench.END_X_CODES)


@pytest.mark.parametrize("code,coupled", [(12, True), (15, True), (4, False), (11, False), (28, True), (16, False)])
def test_fit_keeps_the_coupling_of_every_code(code, coupled):
    parameters, _ = modelbench.fit(*block_plots(), 27.0)
    expected = TRUE["bank2"] + code * TRUE["lsb2"] + (TRUE["coupling2"] if coupled else 0.0)
    assert float(parameters.bank2.capacitance(code)) == approx(expected, rel=1e-9)
    assert float(parameters.bank1.capacitance(code)) == approx(TRUE["bank"] + code * TRUE["lsb"], rel=1e-9)


def test_missing_block_result_fails():
    op, low, tone = block_plots()
    del low["vectors"]["i(vz_bx7)"]
    with pytest.raises(rawfile.RawFileError):
        modelbench.fit(op, low, tone, 27.0)


@pytest.mark.parametrize("name, value", [("v(x_ax)", float("nan")), ("v(x_ax)", -300.0), ("i(vz_bx1)", 1.0),
                                         ("i(vpa_nc2t16)", 0.0), ("i(vpb_xr1h)", 1e-6)])
def test_garbled_block_result_fails(name, value):
    op, low, tone = block_plots()
    low["vectors"][name] = np.array([complex(value)])
    tone["vectors"][name] = np.array([complex(value)])
    with pytest.raises(modelbench.BlockError):
        modelbench.fit(op, low, tone, 27.0)


# NETLIST TEXT

def test_numbers_with_scale_suffixes():
    assert modelbench.number("154.6u") == approx(154.6e-6)
    assert modelbench.number("10meg") == approx(1e7)
    assert modelbench.number("40f") == approx(40e-15)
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
    assert modelbench.unit_size("alktrim_dac_parray", "pmos") == approx((50.0, 0.8))
    assert modelbench.unit_size("alktrim_dac_narray", "nmos") == approx((28.0, 1.4))
    sizes = modelbench.ccii_unit_sizes()
    assert sizes["p"] == approx((84.0, 0.7)) and sizes["n"] == approx((56.0, 1.4))


SEGMENTS = {"rppd": [(2.0, 38.65)] * 4, "rhigh": [(2.0, 2.47)]}
AREAS = {"fixed": 2 * 38.49 ** 2 + 8.95 ** 2, "unit": 8.95 ** 2, "xcv1": 14.17 ** 2, "xcl1": 10.82 ** 2}


def test_kit_mismatch_of_the_filter_resistors_and_bank_units():
    units = {"p": (50.0, 0.8), "n": (28.0, 1.4)}
    mismatch = modelbench.kit_mismatch(units, SEGMENTS, AREAS)
    # Four rppd segments of a quarter of the length: the sheet and width terms of one 154.6 um strip,
    # and twice its length term
    single = modelbench.kit_mismatch(units, {"rppd": [(2.0, 154.6)], "rhigh": [(2.0, 2.47)]}, AREAS)
    assert single.r1 == approx(9.44e-4, rel=0.01)
    assert mismatch.r1 == approx(np.sqrt(single.r1 ** 2 + 3 * (0.01 / np.sqrt(2) / 154.6) ** 2), rel=1e-3)
    # rhigh: 5 % over sqrt(2 x 2.47 um^2), with 10 nm of width and of length
    assert mismatch.r_high == approx(np.sqrt(0.05 ** 2 / 4.94 + (0.01 / np.sqrt(2.47) / 2) ** 2
                                                    + (0.01 / np.sqrt(2) / 2.47) ** 2), rel=1e-6)
    assert mismatch.r_high == approx(0.0229, rel=0.01)
    assert (mismatch.die_high, mismatch.die_ppd) == approx((0.0833, 0.033))
    assert mismatch.c_unit == approx(0.01 / 8.95, rel=1e-6)
    assert mismatch.c_fixed == approx(0.01 / np.sqrt(AREAS["fixed"]), rel=1e-6)
    assert mismatch.vt_p_unit == approx(4.5e-3 / np.sqrt(40), rel=1e-6)
    assert mismatch.vt_n_unit == approx(7e-3 / np.sqrt(39.2), rel=1e-6)


def test_kit_mismatch_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(OSError):
        modelbench.kit_mismatch({"p": (1, 1), "n": (1, 1)}, SEGMENTS, {})


def test_kit_mismatch_without_the_rhigh_spread_fails(monkeypatch, tmp_path):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / modelbench.MODELS
    copy = tmp_path / modelbench.MODELS
    copy.mkdir(parents=True)
    for name in ("resistors_mod.lib", "capacitors_mod_mismatch.lib"):
        (copy / name).write_text((kit / name).read_text())
    (copy / "resistors_stat.lib").write_text((kit / "resistors_stat.lib").read_text().replace("mc_rsh_rhigh", "mc_rsh_rh"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(modelbench.BlockError):
        modelbench.kit_mismatch({"p": (1, 1), "n": (1, 1)}, SEGMENTS, AREAS)


# NETWORK CELL

NETWORK = """.subckt alktrim_rc_network XA V1 XB VCM V2 VSS TA0 TA1 TA2 TA3 TA4 TB0 TB1 TB2 TB3 TB4
.param res_w=2u seg_l=38.65u
.param comp_l=2.47u
.param plate_side=38.49u unit_side=8.95u
XR1h XA r1a VSS rhigh w={res_w} l={comp_l}
XR1s1 r1a r1b VSS rppd w={res_w} l={seg_l}
XR1s2 r1b V1 VSS rppd w={res_w} l={seg_l}
XR2h XB r2a VSS rhigh w={res_w} l={comp_l}
XR2s1 r2a VCM VSS rppd w={res_w} l={2*seg_l}
XCAfix1 V1 VSS cap_cmim w={plate_side} l={plate_side}
XCAfix2 V1 VSS cap_cmim w={plate_side} l={plate_side}
XCAspare V1 VSS cap_cmim w={unit_side} l={unit_side} ; part of the fixed capacitance
XCA0_0 V1 BA0 cap_cmim w={unit_side} l={unit_side}
XCB0_0 V2 BB0 cap_cmim w={unit_side} l={unit_side}
XCv1 V1 VSS cap_cmim w=14.17u l=14.17u
.ends alktrim_rc_network
"""


def test_network_ports_by_role_and_trim_bit():
    ports, trims = modelbench.network_ports(NETWORK)
    assert ports[:5] == ["xa", "v1", "xb", "vcm", "v2"]
    assert trims[1] == ["ta0", "ta1", "ta2", "ta3", "ta4"] and trims[2][4] == "tb4"
    shuffled = NETWORK.replace("XA V1 XB VCM V2 VSS TA0", "TB0 XA V1 XB VCM V2 VSS TA0").replace("TA4 TB0", "TA4")
    assert modelbench.network_ports(shuffled)[1] == trims


@pytest.mark.parametrize("ports", ["XA V1 XB VCM V2 VSS TA0 TA1 TA2 TA3 TA4",
                                   "XA V1 XB VCM V2 VSS T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4",
                                   "XA V1 XB VCM V2 VSS VDD TA0 TA1 TA2 TA3 TA4 TB0 TB1 TB2 TB3 TB4"])
def test_network_with_other_ports_fails(ports):
    with pytest.raises(modelbench.BlockError):
        modelbench.network_ports(NETWORK.replace(NETWORK.splitlines()[0].split(None, 2)[2], ports))


def test_network_instance_sets_each_bank_from_its_own_ports(monkeypatch, tmp_path):
    (tmp_path / "network.spice").write_text(NETWORK)
    monkeypatch.setattr(modelbench, "NETWORK", tmp_path / "network.spice")
    lines = modelbench._network("t", {"v2": "pa_t"}, trims=(0, 5))
    instance = lines[0].split()
    assert instance[0] == "XN_t" and instance[-1] == modelbench.NETWORK_CELL
    assert instance[1:7] == ["hxa_t", "hv1_t", "hxb_t", "hvcm_t", "pa_t", "0"]
    levels = {line.split()[0]: line.split()[3] for line in lines[1:] if line.startswith("Vt")}
    assert [levels[f"Vtb{bit}_t"] for bit in range(5)] == ["{1*vdd}", "{0*vdd}", "{1*vdd}", "{0*vdd}", "{0*vdd}"]
    assert all(levels[f"Vta{bit}_t"] == "{0*vdd}" for bit in range(5))


def test_network_parts_take_the_cell_parameters():
    parts = modelbench.network_parts(["xr1h", "xr2s1", "xcv1"], NETWORK)
    assert parts["xr1h"] == (["XA", "r1a", "VSS"], "rhigh", "w=2e-06 l=2.47e-06")
    assert modelbench._size(parts["xr2s1"][2]) == approx((2.0, 77.3))
    assert modelbench._size(parts["xcv1"][2]) == approx((14.17, 14.17))
    with pytest.raises(modelbench.BlockError):
        modelbench.network_parts(["xr1h"], NETWORK.replace("{comp_l}", "{comp_length}"))


def test_network_sizes_and_a_missing_unit_fails():
    segments, areas = modelbench.network_sizes(NETWORK)
    assert segments == {"rppd": [approx((2.0, 38.65))] * 2, "rhigh": [approx((2.0, 2.47))]}
    assert areas == approx({"fixed": 2 * 38.49 ** 2 + 8.95 ** 2, "unit": 8.95 ** 2, "xcv1": 14.17 ** 2})
    with pytest.raises(modelbench.BlockError):
        modelbench.network_sizes(NETWORK.replace("XCA0_0", "XCA0_1"))
    with pytest.raises(modelbench.BlockError):
        modelbench.network_sizes(NETWORK.replace("XR1h XA r1a VSS rhigh", "XR1h XA r1a VSS rppd"))


# TEMPERATURE SWEEP

@pytest.mark.parametrize("values", [[1.94e6, 1.90e6, 1.92e6], [1.90e6, 1.92e6, 1.94e6]])
def test_span_is_highest_over_lowest_in_either_order(values):
    assert modelbench.span_pct(values) == approx(100 * (1.94 / 1.90 - 1))


@pytest.mark.parametrize("values", [[], [1.9e6], [1.9e6, float("nan")], [1.9e6, 0.0]])
def test_span_of_a_garbled_sweep_fails(values):
    with pytest.raises(ValueError):
        modelbench.span_pct(values)


def test_end_offsets_divide_the_ends_and_leave_the_trim_point():
    f0 = np.ones((3, 2, 4))
    moved = modelbench.with_end_offsets(f0, [0.01, -0.02])
    assert np.allclose(moved[0], 1.0)
    assert np.allclose(moved[1], 1 / 1.01)
    assert np.allclose(moved[2], 1 / 0.98)
    swapped = modelbench.with_end_offsets(f0, [-0.02, 0.01])
    assert np.allclose(swapped[1], 1 / 0.98) and np.allclose(swapped[2], 1 / 1.01)
    assert np.allclose(f0, 1.0)


@pytest.mark.parametrize("offsets", [[0.01], [0.01, 0.02, 0.03], [0.01, float("nan")], [0.01, -1.0]])
def test_end_offsets_refuse_a_wrong_or_garbled_list(offsets):
    with pytest.raises(ValueError):
        modelbench.with_end_offsets(np.ones((3, 2, 4)), offsets)


def test_end_names_carry_supply_and_temperature():
    assert modelbench.end_where(3.0, -40.0) == "3v_m40c"
    assert modelbench.end_where(3.6, 105.0) == "3.6v_105c"


# WHOLE-FILTER SWEEPS AND B'S PAIR TERM

@pytest.mark.parametrize("centre", [0.92e6, 1.84e6, 3.57e6])
def test_sweep_band_sits_on_the_bench_grid_around_the_centre(centre):
    start, stop = modelbench.sweep_band(centre)
    for edge in (start, stop):
        steps = np.log10(edge / modelbench.GRID_START) * modelbench.GRID_DECADE
        assert steps == approx(round(steps), abs=1e-6)
    assert start <= centre / modelbench.SPAN and stop >= min(centre * modelbench.SPAN, modelbench.GRID_STOP * 0.999)
    assert stop <= modelbench.GRID_STOP * 1.000001


@pytest.mark.parametrize("centre", [float("nan"), -1e6, 0.0, 20e6])
def test_sweep_band_off_the_grid_fails(centre):
    with pytest.raises(modelbench.BlockError):
        modelbench.sweep_band(centre)


def test_pair_product_weighs_each_pair_of_selected_bits():
    assert [int(model.pair_product(code)) for code in (0, 1, 3, 7, 8, 12, 15)] == [0, 0, 2, 14, 0, 32, 70]
