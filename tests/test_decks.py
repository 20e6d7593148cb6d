"""The resonator decks' transients: each names a largest time step, so ngspice cannot step across the phase
edges (resonator note, Benches)."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RESONATOR_DECKS = ("ring", "settle", "supply", "startup", "margins")
# The ring deck's f0 after extraction stayed within 0.005 point of a 0.05 ns step at 0.5 ns and moved by
# 0.05 point at 2 ns (resonator note, Benches).
LARGEST = 0.5e-9

TRAN = re.compile(r"^\s*tran\b(.*)$", re.IGNORECASE | re.MULTILINE)
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?s?$", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
         "t": 1e12}


def _seconds(word: str) -> float:
    match = NUMBER.match(word)
    if not match:
        raise ValueError(f"not a time: {word!r}")
    return float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]


def largest_steps(deck: str) -> list[float]:
    """The largest time step of each transient of a deck (tran TSTEP TSTOP TSTART TMAX [uic]), in seconds;
    a transient that names none, or one that can't be read, raises ValueError."""
    found = TRAN.findall(deck)
    if not found:
        raise ValueError("the deck runs no transient")
    steps = []
    for arguments in found:
        words = [word for word in arguments.split() if word.lower() != "uic"]
        if len(words) < 4:
            raise ValueError(f"tran{arguments} names no largest time step")
        if len(words) > 4:
            raise ValueError(f"tran{arguments} has more arguments than tran takes")
        tstep, tstop, tstart, tmax = (_seconds(word) for word in words)
        if tmax <= 0:
            raise ValueError(f"tran{arguments} has a largest step of {tmax}")
        steps.append(tmax)
    return steps


@pytest.mark.parametrize("name", RESONATOR_DECKS)
def test_resonator_decks_name_a_largest_step(name):
    steps = largest_steps((ROOT / "benches" / f"{name}.sp").read_text())
    assert max(steps) <= LARGEST, f"benches/{name}.sp steps up to {max(steps)} s"


def test_a_ring_deck_without_a_largest_step_fails():
    # The ring deck's transient as it stood before its largest step was set.
    with pytest.raises(ValueError, match="names no largest time step"):
        largest_steps(".control\ntran 25n 650n\n.endc\n")
    with pytest.raises(ValueError, match="names no largest time step"):
        largest_steps(".control\ntran 25n 650n uic\n.endc\n")


def test_largest_steps_read_each_transient():
    deck = "* title\n.control\ntran 0.05n 300n 0 0.2n\nreset\ntran 0.05n 490n 0 1n uic\n.endc\n"
    assert largest_steps(deck) == pytest.approx([0.2e-9, 1e-9])
    assert largest_steps("tran 25n 650n 0 2.5ns") == pytest.approx([2.5e-9])


def test_a_step_just_past_the_limit_fails():
    assert max(largest_steps("tran 25n 650n 0 0.5n")) <= LARGEST
    assert max(largest_steps("tran 25n 650n 0 0.51n")) > LARGEST
    # The longest of two transients counts, in either order.
    assert max(largest_steps("tran 1n 9n 0 0.2n\ntran 1n 9n 0 0.51n")) > LARGEST
    assert max(largest_steps("tran 1n 9n 0 0.51n\ntran 1n 9n 0 0.2n")) > LARGEST


def test_garbled_or_missing_transients_fail():
    with pytest.raises(ValueError, match="not a time"):
        largest_steps("tran 25n 650n 0 half")
    with pytest.raises(ValueError, match="largest step of"):
        largest_steps("tran 25n 650n 0 0")
    with pytest.raises(ValueError, match="more arguments"):
        largest_steps("tran 25n 650n 0 1n 2n")
    with pytest.raises(ValueError, match="runs no transient"):
        largest_steps("* a deck with an operating point only\nop\n")


# The settle deck's shunt capacitance from every node, at most 1 aF (resonator note, Benches).
CSHUNT = re.compile(r"^\.option\b.*\bcshunt=(\S+)", re.IGNORECASE | re.MULTILINE)
LARGEST_SHUNT = 1e-18


def shunt(deck: str) -> float:
    """The shunt capacitance that a deck's options give every node, in farads; none raises ValueError."""
    found = CSHUNT.findall(deck)
    if len(found) != 1:
        raise ValueError(f"the deck names cshunt {len(found)} times")
    value = float(found[0])
    if value <= 0:
        raise ValueError(f"cshunt of {value}")
    return value


def test_settle_deck_shunts_every_node_with_at_most_an_attofarad():
    assert shunt((ROOT / "benches" / "settle.sp").read_text()) <= LARGEST_SHUNT


def test_shunt_reads_the_option_and_refuses_a_missing_or_garbled_one():
    assert shunt(".option klu\n.option cshunt=1e-18\n") == pytest.approx(1e-18)
    assert shunt(".option cshunt=1.1e-18\n") > LARGEST_SHUNT
    with pytest.raises(ValueError, match="0 times"):
        shunt(".option klu\n")
    with pytest.raises(ValueError, match="2 times"):
        shunt(".option cshunt=1e-18\n.option cshunt=1e-19\n")
    with pytest.raises(ValueError, match="cshunt of"):
        shunt(".option cshunt=0\n")
    with pytest.raises(ValueError):
        shunt(".option cshunt=tiny\n")
