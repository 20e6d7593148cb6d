import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from midtank import post
from midtank.errors import MidtankError

ROOT = Path(__file__).resolve().parents[1]
FS = 20e6


def _limit(row: str, key: str) -> float:
    limits = tomllib.loads((ROOT / "signoff" / "resonator.limits.toml").read_text())
    return next(spec[key] for spec in limits["spec"] if spec["name"] == row)


# RING

def _write_ring(path: Path, samples, first=post.RING_FIRST, spacing=1 / FS, lead=3):
    """A file as benches/ring.sp writes it: time, integrator 2 and integrator 1, one row a period."""
    rows = [(first - (lead - k) * spacing, 0.0, 0.0) for k in range(lead)]
    rows += [(first + k * spacing, value, 0.5 * value) for k, value in enumerate(samples)]
    path.write_text("".join(f" {t:.10e}  {a:.10e}  {b:.10e} \n" for t, a, b in rows))
    return path


def _ring(q: float, f0_error_pct: float, count=post.RING_SAMPLES, offset=0.003):
    theta = math.pi / 2 * (1 + f0_error_pct / 100)
    r = math.exp(-theta / (2 * q))
    n = np.arange(count)
    return offset + 0.2 * r ** n * np.cos(theta * n + 0.3)


@pytest.mark.parametrize("q, f0_error_pct", [(500.0, -0.15), (25.0, 0.4)])
def test_ring_figures_are_recovered(tmp_path, q, f0_error_pct):
    fit = post.ring(_write_ring(tmp_path / "ring.data", _ring(q, f0_error_pct)), FS)
    assert fit.f0_error_pct == pytest.approx(f0_error_pct, abs=1e-4)
    assert fit.q == pytest.approx(q, rel=0.01)


def test_ring_with_a_sample_fewer_fails(tmp_path):
    path = _write_ring(tmp_path / "ring.data", _ring(500, 0)[:-1])
    with pytest.raises(MidtankError, match=f"{post.RING_SAMPLES - 1} samples"):
        post.ring(path, FS)


def test_ring_deck_writes_the_samples_the_fit_reads():
    """benches/ring.sp stops at the last of post.RING_SAMPLES samples one period apart from 500 ns."""
    deck = (ROOT / "benches" / "ring.sp").read_text()
    found = re.search(r"let tstop = (\d+)n \+ (\d+) \* (\d+)n", deck)
    assert found, "benches/ring.sp: no tstop line"
    first, steps, period = (int(group) * 1e-9 for group in found.groups())
    assert first == pytest.approx(post.RING_FIRST)
    assert period == pytest.approx(1 / FS)
    assert round(steps * 1e9) + 1 == post.RING_SAMPLES


def test_ring_samples_off_the_period_fail(tmp_path):
    path = _write_ring(tmp_path / "ring.data", _ring(500, 0), spacing=1.01 / FS)
    with pytest.raises(MidtankError, match="one period apart"):
        post.ring(path, FS)


def test_missing_ring_data_fails(tmp_path):
    with pytest.raises(MidtankError, match="cannot read"):
        post.ring(tmp_path / "ring.data", FS)


def test_garbled_ring_data_fails():
    with pytest.raises(MidtankError, match="not a number"):
        post.ring(ROOT / "tests" / "cases" / "ring_garbled.data", FS)


# SETTLE

