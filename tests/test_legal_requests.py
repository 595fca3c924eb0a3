import json
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from genmatch import twincap

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "request"
ROW_CELLS = ROOT / "tests" / "cases" / "groups"
OUT = Path("build") / "legal"

# Legal requests from the random draw of the catalog review (seed 20261222). Each must build,
# pass the own checks and go through signoff's DRC and LVS clean.
LEGAL = [
    "caps_two_dummies_1to2",
    "caps_two_dummies_1to2to4",
    "caps_two_rows",
    "mirror_1to8_450ua",
    "nmos_gate_020",
    "nmos_gate_0335_abbaabba",
    "nmos_gate_0855_2d",
    "nmos_guard_net_on_drains",
    "nmos_one_finger_2d_double_ring",
    "nmos_one_finger_abba",
    "nmos_one_finger_abccba",
    "nmos_short_gate_high_tail",
    "nmos_short_gate_mirror_1to4",
    "pmos_short_gate_mirror_1to2",
    "pmos_three_fingers_mirror_1to8",
    # written with the gate strap repair: odd finger counts and lengths off the 10 nm grid
    "nmos_narrow_abba",
    "nmos_odd_1to4",
    "nmos_three_05",
    "pmos_odd_mirror",
    # row cells (tests/cases/groups): several groups of one device type in one ring
    "rows_nmos",
    "rows_pmos",
    "rows_caps",
    "rows_res",
    "rows_two_matched",
    "rows_caps_on_bulk",
    # second draw of the catalog review: capacitor arrays of small or oblong units
    "caps_1to2_oblong_units",
    "caps_1to2to4_small_units",
    "caps_abba_small_units_double_ring",
    # second draw: MOS row cells whose groups mix fingers under 0.3 um with wider ones
    "rows_nmos_013_double_ring_mixed_fingers",
    "rows_nmos_013_narrow_and_wide_fingers",
    "rows_nmos_03_narrow_and_wide_fingers",
    "rows_nmos_03_narrow_fingers_four_groups",
    "rows_nmos_05_narrow_and_wide_fingers",
    "rows_nmos_091_narrow_and_wide_fingers",
    "rows_pmos_015_narrow_fingers_four_groups",
    # second draw: capacitor twins that no mirror of the array can draw, routed by the exchange
    "rows_caps_cross_quad_twins",
    "rows_caps_cross_quad_twins_large_plate",
    "rows_caps_single_row_twins",
    # written with the off-grid repair: MIM sides that are odd multiples of 5 nm
    "caps_odd_grid_sides",
    # written with lean twins: the catalog's pairs with their drains routed lean
    "pair_n_abba_lean",
    "pair_p_2d_lean",
    # written with folded ratios: the discriminator's bias mirror in two and in five rows, and a 1:4:10 in three
    "rows_disc_n1_bias_two_rows",
    "rows_disc_n1_bias_five_rows",
    "mirror_1to4to10_three_rows",
]

# Requests of the draw that the kit's rules or the plan make illegal: refused at validation,
# with the field named, exit 2 and nothing written.
REFUSED = {
    "caps_without_ring": "guard_ring",             # LU.a, LU.b and design review DR-13
    "mirror_twins_unequal_counts": "twins.0",
    # row cells
    "rows_no_devices": "groups.tail.devices",
    "rows_letter_twice": "groups.tail.devices.A",
    "rows_no_centroid": "groups.pair.pattern",
    "rows_unmatched_dummies": "groups.tail.dummies",
    "rows_twins_across": "twins.0",
    "rows_twins_unmatched": "twins.0",
    "rows_unknown_key": "groups.tail.spacing",
    "rows_other_device": "groups.tail.device",
    "rows_other_length": "groups.tail.l",
    "rows_caps_shared_plate": "groups.coupling.devices",
    "rows_disc_n1_bias_odd_count": "groups.bias.ratio_rows",
}

# Listed misses: cases that still fail, by the stage that fails (build, checks or drc_lvs), kept in and
# marked as expected failures, so that a mended one fails CI until its mark is taken off. A case that does
# not build cannot be checked or signed off, so all three of its stages carry the build's reason.
MISSES = {}

CONFIG = """kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40

[library]
cells = [{cells}]
layout = "{out}/{{cell}}/{{cell}}.gds"
schematic = "{out}/{{cell}}/{{cell}}.spice"

# an analog configuration needs a row; the tests run some checks only
[[spec]]
name = "area"
figure = "{first}.area_um2"
unit = "um2"
max = 1e6
stretch = true
"""


