# Tests of the column model

import dataclasses
import math

import numpy as np
import pytest

from fractia import model

CFB = 25e-15
CIN = 40e-15


def ideal(**changes):
    values = dict(corner="tt", temperature_c=27.0, cfb=CFB, cin=CIN, ctia_gain=1e12, c1=200e-15, c2=200e-15,
                  sh_node_cap=50e-15, sh_feedback_cap=0.0, sh_gain=1e12, sh_trip_v=0.75)
    values.update(changes)
    return model.Parameters(**values).check()


def test_ctia_gain_with_infinite_loop_gain_is_one_over_cfb():
    print("model: CTIA with A = 1e15")
    assert model.ctia_gain(CFB, CIN, 1e15) == pytest.approx(1 / CFB, rel=1e-9)


def test_ctia_gain_drops_by_the_loop_error():
    print("model: CTIA with A = 100, Cin = 40 fF, Cfb = 25 fF")
    assert model.ctia_gain(CFB, CIN, 100.0) == pytest.approx(1 / CFB / 1.026, rel=1e-9)
    assert model.ctia_gain(CFB, CIN, 100.0) < model.ctia_gain(CFB, CIN, 1000.0)


def test_dds_gain_follows_the_capacitor_ratio():
    print("model: DDS gain for C1 = C2 and C1 = 2 C2")
    assert model.dds_gain(200e-15, 200e-15, 50e-15, 1e15) == pytest.approx(1.0, rel=1e-9)
    assert model.dds_gain(400e-15, 200e-15, 50e-15, 1e15) == pytest.approx(2.0, rel=1e-9)


def test_dds_gain_with_finite_amplifier_gain():
    print("model: DDS gain with A2 = 300, Cg = 50 fF, Cgd = 2 fF")
    expected = 1.0 / (1.0 + 2 / 200 + (200 + 200 + 2 + 50) / (200 * 300))
    assert model.dds_gain(200e-15, 200e-15, 50e-15, 300.0, 2e-15) == pytest.approx(expected, rel=1e-9)


def test_held_output_rises_from_v0_with_light():
    print("model: held level for 1 nA with ideal amplifiers")
    p = ideal()
    expected = model.RAMP_REST_V + 1e-9 * (20.4e-6 - 0.6e-6) / CFB
    assert float(model.held_output(1e-9, p)) == pytest.approx(expected, rel=1e-9)
    assert float(model.held_output(0.0, p)) == pytest.approx(model.RAMP_REST_V, abs=1e-12)


def test_trip_point_offset_with_finite_gain():
    print("model: dark level pulled toward the amplifier's trip point")
    p = ideal(sh_gain=100.0, sh_trip_v=0.8)
    k = (200 + 200 + 50) / (200 * 100)
    expected = (model.RAMP_REST_V + k * 0.8) / (1 + k)
    assert float(model.held_output(0.0, p)) == pytest.approx(expected, rel=1e-9)
    assert float(model.held_output(0.0, p)) > model.RAMP_REST_V


def test_integration_follows_the_phase_table():
    print("model: signal window 20.4 us, reference window 0.6 us, net 19.8 us")
    assert model.SIGNAL_S == pytest.approx(20.4e-6, rel=1e-12)
    assert model.REFERENCE_S == pytest.approx(0.6e-6, rel=1e-12)
    assert model.INTEGRATE_S == pytest.approx(19.8e-6, rel=1e-12)


def test_two_point_ratio_counts_the_reference_window():
    print("model: ideal chain reads 1/Cfb over the net 19.8 us, the reference sample's 0.6 us taken off 20.4 us")
    assert model.two_point_ratio(ideal(), 0.3e-9, 1.05e-9) == pytest.approx(1.0, rel=1e-9)
    assert model.conversion_gain(ideal()) * CFB == pytest.approx(1.0, rel=1e-9)
    longer = dataclasses.replace(ideal(), integrate_s=20e-6)
    assert model.two_point_ratio(longer, 0.3e-9, 1.05e-9) == pytest.approx(0.99, rel=1e-9)


def test_two_point_ratio_rejects_swapped_currents():
    print("model: high photocurrent below the low one")
    with pytest.raises(model.ModelError):
        model.two_point_ratio(ideal(), 1.05e-9, 0.3e-9)


