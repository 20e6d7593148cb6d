import math
from pathlib import Path

import numpy as np
import pytest

from midtank.errors import MidtankError
from midtank.measure import MIN_KEPT, MIN_STATES, read_samples, recursion_fit, ring_fit

CASES = Path(__file__).resolve().parent / "cases"


def ring(q, f0_error_pct, count=121, offset=0.0, noise=0.0, amplitude=0.14, phi=0.3):
    theta = math.pi / 2 * (1 + f0_error_pct / 100)
    r = math.exp(-theta / (2 * q))
    n = np.arange(count)
    x = offset + amplitude * r ** n * np.cos(theta * n + phi)
    if noise:
        x = x + np.random.default_rng(20).normal(0.0, noise, count)
    return x


# RECOVERY
@pytest.mark.parametrize("noise", [0.0, 1e-4])
@pytest.mark.parametrize("offset", [0.0, 3e-3])
@pytest.mark.parametrize("f0_error_pct", [0.0, -0.8])
@pytest.mark.parametrize("q", [20, 123, 1000])
def test_known_ring_is_recovered(q, f0_error_pct, offset, noise):
    fit = ring_fit(ring(q, f0_error_pct, offset=offset, noise=noise))
    assert fit.q == pytest.approx(q, rel=0.01)
    assert fit.f0_error_pct == pytest.approx(f0_error_pct, abs=0.01)
    assert fit.f0 == pytest.approx(5e6 * (1 + f0_error_pct / 100), rel=1e-4)
    assert fit.offset == pytest.approx(offset, abs=1e-4)
    assert fit.amplitude == pytest.approx(0.14, rel=0.01)


def test_offset_does_not_double_the_q():
    # Without the constant in the model this ring read as Q = 41.
    fit = ring_fit(ring(20, 0.0, offset=3e-3))
    assert fit.q == pytest.approx(20, rel=0.01)


def test_samples_in_the_noise_are_dropped():
    x = ring(20, 0.0, noise=1e-4)
    fit = ring_fit(x)
    assert fit.kept < len(x)
    assert 0.14 * fit.r ** fit.kept == pytest.approx(20 * fit.residual, rel=0.5)


def test_fit_reports_its_figures():
    fit = ring_fit(ring(123, -0.8), fs=20e6)
    assert fit.kept == 121
    assert fit.residual < 1e-12
    assert fit.phi == pytest.approx(0.3, abs=1e-6)
    assert fit.theta == pytest.approx(math.pi / 2 * 0.992, rel=1e-9)
    assert fit.q == pytest.approx(fit.theta / (2 * math.log(1 / fit.r)))


# LIMITS
def test_the_fewest_samples_pass():
    assert MIN_KEPT == 12
    fit = ring_fit(ring(20, 0.0, count=12))
    assert fit.kept == 12
    assert fit.q == pytest.approx(20, rel=0.01)


def test_one_sample_fewer_fails():
    with pytest.raises(MidtankError, match="11 ring samples"):
        ring_fit(ring(20, 0.0, count=11))


def test_a_ring_that_sinks_into_the_noise_too_soon_fails():
    with pytest.raises(MidtankError, match="above 20 times the fit residual"):
        ring_fit(ring(2, 0.0, noise=1e-3))


@pytest.mark.parametrize("r", [1.0001, 1.0])
def test_a_ring_that_does_not_decay_fails(r):
    n = np.arange(121)
    with pytest.raises(MidtankError, match="has no Q"):
        ring_fit(0.1 * r ** n * np.cos(math.pi / 2 * n + 0.3))


def test_an_undamped_ring_in_noise_fails():
    x = ring(1e12, 0.0) + np.random.default_rng(5).normal(0.0, 1e-3, 121)
    with pytest.raises(MidtankError, match="has no Q"):
        ring_fit(x)


@pytest.mark.parametrize("samples", [np.full(121, 0.3), np.random.default_rng(3).normal(0.0, 1e-3, 121),
                                     0.1 * 0.9 ** np.arange(121)], ids=["constant", "noise", "no_ringing"])
def test_a_record_without_ringing_fails(samples):
    with pytest.raises(MidtankError):
        ring_fit(samples)


def test_a_sample_that_is_not_finite_fails():
    x = ring(123, 0.0)
    x[40] = np.nan
    with pytest.raises(MidtankError, match="finite"):
        ring_fit(x)


# WRDATA FILES
def test_samples_are_read_from_the_second_column(tmp_path):
    path = tmp_path / "ring.data"
    path.write_text(" 0.0e+00  1.5e-01  0.0e+00  2.0e-02 \n 5.0e-08 -1.0e-02  5.0e-08  3.0e-02 \n")
    assert list(read_samples(path)) == [0.15, -0.01]
    assert list(read_samples(path, 3)) == [0.02, 0.03]


def test_a_column_is_read_by_its_name(tmp_path):
    path = tmp_path / "ring.data"
    path.write_text(" time ring time ring1\n 0.0e+00  1.5e-01  0.0e+00  2.0e-02 \n")
    assert list(read_samples(path, "ring1")) == [0.02]
    with pytest.raises(MidtankError, match="no column named 'out'"):
        read_samples(path, "out")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(MidtankError, match="absent.data"):
        read_samples(tmp_path / "absent.data")


