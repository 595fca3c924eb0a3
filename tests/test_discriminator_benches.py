import math
import re

import pytest

from test_benches import ROOT, run_bench
from test_filter_study import study

BENCHES = ROOT / "designs" / "discriminator" / "benches"
STAND_IN = "fake_discriminator.spice"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15                 # 27 C, where plain ngspice runs
NOISE_BAND_HZ = 10e9 - 10e3

# near the schematic at tt, with 88.79 MHz, 40 dB, 0.1288 mV, 115 uA with IBIAS and 1.5 ns
TYPICAL = {"chpf": "516f", "rhpf": 2640, "cdisc_storage": "27f", "cdisc_subtraction": "163f",
           "gain": 100, "rnoise": "1meg", "g1p_shift": 0, "g1n_shift": 0, "tail1_shift": 0,
           "vos": 0, "delay": "1.5n", "out_level": 1, "glitch": 0, "glitch_lead": "3m", "glitch_width": "0.3n",
           "idd": "110u", "idd_storage": "110u", "idd_at_vcm": 0}


def run_discriminator(tmp_path, bench, **changes):
    tmp_path.mkdir(parents=True, exist_ok=True)
    return run_bench(tmp_path, BENCHES / f"{bench}.sp", STAND_IN, **{**TYPICAL, **changes})


def voided(tmp_path, bench, **changes):
    """The log of a run that the bench must void."""
    with pytest.raises(AssertionError):
        run_discriminator(tmp_path, bench, **changes)
    return (tmp_path / f"{bench}.log").read_text()


def printed(log, name):
    return re.search(rf"(?m)^{name}\s*=\s*[-+0-9.]", log) is not None


def decibels(gain_db):
    return 10 ** (gain_db / 20)


# FILTER
# corner 1/(2 pi R (C_HPF + C_Disc)) with C_Disc of the subtraction phase, ratio C_HPF / (C_HPF + C_Disc)
@pytest.mark.parametrize("chpf, rhpf, storage, subtraction, fc_mhz, ratio", [
    (516, 2640, 27, 163, 88.786, 0.75994),     # tau 2.64 kOhm x 679 fF = 1.7926 ns
    (300, 1200, 60, 75, 353.68, 0.8),          # tau 1.2 kOhm x 375 fF = 0.45 ns
])
def test_filter_bench_reads_a_known_corner_and_load(tmp_path, chpf, rhpf, storage, subtraction, fc_mhz, ratio):
    figures = run_discriminator(tmp_path, "filter", chpf=f"{chpf}f", rhpf=rhpf, cdisc_storage=f"{storage}f",
                                cdisc_subtraction=f"{subtraction}f")
    assert figures["fc_mhz"] == pytest.approx(fc_mhz, rel=0.02)
    assert figures["c_disc_storage_ff"] == pytest.approx(storage, rel=0.02)
    assert figures["c_disc_subtraction_ff"] == pytest.approx(subtraction, rel=0.02)
    assert figures["c_hpf_ff"] == pytest.approx(chpf, rel=0.02)
    assert figures["passband_ratio"] == pytest.approx(ratio, rel=0.02)


# 11.914 mV and 4.127 mV from the closed form; the 20 ps step can cut the peak of the cusp
@pytest.mark.parametrize("chpf, rhpf, subtraction", [(516, 2640, 163), (300, 1200, 75)])
def test_filter_bench_reads_the_filtered_pulse(tmp_path, chpf, rhpf, subtraction):
    figures = run_discriminator(tmp_path, "filter", chpf=f"{chpf}f", rhpf=rhpf, cdisc_subtraction=f"{subtraction}f")
    assert figures["amp_mv"] == pytest.approx(study.figures(rhpf, chpf, subtraction)["amp_mv"], rel=0.005)


# GAIN
@pytest.mark.parametrize("gain_db", [40, 60])
def test_gain_bench_reads_a_known_gain(tmp_path, gain_db):
    figures = run_discriminator(tmp_path, "gain", gain=decibels(gain_db))
    assert figures["a0_db"] == pytest.approx(gain_db, abs=0.1)
    assert figures["held_off_mv"] == pytest.approx(0, abs=1e-6)


# the worst of G1P, G1N and TAIL1, against 5 mV
@pytest.mark.parametrize("shifts", [
    {"g1p_shift": "10m"},
    {"g1n_shift": "-10m"},
    {"tail1_shift": "10m"},
    {"tail1_shift": "5.1m"},
    {"g1p_shift": "4m", "tail1_shift": "10m"},
    {"g1p_shift": "10m", "tail1_shift": "4m"},
])
def test_gain_bench_voids_a_held_point_off(tmp_path, shifts):
    log = voided(tmp_path, "gain", **shifts)
    assert "held point more than 5 mV from the stored point" in log
    assert not printed(log, "a0_db")


# Off the held point a gain below 0 dB is reported, since it fails the row at any point, and one just above
# it voids the run.
@pytest.mark.parametrize("gain_db, reported", [(-0.1, True), (0.1, False), (-40, True)])
def test_gain_bench_reports_a_gain_below_unity_off_the_held_point(tmp_path, gain_db, reported):
    if reported:
        figures = run_discriminator(tmp_path, "gain", gain=decibels(gain_db), g1p_shift="10m")
        assert figures["a0_db"] == pytest.approx(gain_db, abs=0.05)
        assert figures["held_off_mv"] == pytest.approx(10, abs=1e-3)
    else:
        log = voided(tmp_path, "gain", gain=decibels(gain_db), g1p_shift="10m")
        assert "held point more than 5 mV from the stored point" in log
        assert not printed(log, "a0_db")


