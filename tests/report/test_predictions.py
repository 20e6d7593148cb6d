"""The predictions of midtank size against the figures of the last `signoff run` (spec/values.csv).

Run by `make report` after signoff. Each comparison the model misses stays in as a listed miss
(MISSES), with what was found; none is dropped or given a wider band.
"""
import subprocess
from pathlib import Path

import pytest

from midtank import parasitics, predict
from midtank.errors import MidtankError
from midtank.spec import Spec

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "build" / "signoff" / "resonator"
DESIGN = ROOT / "views" / "if5m" / "design.toml"
TABLES = ROOT / "build" / "tables"
CORNERS = ("tt", "ss_hot", "ff_cold")
# Numerical floor of benches/settle.sp, %: with the ideal-element cell of tests/cases every value agreed to
# the seven digits that ngspice's measure keeps, 2e-8 V on a 450 mV transfer (resonator note, Benches).
FLOOR_PCT = 1e-5

VIEW = ROOT / "views" / "if5m" / "parasitics.toml"

# The model with the drawn parasitics of the view against the figures of the extracted resonator. The
# one-off runs that split each gap are in the resonator note (Prediction after extraction).
INJECTION = "the model has no charge injection of the switches"
SETTLING = ("the model reads 1.7 to 2.2 times low at every corner of the shielded layout (within x1.5 on the "
            "first layout, where the coupling between the sides was most of the error); the slow settling tail "
            "that the settle bench showed on the schematic is not in the model")
UNRESOLVED = ("at ff_cold the ring fit does not resolve the decay (ln r = -0.000168 +- 0.000062 a sample, within "
              "three standard errors of zero), so the bench gives no f0 or Q to hold against the model's -0.442% and "
              "Q 996")
MISSES = {
    "f0-ss_hot": "f0 reads -1.888% at ss_hot against -1.371% predicted, 0.52 point apart; what the model lacks "
                 "there is not traced",
    "f0-ff_cold": UNRESOLVED,
    "q-tt": f"{INJECTION}: the ring grows at tt as predicted, but Q reads -558 against -1232",
    "q-ff_cold": UNRESOLVED,
    "settle1-tt": f"{SETTLING}: integrator 1 ends 0.729% short at 439 mV against 0.396% predicted",
    "settle2-tt": f"{SETTLING}: integrator 2 ends 0.410% short at 431 mV against 0.228% predicted",
    "settle1-ss_hot": f"{SETTLING}: integrator 1 ends 1.504% short at 427 mV against 0.890% predicted",
    "settle2-ss_hot": f"{SETTLING}: integrator 2 ends 0.938% short at 409 mV against 0.541% predicted",
    "settle1-ff_cold": f"{SETTLING}: integrator 1 ends 0.319% short at 446 mV against 0.146% predicted",
    "settle2-ff_cold": f"{SETTLING}: integrator 2 ends 0.145% short at 444 mV against 0.080% predicted",
    "tail_halved": "the tail_halved fault runs q_corners, at a third of the CPU of settle1, so its copy has no settle "
                   "run to read",
    "kick": "after extraction f0 depends on the ring's amplitude: -0.87% at the 100 mV kick and -0.98% at 200 mV",
}


def _case(name: str, *values):
    reason = MISSES.get(name) or MISSES.get(name.split("-")[0])
    marks = [pytest.mark.xfail(reason=f"listed miss: {reason}", strict=False)] if reason else []
    return pytest.param(*values, id=name, marks=marks)


@pytest.fixture(scope="module")
def values():
    return predict.read_values(REPORT / "spec" / "values.csv")


SETTLE_ROWS = {"int1_error_pct": "settle1", "int1_transfer_mv": "settle1_transfer",
               "int2_error_pct": "settle2", "int2_transfer_mv": "settle2_transfer"}


def _settle(values, corner: str) -> dict[str, float]:
    """The settle bench's figures at a corner: signoff's rows where it recorded them, else what the bench
    printed in its run folder. signoff records none of the bench's rows when one corner gives no value, so
    the other corners' figures then stand only in their own folders."""
    try:
        return {name: predict.figure(values, row, corner) for name, row in SETTLE_ROWS.items()}
    except MidtankError:
        return _printed(REPORT / "spec" / "settle" / corner / "command.log", tuple(SETTLE_ROWS))


RING_ROWS = {"f0_error_pct": "f0_corners", "q": "q_corners"}


def _ring(values, corner: str) -> dict[str, float]:
    """The ring bench's f0 error and Q at a corner: signoff's rows where it recorded them, else what the bench
    printed in its run folder, as for the settle bench. A corner whose fit gives no figure fails here."""
    try:
        return {name: predict.figure(values, row, corner) for name, row in RING_ROWS.items()}
    except MidtankError:
        return _printed(REPORT / "spec" / "ring" / corner / "command.log", tuple(RING_ROWS))


