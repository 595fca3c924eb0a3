from pathlib import Path

import pytest

from genmatch import twincap
from genmatch.block_request import load_block
from test_legal_requests import extracted_block

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "discriminator" / "discriminator.yaml"
TWINS = load_block(DESIGN).twins


@pytest.fixture(scope="module")
def pairs():
    """Each twin pair of the built block on its own extraction."""
    return {(first, second): (a, b, percent)
            for first, a, second, b, percent in twincap.measure(extracted_block(), TWINS)}


def test_the_block_has_its_three_twin_pairs():
    assert TWINS == [("G1P", "G1N"), ("S1N", "S1P"), ("PLATEP", "PLATEN")]


@pytest.mark.parametrize("pair", TWINS, ids=lambda pair: "_".join(pair))
def test_twin_capacitances_within_two_per_cent(pairs, pair):
    a, b, percent = pairs[pair]
    assert percent <= twincap.LIMIT, f"{pair[0]} {a * 1e15:.2f} fF against {pair[1]} {b * 1e15:.2f} fF"
