import re
from pathlib import Path

import pytest

from midtank import cells, clkgen, layout, netlist
from midtank.cells import Switch
from midtank.errors import MidtankError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "clkgen.sp"
PROVISIONAL = {"top": Switch(1, 3), "vcm": Switch(2, 4), "input": Switch(2, 4), "output": Switch(2, 4),
               "cmfb": Switch(1, 1)}
INPUTS = {"VDD", "VSS", "CLK"}
LINES = ("P1", "P1B", "P2", "P2B", "P1D", "P1DB", "P2D", "P2DB")


def scaled(factor: int) -> dict[str, Switch]:
    return {kind: Switch(switch.n * factor, switch.p * factor) for kind, switch in PROVISIONAL.items()}


def device_width(cell, name):
    size = cell.device(name).size
    return size.w * size.fingers


# CELL

def test_ports_and_devices():
    cell = clkgen.cell(PROVISIONAL)
    assert cell.name == "clkgen"
    assert cell.ports == clkgen.PORTS == ("VDD", "VSS", "CLK", "P1", "P1B", "P2", "P2B", "P1D", "P1DB", "P2D", "P2DB")
    # per phase: four line drivers and three predrivers (14), two NOR gates (8), two delays with their
    # capacitors (10); then the clock inverter and the pass gate
    assert len(cell.devices) == 2 * 32 + 4
    assert {device.model for device in cell.devices} == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
    assert len({device.name for device in cell.devices}) == len(cell.devices)


def test_every_size_is_on_the_grid():
    for switches in (PROVISIONAL, scaled(4)):
        for device in clkgen.cell(switches).devices:
            for value, least in ((device.size.w, 0.42), (device.size.l, 0.15)):
                steps = round(value / 0.005)
                assert abs(steps * 0.005 - value) < 1e-9 and steps % 2 == 0, device
                assert value >= least, device
            assert device.size.fingers >= 1


def test_every_net_is_driven():
    cell = clkgen.cell(PROVISIONAL)
    pulls = {}
    uses = {}
    for device in cell.devices:
        for net in (device.d, device.s):
            pulls.setdefault(net, set()).add(device.kind)
        for net in (device.d, device.g, device.s):
            uses[net] = uses.get(net, 0) + 1
    gates = {device.g for device in cell.devices}
    for net in gates - INPUTS:
        assert pulls.get(net) == {"nfet", "pfet"}, net
    for line in LINES:
        assert pulls[line] == {"nfet", "pfet"}, line
    assert all(count >= 2 for count in uses.values()), uses
    assert set(cell.ports) <= set(cell.nets())


def test_drivers_grow_with_the_switch_load():
    small, large = clkgen.cell(PROVISIONAL), clkgen.cell(scaled(2))
    for line in LINES:
        for kind in ("N", "P"):
            assert device_width(large, kind + line) > device_width(small, kind + line), line
    bigger_top = dict(PROVISIONAL, top=Switch(1, 6))
    assert device_width(clkgen.cell(bigger_top), "PP1B") > device_width(small, "PP1B")
    assert device_width(clkgen.cell(bigger_top), "PP1") == device_width(small, "PP1")
    # the delays stay as they are
    for name in ("PO11", "PO1C", "PF21", "NO12", "NF12"):
        assert large.device(name).size == small.device(name).size


def test_line_load_by_hand():
    nfet = PROVISIONAL["top"].nfet
    pfet = PROVISIONAL["top"].pfet
    per_n = nfet.w * (0.35e-15 + 7.8e-15 * nfet.l)  # F per nfet finger, 7.6 fF at 0.15 um
    per_p = pfet.w * (0.24e-15 + 7.47e-15 * pfet.l)
    n, p = clkgen.line_load("P1", PROVISIONAL)
    assert n == pytest.approx(30e-15 + (4 * 1 + 8 * 1) * per_n)
    assert p == pytest.approx(30e-15 + (4 * 3 + 8 * 1) * per_p)
    n, p = clkgen.line_load("P2D", PROVISIONAL)
    assert n == pytest.approx(30e-15 + (4 * 2 + 2 * 2) * per_n)
    assert p == pytest.approx(30e-15 + (4 * 4 + 2 * 4) * per_p)


def test_the_cell_is_deterministic():
    assert netlist.subckt(clkgen.cell(PROVISIONAL)) == netlist.subckt(clkgen.cell(PROVISIONAL))


def test_a_missing_switch_kind_fails():
    switches = dict(PROVISIONAL)
    del switches["cmfb"]
    with pytest.raises(MidtankError, match="no size for the cmfb switch"):
        clkgen.cell(switches)
    with pytest.raises(MidtankError, match="unknown phase"):
        clkgen.line_load("P3", PROVISIONAL)


def test_a_sized_design_draws_the_clock_generator():
    hand = cells.load(ROOT / "designs" / "hand.toml")
    design = cells.Design(Path("sized.toml"), hand.ota, hand.bias, PROVISIONAL)
    assert "clkgen" in [cell.name for cell in design.cells()]


# LAYOUT AND BENCH

def test_the_floorplan_places_every_device():
    cell = clkgen.cell(scaled(3))
    assert layout._covers(layout.FLOORPLANS["clkgen"], cell)
    assert "magic::gencell" in layout.tcl(cell)


def test_the_bench_loads_each_line_as_listed():
    text = BENCH.read_text()
    found = {}
    for line in text.splitlines():
        match = re.match(r"^Xl\S+ vdd 0 \S+ \S+ (p\dd?) (p\dd?b) tgate_(\w+)$", line)
        if match:
            phase, complement, kind = match.groups()
            assert complement == phase + "b"
            found.setdefault(phase.upper(), {}).setdefault(kind, 0)
            found[phase.upper()][kind] += 1
    assert found == {phase: dict(kinds) for phase, kinds in clkgen.LOADS.items()}


def test_the_bench_guesses_only_nets_of_the_cell():
    nets = {net.lower() for net in clkgen.cell(PROVISIONAL).nets()} - {"vdd", "vss", "clk"}
    guessed = set(re.findall(r"v\(xdut\.(\w+)\)", BENCH.read_text()))
    ports = {port.lower() for port in clkgen.PORTS}
    assert guessed == nets - ports