@pytest.fixture(scope="module")
def predictions(values):
    """The model at each corner, each integrator at the transfer the settle bench gave it. Where that
    bench printed no transfer, the settling cases of the corner fail on the missing figure, and the other
    figures are predicted at the step of the specification."""
    spec = Spec()
    found = {}
    for corner in CORNERS:
        try:
            printed = _settle(values, corner)
            steps = tuple(printed[f"int{stage}_transfer_mv"] / 1e3 for stage in (1, 2))
        except AssertionError:
            steps = None
        found[corner] = (predict.predict(DESIGN, TABLES, corner, steps or (spec.settle_step,) * 2, spec, view=VIEW), steps)
    return found


def _model(predictions, corner: str, settling: bool = False):
    model, steps = predictions[corner]
    if settling and steps is None:
        raise AssertionError(f"signoff measured no settling transfer at {corner}")
    return model


@pytest.mark.parametrize("corner", [_case(f"f0-{corner}", corner) for corner in CORNERS])
def test_f0_within_its_band(values, predictions, corner):
    measured = _ring(values, corner)["f0_error_pct"]
    assert predict.f0_within(measured, _model(predictions, corner).f0_error_pct), (measured, _model(predictions, corner).f0_error_pct)


@pytest.mark.parametrize("corner", [_case(f"q-{corner}", corner) for corner in CORNERS])
def test_q_within_its_band(values, predictions, corner):
    measured = _ring(values, corner)["q"]
    assert predict.q_within(measured, _model(predictions, corner).q), (measured, _model(predictions, corner).q)


@pytest.mark.parametrize("corner", [_case(f"idd-{corner}", corner) for corner in CORNERS])
def test_supply_current_within_its_band(values, predictions, corner):
    measured = predict.figure(values, "idd", corner)
    assert predict.ratio_within(measured, _model(predictions, corner).idd_ua, predict.IDD_RATIO), (measured, _model(predictions, corner).idd_ua)


@pytest.mark.parametrize("corner, stage", [_case(f"settle{stage}-{corner}", corner, stage)
                                           for corner in CORNERS for stage in (1, 2)])
def test_settling_within_its_band(values, predictions, corner, stage):
    measured = _settle(values, corner)[f"int{stage}_error_pct"]
    predicted = _model(predictions, corner, settling=True).settle_pct[stage - 1]
    assert predict.settle_within(measured, predicted, FLOOR_PCT), (measured, predicted)


@pytest.mark.xfail(reason=f"listed miss: {MISSES['kick']}", strict=False)
def test_f0_is_the_same_at_two_kick_amplitudes(values):
    # design review row 1: a driven plate opening first gives an injection that grows with the signal
    first = _ring(values, "tt")["f0_error_pct"]
    second = predict.figure(values, "f0_kick2", "tt kick=0.2")
    assert abs(first - second) <= 0.1, (first, second)


def _printed(path: Path, names: tuple[str, ...]) -> dict[str, float]:
    """Figures that a post script printed as 'name = number' in signoff's run folder."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise AssertionError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in lines:
        name, _, value = line.partition(" = ")
        if name in names:
            try:
                found[name] = float(value)
            except ValueError:
                raise AssertionError(f"{path}: {name} is not a number: {value!r}") from None
    missing = [name for name in names if name not in found]
    assert not missing, f"{path} prints no {', '.join(missing)}"
    return found


@pytest.fixture(scope="module")
def halved_design(tmp_path_factory):
    root = tmp_path_factory.mktemp("tail_halved")
    design = root / "views" / "if5m" / "design.toml"
    design.parent.mkdir(parents=True)
    design.write_text(DESIGN.read_text())
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "tail_halved.patch")], cwd=root,
                   check=True, capture_output=True)
    return design


@pytest.mark.parametrize("corner", [_case(f"tail_halved-{corner}", corner) for corner in CORNERS])
def test_tail_halved_settling_within_its_band(halved_design, corner):
    # The second settling point, well above the floor: integrator 1 of the tail_halved copy, from the
    # settle runs that signoff's fault check made in the copy.
    printed = _printed(REPORT / "faults" / "tail_halved" / "run" / "spec" / "settle" / corner / "post.log",
                       ("int1_error_pct", "int1_transfer_mv", "int2_transfer_mv"))
    steps = (printed["int1_transfer_mv"] / 1e3, printed["int2_transfer_mv"] / 1e3)
    view = parasitics.read(REPORT / "faults" / "tail_halved" / "run" / "netlists" / "resonator.spice")
    predicted = predict.predict(halved_design, TABLES, corner, steps, Spec(), view=view).settle_pct[0]
    assert predicted >= predict.FLOOR_TIMES * FLOOR_PCT
    assert predict.settle_within(printed["int1_error_pct"], predicted, FLOOR_PCT), (printed["int1_error_pct"], predicted)
