import math

import pytest

from test_benches import ROOT, run_bench

BENCH = ROOT / "designs" / "discriminator" / "benches" / "offset.sp"
STAND_IN = "fake_offset.spice"
SLOPE_MV_NS = 0.05
# trip 1 mV above VTH, lags of 3 and 1.5 ns time constants, OUT released 6 ns after AZ falls
NOMINAL = {"vos_start": "1m", "vos_end": "1m", "droop_time": "45u", "tau_rise": "3n", "tau_fall": "1.5n",
           "release": "6n", "wrong_time": "5n", "wrong_level": 0, "out_level": 1, "chatter": 0,
           "glitch_level": 0, "glitch_time": "80u"}


def run_offset(tmp_path, **changes):
    return run_bench(tmp_path, BENCH, STAND_IN, **{**NOMINAL, **changes})


def voided(tmp_path, **changes):
    """The log of a run that the bench must void; it prints neither figure."""
    with pytest.raises(AssertionError):
        run_offset(tmp_path, **changes)
    log = (tmp_path / "offset.log").read_text()
    assert "vos_mv =" not in log and "droop_mv =" not in log
    return log


# OFFSET
# An RC crosses half its swing ln 2 time constants after a step, so the up and down trips lag by
# 0.05 mV/ns x 2.08 ns and 1.04 ns. Their mean is off the trip by half the difference, 0.026 mV.
@pytest.mark.parametrize("vos_mv", [1.0, -1.0])
@pytest.mark.parametrize("tau_rise, tau_fall", [(3, 1.5), (1.5, 3)])
def test_offset_bench_reads_a_known_offset(tmp_path, vos_mv, tau_rise, tau_fall):
    figures = run_offset(tmp_path, vos_start=f"{vos_mv}m", vos_end=f"{vos_mv}m", tau_rise=f"{tau_rise}n",
                         tau_fall=f"{tau_fall}n")
    assert figures["vos_mv"] == pytest.approx(vos_mv, abs=0.05)
    assert figures["droop_mv"] == pytest.approx(0, abs=0.01)
    lag_mv = SLOPE_MV_NS*math.log(2)*(tau_rise + tau_fall)/2
    assert figures["lag_start_mv"] == pytest.approx(lag_mv, rel=0.05)
    assert figures["lag_end_mv"] == pytest.approx(lag_mv, rel=0.05)


# DROOP
@pytest.mark.parametrize("vos_start, vos_end, droop_mv", [("0.5m", "1m", 0.5), ("1m", "0.5m", -0.5),
                                                           ("-0.2m", "-0.5m", -0.3)])
def test_offset_bench_reads_a_known_droop(tmp_path, vos_start, vos_end, droop_mv):
    figures = run_offset(tmp_path, vos_start=vos_start, vos_end=vos_end)
    assert figures["droop_mv"] == pytest.approx(droop_mv, abs=0.01)
    assert figures["vos_mv"] == pytest.approx(float(vos_end[:-1]), abs=0.05)


# OUT BEFORE THE RAMPS
# released 17 ns after AZ falls at the wrong rail for 5 ns, high from 27 ns into the 22 to 30 ns window
def test_offset_bench_voids_a_late_release(tmp_path):
    log = voided(tmp_path, release="17n", wrong_level=1)
    assert "OUT was not low before the first ramp" in log


# the same release at 0.11 and 0.09 x VDD, about 0.1 x VDD
def test_offset_bench_voids_out_above_a_tenth_of_vdd_before_the_first_ramp(tmp_path):
    log = voided(tmp_path, release="17n", wrong_level=0.11)
    assert "OUT was not low before the first ramp" in log


def test_offset_bench_takes_out_below_a_tenth_of_vdd_before_the_first_ramp(tmp_path):
    figures = run_offset(tmp_path, release="17n", wrong_level=0.09)
    assert figures["vos_mv"] == pytest.approx(1.0, abs=0.05)


def test_offset_bench_voids_out_above_a_tenth_of_vdd_in_the_hold(tmp_path):
    log = voided(tmp_path, glitch_level=0.11)
    assert "OUT was not low before the second ramp" in log


