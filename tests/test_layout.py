import subprocess

import pytest

from midtank import cells, layout
from midtank.cells import Cell, Device, Size
from midtank.errors import MidtankError


def mirror() -> Cell:
    devices = (
        Device("MA", "nfet", Size(1.0, 0.5, 2), "OUT", "IN", "VSS", "VSS"),
        Device("MB", "nfet", Size(1.0, 0.5, 2), "IN", "IN", "VSS", "VSS"),
        Device("MC", "pfet", Size(2.0, 0.15, 3), "OUT", "BIAS", "VDD", "VDD"),
    )
    return Cell("mirror", ("VDD", "VSS", "IN", "OUT", "BIAS"), devices)


def hand_ota() -> Cell:
    sizes = {group: Size(2.0, 0.5, 2) for group in cells.OTA_GROUPS}
    sizes["pair"] = Size(5.0, 0.5, 4)
    return cells.ota(sizes)


# SCRIPT

def test_script_is_deterministic():
    assert layout.tcl(mirror()) == layout.tcl(mirror())


def test_script_draws_each_device_with_the_generator():
    script = layout.tcl(mirror())
    for name, model in (("MA", "nfet"), ("MB", "nfet"), ("MC", "pfet")):
        call = f"magic::gencell sky130::sky130_fd_pr__{model}_01v8 {name} "
        assert script.count(call) == 1
        assert f"[sky130::sky130_fd_pr__{model}_01v8_defaults]" in script
    assert "{w 1 l 0.5 nf 2 guard 0 topc 1 botc 0 viagate 0}" in script
    assert "{w 2 l 0.15 nf 3 guard 0 topc 1 botc 1 viagate 0}" in script


def test_script_labels_ports_in_order_on_metal2():
    lines = layout.tcl(mirror()).splitlines()
    labels = [line.split()[1] for line in lines if line.startswith("label ")]
    assert labels == ["VDD", "VSS", "IN", "OUT", "BIAS"]
    for index, port in enumerate(labels, start=1):
        at = lines.index(f"label {port} c metal2")
        assert lines[at + 1] == f"port make {index}"


def test_script_counts_drc_errors():
    script = layout.tcl(mirror())
    assert "drc check" in script and "drc catchup" in script
    assert 'puts "midtank drc errors: $errors"' in script


def test_input_pair_is_a_quad_in_one_ring():
    script = layout.tcl(hand_ota())
    order = [line.split()[2] for line in script.splitlines() if line.startswith("magic::gencell")]
    quad = order.index("M1_1")
    assert order[quad:quad + 4] == ["M1_1", "M2_1", "M2_2", "M1_2"]
    assert script.count("nsubdiffcont") == 4  # one ring of four sides for the pfets
    assert script.count("psubdiffcont") == 12  # three rings for the nfets


def test_off_grid_finger_is_refused():
    device = Device("MA", "nfet", Size(1.005, 0.5, 1), "OUT", "IN", "VSS", "VSS")
    with pytest.raises(MidtankError, match="0.01 um"):
        layout.tcl(Cell("odd", ("IN", "OUT", "VSS"), (device,)))


# KIT AND MAGIC FAILURES

def test_unknown_kit_names_the_kits(tmp_path):
    with pytest.raises(MidtankError, match="nokit.*sky130"):
        layout.write(mirror(), tmp_path, kit="nokit")


def test_missing_pdk_root_is_reported(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MidtankError, match="PDK_ROOT is not set"):
        layout.write(mirror(), tmp_path)


@pytest.mark.parametrize("code, log, reason", [
    (1, "midtank drc errors: 0\nmidtank done\n", "exited with 1"),
    (0, "midtank drc errors: 0\n", "stopped before the end"),
    (0, 'Error parsing "mirror.tcl": bad box\nmidtank done\n', "reported a fault"),
    (0, "midtank drc: Metal1 width < 28 (met1.1) at {0 0 10 10}\nmidtank drc errors: 1\nmidtank done\n", "full rules: 1"),
    (0, "midtank drc errors: 0\nmidtank done\n", "wrote no"),
])
def test_magic_failure_raises_with_the_log(tmp_path, monkeypatch, code, log, reason):
    monkeypatch.setattr(layout.kits, "magicrc", lambda kit: tmp_path / "sky130A.magicrc")

    def magic(command, **options):
        return subprocess.CompletedProcess(command, code, log, "")

    monkeypatch.setattr(layout.subprocess, "run", magic)
    with pytest.raises(MidtankError, match=reason):
        layout.write(mirror(), tmp_path)


def test_floorplan_must_place_every_device(hand_design):
    design = cells.load(hand_design)
    renamed = cells.Cell("ota", design.ota.ports, tuple(
        cells.Device("M11", device.kind, device.size, device.d, device.g, device.s, device.b)
        if device.name == "M10" else device
        for device in design.ota.devices))
    with pytest.raises(MidtankError, match="floorplan"):
        layout.tcl(renamed)
