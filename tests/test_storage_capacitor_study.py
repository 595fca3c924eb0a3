import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "storage_capacitor"
SCRIPT = ROOT / "studies" / "storage_capacitor.py"

spec = importlib.util.spec_from_file_location("storage_capacitor_study", SCRIPT)
study = importlib.util.module_from_spec(spec)
sys.modules["storage_capacitor_study"] = study
spec.loader.exec_module(study)

TAU_TOLERANCE = 0.25


# HAND FORMULAS
def test_tau_of_a_case_worked_by_hand():
    # 500 fF, 1/gm = 2 kOhm, R_in = 0.5 kOhm, R_fb / R_out = 3 / 30
    # tau = 0.5 pF x 2.5 kOhm x 1.1 = 1.375 ns
    tau = study.storage_tau(500e-15, 0.5e-3, 500.0, 3e3, 30e3)
    assert tau == pytest.approx(1.375e-9, rel=1e-12)
    assert study.residual(tau) == pytest.approx(math.exp(-10 / 1.375), rel=1e-12)


@pytest.mark.parametrize("arguments", [(0, 1e-3, 1, 1, 1), (1e-12, -1e-3, 1, 1, 1), (1e-12, 1e-3, 1, 1, 0)])
def test_tau_refuses_a_missing_figure(arguments):
    with pytest.raises(study.StudyError):
        study.storage_tau(*arguments)


def test_one_percent_after_10_ns_is_2_17_ns():
    assert study.tau_for_residual() == pytest.approx(2.1715e-9, rel=1e-4)
    assert study.residual(2.17e-9) < 0.01 < study.residual(2.18e-9)


def test_ktc_of_half_a_picofarad():
    # sqrt(1.380649e-23 x 300.15 / 0.5e-12) = 91.04 uV
    assert study.ktc_mv(0.5e-12, 27.0) == pytest.approx(0.09104, rel=1e-3)
    assert study.ktc_mv(0.25e-12, 27.0) == pytest.approx(math.sqrt(2) * study.ktc_mv(0.5e-12, 27.0), rel=1e-12)


def test_injection_and_its_mismatch_by_hand():
    # 26 fF of channel at 0.25 V overdrive, 2.5 fF of overlap over a 1 V edge, on 600 fF
    assert study.injected_mv(26e-15, 0.25, 2.5e-15, 1.0, 600e-15) == pytest.approx(
        (3.25 + 2.5) / 600 * 1e3, rel=1e-12)
    assert study.pelgrom_sigma_v(3.9e-3, 2.0, 0.5, 2) == pytest.approx(3.9e-3 / math.sqrt(2), rel=1e-12)
    assert study.injection_mismatch_mv(26e-15, 2.76e-3, 600e-15) == pytest.approx(
        math.sqrt(2) * 13 * 2.76e-3 / 600 * 1e3, rel=1e-12)


def test_droop_and_area_by_hand():
    assert study.droop_mv(3e-12, 90e-6, 0.5e-12) == pytest.approx(0.54, rel=1e-12)
    assert study.site_area_um2(4.0, 1) == pytest.approx(43.7, rel=1e-12)
    assert study.site_area_um2(6.5, 8) == pytest.approx(8 * (6.5 + math.sqrt(43.7) - 4) ** 2, rel=1e-12)
    assert study.mim_capacitance(6.5, 8, "typ", 27.0) == pytest.approx(8 * (1.5 * 42.25 + 0.04 * 26) * 1e-15)


def test_kit_pelgrom_coefficient_is_read():
    assert 1e-3 < study.kit_delvto_mm() < 1e-2
    with pytest.raises(study.StudyError):
        study.kit_delvto_mm(CASES / "missing.txt")


# PARSERS
def test_complete_figures_are_read():
    figures = study.parse_figures((CASES / "complete.txt").read_text(), ["gm_pair", "g_out", "g_in"])
    assert figures == {"gm_pair": 5.6e-4, "g_out": 3.3e-5, "g_in": 3.4e-3}


@pytest.mark.parametrize("name", ["missing.txt", "not_finite.txt", "garbled.txt"])
def test_missing_or_garbled_figure_fails(name):
    with pytest.raises(study.StudyError):
        study.parse_figures((CASES / name).read_text(), ["gm_pair", "g_out", "g_in"])


def test_garbled_or_short_waveform_fails():
    with pytest.raises(study.StudyError):
        study.parse_waveform((CASES / "waveform_garbled.txt").read_text())
    with pytest.raises(study.StudyError):
        study.parse_waveform("0 0\n1e-9 1e-3\n")


