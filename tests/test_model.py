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
