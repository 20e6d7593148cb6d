import pytest

from midtank import timing
from midtank.errors import MidtankError
from midtank.timing import Switch

NS = 1e-9
PS = 1e-12
STEP = 5 * PS
END = 78 * NS
START = 25 * NS
PERIOD = 50 * NS


def axis(end=END):
    return [k * STEP for k in range(round(end / STEP) + 1)]


def pwl(times, points):
    """Piecewise-linear waveform through (time in ns, value) points, flat outside them."""
    points = [(t * NS, v) for t, v in points]
    values = []
    k = 0
    for t in times:
        while k < len(points) - 2 and t > points[k + 1][0]:
            k += 1
        (t0, v0), (t1, v1) = points[k], points[k + 1]
        if t <= t0:
            values.append(v0)
        elif t >= t1:
            values.append(v1)
        else:
            values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
    return values


def clock(times):
    # the deck's pulse, edges centred on 25.05, 50.05 and 75.05 ns
    return pwl(times, [(0, 1.8), (25.0, 1.8), (25.1, 0), (50.0, 0), (50.1, 1.8), (75.0, 1.8), (75.1, 0)])


def on_off(times, fall_25, rise_50, fall_75, start_on=True):
    """Ratio of a phase 1 switch: on until a 1 ns fall at fall_25, on again from a 1 ns rise at rise_50."""
    return tuple(pwl(times, [(0, 1.0), (fall_25, 1.0), (fall_25 + 1, 0.0), (rise_50, 0.0), (rise_50 + 1, 1.0),
                             (fall_75, 1.0), (fall_75 + 1, 0.0)]))


def off_on(times, rise_25, fall_50):
    """Ratio of a phase 2 switch: off until a 1 ns rise at rise_25, off again from a 1 ns fall at fall_50."""
    return tuple(pwl(times, [(0, 0.0), (rise_25, 0.0), (rise_25 + 1, 1.0), (fall_50, 1.0), (fall_50 + 1, 0.0)]))


# A ratio falling over 1 ns from its ramp start t crosses 0.9 at t + 0.1 and 0.01 at t + 0.99, and a
# rising one crosses 0.01 at t + 0.01 and 0.9 at t + 0.9.
def phases(times, **moves):
    edges = dict(top1=(25.5, 54.0, 75.5), driven1=(27.0, 54.2, 77.0), cmfb1=(25.4, 54.1, 75.4),
                 top2=(29.2, 50.5), driven2=(29.3, 52.1), cmfb2=(29.1, 50.4))
    edges.update(moves)
    return [
        Switch(1, "top", "top1", on_off(times, *edges["top1"])),
        Switch(1, "driven", "driven1", on_off(times, *edges["driven1"])),
        Switch(1, "cmfb", "cmfb1", on_off(times, *edges["cmfb1"])),
        Switch(2, "top", "top2", off_on(times, *edges["top2"])),
        Switch(2, "driven", "driven2", off_on(times, *edges["driven2"])),
        Switch(2, "cmfb", "cmfb2", off_on(times, *edges["cmfb2"])),
    ]


def measure(**moves):
    times = axis()
    return timing.measure(times, clock(times), phases(times, **moves), START, PERIOD)


# FIGURES BY HAND

def test_known_edges_give_each_figure():
    figures = measure()
    # at 25 ns: driven1 open at 27.99, cmfb2 conducts at 29.11
    # at 50 ns: driven2 open at 53.09, top1 conducts at 54.01
    assert figures.nonoverlap == pytest.approx(0.92 * NS, abs=PS)
    # at 25 ns: top1 open at 26.49, driven1 starts at 27.1; at 50 ns: 51.49 and 52.2
    assert figures.order == pytest.approx(0.61 * NS, abs=PS)
    # phase 2 fully on at 30.2, starts to open at 50.6; phase 1 fully on at 55.1, starts to open at 75.6
    assert figures.active == pytest.approx(20.4 * NS, abs=PS)
    # driven2 fully on 0.1 ns after top2, driven1 0.2 ns after top1
    assert figures.lag == pytest.approx(0.2 * NS, abs=PS)


