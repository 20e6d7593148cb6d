from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def hand_design() -> Path:
    return ROOT / "designs" / "hand.toml"


@pytest.fixture
def hand_text(hand_design) -> str:
    return hand_design.read_text()
