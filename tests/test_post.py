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

def _write_ring(path: Path, one, two, spacing=0.5 / FS):
    """A file as benches/ring.sp writes it: time and both differential outputs every half period from 0 ns,
    each output holding its sample n from 175 ns (integrator 1) or 200 ns (integrator 2) plus n periods."""
    rows = []
    for row in range(8 + 2 * len(two)):
        time = row * spacing
        held = [samples[max(0, min(len(samples) - 1, math.floor((time - first) * FS + 1e-6)))]
                for samples, first in ((one, post.RING_FIRST[0]), (two, post.RING_FIRST[1]))]
        rows.append((time, *held))
    path.write_text("".join(f" {t:.10e}  {a:.10e}  {b:.10e} \n" for t, a, b in rows))
    return path


def _ring(q: float, f0_error_pct: float, count=post.RING_STATES, offset=(0.003, -0.002), rate=1.0):
    """Both outputs of a resonator with the given poles, once a period; rate > 1 makes the ring grow."""
    theta = math.pi / 2 * (1 + f0_error_pct / 100)
    r = math.exp(-theta / (2 * q)) if rate == 1.0 else rate
    n = np.arange(count)
    return (offset[0] + 0.14 * r ** n * np.cos(theta * n + 1.2),
            offset[1] + 0.2 * r ** n * np.cos(theta * n + 0.3))


@pytest.mark.parametrize("q, f0_error_pct", [(20.0, 0.4), (300.0, -0.15), (1000.0, -1.48)])
def test_ring_figures_are_recovered(tmp_path, q, f0_error_pct):
    fit = post.ring(_write_ring(tmp_path / "ring.data", *_ring(q, f0_error_pct)), FS)
    assert fit.f0_error_pct == pytest.approx(f0_error_pct, abs=1e-4)
    assert fit.q == pytest.approx(q, rel=0.01)


def test_a_growing_ring_gives_its_f0_and_a_negative_q(tmp_path):
    # r = 1.0018 a sample, as the extracted resonator rang at tt: Q = theta / (2 ln(1/r)) = -437 at -1.48%.
    fit = post.ring(_write_ring(tmp_path / "ring.data", *_ring(0, -1.48, rate=1.0018)), FS)
    theta = math.pi / 2 * (1 - 0.0148)
    assert fit.f0_error_pct == pytest.approx(-1.48, abs=1e-4)
    assert fit.q == pytest.approx(theta / (2 * math.log(1 / 1.0018)), rel=1e-3)
    assert fit.q < 0


def test_ring_samples_are_taken_in_the_holds(tmp_path):
    one, two = _ring(300, 0.0)
    path = _write_ring(tmp_path / "ring.data", one, two)
    first, second = post.ring_samples(path, FS, count=post.RING_STATES)
    assert list(first) == pytest.approx(list(one))
    assert list(second) == pytest.approx(list(two))


def test_ring_with_a_sample_fewer_fails(tmp_path):
    one, two = _ring(500, 0)
    path = _write_ring(tmp_path / "ring.data", one[:-1], two[:-1])
    with pytest.raises(MidtankError, match=f"{post.RING_STATES - 1} samples of each output"):
        post.ring(path, FS)


def test_ring_deck_writes_the_samples_the_fit_reads():
    """benches/ring.sp writes every half period and stops at integrator 2's last sample."""
    deck = (ROOT / "benches" / "ring.sp").read_text()
    found = re.search(r"^tran (\d+)n (\d+)n(?: 0 [\d.]+n)?$", deck, re.MULTILINE)
    assert found, "benches/ring.sp: no tran line"
    step, stop = (int(group) * 1e-9 for group in found.groups())
    assert step == pytest.approx(0.5 / FS)
    assert stop == pytest.approx(post.RING_FIRST[1] + (post.RING_STATES - 1) / FS)


def test_ring_samples_off_the_period_fail(tmp_path):
    path = _write_ring(tmp_path / "ring.data", *_ring(500, 0), spacing=0.505 / FS)
    with pytest.raises(MidtankError, match="not sampled once a period"):
        post.ring(path, FS)


def test_missing_ring_data_fails(tmp_path):
    with pytest.raises(MidtankError, match="cannot read"):
        post.ring(tmp_path / "ring.data", FS)


def test_garbled_ring_data_fails():
    with pytest.raises(MidtankError, match="not a number"):
        post.ring(ROOT / "tests" / "cases" / "ring_garbled.data", FS)


def test_the_long_form_reads_integrator_2(tmp_path):
    one, two = _ring(300, -0.15, count=40)
    fit = post.ring_long(_write_ring(tmp_path / "ring.data", one, two), FS)
    assert fit.q == pytest.approx(300, rel=0.01)
    assert fit.f0_error_pct == pytest.approx(-0.15, abs=1e-3)


# START-UP

def _startup(path: Path, changes: dict) -> Path:
    names = post.STARTUP_COMMON + post.STARTUP_DIFFERENTIAL
    path.write_text("".join(f"{name}_start = 0.9\n{name}_end = {0.9 + changes.get(name, 0.0)!r}\n" for name in names))
    return path


