import re
import resource
from dataclasses import dataclass
from pathlib import Path

import pytest

from midtank import design, spice
from midtank.errors import MidtankError
from midtank.measure import ring_fit, read_samples

DECK = Path(__file__).resolve().parent / "cases" / "ideal_resonator.sp"
C1 = C2 = CIN = 1e-12
CA = CB = 1.41421e-12
FAULT_UNITS = 10  # Cb drawn as this many units; the fault adds one
RING_START = 2  # first whole period at which the kick has reached integrator 2


def predicted(gain: float, cb: float = CB) -> design.Resonance:
    return design.resonance(CA / C2, cb / C1, gain, (CIN + cb) / C1, CA / C2)


# BENCH
def with_params(text: str, **values: float) -> str:
    for name, value in values.items():
        text, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value:.6g}", text, flags=re.MULTILINE)
        if count != 1:
            raise MidtankError(f"the ring deck has {count} '.param {name}' lines, not one")
    return text


@dataclass(frozen=True)
class Ring:
    f0_error_pct: float
    q: float
    cpu_seconds: float


@pytest.fixture(scope="module")
def ring(tmp_path_factory):
    runs = {}

    def run(gain: float, cb: float = CB) -> Ring:
        key = (gain, cb)
        if key not in runs:
            name = f"ring_a{gain:g}_cb{cb * 1e15:.0f}f"
            folder = tmp_path_factory.mktemp(name)
            deck = with_params(DECK.read_text(), gain=gain, cb=cb)
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            spice.run(deck, folder, name)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
            samples = read_samples(folder / "ring.data")
            fit = ring_fit(samples[RING_START:], fs=20e6)
            runs[key] = Ring(fit.f0_error_pct, fit.q, cpu)
            print(f"\n{name}: f0 {fit.f0_error_pct:+.4f}%, Q {fit.q:.2f}, {fit.kept} samples, "
                  f"residual {fit.residual:.2e} V, ngspice {cpu:.2f} s CPU")
        return runs[key]

    return run


# CHECKS
def test_hand_check_of_the_equations():
    expected = predicted(300)
    assert expected.f0_error_pct == pytest.approx(-0.82, abs=0.005)
    assert expected.q == pytest.approx(123, abs=0.5)


@pytest.mark.parametrize("gain", [300, 3000])
def test_ring_matches_the_equations(ring, gain):
    measured = ring(gain)
    expected = predicted(gain)
    assert measured.f0_error_pct == pytest.approx(expected.f0_error_pct, abs=0.1)
    assert measured.q == pytest.approx(expected.q, rel=0.1)


def test_extra_feedback_unit_shifts_f0_as_the_equations_say(ring):
    fault = CB * (1 + 1 / FAULT_UNITS)
    simulated = ring(300, fault).f0_error_pct - ring(300).f0_error_pct
    equation = predicted(300, fault).f0_error_pct - predicted(300).f0_error_pct
    assert equation == pytest.approx(64 / FAULT_UNITS, rel=0.1)
    assert simulated == pytest.approx(equation, abs=0.1)
