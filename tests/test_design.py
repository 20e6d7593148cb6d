import dataclasses
import math
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from midtank import design, spice
from midtank.errors import MidtankError

ROOT = Path(__file__).resolve().parents[1]
KT85 = design.BOLTZMANN * design.kelvin(85)


# RESONANCE

def test_finite_gain_hand_check():
    # b = 1, a1 = a2 = sqrt(2), A = 300: 0.82% low and Q = 123
    root = math.sqrt(2)
    result = design.resonance(root, root, 300, 1 + root, root)
    assert result.f0_error_pct == pytest.approx(-0.82, abs=0.005)
    assert result.q == pytest.approx(123, abs=0.5)


def test_ideal_integrators_ring_at_fs_over_4():
    result = design.resonance(2, 1, math.inf, 2, 2)
    assert result.f0_error_pct == pytest.approx(0, abs=1e-9)
    assert result.q == math.inf


def test_more_gain_more_q():
    root = math.sqrt(2)
    low, high = (design.resonance(root, root, gain, 1 + root, root) for gain in (300, 3000))
    assert high.q > 9 * low.q
    assert abs(high.f0_error_pct) < abs(low.f0_error_pct) / 9


def test_gain_of_each_integrator_counts():
    root = math.sqrt(2)
    first = design.resonance(root, root, (300, 3000), 1 + root, root)
    second = design.resonance(root, root, (3000, 300), 1 + root, root)
    assert first.q != pytest.approx(second.q, rel=1e-3)
    with pytest.raises(MidtankError):
        design.resonance(root, root, (300, -1), 1 + root, root)


def test_product_error_moves_f0_by_0_64():
    assert design.f0_shift_pct(0.01) == pytest.approx(0.64, abs=0.005)
    # one more unit in Cb of 63 units moves f0 by about 1%
    one_more = design.resonance(1, 2 * 64 / 63, math.inf, 1, 1)
    assert one_more.f0_error_pct == pytest.approx(100 / 63 * 0.637, rel=0.02)


def test_criterion():
    assert design.q_criterion(5e6, 1e6) == pytest.approx(8.660, abs=1e-3)


def test_settled_transfers_leave_the_finite_gain_poles():
    # z^2 - (p1 + p2 - g1 g2 a1 a2) z + p1 p2, as the architecture writes it, against the state matrix
    root = math.sqrt(2)
    (p1, p2), (g1, g2) = design._leaks(300, 1 + root, root)
    roots = np.roots([1, -(p1 + p2 - g1 * g2 * 2), p1 * p2])
    upper = roots[np.argmax(roots.imag)]
    result = design.resonance(root, root, 300, 1 + root, root, (design.SETTLED, design.SETTLED))
    assert result.radius == pytest.approx(abs(upper), abs=1e-12)
    assert result.theta == pytest.approx(np.angle(upper), abs=1e-12)


def test_late_part_from_integrator_1_to_2_hand_check():
    # (1 + 2e) w^2 - 2e w + 1 in w = 1/z: the z roots have the product 1 + 2e
    late = design.Transfer(missing=0.01, missing_next=0.01, late=0.01)
    result = design.resonance(2, 1, math.inf, 2, 1, (late, design.SETTLED))
    assert result.radius == pytest.approx(math.sqrt(1.02), abs=1e-12)
    assert result.q == pytest.approx(result.theta / (2 * math.log(1 / math.sqrt(1.02))), rel=1e-9)
    assert result.q == pytest.approx(-78.8, abs=0.05)


def test_a_lost_part_is_a_gain_error():
    lost = design.Transfer(missing=0.01, missing_next=0.01, late=0.0)
    result = design.resonance(2, 1, math.inf, 2, 1, (lost, design.SETTLED))
    assert result.radius == 1.0
    assert result.q == math.inf
    assert result.f0_error_pct == pytest.approx(-0.64, abs=0.005)
    assert result.f0_error_pct == pytest.approx(design.f0_shift_pct(-0.01), abs=1e-9)


@pytest.mark.parametrize("scale, grows", [(0.95, False), (1.05, True)])
def test_late_part_against_the_finite_gain_damping(scale, grows):
    # a ring decays while the late part is under the damping of finite gain a sample and grows past it
    settled = design.resonance(2, 1, 1000, 2, 1)
    damping = math.log(1 / settled.radius)
    part = scale * damping
    result = design.resonance(2, 1, 1000, 2, 1, (design.Transfer(part, part, part), design.SETTLED))
    assert (result.radius > 1) is grows
    assert (result.q < 0) is grows


# RATIOS

def test_ratios_have_an_exact_product_of_two():
    found = design.ratios(12)
    assert all(ratio.a1 * ratio.a2 == 2 for ratio in found)
    assert design.Ratio(7, 5, 10, 7, 7) in found
    assert [ratio.units for ratio in found] == sorted(ratio.units for ratio in found)
    assert found[0].units == 6
    assert design.Ratio(7, 5, 10, 7, 7).a1 == Fraction(7, 5)


