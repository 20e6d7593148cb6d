"""Figures of the resonator benches from the data their decks write: ring and settle."""

import math
from dataclasses import dataclass
from pathlib import Path

from . import measure
from .errors import MidtankError

# RING
# benches/ring.sp writes both differential outputs every half period. Once the kick has reached them,
# integrator 1 holds at 175 ns and integrator 2 at 200 ns, and each again a period later.
RING_FIRST = (175e-9, 200e-9)
RING_STATES = 10


def ring_samples(path: Path, fs: float, first: tuple[float, float] = RING_FIRST,
                 count: int | None = None) -> tuple:
    """Each integrator's output once a period from its first hold: count samples of each, or all there are."""
    times = measure.read_samples(path, 0)
    period = 1 / fs
    picked = []
    for column, start in enumerate(first, start=1):
        values = measure.read_samples(path, column)
        wanted = []
        for index, time in enumerate(times):
            steps = (time - start) / period
            if steps > -0.01 and abs(steps - round(steps)) < 0.01:
                wanted.append((round(steps), values[index]))
        numbers = [number for number, _ in wanted]
        if not numbers or numbers != list(range(len(numbers))):
            raise MidtankError(f"{path}: column {column} is not sampled once a period from {start * 1e9:g} ns")
        picked.append([value for _, value in wanted])
    length = min(len(samples) for samples in picked)
    if count is not None and length < count:
        raise MidtankError(f"{path}: {length} samples of each output from the kick, the bench writes {count}")
    length = count if count is not None else length
    return tuple(samples[:length] for samples in picked)


def ring(path: Path, fs: float, count: int = RING_STATES) -> measure.RecursionFit:
    """Short form: both outputs fitted as a two-state recursion with a constant."""
    one, two = ring_samples(path, fs, count=count)
    return measure.recursion_fit(one, two, fs)


def ring_long(path: Path, fs: float, growing: bool = False) -> measure.RingFit:
    """Long form: integrator 2's output fitted as a damped sinusoid with a constant."""
    _, two = ring_samples(path, fs)
    return measure.ring_fit(two, fs, growing)


# START-UP
# Each resonator bench writes, in startup.values, every common-mode node at the start and the end of its
# last start-up period and each differential output at two holds a period apart.
STARTUP_COMMON = ("out1_cm", "out2_cm", "vg1_cm", "vg2_cm", "cm1", "cm2", "vcmi")
STARTUP_DIFFERENTIAL = ("one", "two")
# Limits on those changes, each keeping the settle figure within about 1% of itself, a fifth of the 5% allowed.
# In one-off settle runs at tt after extraction, start-up states that moved by 4.1 mV and 11.9 mV of common
# mode moved the settle figures by up to 0.41% and 1.33%, and by 19 mV and 77 mV of differential output by
# 1.3% and 4.7% (resonator note, Start-up state).
STARTUP_COMMON_LIMIT = 10e-3
STARTUP_DIFFERENTIAL_LIMIT = 15e-3


def startup_changes(path: Path) -> dict[str, float]:
    """Change of each node over the last start-up period, V."""
    names = STARTUP_COMMON + STARTUP_DIFFERENTIAL
    values = read_values(path, tuple(f"{name}_{end}" for name in names for end in ("start", "end")))
    return {name: values[f"{name}_end"] - values[f"{name}_start"] for name in names}


def check_startup(changes: dict[str, float], common: float = STARTUP_COMMON_LIMIT,
                  differential: float | None = STARTUP_DIFFERENTIAL_LIMIT) -> tuple[str, float]:
    """Refuses a start-up whose state still moves; returns the largest change against its limit.

    differential None holds the common mode alone, for a bench whose figure takes any differential start."""
    limits = {name: common for name in STARTUP_COMMON}
    if differential is not None:
        limits.update({name: differential for name in STARTUP_DIFFERENTIAL})
    missing = [name for name in limits if name not in changes]
    if missing:
        raise MidtankError(f"no start-up change for {', '.join(missing)}")
    name, ratio = worst({name: abs(changes[name]) / limit for name, limit in limits.items()})
    if ratio > 1:
        raise MidtankError(f"the start-up state still moves: {name} changed by {changes[name] * 1e3:.4f} mV over "
                           f"the last start-up period, over the {limits[name] * 1e3:g} mV limit")
    return name, changes[name]



def startup_report(path: Path, differential: float | None = STARTUP_DIFFERENTIAL_LIMIT) -> str:
    """Checks a bench's start-up from its startup.values; returns the line that its post script prints."""
    changes = startup_changes(path)
    name, change = check_startup(changes, differential=differential)
    return (f"start-up: largest checked change {name} {change * 1e3:.4f} mV; differential outputs "
            f"{changes['one'] * 1e3:.4f} mV and {changes['two'] * 1e3:.4f} mV")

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