def test_offset_bench_takes_out_below_a_tenth_of_vdd_in_the_hold(tmp_path):
    figures = run_offset(tmp_path, glitch_level=0.09)
    assert figures["droop_mv"] == pytest.approx(0, abs=0.01)


# NO TRIP OR A GARBLED ONE
# a trip 5 mV above VTH lies beyond the ramps' top at 4 mV, and OUT at 0.45 x VDD never reaches mid-rail
@pytest.mark.parametrize("changes", [{"vos_start": "5m", "vos_end": "5m"}, {"vos_end": "5m"},
                                     {"vos_start": "5m"}, {"out_level": 0.45}])
def test_offset_bench_voids_out_that_never_trips(tmp_path, changes):
    voided(tmp_path, **changes)


# dips to 0.48 x VDD cross mid-rail again, dips to 0.52 x VDD do not
@pytest.mark.parametrize("chatter", [0.52, 1])
def test_offset_bench_voids_out_that_chatters(tmp_path, chatter):
    log = voided(tmp_path, chatter=chatter)
    assert "OUT crossed mid-rail more than once in a ramp" in log


# an offset past the row's limit and inside the ramps is read as a figure, so that the row fails on its value
def test_offset_bench_reads_an_offset_beyond_the_row(tmp_path):
    figures = run_offset(tmp_path, vos_start="3.5m", vos_end="3.5m")
    assert figures["vos_mv"] == pytest.approx(3.5, abs=0.05)


def test_offset_bench_takes_dips_that_stay_above_mid_rail(tmp_path):
    figures = run_offset(tmp_path, chatter=0.48)
    assert figures["vos_mv"] == pytest.approx(1.0, abs=0.05)


def test_offset_bench_fails_without_its_cell(tmp_path):
    with pytest.raises(AssertionError):
        run_bench(tmp_path, BENCH, "fake_res.spice", ra=1000, rb=1000)


# A CYCLE BEFORE THE STORAGE
# After a cycle of 1 us the block stores again from 1 to 1.01 us, the ramps start 20 ns after AZ falls and
# 90 us after the cycle, and the trip is read at the end of the second ramp.
CYCLE = {"cycle": "1u", "droop_time": "46u"}


@pytest.mark.parametrize("vos_start, vos_end", [("0.5m", "1.5m"), ("1.5m", "0.5m")])
def test_offset_bench_reads_the_end_trip_after_a_cycle(tmp_path, vos_start, vos_end):
    figures = run_offset(tmp_path, vos_start=vos_start, vos_end=vos_end, **CYCLE)
    assert figures["vos_mv"] == pytest.approx(float(vos_end[:-1]), abs=0.05)
    assert figures["droop_mv"] == pytest.approx(float(vos_end[:-1]) - float(vos_start[:-1]), abs=0.05)


# The stand-in's filter is 500 fF and 10 kOhm, tau 5 ns. A ramp of A over 2.56 ns leaves the high-pass output
# at A tau / 2.56 ns x (1 - exp(-2.56 ns / tau)) as it ends, 46.10 mV for A = 58.9 mV, and the slow fall
# after it only lowers FILT from there.
def test_offset_bench_sends_the_pulse_through_the_filter_before_the_storage(tmp_path):
    peak_mv = 58.9 * 5 / 2.56 * (1 - math.exp(-2.56 / 5))
    assert peak_mv == pytest.approx(46.10, abs=0.01)
    figures = run_offset(tmp_path, pulse_amp="58.9m", **CYCLE)
    assert figures["pulse_filt_mv"] == pytest.approx(peak_mv, rel=0.01)
    assert figures["vos_mv"] == pytest.approx(1.0, abs=0.05)


# without a cycle FILT is driven from the start and IN carries no pulse, whatever pulse_amp says
def test_offset_bench_prints_no_pulse_without_a_cycle(tmp_path):
    figures = run_offset(tmp_path, pulse_amp="58.9m")
    assert "pulse_filt_mv" not in figures
    assert figures["vos_mv"] == pytest.approx(1.0, abs=0.05)

