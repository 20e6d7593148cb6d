import re
from pathlib import Path

import pytest

import midtank
from midtank import capbank, cells, cli, clkgen, resonator
from midtank.errors import MidtankError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "views" / "if5m" / "design.toml"


def _instances(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_every_phase_line_carries_the_switches_the_clock_generator_drives():
    # The clock generator sizes its drivers from clkgen.LOADS; the top cell must hang the same switches on each line.
    for line, loads in clkgen.LOADS.items():
        phase = line[1:].lower()
        for kind, count in loads:
            assert resonator.switch_count(kind, phase) == count, (line, kind)
    drawn = {(kind, phase) for _, kind, phase, _, _ in resonator.SWITCHES}
    listed = {(kind, line[1:].lower()) for line, loads in clkgen.LOADS.items() for kind, _ in loads}
    assert drawn == listed


def test_top_cell_has_the_ports_of_the_architecture_and_no_ideal_element():
    text = resonator.subckt(cells.load(DESIGN))
    lines = text.splitlines()
    assert lines[0] == ".subckt resonator VDD VSS CLK IBIAS VCM INP INN OUT1P OUT1N OUT2P OUT2N"
    assert lines[-1] == ".ends"
    body = lines[1:-1]
    assert all(line.startswith("X") for line in body)  # subcircuits only: no source, switch model or element
    used = {instance[-1] for instance in _instances(text)}
    assert used == {"bias", "ota", "clkgen", "capbank", *(f"tgate_{kind}" for kind in cells.SWITCH_KINDS)}


def test_each_subcell_gets_as_many_nets_as_it_has_ports():
    design = cells.load(DESIGN)
    ports = {cell.name: len(cell.ports) for cell in design.cells()}
    ports["capbank"] = len(capbank.PORTS)
    for instance in _instances(resonator.subckt(design)):
        assert len(instance) - 2 == ports[instance[-1]], instance[0]


def test_the_integrators_invert_and_the_feedback_crosses():
    text = resonator.subckt(cells.load(DESIGN))
    # the P-side virtual ground drives the OTA's INN, which drives OUTP inverting
    assert "Xota1 VDD VSS VG1N VG1P OUT1P OUT1N CM1" in text
    assert "Xota2 VDD VSS VG2N VG2P OUT2P OUT2N CM2" in text
    # integrator 2's negative output feeds integrator 1's positive feedback capacitor, and the other way round
    assert re.search(r"^XSFBP VDD VSS OUT2N DFBP P1D P1DB tgate_output$", text, re.M)
    assert re.search(r"^XSFBN VDD VSS OUT2P DFBN P1D P1DB tgate_output$", text, re.M)


def test_top_plates_switch_on_the_phases_and_driven_plates_on_the_delayed_phases():
    # review row 1: the top-plate switch of a capacitor opens first
    for name, kind, phase, a, b in resonator.SWITCHES:
        nets = {a, b}
        if kind == "top":
            assert phase in ("1", "2"), name
        if any(net.startswith(("DIN", "DFB", "DA")) for net in nets):
            assert phase in ("1d", "2d"), name


def test_a_hand_design_without_switches_has_no_resonator(hand_design):
    with pytest.raises(MidtankError, match="sized design"):
        resonator.subckt(cells.load(hand_design))


def test_build_writes_the_resonator(tmp_path):
    assert cli.main(["build", str(DESIGN), "--out", str(tmp_path), "--no-layout"]) == 0
    written = (tmp_path / "netlist" / "resonator.spice").read_text().split("\n", 1)
    assert written[0] == f"* resonator, written by midtank build from {DESIGN}"
    assert written[1] == resonator.subckt(cells.load(DESIGN))


def test_python_sizing_gives_the_committed_netlist():
    tables = ROOT / "build" / "tables"
    sized = midtank.size(midtank.Spec(fs=20e6, f0=5e6, q_min=20), design=ROOT / "designs" / "hand.toml", tables=tables)
    committed = (ROOT / "views" / "if5m" / "netlist" / "resonator.spice").read_text().split("\n", 1)[1]
    assert sized.netlist() == committed
