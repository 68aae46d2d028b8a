"""Tests that generated sources match their generators"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import enable_waveforms  # noqa: E402


@pytest.mark.parametrize("bench", ["sampling", "dac_settling"])
def test_bench_enables_match_their_generator(bench):
    print(f"enable sources of {bench}")
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    missing = [block.split("\n")[0] for block in enable_waveforms.blocks(bench) if block not in deck]
    assert not missing
