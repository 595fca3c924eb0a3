import importlib.util
import os
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "deck_variants"
RUN = CASES / "run"
NETLIST = (RUN / "cells.spice").read_text()
DECK = (RUN / "run.sp").read_text()
spec = importlib.util.spec_from_file_location("deck_variants", ROOT / "studies" / "deck_variants.py")
deck_variants = importlib.util.module_from_spec(spec)
spec.loader.exec_module(deck_variants)
ROWS = re.compile(r"^No\. of Data Rows : (\d+)\s*$", re.MULTILINE)
ANALYSES = ("op", "tran", "ac", "dc", "noise", "tf", "sens", "pz", "disto", "sp", "pss")


def elements(text, prefix):
    """Name to (nodes, value) of the wiring elements of a netlist."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith(prefix):
            found[fields[0]] = (fields[1], fields[2], deck_variants.spice_value(fields[3]))
    return found


def device(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return dict(field.split("=", 1) for field in line.split()[6:])


def points_allowed(deck):
    """Data rows each analysis of a deck may write. Only an operating point has a fixed count (one), so a
    deck with any other analysis fails."""
    found = [words[0].lower().lstrip(".") for words in map(str.split, deck.splitlines())
             if words and words[0].lower().lstrip(".") in ANALYSES]
    if not found or any(analysis != "op" for analysis in found):
        pytest.fail(f"the deck's analyses {found} have no fixed count of points")
    return [1] * len(found)


def data_rows(log):
    """Rows written by each analysis of an ngspice run, in order."""
    rows = [int(count) for count in ROWS.findall(log)]
    if not rows:
        pytest.fail("the ngspice log gives no count of data rows")
    return rows


# NETLIST TRANSFORMS

def test_rshort_shorts_the_named_net_only():
    after = elements(deck_variants.transform_netlist(NETLIST, ["rshort:S1N"]), "Rw")
    before = elements(NETLIST, "Rw")
    assert after["Rw2"][2] == pytest.approx(1e-3)
    assert {name: value for name, value in after.items() if name != "Rw2"} == \
        {name: value for name, value in before.items() if name != "Rw2"}


def test_rshortall_shorts_every_wiring_resistor():
    after = elements(deck_variants.transform_netlist(NETLIST, ["rshortall"]), "Rw")
    assert len(after) == 9
    assert all(value == pytest.approx(1e-3) for _, _, value in after.values())
    assert "R0 IN__label0xt0 g1p 1k" in deck_variants.transform_netlist(NETLIST, ["rshortall"])


def test_cdrop_removes_every_capacitor_touching_the_net():
    after = elements(deck_variants.transform_netlist(NETLIST, ["cdrop:s1n"]), "Cw")
    assert sorted(after) == ["Cw0", "Cw2", "Cw4"]


@pytest.mark.parametrize("groups", ["S1N/OUT,G1P", "OUT,G1P/S1N"])
def test_cdropx_removes_couplings_between_the_groups_in_either_order(groups):
    after = elements(deck_variants.transform_netlist(NETLIST, [f"cdropx:{groups}"]), "Cw")
    assert sorted(after) == ["Cw0", "Cw2", "Cw4"]


@pytest.mark.parametrize("groups", ["AZ/OUT", "OUT/AZ"])
def test_cdropx_matches_a_capacitor_whose_nodes_are_in_the_other_order(groups):
    after = elements(deck_variants.transform_netlist(NETLIST, [f"cdropx:{groups}"]), "Cw")
    assert sorted(after) == ["Cw1", "Cw2", "Cw3", "Cw4"]


def test_cdropall_removes_every_wiring_capacitor():
    text = deck_variants.transform_netlist(NETLIST, ["cdropall"])
    assert elements(text, "Cw") == {}
    assert len(elements(text, "Rw")) == 9


def test_cscale_scales_every_wiring_capacitor():
    after = elements(deck_variants.transform_netlist(NETLIST, ["cscale:0.4"]), "Cw")
    before = elements(NETLIST, "Cw")
    for name, (_, _, value) in before.items():
        assert after[name][2] == pytest.approx(0.4 * value)


@pytest.mark.parametrize("by", [0.999, 1.001])
def test_cscalen_scales_only_capacitors_of_the_net(by):
    after = elements(deck_variants.transform_netlist(NETLIST, [f"cscalen:S1N*{by}"]), "Cw")
    before = elements(NETLIST, "Cw")
    assert after["Cw1"][2] == pytest.approx(1.2e-16 * by, rel=1e-6)
    assert after["Cw3"][2] == pytest.approx(2e-16 * by, rel=1e-6)
    assert after["Cw1"][2] != before["Cw1"][2]
    for name in ("Cw0", "Cw2", "Cw4"):
        assert after[name] == before[name]


def test_cscalen_scales_a_capacitor_between_two_named_nets_once():
    after = elements(deck_variants.transform_netlist(NETLIST, ["cscalen:S1N,G1P*2"]), "Cw")
    assert after["Cw3"][2] == pytest.approx(4e-16)
    assert after["Cw2"][2] == pytest.approx(6e-16)


def test_wscale_with_any_gate_scales_both_devices_of_the_drain():
    text = deck_variants.transform_netlist(NETLIST, ["wscale:TAIL1,**1.5"])
    first, second = device(text, "X4"), device(text, "X7")
    assert (first["w"], first["ad"], first["as"], first["pd"], first["l"]) == ("4.5u", "1.53p", "0.855p", "6.68u", "0.5u")
    assert (second["w"], second["ad"], second["as"]) == ("3u", "1.02p", "0.57p")


def test_wscale_with_a_named_gate_scales_that_device_only():
    text = deck_variants.transform_netlist(NETLIST, ["wscale:tail1,g1p*0.5"])
    first, second = device(text, "X4"), device(text, "X7")
    assert (first["w"], first["ad"], first["as"]) == ("1.5u", "0.51p", "0.285p")
    assert device(text, "X7") == device(NETLIST, "X7")
    assert second["w"] == "2u"


# 3/0.5 um at 0.6 is 1.8/0.3 um, the same W/L
def test_lscale_keeps_w_over_l_of_the_named_device_only():
    text = deck_variants.transform_netlist(NETLIST, ["lscale:tail1,g1p*0.6"])
    first = device(text, "X4")
    assert (first["w"], first["l"], first["ad"], first["pd"]) == ("1.8u", "0.3u", "0.612p", "6.68u")
    assert device(text, "X7") == device(NETLIST, "X7")


def test_transforms_apply_in_order():
    text = deck_variants.transform_netlist(NETLIST, ["cscalen:OUT*2", "cdrop:AZ"])
    after = elements(text, "Cw")
    assert "Cw0" not in after
    assert after["Cw1"][2] == pytest.approx(2.4e-16)
    with pytest.raises(SystemExit, match="no wiring capacitor of net AZ"):
        deck_variants.transform_netlist(NETLIST, ["cdrop:AZ", "cscalen:AZ*2"])


# TRANSFORMS THAT MATCH NOTHING

@pytest.mark.parametrize("transform, message", [
    ("rshort:S1X", "no wiring resistor of net S1X"),
    ("cdrop:S1N,S1NX", "no wiring capacitor of net S1NX"),
    ("cscalen:OUTT*2", "no wiring capacitor of net OUTT"),
    ("cdropx:AZ/G1P", "matches nothing"),
    ("cdropx:AZ/G1Q", "no wiring capacitor of net G1Q"),
    ("wscale:S1N,**2", "no device on net S1N"),
    ("wscale:TAIL1,IN*2", "no device on net IN"),
    ("wscale:IBIAS,G1P*2", "matches nothing"),
    ("lscale:S1N,**0.6", "no device on net S1N"),
])
def test_a_transform_matching_nothing_fails(transform, message):
    with pytest.raises(SystemExit, match=message):
        deck_variants.transform_netlist(NETLIST, [transform])


def test_a_netlist_without_wiring_fails():
    bare = "\n".join(line for line in NETLIST.splitlines() if not line.startswith(("Cw", "Rw")))
    for transform in ("cscale:2", "cdropall", "rshortall"):
        with pytest.raises(SystemExit, match="matches nothing"):
            deck_variants.transform_netlist(bare, [transform])


@pytest.mark.parametrize("transform", [
    "cscalen:S1N", "cscalen:S1N*", "cscalen:*2", "cscalen:S1N*x", "cscale:abc", "cscale:-1", "cscale:0",
    "cscale:1_0", "cscale:", "bogus:1", "rshort", "rshortall:S1N", "cdrop:S1N,,OUT", "cdropx:S1N,OUT",
    "cdropx:S1N/OUT/AZ", "wscale:TAIL1*2", "wscale:TAIL1,G1P,S1N*2", "wscale:*,G1P*2", "lscale:TAIL1*0.6",
    "lscale:TAIL1,G1P*0", "ibias:", "ibias:5x", "clamp:0.3v", "clamp1:",
])
def test_a_garbled_transform_fails(transform):
    with pytest.raises(SystemExit, match="deck_variants: "):
        deck_variants.parse(transform)


# DECK TRANSFORMS

def test_ibias_replaces_the_bias_source():
    deck = deck_variants.transform_deck(DECK, NETLIST, ["ibias:4.5u"])
    assert "ibias vdd ibias 4.5u" in deck.splitlines()
    assert "ibias vdd ibias 5u" not in deck.splitlines()


def test_ibias_without_the_bias_source_fails():
    with pytest.raises(SystemExit, match="ibias vdd ibias 5u"):
        deck_variants.transform_deck(DECK.replace("ibias 5u", "ibias 6u"), NETLIST, ["ibias:4u"])


def test_clamps_go_before_the_control_section():
    netlist = NETLIST + "\nRw9 s2out s2out__a_1 1\nRw10 s1p s1p__a_2 1\n"
    deck = deck_variants.transform_deck(DECK, netlist, ["clamp:0.3", "clamp1:0.05"]).splitlines()
    control = deck.index(".control")
    assert deck[control - 2] == "bclamp 0 xdut.s2out i = 1m*max(0.3 - v(xdut.s2out), 0)"
    assert deck[control - 1].startswith("bclamp1 xdut.s1n xdut.s1p i = 1m*(max(v(xdut.s1n)-v(xdut.s1p)-0.05, 0)")


@pytest.mark.parametrize("transform, node", [("clamp:0.3", "s2out"), ("clamp1:0.05", "s1p")])
def test_a_clamp_on_a_node_the_netlist_lacks_fails(transform, node):
    with pytest.raises(SystemExit, match=f"no node {node}"):
        deck_variants.transform_deck(DECK, NETLIST, [transform])


def test_netlist_transforms_leave_the_deck_alone():
    assert deck_variants.transform_deck(DECK, NETLIST, ["cscale:2", "rshortall"]) == DECK


def test_probe_lines_go_before_the_first_endc():
    deck = deck_variants.add_probe(DECK, (CASES / "probe.txt").read_text()).splitlines()
    endc = deck.index(".endc")
    assert deck[endc - 2:endc] == ["let s1n_v = v(xdut.s1n)", "print s1n_v"]


def test_a_probe_without_endc_or_lines_fails():
    with pytest.raises(SystemExit, match="no .endc"):
        deck_variants.add_probe(DECK.replace(".endc", ""), "print x\n")
    with pytest.raises(SystemExit, match="empty"):
        deck_variants.add_probe(DECK, "\n")


# FIGURES

def test_figures_are_read_from_ngspice_output():
    found = deck_variants.figures((CASES / "ngspice_out.txt").read_text())
    assert found == pytest.approx({"filt_peak": 0.61166, "amp_mv": 11.66, "supply_v": 1.2,
                                   "filt_cross": 4.088888e-08, "out_before": 2.768942e-03})
    assert deck_variants.report(found, ["amp_mv"]) == "amp_mv=11.66"


def test_a_missing_requested_figure_fails_and_names_it():
    found = deck_variants.figures((CASES / "ngspice_out.txt").read_text())
    with pytest.raises(SystemExit, match=r"missing figure td_ns \(printed: amp_mv=11.66\)"):
        deck_variants.report(found, ["amp_mv", "td_ns"])
    with pytest.raises(SystemExit, match="missing figure td_ns"):
        deck_variants.report(found, ["td_ns"])


def test_every_figure_is_reported_in_printed_order_by_default():
    found = deck_variants.figures((CASES / "ngspice_out.txt").read_text())
    assert deck_variants.report(found, None).split()[:2] == ["filt_peak=0.61166", "amp_mv=11.66"]


def test_no_figure_at_all_fails():
    with pytest.raises(SystemExit, match="no figure"):
        deck_variants.report(deck_variants.figures("Note: nothing\n"), None)


def test_a_garbled_figure_fails():
    with pytest.raises(SystemExit, match="unread figure"):
        deck_variants.figures("amp_mv = 1.2.3\n")


def test_data_rows_are_read_for_every_analysis():
    assert data_rows((CASES / "ngspice_out.txt").read_text()) == [5512, 5521]
    with pytest.raises(pytest.fail.Exception, match="no count of data rows"):
        data_rows("Note: Simulation executed from .control section\n")


@pytest.mark.parametrize("analyses, allowed", [
    ("op", [1]), ("op\nop", [1, 1]), ("", None), ("tran 1n 10n", None), (".tran 1n 10n", None),
    ("op\ntran 1n 10n", None),
])
def test_points_are_allowed_for_operating_points_only(analyses, allowed):
    deck = DECK.replace("\nop\n", f"\n{analyses}\n")
    if allowed:
        assert points_allowed(deck) == allowed
    else:
        with pytest.raises(pytest.fail.Exception, match="no fixed count of points"):
            points_allowed(deck)


def test_a_run_that_errors_is_caught():
    assert deck_variants.run_errors("Error: circuit not parsed.\n", 1) == \
        ["ngspice exited with 1", "Error: circuit not parsed."]
    assert deck_variants.run_errors((CASES / "ngspice_out.txt").read_text(), 0) == []


# COMMAND LINE

def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no run folder"):
        deck_variants.main([str(tmp_path / "nothing"), str(tmp_path / "out")])


@pytest.mark.parametrize("name", ["cells.spice", "run.sp"])
def test_a_missing_run_file_fails(tmp_path, name):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / name).unlink()
    with pytest.raises(SystemExit, match=f"no {name} in"):
        deck_variants.main([str(run), str(tmp_path / "out")])


def test_a_missing_probe_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="no probe file"):
        deck_variants.main([str(RUN), str(tmp_path / "out"), "--probe", str(tmp_path / "probe.txt")])


def test_a_garbled_transform_fails_before_anything_runs(tmp_path):
    with pytest.raises(SystemExit, match="needs NETS\\*F"):
        deck_variants.main([str(RUN), str(tmp_path / "out"), "cscalen:S1N"])
    assert not (tmp_path / "out").exists()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit, match="no ngspice"):
        deck_variants.main([str(RUN), str(tmp_path / "out")])


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    if not shutil.which("ngspice"):
        pytest.fail("no ngspice on PATH, so this case cannot run")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        deck_variants.main([str(RUN), str(tmp_path / "out")])


def test_a_used_out_folder_fails(tmp_path):
    if not shutil.which("ngspice") or not os.environ.get("PDK_ROOT"):
        pytest.fail("no ngspice on PATH or no PDK_ROOT, so this case cannot run")
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "run.log").write_text("old\n")
    with pytest.raises(SystemExit, match="not an empty folder"):
        deck_variants.main([str(RUN), str(tmp_path / "out")])


# NGSPICE

def test_the_tiny_case_runs_in_ngspice(tmp_path, capsys):
    models = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not shutil.which("ngspice") or not models.is_file():
        pytest.fail("no ngspice on PATH or no IHP SG13G2 models under PDK_ROOT, so this case cannot run")
    deck_variants.main([str(RUN), str(tmp_path / "base"), "--figures", "out_v,tail_v"])
    base = dict(field.split("=") for field in capsys.readouterr().out.split())
    deck_variants.main([str(RUN), str(tmp_path / "wide"), "wscale:TAIL1,G1P*4", "rshortall",
                        "--probe", str(CASES / "probe.txt"), "--figures", "out_v,tail_v,s1n_v"])
    wide = dict(field.split("=") for field in capsys.readouterr().out.split())
    for run in ("base", "wide"):
        assert data_rows((tmp_path / run / "run.log").read_text()) == points_allowed(DECK)
    assert 0 < float(base["out_v"]) < 1.2
    assert float(wide["tail_v"]) != pytest.approx(float(base["tail_v"]), rel=1e-3)
    assert "s1n_v" in wide
    assert (tmp_path / "wide" / ".spiceinit").is_file()
    assert "w=12u" in (tmp_path / "wide" / "cells.spice").read_text()
    assert "s1n_v =" in (tmp_path / "wide" / "run.log").read_text()
    with pytest.raises(SystemExit, match="missing figure td_ns"):
        deck_variants.main([str(RUN), str(tmp_path / "late"), "--figures", "out_v,td_ns"])


# A FIGURE WITH A SIGN, WITH OR WITHOUT ITS TIME COLUMN
@pytest.mark.parametrize("line", ["s1d_min             =  -1.605048e-02 at=  4.340000e-08",
                                  "s1d_min             =  -1.605048e-02"], ids=["with_time", "bare"])
def test_a_measure_with_a_sign_is_read(line):
    assert deck_variants.figures(line + "\n") == {"s1d_min": pytest.approx(-1.605048e-02)}


@pytest.mark.parametrize("line", ["s1d_min = --1.6e-02", "s1d_min = -", "s1d_min = +-1.6e-02"])
def test_a_garbled_sign_fails(line):
    with pytest.raises(SystemExit, match="unread figure"):
        deck_variants.figures(line + "\n")
