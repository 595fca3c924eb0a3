import math
import re

import pytest

from test_benches import run_bench
from test_discriminator_benches import BENCHES, TYPICAL, printed

DECK = BENCHES / "storage.sp"
STAND_IN = "fake_storage.spice"
# OUT low for the whole run, no blip
SETTLED = {"caz": "515f", "tau": "2.5n", "track": 0, "out_rise": 1, "out_fall": 2, "blip_at": 1, "blip_width": "1p",
           "blip_level": 1}


def run_storage(tmp_path, deck=DECK, stand_in=STAND_IN, **changes):
    tmp_path.mkdir(parents=True, exist_ok=True)
    return run_bench(tmp_path, deck, stand_in, **{**SETTLED, **changes})


def edited(tmp_path, old, new):
    """A copy of the bench with one line changed, as a fault the bench must catch."""
    text = DECK.read_text()
    assert text.count(old) == 1
    folder = tmp_path / "deck"
    folder.mkdir(parents=True)
    path = folder / DECK.name
    path.write_text(text.replace(old, new))
    return path


def log_of(tmp_path):
    return (tmp_path / DECK.name).with_suffix(".log").read_text()


# RESIDUAL
# The gates settle with tau for the 10 ns between AZ crossing mid-rail up and down, so exp(-10 ns / tau) is left.
@pytest.mark.parametrize("tau_ns, residual_pct", [
    (2.5, 1.832),       # exp(-4)
    (2.2, 1.061),       # just past the 1 % limit
    (2.1, 0.855),       # just inside it
])
def test_storage_bench_reads_a_known_residual(tmp_path, tau_ns, residual_pct):
    assert residual_pct == pytest.approx(100 * math.exp(-10 / tau_ns), abs=1e-3)
    figures = run_storage(tmp_path, tau=f"{tau_ns}n")
    assert figures["residual_pct"] == pytest.approx(residual_pct, abs=0.1 if tau_ns == 2.5 else 0.01)
    assert figures["gate_residual_pct"] == pytest.approx(figures["residual_pct"], abs=0.01)
    assert (figures["residual_pct"] > 1.0) == (tau_ns > 2.17)


# a stored voltage that settles short of the step or beyond it, by 2 % either way
@pytest.mark.parametrize("track", [0.02, -0.02])
def test_storage_bench_reads_a_step_stored_short_or_beyond(tmp_path, track):
    figures = run_storage(tmp_path, tau="0.1n", track=track)
    assert figures["residual_pct"] == pytest.approx(2.0, abs=0.01)


def test_storage_bench_reads_the_step_between_the_phases(tmp_path):
    figures = run_storage(tmp_path)
    assert figures["vth_long"] - figures["vth_short"] == pytest.approx(15.3e-3, abs=1e-7)
    assert figures["vth_short"] == pytest.approx(0.604, abs=1e-7)
    assert figures["short_start"] == pytest.approx(12.025e-9, rel=1e-3)
    assert figures["short_end"] - figures["short_start"] == pytest.approx(10e-9, rel=1e-3)


# RISING STEP
# The stored threshold rises by 15.3 mV after a subtraction phase of 20 ns, as the rising row runs the bench.
RISING = {"vth_step": "15.3m", "subtraction": "20n"}


def test_storage_bench_steps_vth_upwards_after_a_longer_subtraction_phase(tmp_path):
    figures = run_storage(tmp_path, **RISING)
    assert figures["vth_short"] - figures["vth_long"] == pytest.approx(15.3e-3, abs=1e-7)
    assert figures["vth_short"] == pytest.approx(0.604, abs=1e-7)
    assert figures["short_start"] == pytest.approx(22.025e-9, rel=1e-3)
    assert figures["short_end"] - figures["short_start"] == pytest.approx(10e-9, rel=1e-3)


@pytest.mark.parametrize("tau_ns, residual_pct", [(2.2, 1.061), (2.1, 0.855)])
def test_storage_bench_reads_a_known_residual_of_a_rising_step(tmp_path, tau_ns, residual_pct):
    figures = run_storage(tmp_path, tau=f"{tau_ns}n", **RISING)
    assert figures["residual_pct"] == pytest.approx(residual_pct, abs=0.01)


# stored short of a rising step or beyond it
@pytest.mark.parametrize("track", [0.02, -0.02])
def test_storage_bench_reads_a_rising_step_stored_short_or_beyond(tmp_path, track):
    figures = run_storage(tmp_path, tau="0.1n", track=track, **RISING)
    assert figures["residual_pct"] == pytest.approx(2.0, abs=0.01)


# the storage phase runs from 22 to 32 ns and the release window from 32 to 82 ns
@pytest.mark.parametrize("out_rise, out_fall, out_edges, release_edges", [
    ("25n", 1, 1, 0),           # while AZ is high
    ("50n", "60n", 0, 2),       # after AZ falls
    ("15n", "17n", 0, 0),       # in the subtraction phase, which neither count takes
])
def test_storage_bench_counts_out_edges_after_a_longer_subtraction_phase(tmp_path, out_rise, out_fall, out_edges,
                                                                          release_edges):
    figures = run_storage(tmp_path, out_rise=out_rise, out_fall=out_fall, **RISING)
    assert figures["out_edges"] == out_edges
    assert figures["release_edges"] == release_edges