def test_sh_curve_matches_the_linear_case():
    print("model: tabulated amplifier of constant gain against the formula")
    linear = ideal(sh_gain=300.0, sh_feedback_cap=2e-15)
    output = np.linspace(0.1, 2.5, 200)
    curve = dataclasses.replace(linear, sh_output_v=output.tolist(),
                                sh_input_v=(0.75 - (output - 0.75) / 300.0).tolist())
    current = np.array([0.2e-9, 0.9e-9])
    assert model.held_output(current, curve) == pytest.approx(model.held_output(current, linear), abs=1e-9)


def test_ctia_curve_matches_the_linear_case():
    print("model: tabulated CTIA of constant gain against the formula")
    linear = ideal(ctia_gain=200.0)
    curve = dataclasses.replace(linear, ctia_swing_v=[0.0, 1.0, 2.0], ctia_gain_curve=[200.0, 200.0, 200.0])
    assert float(model.held_output(1e-9, curve)) == pytest.approx(float(model.held_output(1e-9, linear)),
                                                                  abs=1e-9)


def test_code_of_a_known_crossing():
    print("model: held level 10.5 steps above V0")
    p = ideal()
    assert model.code(model.RAMP_REST_V + 10.5 * model.RAMP_STEP_V, p) == 10
    assert model.code(model.RAMP_REST_V + 200.2 * model.RAMP_STEP_V, p) == 200


def test_code_out_of_range():
    print("model: below the ramp at the start, and never crossed")
    p = ideal()
    assert model.code(0.45, p) == 0
    assert model.code(1.9, p) == 255


def test_comparator_lag_adds_counts():
    print("model: a lag of 60 ns moves 10.5 steps to code 11")
    p = ideal(comparator_lag_low_s=60e-9, comparator_lag_high_s=60e-9)
    assert model.code(model.RAMP_REST_V + 10.5 * model.RAMP_STEP_V, p) == 11


def test_comparator_lag_in_both_orders():
    print("model: lag larger at the low end, then at the high end")
    low_first = ideal(comparator_lag_low_s=90e-9, comparator_lag_high_s=10e-9)
    high_first = ideal(comparator_lag_low_s=10e-9, comparator_lag_high_s=90e-9)
    low_level = model.COMPARATOR_LOW_V + 0.2 * model.RAMP_STEP_V
    high_level = model.COMPARATOR_HIGH_V + 0.2 * model.RAMP_STEP_V
    assert model.code(low_level, low_first) == 11
    assert model.code(high_level, low_first) == 250
    assert model.code(low_level, high_first) == 10
    assert model.code(high_level, high_first) == 251


def test_ideal_chain_has_no_dnl_or_inl():
    print("model: linear chain")
    codes, edges, dnl, inl = model.linearity(ideal())
    assert codes[0] == 1 and codes[-1] == 255
    assert len(edges) == 255 and len(dnl) == 254
    assert np.max(np.abs(dnl)) < 1e-3
    assert np.max(np.abs(inl)) < 1e-3


def test_compressing_amplifier_bows_the_inl():
    print("model: amplifier gain falling from 300 to 30 over the output range")
    output = np.linspace(0.1, 2.5, 400)
    gain = 300.0 - 270.0 * (output - 0.1) / 2.4
    compressing = ideal(sh_gain=300.0, sh_output_v=output.tolist(),
                        sh_input_v=(0.75 - np.cumsum(np.gradient(output) / gain)).tolist())
    codes, edges, dnl, inl = model.linearity(compressing)
    assert inl[127] < -0.1
    assert abs(inl[0]) < 1e-6 and abs(inl[-1]) < 1e-6
    assert np.mean(dnl[200:]) > np.mean(dnl[:50])


def test_dark_pedestal_skips_the_lowest_codes():
    print("model: dark level 12 mV above V0 is past the edges of codes 1 and 2")
    codes, edges, dnl, inl = model.linearity(ideal(pedestal_v=0.012))
    assert codes[0] == 3 and len(edges) == 253
    assert edges[0] > 0


def test_short_swing_fails():
    print("model: held level that cannot reach the last code")
    output = np.linspace(0.1, 1.5, 100)
    with pytest.raises(model.ModelError, match="last code edge"):
        model.linearity(ideal(sh_gain=300.0, sh_output_v=output.tolist(),
                              sh_input_v=(0.75 - (output - 0.75) / 300.0).tolist()))


def test_reset_noise_term():
    print("model: two frozen resets at 27 C on a 65 fF island")
    terms = model.noise_terms(ideal())
    kt = model.BOLTZMANN * 300.15
    assert terms["reset"] == pytest.approx(math.sqrt(2 * kt * 65e-15) / CFB, rel=1e-9)
    assert terms["output"] == pytest.approx(math.hypot(terms["reset"], terms["sample_hold"]), rel=1e-9)