@pytest.mark.parametrize("name, limit", [("cm1", post.STARTUP_COMMON_LIMIT), ("vcmi", post.STARTUP_COMMON_LIMIT),
                                         ("two", post.STARTUP_DIFFERENTIAL_LIMIT)])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_change_just_past_the_limit_fails(tmp_path, name, limit, sign):
    changes = post.startup_changes(_startup(tmp_path / "startup.values", {name: sign * 1.01 * limit}))
    with pytest.raises(MidtankError, match=f"{name} changed by"):
        post.check_startup(changes)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_change_just_inside_the_limit_passes(tmp_path, sign):
    changes = {"out1_cm": sign * 0.99 * post.STARTUP_COMMON_LIMIT, "one": sign * 0.5 * post.STARTUP_DIFFERENTIAL_LIMIT}
    name, change = post.check_startup(post.startup_changes(_startup(tmp_path / "startup.values", changes)))
    assert (name, change) == ("out1_cm", pytest.approx(sign * 0.99 * post.STARTUP_COMMON_LIMIT, rel=1e-6))


def test_a_bench_that_takes_any_differential_start_holds_the_common_mode_alone(tmp_path):
    changes = {"two": 3 * post.STARTUP_DIFFERENTIAL_LIMIT, "cm2": 0.3 * post.STARTUP_COMMON_LIMIT}
    found = post.startup_changes(_startup(tmp_path / "startup.values", changes))
    assert post.check_startup(found, differential=None) == ("cm2", pytest.approx(0.3 * post.STARTUP_COMMON_LIMIT))
    with pytest.raises(MidtankError, match="two changed by"):
        post.check_startup(found)


@pytest.mark.parametrize("order", [("out2_cm", "vg1_cm"), ("vg1_cm", "out2_cm")])
def test_the_largest_change_is_reported_in_either_order(tmp_path, order):
    changes = {order[0]: 0.2 * post.STARTUP_COMMON_LIMIT, order[1]: -0.5 * post.STARTUP_COMMON_LIMIT}
    name, change = post.check_startup(post.startup_changes(_startup(tmp_path / "startup.values", changes)))
    assert (name, change) == (order[1], pytest.approx(-0.5 * post.STARTUP_COMMON_LIMIT))


def test_missing_or_garbled_start_up_values_fail(tmp_path):
    with pytest.raises(MidtankError, match="cannot read"):
        post.startup_changes(tmp_path / "startup.values")
    path = _startup(tmp_path / "startup.values", {})
    path.write_text(path.read_text().replace("cm2_end = 0.9", "cm2_end = O.9"))
    with pytest.raises(MidtankError, match="not a number"):
        post.startup_changes(path)
    path = _startup(tmp_path / "startup.values", {})
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("vcmi_end")))
    with pytest.raises(MidtankError, match="no value for vcmi_end"):
        post.startup_changes(path)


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
    _startup(tmp_path / "startup.values", {"cm2": 1e-5})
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


# POST SCRIPTS OF THE RING AND SUPPLY BENCHES

def _script(name: str, folder: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(ROOT / "benches" / name)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_ring_script_prints_f0_and_q(tmp_path):
    _write_ring(tmp_path / "ring.data", *_ring(300.0, -0.15))
    _startup(tmp_path / "startup.values", {"two": 3 * post.STARTUP_DIFFERENTIAL_LIMIT})
    result = _script("ring_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "f0_error_pct = -0.1500\n" in result.stdout
    assert "q = 300.00\n" in result.stdout


def test_ring_script_fails_on_a_common_mode_that_still_moves(tmp_path):
    _write_ring(tmp_path / "ring.data", *_ring(300.0, -0.15))
    _startup(tmp_path / "startup.values", {"vcmi": -1.5 * post.STARTUP_COMMON_LIMIT})
    result = _script("ring_post.py", tmp_path)
    assert result.returncode != 0
    assert "vcmi changed by" in result.stderr
    assert "f0_error_pct" not in result.stdout


@pytest.mark.parametrize("change, passes", [(0.9, True), (1.1, False)])
def test_startup_script_holds_the_common_mode(tmp_path, change, passes):
    _startup(tmp_path / "startup.values", {"out2_cm": change * post.STARTUP_COMMON_LIMIT})
    result = _script("startup_post.py", tmp_path)
    assert (result.returncode == 0) == passes, result.stderr


def test_startup_script_fails_without_data(tmp_path):
    result = _script("startup_post.py", tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_the_start_up_report_holds_the_differential_only_where_asked(tmp_path):
    path = _startup(tmp_path / "startup.values", {"one": 2 * post.STARTUP_DIFFERENTIAL_LIMIT, "vcmi": 1e-4})
    line = post.startup_report(path, differential=None)
    assert line.startswith("start-up: largest checked change vcmi 0.1000 mV")
    assert f"differential outputs {2 * post.STARTUP_DIFFERENTIAL_LIMIT * 1e3:.4f} mV" in line
    with pytest.raises(MidtankError, match="one changed by"):
        post.startup_report(path)
