import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from midtank import design, spice
from midtank.errors import MidtankError
from midtank.measure import recursion_fit

DECK = Path(__file__).resolve().parent / "cases" / "drawn_resonator.sp"
# the deck's phases: the driven plate moves at 0.9 ns and the top switch opens at 24.5 ns
AVAILABLE = 23.6e-9
HOLD = 50e-9 - AVAILABLE
FIRST_PERIOD = 3  # the kick has reached both integrators and the fast modes have gone
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
F0_POINTS = 0.05
Q_BAND = 0.10


def deck_params() -> dict[str, float]:
    found = {}
    for name, text in re.findall(r"^\.param (\w+) = (\S+)$", DECK.read_text(), flags=re.MULTILINE):
        scale = SUFFIXES.get(text[-1].lower(), 1.0)
        found[name] = float(text[:-1] if text[-1].lower() in SUFFIXES else text) * scale
    return found


def loop(params: dict[str, float]) -> design.Loop:
    # the top switch onto the virtual ground carries the difference of the two top-plate paths as its wire
    onto_ground = params["rground"] - params["rreset"]
    return design.Loop(
        params["c1"], params["c2"], params["cin"], params["cb"], params["ca"], (params["cload1"], params["cload2"]),
        params["cota"], (params["cvg1"], params["cvg2"]), (params["ctop1"], params["ctop2"]),
        din=params["cdin"], dfb=params["cdfb"], da=params["cda"],
        r_top=params["rreset"], r_vcm=params["rvcm"], r_input=params["rsignal"], r_output=params["rsignal"],
        wire={"top1": onto_ground, "top2": onto_ground})


def model(params: dict[str, float], gm: float, transfers=None) -> design.Resonance:
    amplifier = design.Amplifier(gm, 1.0, math.inf)
    drawn = loop(params)
    if transfers is None:
        return design.loop_resonance(drawn, (amplifier, amplifier), (params["gain"],) * 2, AVAILABLE, HOLD)[0]
    (s1, s2), held = drawn.shares
    return design.resonance(drawn.ca / drawn.c2, drawn.cb / drawn.c1, params["gain"], s1, s2, transfers, held)


def missing(params: dict[str, float], gm: float) -> float:
    first = loop(params).integrators()[0]
    return design.transfer(first, design.Amplifier(gm, 1.0, math.inf), AVAILABLE, HOLD).missing


def gm_for(params: dict[str, float], target: float) -> float:
    """The gm at which integrator 1 leaves the target part of its transfer missing at the phase end."""
    low, high = 1e-5, 1e-1
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if missing(params, middle) > target else (low, middle)
    return high


def simulate(folder: Path, params: dict[str, float], gm: float) -> design.Resonance:
    text, count = re.subn(r"^\.param gm = .*$", f".param gm = {gm:.9g}", DECK.read_text(), flags=re.MULTILINE)
    if count != 1:
        raise MidtankError(f"the drawn resonator deck has {count} '.param gm' lines, not one")
    spice.run(text, folder, "drawn")
    data = np.loadtxt(folder / "ring.data")
    # integrator 1 ends its hold at whole periods and integrator 2 half a period later
    first, second = data[0::2, 1][FIRST_PERIOD:], data[1::2, 3][FIRST_PERIOD:]
    count = min(len(first), len(second))
    fit = recursion_fit(first[:count], second[:count])
    return design.Resonance(fit.theta, fit.r)


@pytest.fixture(scope="module")
def params():
    return deck_params()


def test_the_deck_parameters_read_back(params):
    assert params["c1"] == pytest.approx(190.6e-15)
    assert params["rground"] == 582
    assert params["gm"] == pytest.approx(1.4e-3)


def test_settled_loop_against_ngspice(tmp_path, params):
    # a gm so large that nothing is missing: finite gain alone, with the virtual ground's kept charge
    measured = simulate(tmp_path, params, 20e-3)
    predicted = model(params, 20e-3)
    assert measured.f0_error_pct == pytest.approx(predicted.f0_error_pct, abs=0.01)
    assert measured.q == pytest.approx(predicted.q, rel=0.02)


@pytest.mark.parametrize("target", [1e-3, 1e-2, 5e-2])
def test_incomplete_settling_against_ngspice(tmp_path, params, target):
    gm = gm_for(params, target)
    assert missing(params, gm) == pytest.approx(target, rel=1e-3)
    measured = simulate(tmp_path, params, gm)
    predicted = model(params, gm)
    print(f"\nmissing {target:.1%} at gm {gm * 1e3:.3f} mS: f0 {measured.f0_error_pct:+.4f}% against "
          f"{predicted.f0_error_pct:+.4f}%, Q {measured.q:.1f} against {predicted.q:.1f}")
    assert abs(measured.f0_error_pct - predicted.f0_error_pct) <= F0_POINTS
    assert (measured.q > 0) == (predicted.q > 0)
    assert abs(measured.q / predicted.q - 1) <= Q_BAND


def test_the_check_fails_if_every_missing_part_came_late(tmp_path, params):
    # At 1% missing, taking all of it as late (as 10 Ohm switches would) puts Q far outside the band.
    gm = gm_for(params, 1e-2)
    amplifier = design.Amplifier(gm, 1.0, math.inf)
    transfers = [design.transfer(integrator, amplifier, AVAILABLE, HOLD) for integrator in loop(params).integrators()]
    all_late = tuple(dataclasses.replace(part, late=part.missing) for part in transfers)
    measured = simulate(tmp_path, params, gm)
    assert abs(measured.q / model(params, gm, all_late).q - 1) > 3 * Q_BAND