# SETTLING

INTEGRATOR = design.Integrator(200e-15, 480e-15, 70e-15, 0.0, 450e-15)
LINEAR = design.Amplifier(0.9e-3, 1.0, math.inf)


def test_single_pole_hand_check():
    # One pole of tau = C_Leff/(beta gm), from an output that first steps the wrong way by the
    # feedthrough of C1: vg(0+) = Q/(750 - 200^2/650 fF), out(0+) = vg(0+) 200/650 against -Q/200 fF.
    tau = INTEGRATOR.c_effective / (INTEGRATOR.beta * LINEAR.gm)
    feedthrough = 200 / 650 / (750 - 200**2 / 650) * 200
    result = design.settling(INTEGRATOR, LINEAR, 0.4, 5 * tau)
    assert result.tau == pytest.approx(tau)
    assert result.error == pytest.approx((1 + feedthrough) * math.exp(-5), rel=1e-3)


def test_slewing_adds_its_time():
    amplifier = design.Amplifier(0.9e-3, 90e-6, 0.05, math.inf)
    result = design.settling(INTEGRATOR, amplifier, 0.4, 22e-9)
    beta, load = INTEGRATOR.beta, INTEGRATOR.c_effective
    expected = (beta * 0.4 - 0.05) / beta / (90e-6 / load)
    assert result.slew_time == pytest.approx(expected)
    linear_only = design.settling(INTEGRATOR, LINEAR, 0.4, 22e-9 - expected)
    assert result.error == pytest.approx(linear_only.error * 0.05 / (beta * 0.4), rel=1e-6)


def test_a_step_just_inside_the_linear_range_does_not_slew():
    kick = INTEGRATOR.beta * 0.4
    amplifier = design.Amplifier(0.9e-3, 90e-6, kick * 1.001, math.inf)
    assert design.settling(INTEGRATOR, amplifier, 0.4, 22e-9).slew_time == 0
    amplifier = design.Amplifier(0.9e-3, 90e-6, kick * 0.999, math.inf)
    assert design.settling(INTEGRATOR, amplifier, 0.4, 22e-9).slew_time > 0


def test_with_ideal_switches_the_late_part_is_what_the_virtual_ground_holds():
    # At the phase end the missing charge sits on the virtual ground's island; when the switch opens,
    # Cs takes its share away and only that of Cp and C1 reaches the output in the hold:
    # late / missing = (70 + 200) / (70 + 200 + 480) fF.
    tau = INTEGRATOR.c_effective / (INTEGRATOR.beta * LINEAR.gm)
    part = design.transfer(INTEGRATOR, LINEAR, 5 * tau, 40 * tau)
    assert part.late == pytest.approx(part.missing * 270 / 750, rel=1e-5)
    assert part.lost == pytest.approx(part.missing * 480 / 750, rel=1e-5)


def test_behind_a_slow_switch_the_missing_part_is_lost():
    # An OTA far faster than the switch: the charge left on Cs behind 2 kOhm at 5 RC is exp(-5) of it,
    # and none of it comes back in the hold.
    integrator = dataclasses.replace(INTEGRATOR, r_switch=2e3)
    fast = design.Amplifier(10.0, 1.0, math.inf)
    part = design.transfer(integrator, fast, 5 * 2e3 * 480e-15, 1e-9)
    assert part.missing == pytest.approx(math.exp(-5), rel=1e-3)
    assert abs(part.late) < 1e-6


def test_an_empty_next_capacitor_charges_through_its_switches():
    # With a fast OTA the output is stiff, so the next stage's capacitor, empty at the start, still lacks
    # exp(-t / (R C)) of the output's starting value at the end.
    integrator = dataclasses.replace(INTEGRATOR, c_next=280e-15, r_next=8e3)
    fast = design.Amplifier(10.0, 1.0, math.inf)
    part = design.transfer(integrator, fast, 3 * 8e3 * 280e-15, 1e-9)
    assert part.behind == pytest.approx(math.exp(-3), rel=1e-3)
    assert abs(part.shift) < 1e-5


def test_a_phase_that_never_starts_fails():
    with pytest.raises(MidtankError):
        design.transfer(INTEGRATOR, LINEAR, 0.0, 1e-9)


def test_settling_that_never_ends_fails():
    with pytest.raises(MidtankError, match="does not settle"):
        design.settling_time(INTEGRATOR, design.Amplifier(1e-9, 1.0, math.inf), 0.4, 1e-3, longest=1e-6)


