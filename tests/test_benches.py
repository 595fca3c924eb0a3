import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CATALOG = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
VOID = re.compile(r"^\s*(error\b|fatal\b)|failed!|simulation\(s\) aborted|timestep too small", re.I)


def overridden(line, params):
    if not line.startswith(".param "):
        return line
    for name, value in params.items():
        line = re.sub(rf"(?<=[ ]){name}=[^ ]+", f"{name}={value}", line)
    return line


def run_bench(tmp_path, deck, stand_in, **params):
    """The bench deck on a stand-in cell with ideal elements, as signoff would run it at tt.

    A run that ngspice ends with an error, or with a measure that found nothing, fails. The log is kept
    beside the deck. A parameter that the deck gives a value of its own takes the value given here in the
    deck's own line, as a row's `at` overrides it under signoff."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = Path(deck)
    body = "\n".join(overridden(line, params) for line in deck.read_text().split("\n")[1:])
    values = " ".join(f"{name}={value}" for name, value in {"vdd": 1.2, **params}.items())
    path = tmp_path / deck.name
    path.write_text(f"* {deck.stem} on {stand_in}\n.param {values}\n.include {CASES / stand_in}\n{body}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120,
                            cwd=tmp_path)
    log = result.stdout + result.stderr
    path.with_suffix(".log").write_text(log)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    void = [line for line in log.splitlines() if VOID.search(line)]
    assert result.returncode == 0 and not void, log
    return figures


# PAIRS
# Device A of a stand-in has INP and OUTN, device B has INN and OUTP, and the bulk is VSS or VDD.
A_LARGER = {"cgb_a": "10f", "cgb_b": "7f", "cgs_a": "3f", "cgs_b": "2f", "cgd_a": "1.2f", "cgd_b": "0.8f",
            "cdb_a": "20f", "cdb_b": "16f", "cds_a": "4f", "cds_b": "2.5f",
            "cgates": "0.5f", "cdrains": "0.3f", "ctail": "100f"}
B_LARGER = {"cgb_a": "7f", "cgb_b": "10f", "cgs_a": "2f", "cgs_b": "3f", "cgd_a": "0.8f", "cgd_b": "1.2f",
            "cdb_a": "16f", "cdb_b": "20f", "cds_a": "2.5f", "cds_b": "4f",
            "cgates": "0.5f", "cdrains": "0.3f", "ctail": "100f"}
PAIRS = [("pair_abba", "fake_pair_n.spice"), ("pair_2d", "fake_pair_p.spice")]


# the printed offset has the sign of a source in series with INP
@pytest.mark.parametrize("bench, stand_in", PAIRS)
@pytest.mark.parametrize("vos", ["50u", "-50u", "0"])
def test_pair_bench_reads_a_known_offset(tmp_path, bench, stand_in, vos):
    figures = run_bench(tmp_path, CATALOG / f"{bench}.sp", stand_in, vos=vos, **A_LARGER)
    expected = {"50u": 50.0, "-50u": -50.0, "0": 0.0}[vos]
    assert figures["vos_uv"] == pytest.approx(expected, abs=0.5)


def test_pair_bench_fails_without_its_cell(tmp_path):
    with pytest.raises(AssertionError):
        figures = run_bench(tmp_path, CATALOG / "pair_abba.sp", "fake_res.spice", ra=1000, rb=1000)
        assert "vos_uv" in figures


# Only the driven source carries AC, so every other port sits at AC ground: the other twin nets through
# their own sources, the bulk as a DC source and TAIL through the bench's 1 F. A capacitor between two
# twin nets (CGATES, CDRAINS, CGD) therefore counts whole in the figures of both nets, one to TAIL or to
# the bulk counts in its own net's figure only, and CTAIL from TAIL to the bulk counts in none:
#   cinp  = cgb_a + cgs_a + cgd_a + cgates
#   cinn  = cgb_b + cgs_b + cgd_b + cgates
#   coutn = cdb_a + cds_a + cgd_a + cdrains
#   coutp = cdb_b + cds_b + cgd_b + cdrains
# A figure read from its twin's source in the same run shows only their coupling (0.5 or 0.3 fF), twins
# swapped at the ports or in the print are 4.4 or 5.9 fF off, and a figure without the 2 pi is 6.3 times too large.
@pytest.mark.parametrize("bench, stand_in", PAIRS)
@pytest.mark.parametrize("capacitors, expected", [
    (A_LARGER, {"cinp_ff": 14.7,     # 10 + 3 + 1.2 + 0.5
                "cinn_ff": 10.3,     # 7 + 2 + 0.8 + 0.5
                "coutn_ff": 25.5,    # 20 + 4 + 1.2 + 0.3
                "coutp_ff": 19.6}),  # 16 + 2.5 + 0.8 + 0.3
    (B_LARGER, {"cinp_ff": 10.3, "cinn_ff": 14.7, "coutn_ff": 19.6, "coutp_ff": 25.5}),
], ids=["a_larger", "b_larger"])
def test_pair_bench_reads_known_capacitances(tmp_path, bench, stand_in, capacitors, expected):
    figures = run_bench(tmp_path, CATALOG / f"{bench}.sp", stand_in, vos="50u", **capacitors)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name


def test_pair_bench_fails_without_a_capacitor_value(tmp_path):
    capacitors = {name: value for name, value in A_LARGER.items() if name != "cgd_b"}
    with pytest.raises(AssertionError):
        figures = run_bench(tmp_path, CATALOG / "pair_abba.sp", "fake_pair_n.spice", vos="0", **capacitors)
        assert "coutp_ff" in figures


# MIRROR: 4.02 against 4 is +0.5 %, 3.98 is -0.5 %
@pytest.mark.parametrize("gain, expected", [(4.02, 0.5), (3.98, -0.5), (4.0, 0.0)])
def test_mirror_bench_reads_a_known_ratio(tmp_path, gain, expected):
    figures = run_bench(tmp_path, CATALOG / "mirror.sp", "fake_mirror.spice", gain=gain)
    assert figures["ratio_err_pct"] == pytest.approx(expected, abs=1e-6)


# MIRROR 1:8: 8.04 against 8 is +0.5 %, 7.96 is -0.5 %, and the 5 kOhm diode holds 0.5 V at 100 uA
@pytest.mark.parametrize("gain, expected", [(8.04, 0.5), (7.96, -0.5), (8.0, 0.0)])
def test_mirror_1to8_bench_reads_a_known_ratio(tmp_path, gain, expected):
    figures = run_bench(tmp_path, CATALOG / "mirror_1to8.sp", "fake_mirror_1to8.spice", gain=gain)
    assert figures["ratio_err_pct"] == pytest.approx(expected, abs=1e-6)
    assert figures["vgs"] == pytest.approx(0.5, abs=1e-6)


def test_mirror_1to8_bench_fails_on_the_1to4_cell(tmp_path):
    with pytest.raises(AssertionError):
        figures = run_bench(tmp_path, CATALOG / "mirror_1to8.sp", "fake_mirror.spice", gain=8.0)
        assert "ratio_err_pct" in figures


# RESISTORS: (RA / RB - 1), both orders
@pytest.mark.parametrize("ra, rb, expected", [(1002, 1000, 0.2), (1000, 1002, -0.199601)])
def test_resistor_bench_reads_a_known_ratio(tmp_path, ra, rb, expected):
    figures = run_bench(tmp_path, CATALOG / "resistors.sp", "fake_res.spice", ra=ra, rb=rb)
    assert figures["ratio_err_pct"] == pytest.approx(expected, abs=1e-5)


# CAPACITORS: the worst of three errors by magnitude, sign kept, wherever it stands
@pytest.mark.parametrize("c2, c4, c8, expected", [
    ("2.01f", "4.004f", "8f", 0.5),        # worst is the 2, positive
    ("2.002f", "4f", "7.96f", -0.5),       # worst is the 8, negative
    ("2f", "3.98f", "8.008f", -0.5),       # worst is the 4, negative, beside a smaller positive
    ("2.004f", "4f", "8.04f", 0.5),        # worst is the 8, positive, beside a smaller one first
])
def test_capacitor_bench_picks_the_worst_ratio(tmp_path, c2, c4, c8, expected):
    figures = run_bench(tmp_path, CATALOG / "caps.sp", "fake_caps.spice", c1="1f", c2=c2, c4=c4, c8=c8)
    assert figures["ratio_err_pct"] == pytest.approx(expected, abs=1e-4)