def extracted_cells(names, out, config_name):
    """Magic's extraction of each built cell under `out`, by name, through signoff extract."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    config = ROOT / out / f"{config_name}.toml"
    config.write_text(CONFIG.format(cells=", ".join(f'"{name}"' for name in names), out=out.as_posix(),
                                    first=names[0]))
    netlists = out / "extracted"
    result = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), *names, "--to", str(netlists)],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        pytest.fail(f"signoff extract failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    return {name: (ROOT / netlists / f"{name}.spice").read_text() for name in names}


def extracted_block():
    """The built discriminator's own extraction by signoff's pex alone, as the path of its netlist."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    gds = ROOT / "build" / "designs" / "discriminator" / "discriminator.gds"
    if not gds.is_file():
        pytest.fail("the discriminator layout is not built; run make first")
    result = subprocess.run(["signoff", "run", "signoff/discriminator.toml", "-D", f"block_layout={gds}",
                             "--only", "pex"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or "PASS  pex" not in result.stdout:
        pytest.fail(f"signoff pex of the block failed: {result.stdout}{result.stderr}")
    return ROOT / "build" / "signoff" / "discriminator" / "netlists" / "discriminator.spice"


def assert_twin_totals(netlist, first, second):
    """The extracted capacitances of two twin nets within the twin limit of each other."""
    [(_, a, _, b, percent)] = twincap.pairs_of(twincap.totals(netlist), [(first, second)])
    assert percent <= twincap.LIMIT, f"{first} {a * 1e15:.2f} fF against {second} {b * 1e15:.2f} fF, {percent:.2f} %"


def marks(name, stage):
    reason = MISSES.get(name, {}).get(stage)
    if reason:
        return [pytest.mark.xfail(reason=f"listed miss: {reason}", raises=AssertionError, strict=True)]
    return []


def cases(names, stage):
    return [pytest.param(name, marks=marks(name, stage)) for name in names]


def case_path(name):
    path = CASES / f"{name}.yaml"
    return path if path.is_file() else ROW_CELLS / f"{name}.yaml"


def build(name, out=None):
    out = out or ROOT / OUT / name
    return subprocess.run([sys.executable, "-m", "genmatch", "build", str(case_path(name)), str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)


@pytest.fixture(scope="module")
def built():
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(LEGAL, pool.map(build, LEGAL)))
    return results


@pytest.fixture(scope="module")
def signed(built):
    """signoff's DRC and LVS items of every legal case that built, by cell."""
    cells = [name for name in LEGAL if built[name].returncode == 0]
    if not cells:
        pytest.fail("no legal case built")
    config = ROOT / OUT / "legal.toml"
    config.write_text(CONFIG.format(cells=", ".join(f'"{name}"' for name in cells), out=OUT.as_posix(),
                                    first=cells[0]))
    result = subprocess.run(["signoff", "run", str(config.relative_to(ROOT)), "--only", "drc,lvs"],
                            cwd=ROOT, capture_output=True, text=True, timeout=1800)
    report = ROOT / "build" / "signoff" / "legal" / "report.json"
    if not report.is_file():
        pytest.fail(f"signoff wrote no report: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    checks = json.loads(report.read_text())["checks"]
    items = {}
    for check in ("drc", "lvs"):
        if check not in checks:
            pytest.fail(f"signoff report has no {check} section")
        for item in checks[check]["items"]:
            cell = item["name"].split("/")[0]
            items.setdefault(cell, []).append((check, item))
    return items


@pytest.mark.parametrize("name", cases(LEGAL, "build"))
def test_legal_request_builds(built, name):
    result = built[name]
    assert result.returncode == 0, result.stderr[-2000:]


@pytest.mark.parametrize("name", cases(LEGAL, "checks"))
def test_legal_request_passes_own_checks(built, name):
    assert built[name].returncode == 0, built[name].stderr[-2000:]
    result = subprocess.run([sys.executable, "-m", "genmatch", "check", str(OUT / name), "--applicable"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout


@pytest.mark.parametrize("name", cases(LEGAL, "drc_lvs"))
def test_legal_request_is_drc_and_lvs_clean(built, signed, name):
    assert built[name].returncode == 0, built[name].stderr[-2000:]
    found = signed.get(name, [])
    assert {check for check, _ in found} == {"drc", "lvs"}, found
    failed = [f"{check} {item['name']}: {item['text']}" for check, item in found if item["status"] != "pass"]
    assert not failed, "\n".join(failed)


@pytest.mark.parametrize("name, field", sorted(REFUSED.items()))
def test_illegal_request_is_refused_with_its_field(tmp_path, name, field):
    out = tmp_path / name
    result = build(name, out)
    assert result.returncode == 2, result.stderr
    assert result.stderr.startswith(f"error: {field}:"), result.stderr
    assert not out.exists()
    assert list(tmp_path.iterdir()) == []


def test_every_listed_miss_names_a_legal_case_and_stage():
    for name, stages in MISSES.items():
        assert name in LEGAL, name
        assert set(stages) <= {"build", "checks", "drc_lvs"}, (name, stages)
        if "build" in stages:
            assert stages.keys() == {"build", "checks", "drc_lvs"}, name
