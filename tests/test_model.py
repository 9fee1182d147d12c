"""Loop model tests"""

import numpy as np
import pytest

from homad import metrics, model


def test_quantizer_levels_and_thresholds():
    assert [model.quantize(y) for y in (-0.9, -0.61, -0.59, -0.1, 0.1, 0.59, 0.61, 2.0)] == [0, 0, 1, 2, 2, 3, 4, 4]


def test_ideal_loop_reads_the_ideal_sqnr_at_minus_6_dbfs():
    size = 2 ** 16
    u = 0.4 * np.sin(2 * np.pi * 601 * np.arange(size) / size)
    codes, held1, held2 = model.ideal_loop(u)
    assert metrics.sndr_db(metrics.levels(codes), 601, size // 64) == pytest.approx(70.0, abs=0.5)

    # the integrators carry only shaped quantization error, bounded by b1 times the step
    assert np.abs(held1).max() <= model.B1 * metrics.STEP + 1e-9
    assert np.abs(held2).max() <= model.B1 * model.B2 * metrics.STEP / 2 + 1e-9


@pytest.mark.parametrize("level", [0.2, -0.45, 0.55])
def test_ideal_loop_output_averages_to_a_dc_input(level):
    codes, held1, _ = model.ideal_loop(np.full(1000, level))
    values = metrics.levels(codes)[:999]

    # what the output leaves out of the input is what the first integrator has gathered
    assert np.sum(level - values) == pytest.approx((held1[999] - held1[0]) / model.B1)
    assert abs(values.mean() - level) < 2 * metrics.STEP / 999


def test_ideal_loop_holds_a_level_input_at_that_code():
    codes, _, _ = model.ideal_loop(np.full(200, -0.4))
    assert np.all(codes == 1)


def test_sndr_tt_reference_matches_its_record():
    figures = model.sndr_tt_reference()
    assert 62 < figures["sndr_db"] < 72
    assert figures["int1_peak_pct"] <= 100 * model.B1 * metrics.STEP / metrics.FULL_SCALE + 1e-6
    assert figures["longest_run_clocks"] < 20


def test_long_record_figures_of_the_ideal_loop():
    figures = model.figures()
    assert figures["sndr_db"] == pytest.approx(70.0, abs=0.5)
    assert figures["peak_sndr_db"] > figures["sndr_db"]
    assert 60 < figures["dr_db"] < 80


def test_low_gain_costs_what_the_leaky_zeros_predict():
    # NTF zeros at 1 - b/A: in-band noise grows by the integral of (e1^2 + w^2)(e2^2 + w^2) over that of w^4
    gain = 20.0
    band = np.linspace(0, np.pi / 32, 2001)
    leak1, leak2 = model.B1 / gain, model.B2 / gain
    predicted = 10 * np.log10(np.trapezoid((leak1 ** 2 + band ** 2) * (leak2 ** 2 + band ** 2), band)
                              / np.trapezoid(band ** 4, band))
    loss = model.sndr_at(-6) - model.sndr_at(-6, model.Parameters(gain1=(gain, 0, 0), gain2=(gain, 0, 0)))
    assert predicted == pytest.approx(4.7, abs=0.1)
    assert loss == pytest.approx(predicted, abs=1.5)


def test_one_wrong_threshold_lowers_the_figure_and_a_common_shift_does_not():
    ideal = model.sndr_at(-6)
    for shift in (0.1, -0.1):
        thresholds = metrics.THRESHOLDS.copy()
        thresholds[2] += shift
        assert 0.5 < ideal - model.sndr_at(-6, model.Parameters(thresholds=thresholds)) < 3
    assert model.sndr_at(-6, model.Parameters(thresholds=metrics.THRESHOLDS + 0.1)) == pytest.approx(ideal, abs=0.5)


def test_noise_at_the_input_adds_its_in_band_share():
    # white input noise of sigma^2 a clock puts sigma^2 / 32 in the band, beside 7.7e-9 V^2 of shaped error
    sigma = 1e-3
    expected = 10 * np.log10(1 + sigma ** 2 / 32 / 7.7e-9)
    loss = model.sndr_at(-6) - model.sndr_at(-6, model.Parameters(noise1=sigma))
    assert loss == pytest.approx(expected, abs=0.6)


@pytest.mark.parametrize("a1, a2", [(0.2, 0.0), (-0.2, 0.0), (0.0, -0.5), (0.0, 0.5)])
def test_one_integration_follows_the_sagging_gain(a1, a2):
    # vo (1 + (1 + b + p) / A(vo)) = charge, solved by hand for a known A0, a1 and a2
    gain, charge = 100.0, 0.3
    parameters = model.Parameters(gain1=(gain, a1, a2))
    held = model.loop_filter(np.array([0.9, 0.0]), np.array([0.0, 0.0]), parameters)
    output = held[1]
    assert output * (1 + (1 + model.B1 + model.P1) / (gain * (1 + a1 * output + a2 * output ** 2))) \
        == pytest.approx(charge, rel=1e-9)
    ideal = model.B1 * 0.9
    assert output < ideal
    shortfall = (1 + model.B1 + model.P1) / (gain * (1 + a1 * ideal + a2 * ideal ** 2))
    assert ideal - output == pytest.approx(ideal * shortfall, rel=0.05)


def test_settling_error_scales_each_step():
    held = model.loop_filter(np.array([0.6, 0.0]), np.zeros(2), model.Parameters(settle1=-0.01))
    assert held[1] == pytest.approx(model.B1 * 0.6 * 0.99)


def test_dac_unit_errors_show_through_the_rotation_only_in_shaped_form():
    # a 1 % unit error left in place would cost tens of dB; rotated, it stays near the ideal figure
    units = np.array([1.01, 0.99, 1.0, 1.0])
    assert model.sndr_at(-6, model.Parameters(units=units)) > model.sndr_at(-6) - 3


def test_loop_filter_tracks_the_loop_it_was_driven_by():
    u = model.sine(-6, 4096, 17)
    codes, held1, _ = model.run(u)
    assert np.allclose(model.loop_filter(u, metrics.levels(codes)), held1)


def test_loop_refuses_wrong_shapes():
    with pytest.raises(ValueError):
        model.run(np.zeros(10), model.Parameters(thresholds=np.zeros(3)))
    with pytest.raises(ValueError):
        model.loop_filter(np.zeros(10), np.zeros(9))
