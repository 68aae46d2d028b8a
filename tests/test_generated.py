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



def test_settling_trials_follow_the_successive_approximation():
    print("trial codes of inputs at the centres of codes 127 and 64")
    assert enable_waveforms.tried_codes(127.5, 8) == [128, 64, 96, 112, 120, 124, 126, 127]
    assert enable_waveforms.tried_codes(64.5, 8) == [128, 64, 96, 80, 72, 68, 66, 65]


def test_settling_judges_every_trial_near_its_decision():
    print("judged strobes of dac_settling")
    strobes = {(level, bit, kind): (code, fall) for level, bit, code, kind, fall in enable_waveforms.settling()[4]}
    judged = [(level, bit) for level, _, bits in enable_waveforms.PATHS for bit in bits]
    assert sorted({bit for _, bit in judged}) == list(range(8))
    for level, bit in judged:
        code, fast = strobes[level, bit, "fast"]
        assert abs(code - level) < 4
        assert strobes[level, bit, "held"][1] == fast + 3


def test_settling_follows_a_large_residue_of_opposite_sign():
    print("B6 right after B7 of the opposite sign")
    pairs = []
    for level, _, bits in enable_waveforms.PATHS:
        if 6 in bits:
            pairs.append(tuple(code - level for code in enable_waveforms.tried_codes(level, 2)))
    assert sorted(pairs) == [(-63.5, 0.5), (63.5, -0.5)]
