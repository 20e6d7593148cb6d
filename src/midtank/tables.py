import math
import os
import re
import resource
import zipfile
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from rich.console import Console
from rich.progress import BarColumn, MofNCompleteColumn, Progress, TextColumn, TimeElapsedColumn

from . import kits, spice
from .cells import MODELS
from .errors import MidtankError
from .spice import Corner

FORMAT = 3
DEVICES = ("nfet", "pfet", "nfet_lvt", "pfet_lvt")

# SWEEP GRID
# Values per um hold for 5 um fingers, because the model parameters follow the finger width.
WIDTH = 5.0  # um
DIFFUSION = 0.29  # um, contacted source and drain length
V_MAX = 1.8
VGS_STEP = 0.02
VDS_STEP = 0.05
# VSB reaches 1.8 V because the nfet of a switch to VCMI sits at VSB 1.31 V to 1.54 V
VSB = (0.0, 0.15, 0.3, 0.45, 0.65, 0.9, 1.1, 1.3, 1.55, 1.8)
NOISE_VGS_STEP = 0.1
NOISE_VDS = (0.05, 0.1, 0.3, 0.6, 1.0, 1.8)
NOISE_VSB = (0.0, 0.45, 0.9)

# Every edge of the model's length bins is a table length, because the slopes in L change at the edges.
# The low-threshold devices serve the switches only, near their least lengths.
LENGTHS = (0.15, 0.165, 0.18, 0.2, 0.22, 0.25, 0.3, 0.35, 0.42, 0.5, 0.55, 0.6, 0.7, 0.85, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0)
DEVICE_LENGTHS = {
    "nfet": LENGTHS, "pfet": LENGTHS,
    "nfet_lvt": (0.15, 0.18, 0.25, 0.35, 0.5),
    "pfet_lvt": (0.35, 0.42, 0.5, 0.7, 1.0),
}
NOISE_FREQUENCY = 1e3  # Hz, flicker density point
SLOPE_FREQUENCY = 1e6  # Hz, second point for the flicker slope
BOLTZMANN = 1.380649e-23

# Quantities and units, stored ones per um of width except vth, vdsat and gamma
DC_QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat")
NOISE_QUANTITIES = ("gamma", "flicker", "flicker_slope")
UNITS = {
    "id": "A/um",
    "gm": "S/um",
    "gds": "S/um",
    "gmb": "S/um",
    "cgg": "F/um",
    "cgs": "F/um",
    "cgd": "F/um",
    "cdd": "F/um",
    "vth": "V",
    "vdsat": "V",
    "gamma": "1",
    "flicker": "A^2/Hz/um",
    "flicker_slope": "1",
    "id_w": "A/um",
    "gm_id": "1/V",
    "gm_gds": "V/V",
    "ft": "Hz",
    "vgs": "V",
}

# ngspice device parameters saved per length
PARAMETERS = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd")

EDGE = 1e-9  # V or um, a query this close outside an axis end counts as the end


def axis(start: float, stop: float, step: float) -> np.ndarray:
    return np.round(np.linspace(start, stop, int(round((stop - start) / step)) + 1), 6)


def _sign(device: str) -> int:
    return 1 if device.startswith("nfet") else -1


def dc_axes(device: str = "nfet") -> dict[str, np.ndarray]:
    return {
        "l": np.array(DEVICE_LENGTHS[device]),
        "vsb": np.array(VSB),
        "vds": axis(0.0, V_MAX, VDS_STEP),
        "vgs": axis(0.0, V_MAX, VGS_STEP),
    }


def noise_axes(device: str = "nfet") -> dict[str, np.ndarray]:
    return {
        "noise_l": np.array(DEVICE_LENGTHS[device]),
        "noise_vsb": np.array(NOISE_VSB),
        "noise_vds": np.array(NOISE_VDS),
        "noise_vgs": axis(0.0, V_MAX, NOISE_VGS_STEP),
    }


def file_name(corner: Corner, device: str) -> str:
    return f"{corner.name}_{device}.npz"