# OUT EDGES
# The storage phase runs from 12 to 22 ns and the release window from 22 to 72 ns.
@pytest.mark.parametrize("out_rise, out_fall, out_edges, release_edges", [
    ("40n", 1, 0, 1),           # one edge after AZ falls
    ("40n", "50n", 0, 2),       # two after AZ falls
    ("40n", "40.15n", 0, 2),    # a pulse of 150 ps
    ("15n", 1, 1, 0),           # one while AZ is high, OUT then high through the release
    ("15n", "40n", 1, 1),       # one while AZ is high and one after it falls
    ("1n", "30n", 1, 1),        # high from the first storage phase, low in the second, high again
    ("21.9n", "22.2n", 1, 1),   # up as storage ends, down after AZ falls
    ("75n", 1, 0, 0),           # after the release window
])
def test_storage_bench_counts_out_edges(tmp_path, out_rise, out_fall, out_edges, release_edges):
    figures = run_storage(tmp_path, out_rise=out_rise, out_fall=out_fall)
    assert figures["out_edges"] == out_edges
    assert figures["release_edges"] == release_edges


def test_storage_bench_prints_counts_as_integers(tmp_path):
    run_storage(tmp_path, out_rise="40n", out_fall="50n")
    log = log_of(tmp_path)
    assert re.search(r"(?m)^out_edges = 0$", log)
    assert re.search(r"(?m)^release_edges = 2$", log)


# EDGE LATCH
# A PWL excursion of 50 ps (25 ps up, 25 ps down) has breakpoints at its corners, as OUT's own edges are
# announced in the block by the inverter chain's faster nodes, and counts in the release run and in
# the storage phases alike.
def test_storage_bench_counts_a_50_ps_excursion_after_release(tmp_path):
    figures = run_storage(tmp_path, blip_at="45n", blip_width="25p")
    assert figures["release_edges"] == 2
    assert figures["out_edges"] == 0


def test_storage_bench_counts_a_50_ps_excursion_while_az_is_high(tmp_path):
    figures = run_storage(tmp_path, blip_at="15n", blip_width="25p")
    assert figures["out_edges"] == 2
    assert figures["release_edges"] == 0


# LISTED MISS: the stand-in's tanh edges of 10 ps come from an independent source that no node announces, so
# with steps of up to 200 ps the release run steps over a 50 ps excursion of them, latch or not. In the storage
# phases, at steps of at most 25 ps, the same excursion counts.
@pytest.mark.xfail(raises=AssertionError, strict=True,
                   reason="listed miss: an excursion of OUT that no other node announces is stepped over in the "
                          "release run")
def test_storage_bench_counts_an_unannounced_excursion_after_release(tmp_path):
    figures = run_storage(tmp_path, out_rise="40n", out_fall="40.05n")
    assert figures["release_edges"] == 2


def test_storage_bench_counts_an_unannounced_excursion_while_az_is_high(tmp_path):
    figures = run_storage(tmp_path, out_rise="15n", out_fall="15.05n")
    assert figures["out_edges"] == 2


# The latch's band is 10 mV either side of mid-rail: a blip to 5 mV above mid-rail is no edge, one to 15 mV
# above is two.
@pytest.mark.parametrize("above_mv, release_edges", [(5, 0), (15, 2)])
def test_storage_bench_counts_only_excursions_beyond_the_band(tmp_path, above_mv, release_edges):
    figures = run_storage(tmp_path, blip_at="45n", blip_width="25p", blip_level=(0.6 + above_mv * 1e-3) / 1.2)
    assert figures["release_edges"] == release_edges


# VOID RUNS
def test_storage_bench_voids_a_run_where_az_never_falls_again(tmp_path):
    deck = edited(tmp_path, "{short_end} {vdd}\n+ {short_end + 50p} 0)", "{short_end} {vdd})")
    with pytest.raises(AssertionError):
        run_storage(tmp_path, deck=deck)
    log = log_of(tmp_path)
    assert "short_end" in log and "failed" in log
    assert not printed(log, "residual_pct")
    assert not printed(log, "release_edges")


def test_storage_bench_voids_a_run_that_stops_before_the_window_ends(tmp_path):
    deck = edited(tmp_path, "let release_stop = phase_end + 50.5n", "let release_stop = phase_end + 38n")
    with pytest.raises(AssertionError):
        run_storage(tmp_path, deck=deck)
    log = log_of(tmp_path)
    assert "the run ended before the release window closed" in log
    assert not printed(log, "release_edges")


# the other benches' stand-in has no storage plates
def test_storage_bench_fails_without_the_plates(tmp_path):
    with pytest.raises(AssertionError):
        run_bench(tmp_path, DECK, "fake_discriminator.spice", **TYPICAL)
    log = log_of(tmp_path)
    assert re.search(r"(?i)error.*platep", log)
    assert not printed(log, "residual_pct")


def test_storage_bench_fails_without_its_cell(tmp_path):
    with pytest.raises(AssertionError):
        run_bench(tmp_path, DECK, "fake_res.spice", ra=1000, rb=1000)