def test_noise_grows_with_temperature():
    print("model: 85 C against -40 C")
    assert model.noise_terms(ideal(temperature_c=85.0))["output"] > model.noise_terms(ideal(temperature_c=-40.0))["output"]


def test_photon_transfer_without_read_noise_is_shot_limited():
    print("model: 1e5 electrons, quantization only beside the shot noise")
    result = model.photon_transfer(ideal(), [1e5], read_noise_v=0.0)
    per_electron = model.ELECTRON / CFB
    shot = math.sqrt(1e5) * per_electron
    expected = 1e5 * per_electron / math.hypot(shot, model.RAMP_STEP_V / math.sqrt(12))
    assert result["snr_db"][0] == pytest.approx(20 * math.log10(expected), rel=1e-9)


def test_photon_transfer_rejects_negative_electrons():
    print("model: negative electron count")
    with pytest.raises(model.ModelError):
        model.photon_transfer(ideal(), [-1.0])


def test_full_well():
    print("model: 1.2 V on 25 fF")
    assert model.full_well(ideal()) == pytest.approx(1.2 * CFB / model.ELECTRON, rel=1e-12)


def test_parameters_round_trip():
    print("model: parameters through JSON")
    p = ideal(sh_output_v=[0.1, 1.0, 2.0], sh_input_v=[0.8, 0.75, 0.7])
    assert model.Parameters.from_json(p.to_json()) == p


def test_parameters_in_femtofarads_fail():
    print("model: Cfb written as 25 instead of 25e-15")
    with pytest.raises(model.ModelError, match="not a capacitance"):
        ideal(cfb=25.0)


def test_garbled_parameters_fail(tmp_path):
    print("model: parameter file that is not JSON, lacks a field, or has an unknown one")
    with pytest.raises(model.ModelError, match="not JSON"):
        model.Parameters.from_json("{cfb: 25e-15")
    with pytest.raises(model.ModelError, match="incomplete"):
        model.Parameters.from_json('{"corner": "tt"}')
    with pytest.raises(model.ModelError, match="unknown"):
        model.Parameters.from_json(ideal().to_json().replace('"cin"', '"c_in"'))


def test_missing_parameter_file_fails(tmp_path):
    print("model: no parameter file")
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load(tmp_path / "missing.json")


def test_non_inverting_sh_curve_fails():
    print("model: sample-and-hold transfer with the wrong sign")
    with pytest.raises(model.ModelError, match="inverting"):
        ideal(sh_output_v=[0.1, 1.0, 2.0], sh_input_v=[0.7, 0.75, 0.8])


def test_compensated_current_follows_the_on_cycle_count():
    # 192 on-cycles of 100 aC over 19.8 us: 0.9697 nA
    print("model: compensated current at codes 0, 1 and 31")
    assert model.compensated_current(0, 100e-18) == 0.0
    assert model.compensated_current(1, 100e-18) == pytest.approx(6 * 100e-18 / 19.8e-6, rel=1e-9)
    assert model.compensated_current(31, 100e-18) == pytest.approx(0.9697e-9, rel=1e-4)


def test_step_charge_fit_returns_the_charge_per_cycle():
    print("model: charge per on-cycle from four transistor points")
    codes = [0, 1, 16, 31]
    currents = [model.compensated_current(code, 87e-18) for code in codes]
    assert model.fit_step_charge(codes, currents) == pytest.approx(87e-18, rel=1e-9)
    halved = [current / 2 for current in currents]
    assert model.fit_step_charge(codes, halved) == pytest.approx(43.5e-18, rel=1e-9)


def test_step_charge_fit_refuses_bad_points():
    print("model: fits without on-cycles, with a NaN or with a falling path")
    with pytest.raises(model.ModelError):
        model.fit_step_charge([0], [0.0])
    with pytest.raises(model.ModelError):
        model.fit_step_charge([1, 31], [1e-10, float("nan")])
    with pytest.raises(model.ModelError):
        model.fit_step_charge([1, 31], [-1e-11, -5e-10])
    with pytest.raises(model.ModelError):
        model.fit_step_charge([1, 31], [1e-10])


def test_nearest_code_for_half_the_range_is_16():
    print("model: nearest code to half the range at code 31")
    step = 100e-18
    half = model.compensated_current(31, step) / 2
    assert model.nearest_dark_code(half, step) == 16
    assert model.nearest_dark_code(model.compensated_current(5, step), step) == 5
    assert model.nearest_dark_code(0.0, step) == 0