def _values(path: Path, first: post.Transfer, second: post.Transfer) -> Path:
    lines = []
    for stage, transfer in ((1, first), (2, second)):
        lines += [f"start{stage} = {transfer.start!r}", f"end{stage} = {transfer.end!r}", f"final{stage} = {transfer.final!r}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def _transfer(error: float, step: float = 0.45, start: float = -0.225) -> post.Transfer:
    final = start + step
    return post.Transfer(start, final - error * step, final)


def _settle(path: Path):
    return post.settle(path, post.SETTLE_STEP, post.SETTLE_LEAST, post.SETTLE_SWING)


def test_synthetic_settling_waveform_comes_back_within_one_percent(tmp_path):
    # Output of a single-pole integrator, v(t) = start + step (1 - exp(-t/tau)), read where the deck
    # reads it: at the end of the phase and at ten times that.
    tau, phase, start, step = 2.2e-9, 22e-9, -0.225, 0.45
    wave = lambda t: start + step * (1 - math.exp(-t / tau))
    known = (math.exp(-phase / tau) - math.exp(-10 * phase / tau)) / (1 - math.exp(-10 * phase / tau))
    transfer = post.Transfer(wave(0.0), wave(phase), wave(10 * phase))
    first, _ = _settle(_values(tmp_path / "settle.values", transfer, _transfer(1e-5)))
    assert first.error == pytest.approx(known, rel=0.01)
    assert first.error == pytest.approx(4.54e-5, rel=0.01)  # exp(-10), by hand


def test_errors_on_either_side_of_the_row(tmp_path):
    limit = _limit("settle1", "max")
    under, over = (_settle(_values(tmp_path / f"{error}.values", _transfer(error / 100), _transfer(1e-5)))[0]
                   for error in (0.09, 0.11))
    assert under.error * 100 == pytest.approx(0.09, rel=1e-9) and under.error * 100 <= limit
    assert over.error * 100 == pytest.approx(0.11, rel=1e-9) and over.error * 100 > limit


@pytest.mark.parametrize("errors, expected", [({"integrator 1": 3e-4, "integrator 2": 1e-5}, "integrator 1"),
                                              ({"integrator 1": 1e-5, "integrator 2": 3e-4}, "integrator 2")])
def test_the_greater_error_is_the_worst_in_both_orders(errors, expected):
    assert post.worst(errors) == (expected, 3e-4)
    assert post.worst(dict(reversed(list(errors.items())))) == (expected, 3e-4)


def test_no_errors_have_no_worst():
    with pytest.raises(MidtankError):
        post.worst({})


def test_near_zero_transfer_fails(tmp_path):
    # review row 10: a transfer of 1.3% of full scale divides feedthrough by almost nothing
    small = post.Transfer(-0.003, 0.00285, 0.003)
    with pytest.raises(MidtankError, match="under 20%"):
        _settle(_values(tmp_path / "settle.values", _transfer(1e-4), small))


def test_transfer_just_under_the_least_fails(tmp_path):
    with pytest.raises(MidtankError, match="under the 400 mV"):
        _settle(_values(tmp_path / "settle.values", _transfer(1e-4, step=0.399), _transfer(1e-4)))
    first, _ = _settle(_values(tmp_path / "settle.values", _transfer(1e-4, step=0.401), _transfer(1e-4)))
    assert first.step == pytest.approx(0.401)


def test_output_past_the_swing_fails(tmp_path):
    with pytest.raises(MidtankError, match="leaves the output swing"):
        _settle(_values(tmp_path / "settle.values", _transfer(1e-4, start=0.33), _transfer(1e-4)))


def test_missing_settle_values_fail(tmp_path):
    with pytest.raises(MidtankError, match="cannot read"):
        _settle(tmp_path / "settle.values")


@pytest.mark.parametrize("text, message", [
    ("start1 = 0.1\nend1 = 0.2\n", "no value for"),
    ("start1 = abc\n", "not a number"),
    ("start1 0.1\n", "not 'name = number'"),
    ("start1 = 0.1\nstart1 = 0.2\n", "written twice"),
    ("speed = 1\n", "does not write"),
    ("start1 = nan\n", "not finite"),
])
def test_garbled_settle_values_fail(tmp_path, text, message):
    path = tmp_path / "settle.values"
    path.write_text(text)
    with pytest.raises(MidtankError, match=message):
        _settle(path)


def test_settle_script_prints_both_figures(tmp_path):
    _values(tmp_path / "settle.values", _transfer(2e-4), _transfer(3e-5))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "settle_post.py")], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert "int1_error_pct = 0.02\n" in result.stdout
    assert "int2_error_pct = 0.003\n" in result.stdout
    assert "worst: integrator 1" in result.stdout


def test_settle_script_fails_without_data(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "settle_post.py")], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