def test_the_cmfb_switches_count_in_the_non_overlap_only():
    figures = measure(cmfb2=(28.5, 50.4), cmfb1=(25.4, 54.1, 80.0))
    assert figures.nonoverlap == pytest.approx(0.52 * NS, abs=PS)  # 28.51 - 27.99
    assert figures.order == pytest.approx(0.61 * NS, abs=PS)
    assert figures.active == pytest.approx(20.4 * NS, abs=PS)


# THE LEAST OF SEVERAL, IN BOTH ORDERS

@pytest.mark.parametrize("moves, nonoverlap", [
    (dict(cmfb2=(29.6, 50.4), driven2=(29.7, 52.1), top2=(29.6, 50.5)), 0.92),  # 1.62 at 25 ns, 0.92 at 50 ns
    (dict(top1=(25.5, 54.5, 75.5), driven1=(27.0, 54.6, 77.0), cmfb1=(25.4, 54.5, 75.4)), 1.12),  # 1.12, 1.42
])
def test_the_least_non_overlap_of_the_two_phases(moves, nonoverlap):
    assert measure(**moves).nonoverlap == pytest.approx(nonoverlap * NS, abs=PS)


@pytest.mark.parametrize("moves, order", [
    (dict(), 0.61),  # 0.61 at 25 ns, 0.71 at 50 ns
    (dict(driven1=(27.5, 54.2, 77.0)), 0.71),  # 1.11 at 25 ns, 0.71 at 50 ns
])
def test_the_least_order_of_the_two_phases(moves, order):
    assert measure(**moves).order == pytest.approx(order * NS, abs=PS)


def test_the_least_order_of_two_driven_switches_in_both_orders():
    times = axis()
    base = phases(times)
    early = Switch(1, "driven", "early", on_off(times, 26.8, 54.2, 76.8))  # starts at 26.9, order 0.41
    for switches in (base + [early], [early] + base):
        figures = timing.measure(times, clock(times), switches, START, PERIOD)
        assert figures.order == pytest.approx(0.41 * NS, abs=PS)
        assert figures.where["order"].startswith("top1 open to early")


@pytest.mark.parametrize("moves, active", [
    (dict(top1=(25.5, 54.0, 75.2)), 20.2),  # phase 1 starts to open at 75.3, 20.2 against 20.4
    (dict(top2=(29.2, 50.9)), 20.5),  # phase 2 now starts to open at 51.0, 20.8 against 20.5
])
def test_the_least_active_time_of_the_two_phases(moves, active):
    assert measure(**moves).active == pytest.approx(active * NS, abs=PS)


# JUST PAST EACH ROW LIMIT

def test_just_past_the_limits_reads_just_past():
    # cmfb2 conducts at 28.98 against driven1 open at 27.99; the edge at 50 ns gives 54.11 - 53.09
    figures = measure(cmfb2=(28.97, 50.4), top1=(25.5, 54.1, 75.5), cmfb1=(25.4, 54.1, 75.4))
    assert figures.nonoverlap == pytest.approx(0.99 * NS, abs=PS)
    assert figures.nonoverlap < 1 * NS

    figures = measure(driven1=(26.68, 54.2, 76.68))  # starts to open at 26.78, top1 open at 26.49
    assert figures.order == pytest.approx(0.29 * NS, abs=PS)
    assert figures.order < 0.3 * NS


def test_an_active_time_just_under_22_ns_reads_under():
    # phase 1 on from 55.1 to 77.09, phase 2 from 30.2 to 52.19
    figures = measure(top1=(25.5, 54.0, 76.99), driven1=(27.0, 54.2, 77.5), top2=(29.2, 52.09), driven2=(29.3, 52.5))
    assert figures.active == pytest.approx(21.99 * NS, abs=PS)
    assert figures.active < 22 * NS


# FAILURES

def test_a_switch_that_never_opens_fails():
    times = axis()
    switches = phases(times)
    switches[1] = Switch(1, "driven", "stuck", tuple(1.0 for _ in times))
    with pytest.raises(MidtankError, match="stuck does not open"):
        timing.measure(times, clock(times), switches, START, PERIOD)


def test_a_switch_that_never_turns_on_fails():
    times = axis()
    switches = phases(times)
    switches[3] = Switch(2, "top", "dead", tuple(0.0 for _ in times))
    with pytest.raises(MidtankError, match="dead does not turn on"):
        timing.measure(times, clock(times), switches, START, PERIOD)


