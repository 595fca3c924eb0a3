import klayout.db as db
import pytest

from genmatch import checks, tech


def layout_with(wires, cuts=()):
    """A cell of labelled wires: (net, layer, box) each, plus cut boxes (layer, box)."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("cd")
    texts = {tech.METAL1: tech.METAL1_TEXT, tech.METAL2: tech.METAL2_TEXT, tech.METAL3: tech.METAL3_TEXT}
    for net, layer, box in wires:
        top.shapes(layout.layer(*layer)).insert(box)
        if net:
            top.shapes(layout.layer(*texts[layer])).insert(db.Text(net, db.Trans(box.center().x, box.center().y)))
    for layer, box in cuts:
        top.shapes(layout.layer(*layer)).insert(box)
    return checks.Nets(layout, top)


def judged(wires, currents, cuts=()):
    return checks.current_density(layout_with(wires, cuts), currents)


# WIDTH BY HAND: 0.8 mA at 1 mA/um on Metal1 and 2 mA/um on Metal2

@pytest.mark.parametrize("layer, width, passed", [
    (tech.METAL1, 800, True), (tech.METAL1, 795, False),
    (tech.METAL2, 400, True), (tech.METAL2, 395, False),
])
def test_width_for_0_8_mA(layer, width, passed):
    result = judged([("X", layer, db.Box(0, 0, 20000, width))], {"X": 0.8e-3})
    assert result.passed is passed, result.text
    if not passed:
        assert f"X has {'Metal1' if layer == tech.METAL1 else 'Metal2'} {width} wide" in result.text


def test_narrow_lines_carry_their_own_limit():
    # Metal2 up to 0.3 um carries 0.6 mA, so 0.6 mA needs only the minimum width
    assert judged([("X", tech.METAL2, db.Box(0, 0, 20000, 200))], {"X": 0.6e-3}).passed
    assert not judged([("X", tech.METAL2, db.Box(0, 0, 20000, 200))], {"X": 0.61e-3}).passed


def test_worse_net_first_in_both_orders():
    # X misses 10 % of 400 nm and Y 20 %
    wires = [("X", tech.METAL2, db.Box(0, 0, 20000, 360)), ("Y", tech.METAL2, db.Box(0, 2000, 20000, 2320))]
    for order in (("X", "Y"), ("Y", "X")):
        currents = {name: 0.8e-3 for name in order}
        result = judged(wires, currents)
        assert not result.passed
        assert result.text.index("Y has") < result.text.index("X has")
    wires = [("X", tech.METAL2, db.Box(0, 0, 20000, 320)), ("Y", tech.METAL2, db.Box(0, 2000, 20000, 2360))]
    result = judged(wires, {"X": 0.8e-3, "Y": 0.8e-3})
    assert result.text.index("X has") < result.text.index("Y has")


def test_via_junction_cuts():
    # 0.8 mA at 0.4 mA a cut needs two Via1 cuts
    m1 = ("X", tech.METAL1, db.Box(0, 0, 2000, 800))
    m2 = (None, tech.METAL2, db.Box(0, 0, 2000, 800))
    one = [(tech.VIA1, db.Box(100, 100, 290, 290))]
    two = one + [(tech.VIA1, db.Box(510, 100, 700, 290))]
    result = judged([m1, m2], {"X": 0.8e-3}, one)
    assert not result.passed and "1 Via1 cuts" in result.text
    assert judged([m1, m2], {"X": 0.8e-3}, two).passed


def test_net_without_declared_current_fails():
    result = judged([("X", tech.METAL1, db.Box(0, 0, 20000, 800)), ("Z", tech.METAL1, db.Box(0, 2000, 20000, 2800))],
                    {"X": 0.8e-3})
    assert not result.passed and "Z has no declared current" in result.text


def test_declared_net_without_label_fails():
    result = judged([("X", tech.METAL1, db.Box(0, 0, 20000, 800))], {"X": 0.8e-3, "W": 1e-6})
    assert not result.passed and "W has a declared current but no label" in result.text


def test_cell_without_wires_fails():
    result = judged([], {})
    assert not result.passed