def test_an_empty_file_fails(tmp_path):
    path = tmp_path / "empty.data"
    path.write_text("\n \n")
    with pytest.raises(MidtankError, match="empty.data holds no samples"):
        read_samples(path)


def test_a_field_that_is_not_a_number_fails():
    with pytest.raises(MidtankError, match="ring_garbled.data: line 3 has a field that is not a number"):
        read_samples(CASES / "ring_garbled.data")


def test_a_ragged_row_fails():
    with pytest.raises(MidtankError, match="ring_ragged.data: line 3 has 1 fields"):
        read_samples(CASES / "ring_ragged.data")


def test_a_column_past_the_last_fails(tmp_path):
    path = tmp_path / "ring.data"
    path.write_text(" 0.0e+00  1.5e-01\n")
    with pytest.raises(MidtankError, match="ring.data has 2 columns"):
        read_samples(path, 2)


def test_a_growing_ring_gives_its_f0_and_a_negative_q_when_asked():
    # r = 1.0036 a sample at 1.93% above fs/4, as the clock_order copy rang: Q = theta / (2 ln(1/r)) < 0.
    theta = math.pi / 2 * 1.0193
    n = np.arange(30)
    fit = ring_fit(0.003 + 0.3 * 1.0036 ** n * np.cos(theta * n + 0.3), growing=True)
    assert fit.f0_error_pct == pytest.approx(1.93, abs=1e-3)
    assert fit.q == pytest.approx(theta / (2 * math.log(1 / 1.0036)), rel=0.01)
    assert fit.q < 0


# TWO-STATE RECURSION
def outputs(q, f0_error_pct, count=10, offsets=(3e-3, -3e-3), rate=None):
    """Both integrator outputs of a resonator with the given poles, once a period; rate sets r directly."""
    theta = math.pi / 2 * (1 + f0_error_pct / 100)
    r = rate if rate is not None else math.exp(-theta / (2 * q))
    n = np.arange(count)
    return (offsets[0] + 0.14 * r ** n * np.cos(theta * n + 1.2),
            offsets[1] + 0.2 * r ** n * np.cos(theta * n + 0.3))


@pytest.mark.parametrize("offsets", [(0.0, 0.0), (3e-3, -3e-3)])
@pytest.mark.parametrize("q, f0_error_pct", [(20, 0.4), (300, -0.15), (300, -1.48)])
def test_recursion_recovers_known_poles(q, f0_error_pct, offsets):
    fit = recursion_fit(*outputs(q, f0_error_pct, offsets=offsets))
    assert fit.q == pytest.approx(q, rel=0.01)
    assert fit.f0_error_pct == pytest.approx(f0_error_pct, abs=0.01)
    assert fit.f0 == pytest.approx(5e6 * (1 + f0_error_pct / 100), rel=1e-4)


def test_recursion_gives_a_growing_ring_a_negative_q():
    # r = 1.0018 a sample at -1.48%: Q = theta / (2 ln(1/r)) = -430, as the extracted resonator rang at tt.
    fit = recursion_fit(*outputs(0, -1.48, rate=1.0018))
    theta = math.pi / 2 * (1 - 0.0148)
    assert fit.q == pytest.approx(theta / (2 * math.log(1 / 1.0018)), rel=1e-3)
    assert fit.q == pytest.approx(-430, rel=0.01)
    assert fit.r > 1


def test_recursion_against_the_long_form_on_one_ring():
    # The same decaying ring read both ways: the recursion's 10 samples against the sinusoid's 121.
    one, two = outputs(123, -0.8, count=121)
    short, long = recursion_fit(one[:10], two[:10]), ring_fit(two)
    assert short.q == pytest.approx(long.q, rel=1e-3)
    assert short.f0_error_pct == pytest.approx(long.f0_error_pct, abs=1e-3)


def test_the_fewest_states_pass_and_one_fewer_fails():
    assert MIN_STATES == 6
    fit = recursion_fit(*outputs(300, -0.15, count=6))
    assert fit.samples == 6
    assert fit.q == pytest.approx(300, rel=0.01)
    with pytest.raises(MidtankError, match="5 samples of each output"):
        recursion_fit(*outputs(300, -0.15, count=5))


@pytest.mark.parametrize("pair", [(np.full(10, 0.3), np.full(10, -0.2)),
                                  (0.1 * 0.9 ** np.arange(10), 0.05 * 0.8 ** np.arange(10))],
                         ids=["constant", "no_ringing"])
def test_outputs_that_do_not_ring_fail(pair):
    with pytest.raises(MidtankError):
        recursion_fit(*pair)


def test_a_decay_within_the_noise_fails():
    rng = np.random.default_rng(5)
    one, two = outputs(1e9, 0.0)
    with pytest.raises(MidtankError, match="not resolved"):
        recursion_fit(one + rng.normal(0, 1e-3, 10), two + rng.normal(0, 1e-3, 10))


def test_outputs_of_unequal_length_or_not_finite_fail():
    one, two = outputs(300, 0.0)
    with pytest.raises(MidtankError, match="same length"):
        recursion_fit(one, two[:-1])
    one[4] = np.inf
    with pytest.raises(MidtankError, match="finite"):
        recursion_fit(one, two)