def test_a_record_without_both_clock_edges_fails():
    times = axis()
    flat = [1.8 if t < 25 * NS else 0.0 for t in times]
    with pytest.raises(MidtankError, match="one rising and one falling"):
        timing.measure(times, flat, phases(times), START, PERIOD)


def test_a_record_that_ends_too_early_fails():
    times = axis(60 * NS)
    with pytest.raises(MidtankError, match="record ends"):
        timing.measure(times, clock(times), phases(times), START, PERIOD)


def test_a_phase_without_a_top_plate_switch_fails():
    times = axis()
    switches = [switch for switch in phases(times) if switch.name != "top2"]
    with pytest.raises(MidtankError, match="no top switch on phase 2"):
        timing.measure(times, clock(times), switches, START, PERIOD)


# CONDUCTANCE TABLES

def grid(step=0.1):
    values = [round(k * step, 6) for k in range(round(1.8 / step) + 1)]
    gate, gate_b = [], []
    for gb in values:  # G inner, GB outer, as the deck sweeps
        for g in values:
            gate.append(g)
            gate_b.append(gb)
    return gate, gate_b


def nfet(g):
    return 1e-3 * max(0.0, g - 0.4)  # S, kink on a grid point so bilinear reads it exactly


def pfet(gb):
    return 1e-3 * max(0.0, 1.4 - gb)


def test_table_reads_the_swept_conductance():
    gate, gate_b = grid()
    current = [(nfet(g) + pfet(gb)) * timing.VDS for g, gb in zip(gate, gate_b)]
    found = timing.table("driven", gate, gate_b, current)
    assert found.on == pytest.approx(2.8e-3)
    assert found.ratio(1.8, 0.0) == pytest.approx(1.0)
    assert found.ratio(1.05, 0.75) == pytest.approx((0.65 + 0.65) / 2.8)
    assert found.ratio(0.0, 1.8) == pytest.approx(0.0)
    assert found.ratio(1.85, -0.05) == pytest.approx(1.0)  # a little past the sweep reads its edge


def test_a_top_plate_switch_opens_on_its_complement():
    gate, gate_b = grid()
    current = [pfet(gb) * timing.VDS for gb in gate_b]
    found = timing.table("top", gate, gate_b, current)
    # GB rising at 2 V/ns from 0 at 1 ns: 90% at GB 0.14 V (1.07 ns), 1% at GB 1.386 V (1.693 ns)
    times = axis(4 * NS)
    ratio = timing.follow(found, pwl(times, [(1, 1.8), (1.9, 0.9)]), pwl(times, [(1, 0.0), (1.9, 1.8)]))
    crossings = timing.crossings(times, list(ratio), timing.FULL, 0, 4 * NS)
    assert crossings[0][0] == pytest.approx(1.07 * NS, abs=PS)
    crossings = timing.crossings(times, list(ratio), timing.OPEN, 0, 4 * NS)
    assert crossings[0][0] == pytest.approx(1.693 * NS, abs=PS) and not crossings[0][1]


def test_a_zero_on_value_fails():
    gate, gate_b = grid()
    with pytest.raises(MidtankError, match="on-value .* is zero"):
        timing.table("dead", gate, gate_b, [0.0] * len(gate))


def test_a_ragged_sweep_fails():
    gate, gate_b = grid()
    current = [1e-6] * len(gate)
    with pytest.raises(MidtankError, match="do not fill a grid"):
        timing.table("short", gate[:-1], gate_b[:-1], current[:-1])
    gate[5] = gate[4]
    with pytest.raises(MidtankError, match="appears twice|do not fill"):
        timing.table("twice", gate, gate_b, current)


def test_a_gate_far_outside_the_sweep_fails():
    gate, gate_b = grid()
    found = timing.table("driven", gate, gate_b, [(nfet(g) + pfet(gb)) * timing.VDS for g, gb in zip(gate, gate_b)])
    with pytest.raises(MidtankError, match="outside the swept"):
        found.ratio(2.5, 0.0)


# DATA FILES

