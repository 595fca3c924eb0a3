import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCK = (ROOT / "tests" / "cases" / "preamp_sizing" / "block.spice").read_text()
spec = importlib.util.spec_from_file_location("preamp_sizing", ROOT / "studies" / "preamp_sizing.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


def device(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


def changed(before, after):
    return sorted(set(after.splitlines()) - set(before.splitlines()))


# LEVERS
# W/L kept: 6/0.5 um at 0.3 um is 3.6/0.3 um, and 4.5/0.5 um is 2.7/0.3 um
def test_stage1_length_keeps_w_over_l_of_the_pair_and_loads_only():
    after = sizing.variant(BLOCK, ["stage1_length=0.3"])
    assert device(after, "XA0_1").endswith("w=3.6u l=0.3u ng=2")
    assert device(after, "XB0_2") == "XB0_2 S1P G1N TAIL1 VSS sg13_lv_nmos w=3.6u l=0.3u ng=2"
    assert "XA0_1 S1N CMFB VDD VDD sg13_lv_pmos w=2.7u l=0.3u ng=2" in after
    assert len(changed(BLOCK, after)) == 4
    assert device(after, "XC1_1") == device(BLOCK, "XC1_1")


def test_cmfb_sets_every_sense_and_reference_unit():
    after = sizing.variant(BLOCK, ["cmfb=0.4/0.2"])
    for name in ("XF2_1", "XG2_2", "XH2_3"):
        assert device(after, name).endswith("w=0.4u l=0.2u ng=1")
    assert len(changed(BLOCK, after)) == 3
    assert device(after, "XJ3_0") == device(BLOCK, "XJ3_0")


def test_rhpf_length_doubles_the_resistor():
    after = sizing.variant(BLOCK, ["rhpf_length=2"])
    assert changed(BLOCK, after) == ["XR0_0 FILT VCM VSS rppd w=2u l=40u b=0"]


# a 2 fF plate at 1.5 fF/um2 is 1.155 um a side
def test_cancel_adds_an_inverter_and_a_plate_to_the_block():
    after = sizing.variant(BLOCK, ["cancel=2"])
    added = changed(BLOCK, after)
    assert added == ["XCANCELC INV1 AZFBB cap_cmim w=1.15u l=1.15u",
                     "XCANCELN AZFBB AZFB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1",
                     "XCANCELP AZFBB AZFB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1"]
    lines = after.splitlines()
    assert lines.index("XCANCELC INV1 AZFBB cap_cmim w=1.15u l=1.15u") < lines.index(".ends discriminator")
    assert lines.index(".subckt discriminator IN FILT VCM VTH AZ IBIAS OUT VDD VSS") < lines.index(
        "XCANCELN AZFBB AZFB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1")


def test_levers_apply_in_turn():
    after = sizing.variant(BLOCK, ["stage1_length=0.3", "stage1_length=0.6"])
    assert device(after, "XA0_1").endswith("w=7.2u l=0.6u ng=2")


@pytest.mark.parametrize("lever, problem", [
    ("stage1_length", "a lever is NAME=VALUE"),
    ("stage1_length=short", "is not a number"),
    ("stage1_length=0", "is not positive"),
    ("cmfb=0.4", "cmfb takes W/L"),
    ("width=2", "unknown lever width"),
])
def test_garbled_lever_fails(lever, problem):
    with pytest.raises(sizing.LeverError, match=problem):
        sizing.variant(BLOCK, [lever])


def test_lever_that_finds_no_device_fails():
    with pytest.raises(sizing.LeverError, match="no device of disc_n05"):
        sizing.variant(BLOCK.replace("S1N G1P TAIL1 VSS", "X G1P TAIL1 VSS").replace("S1P G1N TAIL1", "X G1N TAIL1"),
                       ["stage1_length=0.3"])


def test_missing_subcircuit_fails():
    with pytest.raises(sizing.LeverError, match="0 subcircuits disc_rhpf"):
        sizing.variant(BLOCK.replace("disc_rhpf", "disc_r"), ["rhpf_length=2"])


# FIGURES
def test_figures_are_read_by_corner_for_the_bench():
    output = ("delay_budget ss_cold: filt_peak=0.61313, td_ns=2.9146\n"
              "delay_budget tt: td_ns=2.45\n"
              "delay tt: td_ns=9\n"
              "Not a sign-off.\n")
    assert sizing.figures(output, "delay_budget") == {"ss_cold": {"filt_peak": 0.61313, "td_ns": 2.9146},
                                                      "tt": {"td_ns": 2.45}}
    assert sizing.figures("row delay_budget, not measured\n", "delay_budget") == {}


def test_config_names_the_variant_for_both_blocks_and_leaves_out_the_faults():
    text = sizing.config_text("build/preamp_sizing/x")
    assert 'schematic = "build/preamp_sizing/x/discriminator.spice"' in text
    assert 'schematic = "build/preamp_sizing/x/discriminator_next.spice"' in text
    assert "[[fault]]" not in text and "build/designs/discriminator/" not in text.split("[[cell]]", 1)[1]


def test_config_without_the_second_block_fails(tmp_path, monkeypatch):
    config = tmp_path / "discriminator.toml"
    config.write_text(sizing.CONFIG.read_text().replace("discriminator_next.spice", "other.spice"))
    monkeypatch.setattr(sizing, "CONFIG", config)
    with pytest.raises(sizing.LeverError, match="netlist of discriminator_next once"):
        sizing.config_text("build/preamp_sizing/x")


# the variant under the second block's name, for the benches that instantiate it
def test_renamed_names_the_block_only():
    after = sizing.renamed(BLOCK, "discriminator_next")
    assert changed(BLOCK, after) == [".ends discriminator_next",
                                     ".subckt discriminator_next IN FILT VCM VTH AZ IBIAS OUT VDD VSS"]


def test_renamed_without_the_block_fails():
    with pytest.raises(sizing.LeverError, match="0 subcircuits discriminator"):
        sizing.renamed(BLOCK.replace("discriminator", "disc"), "discriminator_next")
