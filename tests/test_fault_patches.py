import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_faults_are_there():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text(encoding="utf-8").startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_patch_applies_to_the_tree(patch):
    # signoff plants the fault with patch, so the same tool checks it here, without writing and
    # without fuzz, so that a hunk whose context has moved is not planted somewhere else
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "--fuzz=0", "-i", str(patch)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAILED" not in result.stdout and "Reversed" not in result.stdout


def test_a_stale_patch_fails(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text("Deliberate test bug: context that is not in the file.\n\n"
                     "--- a/genmatch/router.py\n+++ b/genmatch/router.py\n"
                     "@@ -1,2 +1,3 @@\n no such line here\n+added\n nor this one\n", encoding="utf-8")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "--fuzz=0", "-i", str(stale)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