def _simulated_settling(folder: Path, switch: str) -> float:
    text = (ROOT / "tests" / "cases" / "one_integrator.sp").read_text().replace(".param rswitch = 20k", f".param rswitch = {switch}")
    spice.run(text, folder)
    data = np.loadtxt(folder / "integrator.txt")
    time, output = data[:, 0], data[:, 1]
    error = np.abs(output - output[-1]) / abs(output[-1] - output[0])
    outside = np.nonzero(error > 1e-3)[0]
    return float(time[outside[-1] + 1])


@pytest.mark.parametrize("switch, resistance", [("1", 1.0), ("20k", 20e3)])
def test_settling_time_against_one_integrator_in_ngspice(tmp_path, switch, resistance):
    predicted = design.settling_time(dataclasses.replace(INTEGRATOR, r_switch=resistance), LINEAR, 0.4, 1e-3)
    simulated = _simulated_settling(tmp_path, switch)
    assert predicted == pytest.approx(simulated, rel=0.03)


NEXT_STAGE = """Rnext out next {rnext}
Cnext next 0 {cnext} ic=0
"""


def test_next_capacitor_behind_its_switches_against_ngspice(tmp_path):
    # 280 fF of the next stage behind 8 kOhm: both the output and the far plate against ngspice
    text = (ROOT / "tests" / "cases" / "one_integrator.sp").read_text()
    text = text.replace(".param cout = 450f", ".param cout = 170f\n.param rnext = 8k\n.param cnext = 280f")
    text = text.replace("Cout out 0 {cout} ic=0\n", "Cout out 0 {cout} ic=0\n" + NEXT_STAGE)
    text = text.replace("wrdata integrator.txt v(out)", "wrdata integrator.txt v(out) v(next)")
    spice.run(text, tmp_path)
    data = np.loadtxt(tmp_path / "integrator.txt")
    time, output, far = data[:, 0], data[:, 1], data[:, 3]
    integrator = dataclasses.replace(INTEGRATOR, c_load=170e-15, c_next=280e-15, r_next=8e3, r_switch=20e3)
    for moment in (20e-9, 40e-9):
        at = int(np.argmin(np.abs(time - moment)))
        step = abs(output[-1] - output[0])
        predicted = design.settling(integrator, LINEAR, 0.4, time[at])
        assert predicted.error == pytest.approx(abs(output[at] - output[-1]) / step, rel=0.05)
        assert predicted.error_next == pytest.approx(abs(far[at] - output[-1]) / step, rel=0.05)
    assert predicted.error_next > predicted.error


def test_the_switch_slows_settling_by_its_rc():
    fast = design.settling_time(INTEGRATOR, LINEAR, 0.4, 1e-3)
    slow = design.settling_time(dataclasses.replace(INTEGRATOR, r_switch=20e3), LINEAR, 0.4, 1e-3)
    assert slow > 4 * fast


# NOISE

def _inputs(**changes) -> design.NoiseInputs:
    base = dict(c1=200e-15, cin=200e-15, cb=280e-15, c2=200e-15, ca=280e-15, cp1=70e-15, cp2=70e-15,
                ota1=1e-16, tau1=2e-9, ota2=1e-16, tau2=2e-9)
    base.update(changes)
    return design.NoiseInputs(**base)


def test_input_capacitor_for_300_nv_at_85_c():
    cin = 8 * KT85 / (20e6 * 300e-9**2)
    assert cin == pytest.approx(21.98e-15, rel=1e-3)
    parts = design.noise(_inputs(cin=cin, c1=cin), 20e6, 85)
    assert math.sqrt(parts["Cin"]) == pytest.approx(300e-9, rel=1e-9)


def test_each_source_through_its_own_transfer():
    parts = design.noise(_inputs(), 20e6, 85)
    assert parts["Cb"] == pytest.approx(8 * KT85 * 280e-15 / (200e-15**2 * 20e6))
    assert parts["Ca"] == pytest.approx(2 * 8 * KT85 / (280e-15 * 20e6))  # sqrt(2)/b with b = 1
    assert parts["OTA1"] == pytest.approx(2 * 1e-16 / 8e-9 / 20e6 * (750 / 200) ** 2)
    assert parts["OTA2"] == pytest.approx(2 * 1e-16 / 8e-9 / 20e6 * (550 / 280) ** 2 * 2)
    assert parts["total"] == pytest.approx(sum(value for key, value in parts.items() if key != "total"))


def test_ca_is_referred_through_b_not_a1():
    half = design.noise(_inputs(cin=100e-15), 20e6, 85)
    assert half["Ca"] == pytest.approx(4 * design.noise(_inputs(), 20e6, 85)["Ca"])


def test_flicker_at_f0_is_not_folded():
    white = design.noise(_inputs(), 20e6, 85)["OTA1"]
    with_flicker = design.noise(_inputs(flicker1=1e-16), 20e6, 85)["OTA1"]
    assert with_flicker - white == pytest.approx(1e-16 * (750 / 200) ** 2)
