import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .errors import MidtankError

MIN_KEPT = 12  # samples left above the envelope bound
ENVELOPE_MARGIN = 20.0  # envelope over rms residual
MAX_ROUNDS = 10  # refits while the kept set still changes


class _PolePair:
    """f0 and Q of a pole pair r e^(+-j theta) sampled at fs; Q is negative for a ring that grows."""
    r: float
    theta: float  # rad per sample
    fs: float

    @property
    def f0(self) -> float:
        return self.theta * self.fs / (2 * math.pi)

    @property
    def f0_error_pct(self) -> float:
        return (self.theta / (math.pi / 2) - 1) * 100

    @property
    def q(self) -> float:
        return self.theta / (2 * math.log(1 / self.r))


@dataclass(frozen=True)
class RingFit(_PolePair):
    offset: float
    amplitude: float
    r: float
    theta: float
    phi: float
    residual: float  # rms over the kept samples
    kept: int
    fs: float


def _prony(x: np.ndarray) -> tuple[float, float]:
    """Pole radius and angle from a second-order linear prediction of the differenced samples."""
    d = np.diff(x)
    if len(d) < 4:
        raise MidtankError(f"{len(x)} samples are too few for a ring fit")

    # d(n) = 2 r cos(theta) d(n-1) - r^2 d(n-2); differencing removes the offset
    basis = np.column_stack([d[1:-1], d[:-2]])
    (first, second), *_ = np.linalg.lstsq(basis, d[2:], rcond=None)
    radius_squared = -second
    if not np.isfinite(radius_squared) or radius_squared <= 0:
        raise MidtankError("the linear prediction found no ringing pole pair in the samples")
    r = math.sqrt(radius_squared)
    cosine = first / (2 * r)
    if abs(cosine) >= 1:
        raise MidtankError("the linear prediction found real poles, not ringing, in the samples")
    return r, math.acos(cosine)


def _model(params: np.ndarray, n: np.ndarray) -> np.ndarray:
    offset, cosine_part, sine_part, log_r, theta = params
    envelope = np.exp(log_r * n)
    return offset + envelope * (cosine_part * np.cos(theta * n) - sine_part * np.sin(theta * n))


def _linear_start(x: np.ndarray, n: np.ndarray, r: float, theta: float) -> np.ndarray:
    envelope = r ** n
    basis = np.column_stack([np.ones_like(n), envelope * np.cos(theta * n), -envelope * np.sin(theta * n)])
    (offset, cosine_part, sine_part), *_ = np.linalg.lstsq(basis, x, rcond=None)
    return np.array([offset, cosine_part, sine_part, math.log(r), theta])


def _refine(x: np.ndarray, n: np.ndarray, start: np.ndarray):
    scale = float(np.max(np.abs(x - np.mean(x)))) or 1.0
    result = least_squares(
        lambda p: (_model(p, n) - x) / scale, start, method="lm", x_scale="jac",
        xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=2000,
    )
    if not result.success or not np.all(np.isfinite(result.x)):
        raise MidtankError(f"the ring fit did not converge: {result.message}")
    return result.x, result.jac * scale


def _log_r_error(jacobian: np.ndarray, residual: float) -> float:
    """Standard error of ln r from the fit's Jacobian."""
    try:
        covariance = np.linalg.inv(jacobian.T @ jacobian) * residual ** 2
    except np.linalg.LinAlgError:
        raise MidtankError("the ring fit is degenerate: its Jacobian is singular") from None
    return math.sqrt(max(float(covariance[3, 3]), 0.0))


def ring_fit(samples, fs: float = 20e6, growing: bool = False) -> RingFit:
    """Fits c + A r^n cos(theta n + phi) to a ring sampled once a period.

    A ring that grows (r > 1) is refused unless growing is set; then its Q comes out negative, the
    figure of a resonator that oscillates."""
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise MidtankError("ring samples must be one finite sequence")
    if len(x) < MIN_KEPT:
        raise MidtankError(f"{len(x)} ring samples, the fit needs at least {MIN_KEPT}")
    n_all = np.arange(len(x), dtype=float)

    # START
    r, theta = _prony(x)
    params = _linear_start(x, n_all, r, theta)

    # REFIT ABOVE THE ENVELOPE BOUND
    kept = np.ones(len(x), dtype=bool)
    for _ in range(MAX_ROUNDS):
        params, jacobian = _refine(x[kept], n_all[kept], params)
        errors = _model(params, n_all[kept]) - x[kept]
        residual = math.sqrt(float(np.sum(errors ** 2)) / max(int(kept.sum()) - len(params), 1))
        amplitude = math.hypot(params[1], params[2])
        # Samples are only ever dropped: letting them back in made a sample at the bound flip in and out.
        above = kept & (amplitude * np.exp(params[3] * n_all) > ENVELOPE_MARGIN * residual)
        if int(above.sum()) < MIN_KEPT:
            raise MidtankError(
                f"only {int(above.sum())} ring samples lie above {ENVELOPE_MARGIN:g} times the fit residual "
                f"({residual:.3g}), the fit needs at least {MIN_KEPT}")
        if np.array_equal(above, kept):
            break
        kept = above
    else:
        raise MidtankError(f"the kept ring samples still changed after {MAX_ROUNDS} fits")

    # RESULT
    offset, cosine_part, sine_part, log_r, theta = params
    if theta < 0:
        theta, sine_part = -theta, -sine_part
    r = math.exp(log_r)
    if log_r >= 0 and not growing:
        raise MidtankError(f"the ringing does not decay (r = {r:.6f}), so it has no Q")

    # A decay within the noise would give any Q at all, so it is refused rather than reported.
    spread = _log_r_error(jacobian, residual)
    if abs(log_r) < 3 * spread:
        raise MidtankError(
            f"the decay of the ringing is not resolved (ln r = {log_r:.3g} +- {spread:.2g}), so it has no Q")
    if not 0 < theta < math.pi:
        raise MidtankError(f"the ring fit put the pole angle at {theta:.4f} rad, outside (0, pi)")
    return RingFit(
        offset=float(offset), amplitude=math.hypot(cosine_part, sine_part), r=r, theta=float(theta),
        phi=math.atan2(sine_part, cosine_part), residual=residual, kept=int(kept.sum()), fs=fs,
    )