# RAW FILES
def read_raw(path: Path) -> list[dict[str, np.ndarray]]:
    """Reads every plot of an ngspice binary raw file into name -> vector maps."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MidtankError(f"cannot read ngspice output {path}: {error.strerror}") from None
    plots = []
    position = 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            raise MidtankError(f"{path} has a plot without binary data")
        header = data[position:marker].decode("ascii", errors="replace")
        variables = re.search(r"No\. Variables:\s*(\d+)", header)
        points = re.search(r"No\. Points:\s*(\d+)", header)
        if not variables or not points or "\nVariables:" not in header or "complex" in header:
            raise MidtankError(f"{path} has a plot header that is not a real ngspice plot")
        count, length = int(variables[1]), int(points[1])
        names = []
        for line in header.split("\nVariables:", 1)[1].splitlines():
            fields = line.split()
            if len(fields) >= 2:
                names.append(re.sub(r"^[iv]\((.*)\)$", r"\1", fields[1]))
        if len(names) != count:
            raise MidtankError(f"{path} lists {len(names)} vectors but declares {count}")
        start = marker + len(b"Binary:\n")
        end = start + 8 * count * length
        if end > len(data):
            raise MidtankError(f"{path} is truncated")
        values = np.frombuffer(data, dtype="<f8", count=count * length, offset=start).reshape(length, count)
        plots.append({name: values[:, index] for index, name in enumerate(names)})
        position = end
    return plots


# SWEEP DECK
def instance(device: str, index: int) -> str:
    return f"m.x{index}.m{MODELS[device]}"


def deck(kit: str, corner: Corner, device: str) -> str:
    model = MODELS[device]
    sign = _sign(device)
    lengths = DEVICE_LENGTHS[device]

    def volts(value: float) -> str:
        return f"{sign * value + 0.0:g}"  # adding 0.0 turns -0.0 into 0

    noise = noise_axes(device)
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)
    lines = [
        f"* gm/ID sweep of {model}, {corner.name}",
        spice.header(kit, corner).rstrip(),
        "",
        "VG g 0 0 ac 1",
        "VD d 0 0",
        "VB b 0 0",
        "Hsense sense 0 VD 1",
    ]
    for index, length in enumerate(lengths, 1):
        lines.append(f"X{index} d g 0 b {model} W={WIDTH:g} L={length:g} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")

    lines += ["", ".control", "set num_threads=1", "set filetype=binary"]
    vectors = [f"@{instance(device, index)}[{name}]" for index in range(1, len(lengths) + 1) for name in PARAMETERS]
    for start in range(0, len(vectors), 7):
        lines.append("save " + " ".join(vectors[start:start + 7]))

    # DC SWEEPS
    for index, vsb in enumerate(VSB):
        lines.append(f"alter VB dc={volts(-vsb)}")
        lines.append(f"dc VG 0 {volts(V_MAX)} {volts(VGS_STEP)} VD 0 {volts(V_MAX)} {volts(VDS_STEP)}")
        lines.append(f"write dc{index}.raw")

    # NOISE POINTS
    # Saved vectors would filter the noise plots too, so the save list is cleared first.
    lines += ["delete all", "set appendwrite"]
    spectra = []
    for index in range(1, len(lengths) + 1):
        spectra += [f"onoise.{instance(device, index)}", f"onoise.{instance(device, index)}.1overf"]
    lines.append("foreach vsb " + " ".join(volts(-value) for value in noise["noise_vsb"]))
    lines.append("  alter VB dc=$vsb")
    lines.append("  foreach vds " + " ".join(volts(value) for value in noise["noise_vds"]))
    lines.append("    alter VD dc=$vds")
    lines.append("    foreach vgs " + " ".join(volts(value) for value in noise["noise_vgs"]))
    lines.append("      alter VG dc=$vgs")
    lines.append(f"      noise v(sense) VG lin 2 {NOISE_FREQUENCY:g} {SLOPE_FREQUENCY:g} 1")
    lines.append("      setplot previous")  # the spectra, not the integrated noise that a two-point run leaves current
    lines.append("      write noise.raw " + " ".join(spectra))
    lines.append("      destroy all")
    lines += ["    end", "  end", "end", ".endc", ".end", ""]
    return "\n".join(lines)


# TABLE ASSEMBLY
def assemble(folder: Path, corner: Corner, device: str) -> dict[str, np.ndarray]:
    dc, noise = dc_axes(device), noise_axes(device)
    lengths = DEVICE_LENGTHS[device]
    shape = (len(lengths), len(VSB), dc["vds"].size, dc["vgs"].size)
    raw = {name: np.empty(shape) for name in PARAMETERS}
    sign = _sign(device)

    for index in range(len(VSB)):
        plots = read_raw(folder / f"dc{index}.raw")
        if len(plots) != 1:
            raise MidtankError(f"{folder / f'dc{index}.raw'} holds {len(plots)} plots, expected one")
        plot = plots[0]
        sweep = plot.get("v-sweep")
        if sweep is None or sweep.size != shape[2] * shape[3]:
            raise MidtankError(f"{folder / f'dc{index}.raw'} has {0 if sweep is None else sweep.size} points, expected {shape[2] * shape[3]}")
        if np.abs(sign * sweep.reshape(shape[2], shape[3])[0] - dc["vgs"]).max() > 1e-6:
            raise MidtankError(f"{folder / f'dc{index}.raw'} does not step VGS as the table axis does")
        for position in range(len(lengths)):
            for name in PARAMETERS:
                key = f"@{instance(device, position + 1)}[{name}]"
                if key not in plot:
                    raise MidtankError(f"{folder / f'dc{index}.raw'} has no vector {key}")
                raw[name][position, index] = plot[key].reshape(shape[2], shape[3])

    # ngspice gives cgs and cgd as the transcapacitances dQg/dVs and dQg/dVd, which are negative,
    # and the overlaps apart. Every stored capacitance is positive and includes its overlaps, and
    # cdd also includes the drain junction.
    tables = {
        "id": np.abs(raw["id"]) / WIDTH,
        "gm": raw["gm"] / WIDTH,
        "gds": raw["gds"] / WIDTH,
        "gmb": raw["gmbs"] / WIDTH,
        "cgg": (raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"]) / WIDTH,
        "cgs": (raw["cgso"] - raw["cgs"]) / WIDTH,
        "cgd": (raw["cgdo"] - raw["cgd"]) / WIDTH,
        "cdd": (raw["cdd"] + raw["cgdo"] + raw["capbd"]) / WIDTH,
        "vth": np.abs(raw["vth"]),
        "vdsat": np.abs(raw["vdsat"]),
    }

    # Noise plots come in VSB, VDS, VGS order
    noise_path = folder / "noise.raw"
    noise_shape = tuple(value.size for value in noise.values())
    plots = read_raw(noise_path)
    if len(plots) != math.prod(noise_shape[1:]):
        raise MidtankError(f"{noise_path} holds {len(plots)} noise points, expected {math.prod(noise_shape[1:])}")
    total = np.empty(noise_shape)
    flicker = np.empty(noise_shape)
    flicker_high = np.empty(noise_shape)
    for position in range(len(lengths)):
        name = f"onoise.{instance(device, position + 1)}"
        try:
            spectra = [(plot[name], plot[f"{name}.1overf"]) for plot in plots]
        except KeyError as missing:
            raise MidtankError(f"{noise_path} has no vector {missing.args[0]}") from None
        if any(len(spectrum) != 2 or len(low_frequency) != 2 for spectrum, low_frequency in spectra):
            raise MidtankError(f"{noise_path} must hold two frequencies at every noise point")
        total[position] = np.array([spectrum[0] for spectrum, _ in spectra]).reshape(noise_shape[1:])
        flicker[position] = np.array([one_over_f[0] for _, one_over_f in spectra]).reshape(noise_shape[1:])
        flicker_high[position] = np.array([one_over_f[1] for _, one_over_f in spectra]).reshape(noise_shape[1:])

    # Noise points sit on the DC grid, where gm is known exactly
    picks = [_subset(dc[name], noise[f"noise_{name}"]) for name in ("vsb", "vds", "vgs")]
    gm = tables["gm"][:, picks[0]][:, :, picks[1]][:, :, :, picks[2]] * WIDTH
    # Gamma counts every white source of the device, the series and body resistors as well as the channel
    white = np.maximum(total**2 - flicker**2, 0.0)
    with np.errstate(divide="ignore", invalid="ignore"):
        tables["gamma"] = white / (4 * BOLTZMANN * (corner.temp + 273.15) * gm)
    tables["flicker"] = flicker**2 / WIDTH
    # The models' flicker exponent is not one, so the density is carried to other frequencies with its own slope
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.log(flicker**2 / flicker_high**2) / np.log(SLOPE_FREQUENCY / NOISE_FREQUENCY)
    tables["flicker_slope"] = np.nan_to_num(slope, nan=1.0, posinf=1.0, neginf=1.0)
    return tables


def _subset(grid: np.ndarray, values: np.ndarray) -> np.ndarray:
    index = np.array([int(np.argmin(np.abs(grid - value))) for value in values])
    if np.abs(grid[index] - values).max() > 1e-9:
        raise MidtankError("noise points must lie on the DC grid")
    return index


def sweep(kit: str, corner: Corner, device: str, out: Path) -> tuple[Path, float]:
    """Runs one device at one corner and writes its table; returns the file and ngspice CPU seconds."""
    folder = out / "runs" / f"{corner.name}_{device}"

    # The noise points are appended to noise.raw, so the outputs of a failed run must go first
    for stale in folder.glob("*.raw"):
        stale.unlink()

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck(kit, corner, device), folder, "sweep")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    tables = assemble(folder, corner, device)
    for raw in folder.glob("*.raw"):
        raw.unlink()

    path = out / file_name(corner, device)
    partial = path.with_suffix(".partial.npz")
    np.savez(
        partial,
        format=np.array(FORMAT),
        kit=np.array(kit),
        device=np.array(device),
        model=np.array(MODELS[device]),
        process=np.array(corner.process),
        temp=np.array(float(corner.temp)),
        width=np.array(WIDTH),
        **dc_axes(device),
        **noise_axes(device),
        **{name: value.astype(np.float32) for name, value in tables.items()},
    )
    os.replace(partial, path)
    return path, cpu


def build(kit: str, out: Path, jobs: int | None = None, console=None) -> float:
    """Builds the tables of both devices at every sizing corner; returns the total ngspice CPU seconds."""
    kits.spice_lib(kit)
    folder = out / kit
    folder.mkdir(parents=True, exist_ok=True)
    runs = [(corner, device) for corner in spice.corners() for device in DEVICES]
    workers = max(1, min(jobs or len(os.sched_getaffinity(0)), len(runs)))
    console = console or Console(soft_wrap=True)
    total = 0.0

    with Progress(TextColumn("gm/ID tables"), BarColumn(), MofNCompleteColumn(), TimeElapsedColumn(), console=console) as progress:
        task = progress.add_task("sweeps", total=len(runs))
        with ProcessPoolExecutor(max_workers=workers) as pool:
            futures = {pool.submit(sweep, kit, corner, device, folder): (corner, device) for corner, device in runs}
            try:
                for future in as_completed(futures):
                    corner, device = futures[future]
                    path, cpu = future.result()
                    total += cpu
                    progress.console.print(f"sweep {corner.name:<8} {device}  ngspice CPU {cpu:6.1f} s  {path}")
                    progress.advance(task)
            except BaseException:
                for pending in futures:
                    pending.cancel()
                raise

    console.print(f"tables: {len(runs)} sweeps, ngspice CPU {total:.1f} s in total, {workers} workers")
    return total


# LOOKUP
class _Table:
    """One quantity flattened over (L, VSB, VDS, VGS), with its logarithm.

    Points that are not positive get a logarithm of minus infinity, so a weighted sum of
    logarithms that is not finite shows that the values must be interpolated instead."""

    def __init__(self, values: np.ndarray):
        self.values = np.ascontiguousarray(values, dtype=float).reshape(-1)
        positive = self.values > 0
        self.logarithm = np.where(positive, np.log(np.where(positive, self.values, 1.0)), -np.inf)


class _Grid:
    def __init__(self, label: str, axes: dict[str, np.ndarray], tables: dict[str, _Table]):
        self.label = label
        self.axes = axes
        self.tables = tables
        self.counts = [axes[name].size for name in ("l", "vsb", "vds")]
        steps = np.diff(axes["vgs"])
        self.step = float(steps[0]) if np.allclose(steps, steps[0], rtol=1e-6, atol=0) else None

    def position(self, vgs: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        grid = self.axes["vgs"]
        vgs = np.clip(vgs, grid[0], grid[-1])
        if self.step:
            index = np.minimum(((vgs - grid[0]) / self.step).astype(np.intp), grid.size - 2)
        else:
            index = np.clip(np.searchsorted(grid, vgs, side="right") - 1, 0, grid.size - 2)
        return index, (vgs - grid[index]) / (grid[index + 1] - grid[index])


class _Frame:
    """Weights of a set of query points in L, VSB and VDS, leaving VGS open."""

    def __init__(self, device: "Device", grid: _Grid, l: np.ndarray, vsb: np.ndarray, vds: np.ndarray):
        self.grid = grid
        located = [device.locate(grid, name, value) for name, value in (("l", l), ("vsb", vsb), ("vds", vds))]
        nodes, weights = [], []
        for corner in range(8):
            node = 0
            weight = 1.0
            for position, (index, fraction) in enumerate(located):
                step = (corner >> (2 - position)) & 1
                node = node * grid.counts[position] + index + step
                weight = weight * (fraction if step else 1 - fraction)
            nodes.append(node)
            weights.append(weight)
        self.nodes = np.array(nodes)  # (8, points)
        self.weights = np.array(weights)
        self.offsets = self.nodes * grid.axes["vgs"].size

    def sums(self, table: _Table, index: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        """Weighted sum at VGS point index of the logarithms, or of the values where a point is not positive."""
        logarithm = np.zeros(index.shape)
        with np.errstate(invalid="ignore"):
            for corner in range(8):
                logarithm += self.weights[corner] * table.logarithm[self.offsets[corner] + index]
        linear = ~np.isfinite(logarithm)
        rows = np.flatnonzero(linear)
        if rows.size:
            logarithm[rows] = self.linear(table, index, rows)
        return logarithm, linear

    def linear(self, table: _Table, index: np.ndarray, rows: np.ndarray) -> np.ndarray:
        total = np.zeros(rows.size)
        for corner in range(8):
            total += self.weights[corner, rows] * table.values[self.offsets[corner, rows] + index[rows]]
        return total

    def node(self, table: _Table, index: np.ndarray) -> np.ndarray:
        """Value at VGS point index, interpolated in L, VSB and VDS."""
        sums, linear = self.sums(table, index)
        return np.where(linear, sums, np.exp(sums))

    def cell(self, table: _Table, index: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
        """Both ends of the VGS cell from point index, as logarithms where all 16 points are positive."""
        low, low_linear = self.sums(table, index)
        high, high_linear = self.sums(table, index + 1)
        linear = low_linear | high_linear
        for start, sums, done in ((index, low, low_linear), (index + 1, high, high_linear)):
            rows = np.flatnonzero(linear & ~done)
            if rows.size:
                sums[rows] = self.linear(table, start, rows)
        return low, high, ~linear

    def value(self, table: _Table, vgs: np.ndarray) -> np.ndarray:
        index, fraction = self.grid.position(vgs)
        low, high, positive = self.cell(table, index)
        mixed = (1 - fraction) * low + fraction * high
        return np.where(positive, np.exp(mixed), mixed)

    def solve(self, target: np.ndarray, low: np.ndarray, high: np.ndarray, numerator: _Table, denominator: _Table | None = None) -> np.ndarray:
        """VGS where numerator (over denominator) meets target, between VGS points low and high.

        The function must fall from low to high when there is a denominator and rise otherwise.
        Inside the last cell the logarithm, or the value, of each table is linear in VGS, so the
        root there is exact."""

        def function(index):
            if denominator is None:
                return self.node(numerator, index)
            return self.node(numerator, index) / self.node(denominator, index)

        falling = denominator is not None
        for _ in range(int(np.ceil(np.log2(self.grid.axes["vgs"].size)))):
            middle = (low + high) // 2
            value = function(middle)
            upper = value >= target if falling else value <= target
            low = np.where(upper, middle, low)
            high = np.where(upper, high, middle)
        low = np.minimum(low, self.grid.axes["vgs"].size - 2)

        top0, top1, top_log = self.cell(numerator, low)
        if denominator is None:
            bottom0, bottom1, bottom_log = np.zeros_like(top0), np.zeros_like(top0), top_log
        else:
            bottom0, bottom1, bottom_log = self.cell(denominator, low)
        with np.errstate(divide="ignore", invalid="ignore"):
            logarithmic = (np.log(target) - (top0 - bottom0)) / ((top1 - bottom1) - (top0 - bottom0))
            if denominator is None:
                linear = (target - top0) / (top1 - top0)
            else:
                linear = (target * bottom0 - top0) / ((top1 - top0) - target * (bottom1 - bottom0))
        fraction = np.where(top_log & bottom_log, logarithmic, linear)
        fraction = np.clip(np.nan_to_num(fraction, nan=0.0), 0.0, 1.0)
        grid = self.grid.axes["vgs"]
        return grid[low] + fraction * (grid[low + 1] - grid[low])


class Device:
    """Lookup into the table of one device at one corner.

    Voltages are magnitudes, so for the pfet vgs, vds and vsb stand for VSG, VSD and VBS. A query
    is interpolated multilinearly in log L, VSB, VDS and VGS. Where all 16 surrounding points are
    positive the logarithm of the quantity is interpolated, which follows the exponential and
    power laws of the device, and elsewhere the value itself."""

    def __init__(self, path: Path, arrays: dict[str, np.ndarray]):
        self.path = path
        self.kit = str(arrays["kit"])
        self.name = str(arrays["device"])
        self.corner = Corner(str(arrays["process"]), float(arrays["temp"]))
        self.width = float(arrays["width"])
        axes = ("l", "vsb", "vds", "vgs")
        self.dc = _Grid(
            "DC",
            {name: np.asarray(arrays[name], dtype=float) for name in axes},
            {name: _Table(arrays[name]) for name in DC_QUANTITIES},
        )
        self.noise = _Grid(
            "noise",
            {name: np.asarray(arrays[f"noise_{name}"], dtype=float) for name in axes},
            {name: _Table(arrays[name]) for name in NOISE_QUANTITIES},
        )

        # VGS of the gm/ID peak at every node, where the monotonic branch starts
        gm = np.asarray(arrays["gm"], dtype=float)
        current = np.asarray(arrays["id"], dtype=float)
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(current > 0, gm / current, -np.inf)
        self.peak = np.argmax(ratio, axis=-1).reshape(-1)

    def __repr__(self) -> str:
        return f"Device({self.kit} {self.name} {self.corner.name}, {self.path})"

    def lookup(self, quantity: str, l, vds, vsb, vgs=None, gm_id=None) -> np.ndarray:
        """Returns a quantity at (L, VDS, VSB) and either VGS or gm/ID."""
        if (vgs is None) == (gm_id is None):
            raise MidtankError("lookup needs exactly one of vgs and gm_id")
        if quantity not in UNITS:
            raise MidtankError(f"unknown quantity '{quantity}'; the tables give {', '.join(UNITS)}")
        shape, (l, vds, vsb, bias) = _flatten(l, vds, vsb, vgs if gm_id is None else gm_id)
        frames = _Frames(self, l, vds, vsb)
        if gm_id is None:
            self.locate(self.dc, "vgs", bias)
            vgs = bias
        else:
            vgs = self._solve_gm_id(frames.get(self.dc), bias, l, vds, vsb)
        return self._evaluate(quantity, frames, vgs).reshape(shape)

    def vgs_for_current(self, id_per_um, l, vds, vsb) -> np.ndarray:
        """Returns the VGS at which ID/W equals id_per_um (A/um)."""
        shape, (l, vds, vsb, target) = _flatten(l, vds, vsb, id_per_um)
        frame = _Frame(self, self.dc, l, vsb, vds)
        current = self.dc.tables["id"]
        low = np.zeros(target.size, dtype=np.intp)
        high = np.full(target.size, self.dc.axes["vgs"].size - 1, dtype=np.intp)
        self._check("ID/W", "A/um", target, frame.node(current, low), frame.node(current, high), l, vds, vsb)
        return frame.solve(target, low, high, current).reshape(shape)

    def locate(self, grid: _Grid, name: str, value: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        axis = grid.axes[name]
        low, high = axis[0], axis[-1]
        outside = ~((value >= low - EDGE) & (value <= high + EDGE))
        if outside.any():
            label = {"l": "L", "vsb": "VSB", "vds": "VDS", "vgs": "VGS"}[name]
            unit = "um" if name == "l" else "V"
            raise MidtankError(
                f"{label} = {value[outside][0]:g} {unit} is outside the {self.name} {grid.label} table "
                f"({low:g} to {high:g} {unit}) in {self.path}; the lookup does not extrapolate"
            )
        value = np.clip(value, low, high)
        if name == "l":  # log scale
            value, axis = np.log(value), np.log(axis)
        index = np.clip(np.searchsorted(axis, value, side="right") - 1, 0, axis.size - 2)
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    def _evaluate(self, quantity: str, frames: "_Frames", vgs: np.ndarray) -> np.ndarray:
        if quantity == "vgs":
            return vgs.copy()
        if quantity == "id_w":
            quantity = "id"
        if quantity in ("gm_id", "gm_gds", "ft"):
            gm = self._evaluate("gm", frames, vgs)
            other = self._evaluate({"gm_id": "id", "gm_gds": "gds", "ft": "cgg"}[quantity], frames, vgs)
            with np.errstate(divide="ignore", invalid="ignore"):
                ratio = np.where(other > 0, gm / other, np.nan)
            return ratio / (2 * np.pi) if quantity == "ft" else ratio

        grid = self.noise if quantity in NOISE_QUANTITIES else self.dc
        if grid is self.noise:
            self.locate(grid, "vgs", vgs)
        return frames.get(grid).value(grid.tables[quantity], vgs)

    def _solve_gm_id(self, frame: _Frame, target, l, vds, vsb) -> np.ndarray:
        low = np.max(np.where(frame.weights > 0, self.peak[frame.nodes], 0), axis=0)
        high = np.full(target.size, self.dc.axes["vgs"].size - 1, dtype=np.intp)
        gm, current = self.dc.tables["gm"], self.dc.tables["id"]
        with np.errstate(divide="ignore", invalid="ignore"):
            largest = frame.node(gm, low) / frame.node(current, low)
            smallest = frame.node(gm, high) / frame.node(current, high)
        self._check("gm/ID", "1/V", target, smallest, largest, l, vds, vsb)
        return frame.solve(target, low, high, gm, current)

    def _check(self, label: str, unit: str, target, smallest, largest, l, vds, vsb) -> None:
        bad = ~((target >= smallest) & (target <= largest))
        if bad.any():
            point = int(np.flatnonzero(bad)[0])
            raise MidtankError(
                f"{label} = {target[point]:g} {unit} is outside the {self.name} table at L = {l[point]:g} um, "
                f"VDS = {vds[point]:g} V, VSB = {vsb[point]:g} V (range {smallest[point]:g} to {largest[point]:g} {unit}) "
                f"in {self.path}; the lookup does not extrapolate"
            )


class _Frames:
    """Frames of one query on the DC and noise grids, made when first needed."""

    def __init__(self, device: Device, l: np.ndarray, vds: np.ndarray, vsb: np.ndarray):
        self.device = device
        self.query = (l, vsb, vds)
        self.made: dict[str, _Frame] = {}

    def get(self, grid: _Grid) -> _Frame:
        if grid.label not in self.made:
            self.made[grid.label] = _Frame(self.device, grid, *self.query)
        return self.made[grid.label]


def _flatten(*values) -> tuple[tuple[int, ...], list[np.ndarray]]:
    arrays = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in values))
    return arrays[0].shape, [array.reshape(-1) for array in arrays]


@dataclass(frozen=True)
class TableSet:
    kit: str
    corner: Corner
    nfet: Device
    pfet: Device
    nfet_lvt: Device
    pfet_lvt: Device

    def device(self, name: str) -> Device:
        if name not in DEVICES:
            raise MidtankError(f"unknown device '{name}'; the tables hold {', '.join(DEVICES)}")
        return getattr(self, name)


def _read(path: Path, kit: str, corner: Corner, device: str) -> Device:
    if not path.is_file():
        raise MidtankError(f"gm/ID table {path} is missing; run `make tables`")
    try:
        with np.load(path, allow_pickle=False) as archive:
            arrays = {name: archive[name] for name in archive.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise MidtankError(f"gm/ID table {path} cannot be read ({error}); run `make tables` again") from None

    axes = ("l", "vsb", "vds", "vgs", "noise_l", "noise_vsb", "noise_vds", "noise_vgs")
    required = ("format", "kit", "device", "process", "temp", "width") + axes
    missing = [name for name in required + DC_QUANTITIES + NOISE_QUANTITIES if name not in arrays]
    if missing:
        raise MidtankError(f"gm/ID table {path} lacks {', '.join(missing)}; run `make tables` again")
    if int(arrays["format"]) != FORMAT:
        raise MidtankError(f"gm/ID table {path} has format {int(arrays['format'])}, this midtank reads {FORMAT}; run `make tables` again")
    found = (str(arrays["kit"]), str(arrays["device"]), str(arrays["process"]), float(arrays["temp"]))
    if found != (kit, device, corner.process, float(corner.temp)):
        raise MidtankError(f"gm/ID table {path} holds {found[0]} {found[1]} {found[2]} {found[3]:g} C, not {kit} {device} {corner.name}")

    for name in axes:
        grid = arrays[name]
        if grid.ndim != 1 or grid.size < 2 or not np.all(np.diff(grid) > 0):
            raise MidtankError(f"gm/ID table {path} has a bad axis {name}: it must rise through at least two points")
    shapes = {
        DC_QUANTITIES: tuple(arrays[name].size for name in ("l", "vsb", "vds", "vgs")),
        NOISE_QUANTITIES: tuple(arrays[name].size for name in axes[4:]),
    }
    for names, shape in shapes.items():
        for name in names:
            if arrays[name].shape != shape:
                raise MidtankError(f"gm/ID table {path} has {name} of shape {arrays[name].shape}, expected {shape}")
    return Device(path, arrays)


def load(kit: str = "sky130", corner: Corner = Corner("tt", 27), root: Path = Path("build/tables")) -> TableSet:
    if kit not in kits.KITS:
        raise MidtankError(f"unknown kit '{kit}'; the kits on this machine are: {', '.join(sorted(kits.KITS))}")
    folder = Path(root) / kit
    paths = {device: folder / file_name(corner, device) for device in DEVICES}
    if not any(path.is_file() for path in paths.values()):
        raise MidtankError(f"no gm/ID tables for {kit} {corner.name} under {folder}; run `make tables`")
    devices = {device: _read(path, kit, corner, device) for device, path in paths.items()}
    return TableSet(kit, corner, **devices)