@pytest.mark.parametrize("shifts, held_off_mv", [
    ({"g1p_shift": "4m"}, 4.0),
    ({"tail1_shift": "-4m"}, 4.0),
    ({"g1n_shift": "4.9m"}, 4.9),
    ({"g1p_shift": "4m", "tail1_shift": "-2m"}, 4.0),
    ({"g1p_shift": "-2m", "tail1_shift": "4m"}, 4.0),
])
def test_gain_bench_takes_a_held_point_within_5mv(tmp_path, shifts, held_off_mv):
    figures = run_discriminator(tmp_path, "gain", **shifts)
    assert figures["held_off_mv"] == pytest.approx(held_off_mv, abs=1e-3)
    assert figures["a0_db"] == pytest.approx(40, abs=0.1)


# NOISE
# sqrt(4 k 300.15 K x 1 MOhm x (10 GHz - 10 kHz)) = 12.875 mV at S2OUT, then over the gain
@pytest.mark.parametrize("rnoise, gain_db, vn_mv", [
    (1e6, 40, 0.12875),        # 12.875 mV / 100
    (4e6, 40, 0.25750),        # 25.750 mV / 100
    (1e6, 60, 0.012875),       # 12.875 mV / 1000
])
def test_noise_bench_reads_a_known_noise(tmp_path, rnoise, gain_db, vn_mv):
    assert vn_mv == pytest.approx(1e3 * math.sqrt(4 * BOLTZMANN * KELVIN * rnoise * NOISE_BAND_HZ)
                                  / decibels(gain_db), rel=1e-4)
    figures = run_discriminator(tmp_path, "noise", rnoise=rnoise, gain=decibels(gain_db))
    assert figures["vn_mv"] == pytest.approx(vn_mv, rel=0.03)


def test_noise_bench_voids_a_held_point_off(tmp_path):
    log = voided(tmp_path, "noise", g1p_shift="10m")
    assert "held point more than 5 mV from the stored point" in log
    assert not printed(log, "vn_mv")


# CURRENT
# the stand-in's current in the subtraction phase plus the 5 uA fed to IBIAS
@pytest.mark.parametrize("idd, storage, at_vcm, idd_ua, idd_vth_at_vcm_ua", [
    ("120u", "30u", "8u", 125.0, 133.0),       # lower in storage, 8 uA more with VTH at VCM
    ("60u", "140u", "0", 65.0, 65.0),          # higher in storage
])
def test_current_bench_reads_a_known_current(tmp_path, idd, storage, at_vcm, idd_ua, idd_vth_at_vcm_ua):
    figures = run_discriminator(tmp_path, "current", idd=idd, idd_storage=storage, idd_at_vcm=at_vcm)
    assert figures["idd_ua"] == pytest.approx(idd_ua, rel=0.001)
    assert figures["idd_vth_at_vcm_ua"] == pytest.approx(idd_vth_at_vcm_ua, rel=0.001)


# DELAY
@pytest.mark.parametrize("delay_ns", [1.5, 2.8])
def test_delay_bench_reads_a_known_delay(tmp_path, delay_ns):
    figures = run_discriminator(tmp_path, "delay", delay=f"{delay_ns}n")
    assert figures["td_ns"] == pytest.approx(delay_ns, rel=0.02)


# The comparator fires 3 mV below VTH, about 0.5 ns before FILT crosses it, and OUT follows 0.1 ns later.
def test_delay_bench_voids_out_high_before_the_crossing(tmp_path):
    log = voided(tmp_path, "delay", vos="3m", delay="0.1n")
    assert "OUT was high before FILT crossed VTH" in log


# A 0.3 ns glitch ends before FILT crosses VTH and the true edge follows 1.5 ns after, so only the
# bench's check before the crossing can void the run. 0.55 x 1.2 V is above mid-rail, 0.45 x 1.2 V below.
def test_delay_bench_voids_a_glitch_before_the_crossing(tmp_path):
    log = voided(tmp_path, "delay", glitch=0.55)
    assert "OUT was high before FILT crossed VTH" in log


def test_delay_bench_passes_a_glitch_below_mid_rail(tmp_path):
    figures = run_discriminator(tmp_path, "delay", glitch=0.45)
    assert figures["td_ns"] == pytest.approx(1.5, rel=0.02)


# OUT rises to 0.45 x 1.2 V = 0.54 V, below mid-rail
def test_delay_bench_voids_out_below_mid_rail(tmp_path):
    log = voided(tmp_path, "delay", out_level=0.45)
    assert not printed(log, "td_ns")


# GAIN STEP
@pytest.mark.parametrize("gain_db", [40, 60])
def test_gain_step_agrees_with_the_ac_gain(tmp_path, gain_db):
    ac = run_discriminator(tmp_path / "ac", "gain", gain=decibels(gain_db))
    step = run_discriminator(tmp_path / "step", "gain_step", gain=decibels(gain_db))
    assert step["gain_down"] == pytest.approx(decibels(gain_db), rel=0.01)
    assert step["gain_up"] == pytest.approx(decibels(gain_db), rel=0.01)
    assert step["a0_step_db"] == pytest.approx(ac["a0_db"], abs=1)


# NO CELL
@pytest.mark.parametrize("bench", ["filter", "gain", "noise", "current", "delay", "gain_step"])
def test_discriminator_bench_fails_without_its_cell(tmp_path, bench):
    with pytest.raises(AssertionError):
        run_bench(tmp_path, BENCHES / f"{bench}.sp", "fake_res.spice", ra=1000, rb=1000)