MIN_STATES = 6  # two-state recursion: three unknowns a row, so six samples leave two degrees of freedom


@dataclass(frozen=True)
class RecursionFit(_PolePair):
    matrix: np.ndarray  # x(n+1) = matrix x(n) + constant
    constant: np.ndarray
    r: float
    theta: float
    log_r_error: float  # standard error of ln r
    residual: float  # rms over both outputs
    samples: int
    fs: float


def recursion_fit(first, second, fs: float = 20e6) -> RecursionFit:
    """Fits x(n+1) = A x(n) + c to the two integrator outputs sampled once a period, each while it holds.

    The pole pair of A gives f0 and Q. A ring that grows gives its f0 and a negative Q."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape:
        raise MidtankError("the two outputs must be sequences of the same length")
    states = np.column_stack([first, second])
    if not np.all(np.isfinite(states)):
        raise MidtankError("ring samples must be finite")
    count = len(states)
    if count < MIN_STATES:
        raise MidtankError(f"{count} samples of each output, the recursion fit needs at least {MIN_STATES}")

    # LEAST SQUARES, ONE ROW OF A AT A TIME
    basis = np.column_stack([states[:-1], np.ones(count - 1)])
    if np.linalg.matrix_rank(basis / np.maximum(np.abs(basis).max(axis=0), 1e-300), tol=1e-9) < 3:
        raise MidtankError("the two outputs do not ring: the recursion has no unique solution")
    solution, *_ = np.linalg.lstsq(basis, states[1:], rcond=None)
    matrix, constant = solution[:2].T, solution[2]
    errors = basis @ solution - states[1:]
    dof = count - 1 - 3
    variances = np.sum(errors ** 2, axis=0) / dof
    residual = math.sqrt(float(np.mean(errors ** 2)))

    # POLE PAIR
    trace, determinant = float(np.trace(matrix)), float(np.linalg.det(matrix))
    if determinant <= 0 or trace ** 2 >= 4 * determinant:
        raise MidtankError("the recursion has real poles, so the outputs do not ring")
    r = math.sqrt(determinant)
    theta = math.acos(trace / (2 * r))

    # SPREAD OF ln r = ln(det A) / 2, from the covariance of each row
    inverse = np.linalg.pinv(basis.T @ basis)
    (a11, a12), (a21, a22) = matrix
    gradients = (np.array([a22, -a21, 0.0]), np.array([-a12, a11, 0.0]))
    spread = sum(variance * gradient @ inverse @ gradient for variance, gradient in zip(variances, gradients))
    log_r_error = math.sqrt(max(float(spread), 0.0)) / (2 * determinant)
    log_r = math.log(r)
    if abs(log_r) < 3 * log_r_error:
        raise MidtankError(
            f"the decay of the ringing is not resolved (ln r = {log_r:.3g} +- {log_r_error:.2g}), so it has no Q")
    return RecursionFit(matrix=matrix, constant=constant, r=r, theta=theta, log_r_error=log_r_error,
                        residual=residual, samples=count, fs=fs)


def read_samples(path: Path, column: int | str | None = None) -> np.ndarray:
    """Reads one value column of an ngspice wrdata file; the default is the second column."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MidtankError(f"cannot read ring samples from {path}: {error.strerror}") from None
    rows = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not rows:
        raise MidtankError(f"{path} holds no samples")

    # A column named by the caller needs the header line that wrdata writes when wr_vecnames is set.
    index = 1 if column is None else column
    if isinstance(column, str):
        names = rows.pop(0)[1]
        if column not in names:
            raise MidtankError(f"{path} has no column named '{column}' (header: {' '.join(names)})")
        index = names.index(column)
        if not rows:
            raise MidtankError(f"{path} holds no samples")

    width = len(rows[0][1])
    if not 0 <= index < width:
        raise MidtankError(f"{path} has {width} columns, not a column {index}")
    values = np.empty((len(rows), width))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != width:
            raise MidtankError(f"{path}: line {number} has {len(fields)} fields, the first row has {width}")
        try:
            values[row] = [float(field) for field in fields]
        except ValueError:
            raise MidtankError(f"{path}: line {number} has a field that is not a number: {' '.join(fields)}") from None
    if not np.all(np.isfinite(values[:, index])):
        raise MidtankError(f"{path}: column {index} holds a value that is not finite")
    return values[:, index]
