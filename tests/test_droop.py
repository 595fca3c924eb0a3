import pytest

from genmatch import droop
from genmatch.droop import DroopError, largest_droop, moved, read_reference

# as `signoff sim ... offset --corner ss_hot --schematic --samples 5` prints it, figures shortened
PRINTED = """offset ss_hot mismatch: time_points=984..992(sigma 4.04), supply_v=1.08, trip_end_mv=-0.1025..0.5025(sigma 0.256), vos_mv=-0.1025..0.5025(sigma 0.256), droop_mv={low}..{high}(sigma 0.226)
row offset, met on the schematic: 1.019961 mV (at least -2, at most 2) at ss_hot, 3sigma of 5 samples; 2 values from -0.51896 to 1.02
row droop, missed on the schematic: -0.7757418 mV (at least -0.5, at most 0.5) at ss_hot, 3sigma of 5 samples; 2 values from -0.77574 to 0.57866, 2 outside
Not a sign-off. Schematic of discriminator; runs in build/signoff/discriminator.sim.offset/spec
"""


# READING THE FIGURE
# the largest magnitude, whichever end of the range holds it
@pytest.mark.parametrize("low, high, expected", [("-0.4271", "0.0785", 0.4271), ("-0.0785", "0.4271", 0.4271),
                                                 ("0.01", "0.2", 0.2), ("-0.3", "-0.02", 0.3)])
def test_largest_droop_reads_either_end(low, high, expected):
    assert largest_droop(PRINTED.format(low=low, high=high)) == pytest.approx(expected)


@pytest.mark.parametrize("output", [
    "",
    PRINTED.format(low="-0.4271", high="0.0785").replace("droop_mv=", "droop_uv="),
    PRINTED.format(low="-0.4271", high="0.0785").replace("offset ss_hot mismatch", "offset tt mismatch"),
    PRINTED.format(low="-0.4271", high="0.0785").replace("3sigma of 5 samples", "3sigma of 4 samples"),
    PRINTED.format(low="nan", high="0.0785"),
    PRINTED.format(low="0.4", high="0.1"),
    PRINTED.format(low="-0.4271", high="0.07x5"),
    PRINTED.format(low="-0.4271", high="0.0785") * 2,
    "offset ss_hot mismatch: 37 of 40 runs failed: ngspice: Error: RHS \"out_garbled\" invalid\n"
    "row droop, not measured: 37 of 40 runs gave no value: at ss_hot sample 1\n",
    PRINTED.format(low="-0.4271", high="0.0785") + "row droop, not measured: 1 of 5 runs gave no value\n",
])
def test_largest_droop_fails_on_a_missing_or_garbled_figure(output):
    with pytest.raises(DroopError):
        largest_droop(output)


# COMPARING WITH THE REFERENCE
@pytest.mark.parametrize("figure, reference, expected", [
    (2.2, 0.44, True),          # fivefold larger
    (0.12, 0.6, True),          # fivefold smaller
    (2.19, 0.44, False),        # just under fivefold larger
    (2.21, 0.44, True),         # just over
    (0.121, 0.6, False),        # just under fivefold smaller
    (0.119, 0.6, True),         # just over
    (0.44, 2.21, True),         # reference the larger
    (0.44, 2.19, False),
    (0.4, 0.44, False),
    (0.5, 0.44, False),
])
def test_moved_at_fivefold_in_both_orders(figure, reference, expected):
    assert moved(figure, reference) is expected


# the floor of 0.1 mV: figures near zero never count as moved, 0.5 mV is fivefold of the floor
@pytest.mark.parametrize("figure, reference, expected", [
    (0.001, 0.05, False), (0.05, 0.001, False), (0.0, 0.0, False),
    (0.49, 0.001, False), (0.51, 0.001, True), (0.001, 0.51, True), (0.001, 0.49, False),
])
def test_moved_has_a_floor(figure, reference, expected):
    assert moved(figure, reference) is expected


@pytest.mark.parametrize("figure, reference", [(None, 0.4), (0.4, None), (float("nan"), 0.4), (0.4, float("inf")),
                                               (-0.1, 0.4), ("0.4", 0.4), (True, 0.4)])
def test_moved_refuses_a_missing_or_garbled_figure(figure, reference):
    with pytest.raises(DroopError):
        moved(figure, reference)


# THE REFERENCE
def test_committed_reference_reads():
    assert read_reference() > 0


@pytest.mark.parametrize("text", [None, "", "droop_mv: [1, 2]\n", f"statistic: {droop.STATISTIC}\n",
                                  f"statistic: {droop.STATISTIC}\ndroop_mv: -0.4\n",
                                  f"statistic: {droop.STATISTIC}\ndroop_mv: high\n",
                                  "statistic: 3 sigma\ndroop_mv: 0.4\n", "droop_mv: 0.4\n", ": [\n"])
def test_reference_fails_when_missing_or_garbled(tmp_path, text):
    path = tmp_path / "reference.yaml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(DroopError):
        read_reference(path)


# a missing reference fails before any simulation, with its own message
def test_command_fails_without_a_reference(tmp_path, capsys):
    assert droop.main(["--reference", str(tmp_path / "missing.yaml")]) == 2
    printed = capsys.readouterr().out
    assert "droop check could not run" in printed and droop.CAUGHT not in printed


def test_command_says_the_phrase_when_moved(monkeypatch, tmp_path, capsys):
    path = tmp_path / "reference.yaml"
    path.write_text(f"statistic: {droop.STATISTIC}\ndroop_mv: 0.4\n")
    monkeypatch.setattr(droop, "simulate", lambda: PRINTED.format(low="-2.1", high="0.3"))
    assert droop.main(["--reference", str(path)]) == 1
    assert droop.CAUGHT in capsys.readouterr().out
    monkeypatch.setattr(droop, "simulate", lambda: PRINTED.format(low="-1.9", high="0.3"))
    assert droop.main(["--reference", str(path)]) == 0
    monkeypatch.setattr(droop, "simulate", lambda: "offset ss_hot mismatch: 5 of 5 runs failed\n")
    assert droop.main(["--reference", str(path)]) == 2
    assert droop.CAUGHT not in capsys.readouterr().out
