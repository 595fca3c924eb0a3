import subprocess
from pathlib import Path

import pytest

from genmatch import twincap
from genmatch.block import load_block

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "discriminator" / "discriminator.yaml"
GDS = ROOT / "build" / "designs" / "discriminator" / "discriminator.gds"
EXTRACTED = ROOT / "build" / "signoff" / "discriminator" / "netlists" / "discriminator.spice"
TWINS = load_block(DESIGN).twins


@pytest.fixture(scope="module")
def pairs():
    """Each twin pair of the built block on its own extraction."""
    if not GDS.is_file():
        pytest.fail("the discriminator layout is not built; run make first")
    result = subprocess.run(["signoff", "run", "signoff/discriminator.toml", "-D", f"block_layout={GDS}",
                             "--only", "pex"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0 and "PASS  pex" in result.stdout, result.stdout + result.stderr
    return {(first, second): (a, b, percent)
            for first, a, second, b, percent in twincap.measure(EXTRACTED, TWINS)}


def test_the_block_has_its_three_twin_pairs():
    assert TWINS == [("G1P", "G1N"), ("S1N", "S1P"), ("PLATEP", "PLATEN")]


@pytest.mark.parametrize("pair", TWINS, ids=lambda pair: "_".join(pair))
def test_twin_capacitances_within_two_per_cent(pairs, pair):
    a, b, percent = pairs[pair]
    assert percent <= twincap.LIMIT, f"{pair[0]} {a * 1e15:.2f} fF against {pair[1]} {b * 1e15:.2f} fF"
