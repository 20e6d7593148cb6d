"""benches/corner_run.py: a resonator bench at one corner, from that corner's start-up state."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from midtank import post
from midtank.errors import MidtankError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import corner_run  # noqa: E402

# A stand-in for ngspice: it writes the settle deck's values and a settled start-up, or fails as FAKE_FAIL
# says ("exit", "error", "silent").
FAKE = r'''#!/usr/bin/env python3
import os, sys
deck = open("run.sp").read()
assert "startup/ss_hot.spice" in deck, "the start-up state of ss_hot is missing"
how = os.environ.get("FAKE_FAIL", "")
if how == "exit":
    sys.exit(1)
if how == "error":
    print("Error: measure  final2  find(AT) : out of interval")
if how == "silent":
    sys.exit(0)
values = {"start1": -0.225, "end1": 0.2251, "start2": -0.226, "end2": 0.2238, "final1": 0.225, "final2": 0.224}
with open("settle.values", "w") as out:
    out.writelines(f"{name} = {value!r}\n" for name, value in values.items())
drift = float(os.environ.get("FAKE_DRIFT", "0"))
with open("startup.values", "w") as out:
    for name in NAMES:
        out.write(f"{name}_start = 0.9\n{name}_end = {0.9 + drift!r}\n")
print("idd_ua = 5.7250000000e+02")
print("ngspice stand-in done")
'''.replace("NAMES", repr(post.STARTUP_COMMON + post.STARTUP_DIFFERENTIAL))

DECK = "* settle\nV1 a 0 1\n.param kick=0.1\n.include startup/tt.spice\n.control\ntran 1n 2n\n.include startup/check.sp\n.endc\n.end\n"


def _stand_in(tmp_path: Path, with_ngspice: bool = True) -> dict:
    folder = tmp_path / "bin"
    folder.mkdir()
    if with_ngspice:
        fake = folder / "ngspice"
        fake.write_text(FAKE)
        fake.chmod(0o755)
    path = f"{folder}{os.pathsep}{os.environ['PATH']}" if with_ngspice else str(folder)
    (tmp_path / "run").mkdir()
    (tmp_path / "cells.spice").write_text("* extracted\n.subckt resonator VDD VSS\nR1 VDD VSS 1k\n.ends\n")
    return dict(os.environ, PATH=path, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="ss_hot",
                SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))


def _bench(env: dict, *arguments: str) -> subprocess.CompletedProcess:
    arguments = arguments or ("benches/settle.sp", "benches/settle_post.py")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "corner_run.py"), *arguments], env=env, cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def _benches(tmp_path: Path, corner: str = "ss_hot", folder: str = "") -> Path:
    benches = tmp_path / "benches"
    (benches / "startup" / folder).mkdir(parents=True, exist_ok=True)
    (benches / "startup" / folder / f"{corner}.spice").write_text(f"* state of {corner}\n.ic v(out1p)=0.9\n")
    (benches / "startup" / "check.sp").write_text("meas tran x find v(out1p) at=50n\n")
    return benches


def test_the_corner_state_takes_the_place_of_the_typical_one(tmp_path):
    folder = _benches(tmp_path)
    text = corner_run.deck(DECK, "ss_hot", "/h/header.spice", "/h/cells.spice", folder)
    assert text.startswith("* settle\n.include /h/cells.spice\n")
    assert f".include {folder / 'startup' / 'ss_hot.spice'}\n" in text
    assert f".include {folder / 'startup' / 'check.sp'}\n" in text
    assert "startup/tt.spice" not in text


def test_the_header_comes_after_the_deck_defaults(tmp_path):
    # The last .param wins, so the header's parameters of a row's condition (at = {kick = 0.2}) must come last.
    text = corner_run.deck(DECK, "ss_hot", "/h/header.spice", "/h/cells.spice", _benches(tmp_path))
    assert text.index(".param kick=0.1") < text.index(".include /h/header.spice") < text.index(".control")


def test_the_schematic_takes_its_own_state(tmp_path):
    folder = _benches(tmp_path, folder="schematic")
    text = corner_run.deck(DECK, "ss_hot", "h", "n", folder, drawn=False)
    assert f".include {folder / 'startup' / 'schematic' / 'ss_hot.spice'}\n" in text


def test_a_netlist_is_told_by_its_cells():
    assert corner_run.schematic("* x\n.subckt ota VDD VSS INP\n.ends\n.subckt resonator VDD\nXota1 a ota\n.ends\n")
    assert not corner_run.schematic("* x\n.subckt resonator VDD VSS\nX0 a b c d sky130_fd_pr__nfet_01v8\n.ends\n")


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("deck", ["ring.sp", "settle.sp", "supply.sp", "startup.sp", "margins.sp"])
def test_every_bench_takes_each_committed_state(deck, corner):
    folder = ROOT / "benches"
    text = corner_run.deck((folder / deck).read_text(), corner, "/h/header.spice", "/h/cells.spice", folder)
    assert f"startup/{corner}.spice\n" in text
    assert "set num_threads=1\n" in text


def test_a_corner_without_a_state_fails(tmp_path):
    with pytest.raises(MidtankError, match="no start-up state for the corner ff_cold"):
        corner_run.deck(DECK, "ff_cold", "h", "n", _benches(tmp_path))


def test_a_deck_without_the_typical_state_fails(tmp_path):
    with pytest.raises(MidtankError, match="does not include startup/tt.spice"):
        corner_run.deck(DECK.replace(".include startup/tt.spice\n", ""), "ss_hot", "h", "n", _benches(tmp_path))


def test_an_include_that_is_not_there_fails(tmp_path):
    with pytest.raises(MidtankError, match="includes startup/gone.sp"):
        corner_run.deck(DECK.replace("check.sp", "gone.sp"), "ss_hot", "h", "n", _benches(tmp_path))


def test_the_values_give_the_figures(tmp_path):
    done = _bench(_stand_in(tmp_path))
    assert done.returncode == 0, done.stderr
    # integrator 1 ends 0.1 mV past a final value 450 mV from its start, 0.1 / 450 = 0.02222%;
    # integrator 2 ends 0.2 mV short of a final value 450 mV from its start, 0.04444%
    assert "int1_error_pct = 0.0222222" in done.stdout
    assert "int2_error_pct = 0.0444444" in done.stdout
    assert "int1_transfer_mv = 450.000" in done.stdout
    assert "idd_ua = 5.7250000000e+02" in done.stdout
    assert "startup/ss_hot.spice" in (tmp_path / "run" / "run.sp").read_text()


def test_a_deck_without_a_post_gives_the_log_values(tmp_path):
    done = _bench(_stand_in(tmp_path), "benches/supply.sp")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["idd_ua = 5.7250000000e+02"]


@pytest.mark.parametrize("failure, says", [("exit", "ngspice exited with 1"), ("error", "Error: measure"),
                                           ("silent", "cannot read")])
def test_a_failed_run_fails_the_bench(tmp_path, failure, says):
    env = _stand_in(tmp_path)
    env["FAKE_FAIL"] = failure
    done = _bench(env)
    assert done.returncode != 0
    assert says in done.stderr
    assert "int1_error_pct" not in done.stdout


def test_a_start_up_that_still_moves_fails_the_bench(tmp_path):
    env = _stand_in(tmp_path)
    env["FAKE_DRIFT"] = repr(2 * post.STARTUP_COMMON_LIMIT)
    done = _bench(env)
    assert done.returncode != 0
    assert "the start-up state still moves" in done.stderr


def test_a_missing_ngspice_stops_with_its_own_message(tmp_path):
    done = _bench(_stand_in(tmp_path, with_ngspice=False))
    assert done.returncode != 0
    assert "corner_run: ngspice is not installed or not on PATH" in done.stderr
    assert "Traceback" not in done.stderr


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_NETLIST"])
def test_a_missing_setting_fails(tmp_path, name):
    env = _stand_in(tmp_path)
    del env[name]
    done = _bench(env)
    assert done.returncode != 0
    assert f"{name} not set" in done.stderr


def test_no_deck_fails(tmp_path):
    done = _bench(_stand_in(tmp_path), "benches/absent.sp")
    assert done.returncode != 0
    assert "absent.sp" in done.stderr
