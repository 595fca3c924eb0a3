import os
import subprocess
import sys

import pytest

from test_benches import ROOT

SCRIPT = ROOT / "doc" / "render_layout.py"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def render(tmp_path, gds, env=None):
    png = tmp_path / "picture.png"
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), str(png), "--width", "200", "--height", "150"],
                            capture_output=True, text=True, timeout=120, env=env)
    return result, png


def test_a_built_cell_is_rendered(tmp_path):
    gds = ROOT / "build" / "cells" / "pair_n_abba" / "pair_n_abba.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is not built; run make first")
    result, png = render(tmp_path, gds)
    assert result.returncode == 0, result.stderr
    assert png.read_bytes()[:8] == PNG_SIGNATURE


@pytest.mark.parametrize("text", [None, "not a GDS file\n"])
def test_a_missing_or_garbled_gds_fails(tmp_path, text):
    gds = tmp_path / "cell.gds"
    if text is not None:
        gds.write_text(text)
    result, png = render(tmp_path, gds)
    assert result.returncode != 0
    assert not png.exists()


@pytest.mark.parametrize("kit", [None, "nokit"])
def test_a_missing_kit_fails(tmp_path, kit):
    gds = ROOT / "build" / "cells" / "pair_n_abba" / "pair_n_abba.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is not built; run make first")
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if kit is not None:
        env["PDK_ROOT"] = str(tmp_path / kit)
    result, png = render(tmp_path, gds, env)
    assert result.returncode != 0
    assert not png.exists()
