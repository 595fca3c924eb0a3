import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "designs" / "discriminator" / "discriminator.spice"


def bench(name, corner="tt"):
    """Figures a discriminator bench prints on the block netlist, by `signoff sim`."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    if not NETLIST.is_file():
        pytest.fail("the discriminator is not built; run make first")
    result = subprocess.run(["signoff", "sim", "signoff/discriminator.toml", name, "--corner", corner, "--schematic"],
                            cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    line = next((line for line in result.stdout.splitlines() if line.startswith(f"{name} {corner}")), None)
    assert line is not None, result.stdout
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}


def test_gain_agrees_with_a_transient_step():
    """The .ac gain at the held point against 0.2 mV steps on FILT after a storage phase."""
    ac = bench("gain")["a0_db"]
    step = bench("gain_step")["a0_step_db"]
    assert abs(ac - step) <= 1.0, (ac, step)


def test_block_netlist_has_every_device_of_its_cells_and_no_multiplier():
    text = NETLIST.read_text()
    assert " m=" not in text
    top = text[text.index(".subckt discriminator "):]
    assert top.splitlines()[0] == ".subckt discriminator IN FILT VCM VTH AZ IBIAS OUT VDD VSS"
    assert all(line.startswith("X") for line in top.splitlines()[1:-1])