def synthetic_step(tau, step=15.3e-3, start=5e-9):
    times = [i * 20e-12 for i in range(int(45e-9 / 20e-12))]
    return [(t, 0.01 + (step * (1 - math.exp(-(t - start) / tau)) if t > start else 0.0)) for t in times]


def test_settling_recovers_tau_and_residual():
    share, tau = study.settling(synthetic_step(1.5e-9), 5e-9, 15.3e-3)
    assert tau == pytest.approx(1.5e-9, rel=1e-3)
    assert share == pytest.approx(math.exp(-10 / 1.5), rel=1e-2)


def test_settling_refuses_a_wrong_step():
    with pytest.raises(study.StudyError, match="moved"):
        study.settling(synthetic_step(1.5e-9, step=-15.3e-3), 5e-9, 15.3e-3)


# NETLIST
NETLIST = """.subckt disc_caps PLATEP G1P PLATEN G1N
XB1_0 PLATEP G1P cap_cmim w=6.5u l=6.5u
XB1_1 PLATEP G1P cap_cmim w=6.5u l=6.5u
XC2_0 PLATEN G1N cap_cmim w=6.5u l=6.5u
XC2_1 PLATEN G1N cap_cmim w=6.5u l=6.5u
.ends disc_caps
.subckt disc_n05 S1N G1P TAIL1 AZFB
XA0_1 S1N G1P TAIL1 VSS sg13_lv_nmos w=6u l=0.5u ng=2
XC1_1 G1P AZFB S1N VSS sg13_lv_nmos w=2u l=0.5u ng=1
.ends disc_n05
.subckt discriminator VSS
Xcaps PLATEP G1P PLATEN G1N disc_caps
Xstage1 S1N G1P TAIL1 AZFB disc_n05
.ends discriminator
"""


def test_storage_plates_are_rebuilt_as_candidate_units():
    text = study.with_storage_units(NETLIST, 3)
    assert text.count("PLATEP G1P cap_cmim w=6.5u l=6.5u") == 3
    assert text.count("PLATEN G1N cap_cmim w=6.5u l=6.5u") == 3
    with pytest.raises(study.StudyError):
        study.with_storage_units(NETLIST.replace("PLATEN G1N", "PLATEX G1N"), 3)


def test_devices_are_found_by_their_nets():
    devices = study.parse_netlist(NETLIST)
    assert [d["path"] for d in study.mos(devices, g="G1P", d="S1N")] == ["xdut.xstage1.xa0_1"]
    assert [d["path"] for d in study.mos(devices, g="AZFB", d="S1N", s="G1P")] == ["xdut.xstage1.xc1_1"]
    assert study.instance(devices[-1]) == "@n.xdut.xstage1.xc1_1.nsg13_lv_nmos"


def test_statistics_of_a_known_set():
    assert study.statistics([1.0, 2.0, 3.0]) == (2.0, 1.0)


# HAND AGAINST THE BLOCK NETLIST
def test_hand_tau_holds_to_the_simulated_tau_at_tt():
    if not study.BLOCK_NETLIST.is_file():
        pytest.fail(f"{study.BLOCK_NETLIST} is missing, run make cells first")
    text = study.BLOCK_NETLIST.read_text()
    row = study.storage_point(8, study.netlist_for(8, text), study.parse_netlist(text), "tt", 27.0)
    print(f"tt 27 C: tau {row['tau_hand'] * 1e9:.3f} ns by hand, {row['tau_sim'] * 1e9:.3f} ns simulated")
    assert row["tau_sim"] == pytest.approx(row["tau_hand"], rel=TAU_TOLERANCE)
    assert row["residual_sim"] < study.RESIDUAL_MAX


@pytest.mark.xfail(raises=AssertionError, strict=True,
                   reason="at ss, -40 C the hand tau (3.51 ns) is 83 % above the simulated 1.91 ns on the block "
                          "netlist of commit 9cc406e; the storage loop is not single-pole there")
def test_hand_tau_holds_to_the_simulated_tau_at_ss_cold():
    if not study.BLOCK_NETLIST.is_file():
        pytest.fail(f"{study.BLOCK_NETLIST} is missing, run make cells first")
    text = study.BLOCK_NETLIST.read_text()
    row = study.storage_point(8, study.netlist_for(8, text), study.parse_netlist(text), "ss", -40.0)
    assert row["tau_sim"] == pytest.approx(row["tau_hand"], rel=TAU_TOLERANCE)
