"""benches/settle_runs.py: the settle deck split into its three runs, run at once, and their values joined."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from midtank.errors import MidtankError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import settle_runs  # noqa: E402

# A stand-in for ngspice: it reads the run's deck, writes the values that run's block prints, and can
# fail one run in one of three ways, as FAKE_FAIL says ("exit:1", "error:2", "silent:0").
FAKE = r'''#!/usr/bin/env python3
import os, re, sys
deck = open("run.sp").read()
run = int(re.search(r"alterparam hold=(\d)", deck).group(1))
values = {0: {"start1": -0.225, "end1": 0.2251, "start2": -0.226, "end2": 0.2238},
          1: {"final1": 0.225}, 2: {"final2": 0.224}}[run]
how, _, which = os.environ.get("FAKE_FAIL", ":").partition(":")
if which == str(run):
    if how == "exit":
        sys.exit(1)
    if how == "error":
        print("Error: measure  final2  find(AT) : out of interval")
    if how == "silent":
        sys.exit(0)
with open("settle.values", "w") as out:
    out.writelines(f"{name} = {value!r}\n" for name, value in values.items())
print("ngspice stand-in done")
'''


def _stand_in(tmp_path: Path) -> dict:
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text(FAKE)
    fake.chmod(0o755)
    env = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}",
               SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    (tmp_path / "run").mkdir()
    return env


def _bench(env: dict) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(ROOT / "benches" / "settle_runs.py")], env=env, cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_the_deck_splits_into_one_transient_a_run():
    decks = settle_runs.split(settle_runs.DECK.read_text(), "/h/header.spice", "/h/cells.spice")
    assert len(decks) == 3
    for number, deck in enumerate(decks):
        assert ".include /h/header.spice\n.include /h/cells.spice\n" in deck
        assert deck.count("\ntran ") == 1
        assert f"alterparam hold={number}\n" in deck
        assert "set num_threads=1\n" in deck
        assert deck.endswith("\n.endc\n.end\n")


def test_a_deck_with_two_runs_fails():
    text = ".control\nset num_threads=1\n* RUN 0\ntran 1n 2n\n* RUN 1\ntran 1n 2n\n.endc\n"
    with pytest.raises(MidtankError, match="2 runs"):
        settle_runs.split("* title\n" + text, "h", "n")


def test_a_run_with_two_transients_fails():
    text = "* title\n.control\n* RUN 0\ntran 1n 2n\n* RUN 1\ntran 1n 2n\ntran 1n 3n\n* RUN 2\ntran 1n 2n\n.endc\n"
    with pytest.raises(MidtankError, match="run 1 .* 2 transients"):
        settle_runs.split(text, "h", "n")


def test_a_deck_without_control_fails():
    with pytest.raises(MidtankError, match="no .control"):
        settle_runs.split("* title\nV1 a 0 1\n.end\n", "h", "n")


def test_the_values_of_three_runs_give_the_figures(tmp_path):
    done = _bench(_stand_in(tmp_path))
    assert done.returncode == 0, done.stderr
    # by hand: integrator 1 ends 0.1 mV past a final value 450 mV from its start, 0.1 / 450 = 0.02222%;
    # integrator 2 ends 0.2 mV short of a final value 450 mV from its start, 0.04444%
    assert "int1_error_pct = 0.0222222" in done.stdout
    assert "int2_error_pct = 0.0444444" in done.stdout
    assert "int1_transfer_mv = 450.000" in done.stdout
    joined = (tmp_path / "run" / "settle.values").read_text()
    assert joined.count(" = ") == 6


@pytest.mark.parametrize("failure, says", [("exit:1", "run1: ngspice exited with 1"),
                                           ("error:2", "run2: Error: measure"),
                                           ("silent:0", "run0: no settle.values")])
def test_a_failed_run_fails_the_bench(tmp_path, failure, says):
    env = _stand_in(tmp_path)
    env["FAKE_FAIL"] = failure
    done = _bench(env)
    assert done.returncode != 0
    assert says in done.stderr
    assert "int1_error_pct" not in done.stdout


def test_a_missing_header_setting_fails(tmp_path):
    env = _stand_in(tmp_path)
    del env["SIGNOFF_HEADER"]
    done = _bench(env)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER not set" in done.stderr