def write(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_a_missing_data_file_fails(tmp_path):
    with pytest.raises(MidtankError, match="does not exist"):
        timing.read_columns(tmp_path / "clkgen_dc.data")
    with pytest.raises(MidtankError, match="does not exist"):
        timing.bench(tmp_path, {"P1": (("top", 4),)}, 20e6, START)


def test_a_garbled_line_fails(tmp_path):
    path = tmp_path / "garbled.data"
    path.write_text("time v(p1)\n0 1.8\n1e-12 1.8x\n2e-12 1.8\n")
    with pytest.raises(MidtankError, match="line 3: '1.8x' is not a number"):
        timing.read_columns(path)


def test_a_ragged_line_fails(tmp_path):
    path = tmp_path / "ragged.data"
    path.write_text("time v(p1)\n0 1.8\n1e-12\n2e-12 1.8\n")
    with pytest.raises(MidtankError, match="line 3: 1 fields, expected 2"):
        timing.read_columns(path)


def test_a_missing_column_fails(tmp_path):
    path = tmp_path / "short.data"
    write(path, ["time", "v(p1)"], [(0, 0), (1, 0)])
    with pytest.raises(MidtankError, match="no column v\\(clk\\)"):
        timing.column(timing.read_columns(path), "v(clk)", "transient")


def test_a_bench_run_is_read_from_its_files(tmp_path):
    # One top switch (pfet only) and one driven switch (both devices) per phase; each line swings in 0.9 ns
    gate, gate_b = grid()
    top = [pfet(gb) * timing.VDS for gb in gate_b]
    driven = [(nfet(g) + pfet(gb)) * timing.VDS for g, gb in zip(gate, gate_b)]
    write(tmp_path / "clkgen_dc.data", ["v-sweep", "v(rg)", "v(rgb)", "i(vr_top_vcmi)", "i(vr_vcm_0p9)"],
          [(g, g, gb, t, d) for g, gb, t, d in zip(gate, gate_b, top, driven)])

    times = axis()

    def line(rises, falls, high_first):
        points = [(0, 1.8 if high_first else 0.0)]
        for t in sorted(rises + falls):
            level = 1.8 if t in rises else 0.0
            points += [(t, 1.8 - level), (t + 0.9, level)]
        return pwl(times, points)

    # P1 lines fall at 25.5 and rise at 54; P1D fall at 27 and rise at 54
    # P2 lines rise at 29.2 and fall at 50.5; P2D rise at 29.2 and fall at 52
    waves = {
        "v(p1)": line([54.0], [25.5, 75.5], True), "v(p1b)": line([25.5, 75.5], [54.0], False),
        "v(p1d)": line([54.0], [27.0, 77.0], True), "v(p1db)": line([27.0, 77.0], [54.0], False),
        "v(p2)": line([29.2], [50.5], False), "v(p2b)": line([50.5], [29.2], True),
        "v(p2d)": line([29.2], [52.0], False), "v(p2db)": line([52.0], [29.2], True),
    }
    names = ["time", "v(clk)"] + list(waves)
    write(tmp_path / "clkgen_tran.data", names, zip(times, clock(times), *waves.values()))

    loads = {"P1": (("top", 4),), "P2": (("top", 4),), "P1D": (("vcm", 2),), "P2D": (("vcm", 2),)}
    figures = timing.bench(tmp_path, loads, 20e6, START)

    # Both tables give ratio = (1.4 - GB) / 1.4 here, because G = 1.8 - GB and the kinks sit at 0.4 V and
    # 1.4 V. A falling phase starts to open at GB = 0.14 V (0.07 ns in) and is open at GB = 1.386 V
    # (0.693 ns in); a rising one conducts at GB = 1.386 V (0.207 ns in) and is fully on at 0.83 ns.
    # At 25 ns: top1 open 26.193, driven1 starts at 27.07 and is open at 27.693, phase 2 conducts at
    # 29.407. At 50 ns: top2 open 51.193, driven2 starts at 52.07 and is open at 52.693, phase 1
    # conducts at 54.207.
    assert figures.nonoverlap == pytest.approx(1.514 * NS, abs=PS)
    assert figures.order == pytest.approx(0.877 * NS, abs=PS)
    # phase 2 fully on 30.03 to 50.57, phase 1 54.83 to 75.57
    assert figures.active == pytest.approx(20.54 * NS, abs=PS)
