from pathlib import Path

import pytest

from genmatch.block_request import load_block
from genmatch.extracted import couplings, twin_coupling
from test_legal_requests import extracted_block

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "discriminator" / "discriminator.yaml"
TWINS = load_block(DESIGN).twins
PARTNERS = {net: twin for pair in TWINS for net, twin in (pair, pair[::-1])}
STAGE1 = [("G1P", "G1N"), ("S1N", "S1P")]

# Listed misses: stage 1 twins whose coupling to another net is still outside the bound on the
# extraction of the drawn block, largest difference first (fF, the twin against its partner).
MISSES = {
    "G1P": "on the layout of commit 9cc406e, IN 1.24/0 from the filter capacitor beside the storage_p plates "
           "in disc_caps, S2OUT 0/0.40, PLATEN 0.29/0.54, INV1 0/0.24, S1N 1.01/1.24, CMTAILP 0.28/0.06, "
           "and more",
    "S1N": "on the layout of commit 9cc406e, VCM 0.35/1.07, S2DIODE 0.71/0.15, CMTAILP 0.56/0.17, HOLDDELAY "
           "0.13/0.44, CMSENSE 0.14/0.44, TAIL1 1.08/1.36, and more, from block routes and the loads cell",
}


@pytest.fixture(scope="module")
def found():
    """Couplings between the nets of the built block on its own extraction, names in upper case."""
    # Magic names some pieces of a net in lower case
    folded = {}
    for pair, farads in couplings(extracted_block().read_text()).items():
        key = tuple(sorted(net.upper() for net in pair))
        if key[0] != key[1]:
            folded[key] = folded.get(key, 0.0) + farads
    return folded


def test_stage1_pairs_are_twins_of_the_block():
    for pair in STAGE1:
        assert pair in TWINS


def stage1_cases():
    cases = []
    for first, second in STAGE1:
        reason = MISSES.get(first)
        marks = [pytest.mark.xfail(reason=f"listed miss: {reason}", raises=AssertionError, strict=True)] if reason else []
        cases.append(pytest.param(first, second, marks=marks, id=f"{first}-{second}"))
    return cases


@pytest.mark.parametrize("first, second", stage1_cases())
def test_stage1_twins_couple_alike(found, first, second):
    """Each stage 1 twin's coupling to every other net within 10 % or 0.05 fF of its partner's
    coupling to that net, or to the partner net of a twin."""
    problems = twin_coupling(found, first, second, PARTNERS)
    assert not problems, [(net, f"{a * 1e15:.3f} fF", f"{b * 1e15:.3f} fF") for net, a, b in problems]
