"""Figures of the resonator benches from the data their decks write: ring and settle."""

import math
from dataclasses import dataclass
from pathlib import Path

from . import measure
from .errors import MidtankError

# RING
# benches/ring.sp writes one row a period from 500 ns, where the kick has reached integrator 2.
RING_FIRST = 500e-9
RING_SAMPLES = 14  # cut from 20 for CI time (resonator note, Bench times)


def ring(path: Path, fs: float, first: float = RING_FIRST, samples: int = RING_SAMPLES,
         growing: bool = False) -> measure.RingFit:
    """Ring fit of integrator 2's differential output, one sample a period from the first."""
    times = measure.read_samples(path, 0)
    values = measure.read_samples(path, 1)
    period = 1 / fs
    kept = times >= first - period / 100
    times, values = times[kept], values[kept]
    if len(values) != samples:
        raise MidtankError(f"{path}: {len(values)} samples from {first * 1e9:g} ns, the bench writes {samples}")
    steps = [(later - earlier) / period for earlier, later in zip(times, times[1:])]
    if any(abs(step - 1) > 1e-6 for step in steps):
        raise MidtankError(f"{path}: the samples are not one period apart")
    return measure.ring_fit(values, fs, growing)


# SETTLE
# A transfer is at least this fraction of the step, or the error ratio means nothing (review row 10).
LEAST_TRANSFER = 0.2
# benches/settle.sp moves each integrator by 450 mV; each transfer must be at least 400 mV, the swing of
# the HD3 row, and no output may pass 770 mV differential, twice the 386 mV from VCM to the 1.286 V where
# the OTA's PMOS cascodes leave saturation at ss 85 C (architecture, Benches).
SETTLE_STEP = 0.45
SETTLE_LEAST = 0.4
SETTLE_SWING = 0.77


@dataclass(frozen=True)
class Transfer:
    start: float  # differential output at the start of the integration phase, V
    end: float  # at the end of the phase as clocked
    final: float  # at the end of the same phase held ten times longer

    @property
    def step(self) -> float:
        return self.final - self.start

    @property
    def error(self) -> float:
        """Settling error as a fraction of the transfer."""
        return abs(self.end - self.final) / abs(self.step)


def transfer_checked(transfer: Transfer, step: float, least: float, swing: float, name: str) -> Transfer:
    """Refuses a transfer under 20% of the step, under the least transfer the bench must give, or
    one whose output leaves the swing."""
    for value in (transfer.start, transfer.end, transfer.final):
        if not math.isfinite(value):
            raise MidtankError(f"{name}: an output value is not finite")
    size = abs(transfer.step)
    if size < LEAST_TRANSFER * step:
        raise MidtankError(f"{name}: the transfer of {size * 1e3:.1f} mV is under {LEAST_TRANSFER:.0%} of the "
                           f"{step * 1e3:.0f} mV step, so its settling error means nothing")
    if size < least:
        raise MidtankError(f"{name}: the transfer of {size * 1e3:.1f} mV is under the {least * 1e3:.0f} mV "
                           "that the bench must give")
    for label, value in (("start", transfer.start), ("final", transfer.final)):
        if abs(value) > swing:
            raise MidtankError(f"{name}: the {label} value {value * 1e3:.1f} mV leaves the output swing of "
                               f"+-{swing * 1e3:.0f} mV differential")
    return transfer


def read_values(path: Path, names: tuple[str, ...]) -> dict[str, float]:
    """Reads lines 'name = number' that the deck echoed; every name must be there exactly once."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MidtankError(f"cannot read {path}: {error.strerror}") from None
    found: dict[str, float] = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        parts = line.split("=")
        if len(parts) != 2:
            raise MidtankError(f"{path}: line {number} is not 'name = number': {line.strip()}")
        name, text = parts[0].strip(), parts[1].strip()
        if name not in names:
            raise MidtankError(f"{path}: line {number} names '{name}', which the bench does not write")
        if name in found:
            raise MidtankError(f"{path}: '{name}' is written twice")
        try:
            value = float(text)
        except ValueError:
            raise MidtankError(f"{path}: line {number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise MidtankError(f"{path}: line {number}: '{text}' is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MidtankError(f"{path}: no value for {', '.join(missing)}")
    return found


SETTLE_NAMES = ("start1", "end1", "final1", "start2", "end2", "final2")


def settle(path: Path, step: float, least: float, swing: float) -> tuple[Transfer, Transfer]:
    """Both integrators' first transfers after the step, from the values the settle deck wrote."""
    values = read_values(path, SETTLE_NAMES)
    return tuple(transfer_checked(Transfer(values[f"start{stage}"], values[f"end{stage}"], values[f"final{stage}"]),
                                  step, least, swing, f"integrator {stage}")
                 for stage in (1, 2))


def worst(errors: dict[str, float]) -> tuple[str, float]:
    """The greatest error and its name."""
    if not errors:
        raise MidtankError("no settling errors to compare")
    name = max(errors, key=lambda key: errors[key])
    return name, errors[name]
