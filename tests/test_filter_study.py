import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "filter"
SCRIPT = ROOT / "studies" / "filter.py"

spec = importlib.util.spec_from_file_location("filter_study", SCRIPT)
study = importlib.util.module_from_spec(spec)
sys.modules["filter_study"] = study
spec.loader.exec_module(study)


# PAPER AND PULSE
def test_paper_filter_recomputed():
    row = study.figures(20e3, 35.0, 1.8)
    assert row["tau_ns"] == pytest.approx(0.736, abs=1e-6)
    assert row["fc_mhz"] == pytest.approx(1e3 / (2 * math.pi * 0.736), rel=1e-9)
    assert row["ratio"] == pytest.approx(35 / 36.8, rel=1e-9)
    assert row["c_in_ff"] == pytest.approx(35 * 1.8 / 36.8, rel=1e-9)


def test_fall_constant_gives_the_half_height_width():
    start = study.RISE_NS / 2
    end = study.RISE_NS + study.FALL_NS * math.log(2)
    assert study.pulse_mv(start) == pytest.approx(study.PULSE_MV / 2, rel=1e-12)
    assert study.pulse_mv(end) == pytest.approx(study.PULSE_MV / 2, rel=1e-12)
    assert end - start == pytest.approx(286.91, rel=1e-12)


# CLOSED FORM AGAINST A NUMERICAL CONVOLUTION
def convolved(samples, index, step, tau_ns, ratio):
    """ratio (x - x conv e^(-t/tau) / tau) at one sample, by the trapezoid rule over the sampled input."""
    total = 0.5 * samples[index] / tau_ns
    for j in range(1, index):
        total += samples[j] * math.exp(-(index - j) * step / tau_ns) / tau_ns
    return ratio * (samples[index] - step * total)


def crossing(times, values, level, start, stop, direction):
    for i in range(start, stop, direction):
        if (values[i] - level) * (values[i + direction] - level) <= 0:
            share = (level - values[i]) / (values[i + direction] - values[i])
            return times[i] + share * (times[i + direction] - times[i])
    raise AssertionError("no crossing")


@pytest.mark.parametrize("tau_ns, ratio", [(0.736, 0.951), (1.39, 0.789), (0.2, 0.5), (5.0, 0.9)])
def test_peak_and_width_match_a_convolution(tau_ns, ratio):
    step = study.RISE_NS / 400
    count = int((study.RISE_NS + 1.2 * tau_ns) / step) + 2
    times = [i * step for i in range(count)]
    samples = [study.pulse_mv(t) for t in times]
    values = [convolved(samples, i, step, tau_ns, ratio) for i in range(count)]

    top = max(range(count), key=lambda i: values[i])
    width = (crossing(times, values, values[top] / 2, count - 2, 0, -1)
             - crossing(times, values, values[top] / 2, 0, count - 1, 1))
    peak, expected_width = study.peak_and_width(tau_ns, ratio)
    assert values[top] == pytest.approx(peak, rel=2e-3)
    assert width == pytest.approx(expected_width, rel=2e-3)


@pytest.mark.parametrize("tau_ns", [study.FALL_NS, 50.0])
def test_closed_form_matches_a_convolution_on_a_slow_filter(tau_ns):
    step = 0.02
    times = [i * step for i in range(int(300 / step) + 1)]
    samples = [study.pulse_mv(t) for t in times]
    for t in (1.0, study.RISE_NS, 10.0, 100.0, 300.0):
        index = round(t / step)
        assert convolved(samples, index, step, tau_ns, 0.8) == pytest.approx(
            study.filtered_mv(times[index], tau_ns, 0.8), rel=1e-3, abs=1e-4)


# SIZING
def test_chosen_filter_meets_both_rows_at_every_corner():
    loads = {"both phases": 60.0}
    plate, resistor = study.size(loads)
    rows = study.corner_rows(plate, resistor, loads)
    assert [passed for _, _, _, passed in study.judge(rows)] == [True, True]
    typical = rows[0]
    assert typical["corner"] == "tt"
    assert 0.78 <= typical["ratio"] <= 0.80
    assert 1.3 <= typical["tau_ns"] <= 1.45


def test_chosen_filter_is_the_shortest_that_meets_the_rows():
    loads = {"both phases": 60.0}
    plate, resistor = study.size(loads)
    shorter = study.Resistor(resistor.length_um - study.LENGTH_STEP_UM, resistor.segments)
    assert study.meets_rows(plate, resistor, loads)
    assert not study.meets_rows(plate, shorter, loads)


def test_two_phases_take_the_worst_of_each_row():
    loads = {"storage": 18.5, "subtraction": 72.0}
    plate, resistor = study.size(loads)
    verdicts = study.judge(study.corner_rows(plate, resistor, loads))
    assert (verdicts[0][1]["corner"], verdicts[0][1]["phase"]) == ("ff_cold", "storage")
    assert (verdicts[1][1]["corner"], verdicts[1][1]["phase"]) == ("ff_cold", "subtraction")
    assert verdicts[0][3] and verdicts[1][3]


@pytest.mark.parametrize("load_ff", [10.0, 30.0, 120.0])
def test_sizing_follows_the_load(load_ff):
    plate, resistor = study.size({"both phases": load_ff})
    assert plate.capacitance("tt") == pytest.approx(4 * load_ff, rel=0.01)
    assert resistor.length_um <= study.SEGMENT_MAX_UM
    assert all(passed for _, _, _, passed in study.judge(study.corner_rows(plate, resistor, {"x": load_ff})))


def test_long_resistor_folds_into_segments():
    plate, resistor = study.size({"both phases": 10.0})
    assert resistor.segments > 1


def test_plate_above_the_largest_mim_fails():
    with pytest.raises(study.StudyError, match="MIM.g"):
        study.Plate.for_capacitance(9000.0)


# WORST ROW AGAINST THE LIMITS, BOTH ORDERS
def rows_of(pairs):
    return [{"corner": f"corner{i}", "phase": "p", "fc_mhz": fc, "amp_mv": amplitude}
            for i, (fc, amplitude) in enumerate(pairs)]


@pytest.mark.parametrize("pairs, worst_fc, fc_passes", [
    ([(300.01, 12.0), (250.0, 12.0)], 300.01, False),
    ([(250.0, 12.0), (300.01, 12.0)], 300.01, False),
    ([(300.0, 12.0), (120.0, 12.0)], 300.0, True),
    ([(120.0, 12.0), (300.0, 12.0)], 300.0, True),
])
def test_cutoff_takes_the_highest_corner(pairs, worst_fc, fc_passes):
    name, row, value, passed = study.judge(rows_of(pairs))[0]
    assert (name, value, passed) == ("cutoff", worst_fc, fc_passes)
    assert row["fc_mhz"] == worst_fc


@pytest.mark.parametrize("pairs, worst_amplitude, amplitude_passes", [
    ([(100.0, 8.99), (100.0, 11.0)], 8.99, False),
    ([(100.0, 11.0), (100.0, 8.99)], 8.99, False),
    ([(100.0, 9.0), (100.0, 11.0)], 9.0, True),
    ([(100.0, 11.0), (100.0, 9.0)], 9.0, True),
])
def test_amplitude_takes_the_lowest_corner(pairs, worst_amplitude, amplitude_passes):
    name, row, value, passed = study.judge(rows_of(pairs))[1]
    assert (name, value, passed) == ("amplitude", worst_amplitude, amplitude_passes)
    assert row["amp_mv"] == worst_amplitude


# C_DISC INPUT
def test_c_disc_file_gives_one_load_per_phase():
    source, loads = study.c_disc_loads(None, CASES / "two_phases.txt")
    assert loads == {"storage": 18.5, "subtraction": 72.0}
    assert "two_phases.txt" in source


def test_option_wins_over_the_file():
    assert study.c_disc_loads("45", CASES / "two_phases.txt")[1] == {"both phases": 45.0}


def test_option_runs_without_the_file(tmp_path):
    absent = tmp_path / "c_disc.txt"
    assert study.c_disc_loads("60", absent) == ("given by --c-disc-ff", {"both phases": 60.0})
    result = subprocess.run([sys.executable, str(SCRIPT), "--c-disc-ff", "60", "--c-disc-file", str(absent)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert "(given by --c-disc-ff)." in result.stdout
    assert "| tt | both phases | 60 |" in result.stdout


def test_c_disc_file_gives_a_load_per_corner():
    loads = study.read_c_disc(CASES / "per_corner.txt")
    assert loads == {"storage": 30.0,
                     "subtraction": {"tt": 160.0, "ss_hot": 150.0, "ss_cold": 140.0, "ff_cold": 170.0}}
    rows = study.corner_rows(*study.size(loads), loads)
    assert [(row["corner"], row["phase"], row["c_disc_ff"]) for row in rows if row["phase"] == "subtraction"] == [
        ("tt", "subtraction", 160.0), ("ss_hot", "subtraction", 150.0), ("ss_cold", "subtraction", 140.0),
        ("ff_cold", "subtraction", 170.0)]


def test_measured_file_loses_the_drawn_rppd():
    resistor = study.Resistor(20.0)
    own = resistor.filt_capacitance_ff()
    assert 2.44 < own < 2.45
    source, loads = study.c_disc_loads(None, CASES / "per_corner.txt", resistor)
    assert loads["storage"] == pytest.approx(30.0 - own, rel=1e-12)
    assert loads["subtraction"]["ff_cold"] == pytest.approx(170.0 - own, rel=1e-12)
    assert "per_corner.txt" in source
    assert study.c_disc_loads(None, CASES / "above_rppd.txt", resistor)[1]["storage"] == pytest.approx(2.45 - own)
    with pytest.raises(study.StudyError, match="below_rppd.txt"):
        study.c_disc_loads(None, CASES / "below_rppd.txt", resistor)
    assert study.c_disc_loads("60", CASES / "per_corner.txt", resistor)[1] == {"both phases": 60.0}


@pytest.mark.parametrize("tt_loads", [(30.0, 60.0), (60.0, 30.0)])
def test_plate_follows_the_largest_load_at_tt(tt_loads):
    others = {"ss_hot": 100.0, "ss_cold": 100.0, "ff_cold": 100.0}
    loads = {"storage": {"tt": tt_loads[0], **others}, "subtraction": {"tt": tt_loads[1], **others}}
    plate, _ = study.size(loads)
    assert plate == study.Plate.for_capacitance(60.0 * study.DESIGN_RATIO / (1 - study.DESIGN_RATIO))


GARBLED = ["word.txt", "unknown_phase.txt", "phase_twice.txt", "negative.txt", "zero.txt", "empty.txt",
           "unit_written.txt", "not_finite.txt", "bare_number.txt", "corner_unknown.txt", "corner_missing.txt",
           "corner_twice.txt", "corner_after_every_corner.txt", "every_corner_after_corner.txt",
           "corner_word_count.txt", "not_text.txt"]


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_c_disc_file_fails(name):
    with pytest.raises(study.StudyError):
        study.read_c_disc(CASES / name)
    result = subprocess.run([sys.executable, str(SCRIPT), "--c-disc-file", str(CASES / name)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert name in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("kind, problem", [("missing", "no such file"), ("folder", "cannot be read")])
def test_missing_or_unreadable_file_stops_naming_it(tmp_path, kind, problem):
    path = tmp_path / "c_disc.txt" if kind == "missing" else tmp_path
    with pytest.raises(study.StudyError, match=problem):
        study.c_disc_loads(None, path)
    result = subprocess.run([sys.executable, str(SCRIPT), "--c-disc-file", str(path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert f"{path}: {problem}" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("option", ["abc", "-5", "0", "inf"])
def test_garbled_option_fails(option):
    with pytest.raises(study.StudyError):
        study.c_disc_loads(option, CASES / "two_phases.txt")


def test_script_prints_every_corner():
    result = subprocess.run([sys.executable, str(SCRIPT), "--c-disc-ff", "60"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    for corner in study.CORNERS:
        assert result.stdout.count(f"| {corner} | both phases | 60 |") == 2
    assert "| paper, recomputed |" in result.stdout
    assert "### Drawn filter (group filter of disc_caps.yaml and disc_rhpf.yaml)" in result.stdout
    assert "| drawn |" in result.stdout


# DRAWN FILTER
def test_drawn_filter_is_read_from_the_cell_requests():
    capacitors = yaml.safe_load(study.CAPACITOR_REQUEST.read_text())["groups"]["filter"]
    resistors = yaml.safe_load(study.RESISTOR_REQUEST.read_text())["groups"]["filter"]
    plate, resistor = study.drawn_filter()
    assert plate == study.Plate(capacitors["w"], capacitors["l"], 1)
    assert resistor == study.Resistor(resistors["l"], 1, resistors["w"], 1)


def test_drawn_filter_follows_other_requests():
    plate, resistor = study.drawn_filter(CASES / "caps_two_plates.yaml", CASES / "rhpf_two_lines.yaml")
    assert plate == study.Plate(10.0, 12.0, 2)
    assert resistor == study.Resistor(30.0, 1, 1.0, 2)
    assert plate.capacitance("tt") == pytest.approx(2 * (1.5 * 120 + 0.04 * 44), rel=1e-12)
    assert resistor.resistance("tt") == pytest.approx(study.Resistor(30.0, width_um=1.0).resistance("tt") / 2)
    assert resistor.filt_capacitance_ff() == pytest.approx(
        2 * study.Resistor(30.0, width_um=1.0).filt_capacitance_ff())


BAD_REQUESTS = [
    ("caps_garbled.yaml", "disc_rhpf.yaml", "garbled YAML"),
    ("absent.yaml", "disc_rhpf.yaml", "no such file"),
    ("caps_without_filter.yaml", "disc_rhpf.yaml", "no group filter"),
    ("caps_reversed.yaml", "disc_rhpf.yaml", "not on FILT and IN"),
    ("disc_rhpf.yaml", "disc_rhpf.yaml", "not cap_cmim"),
    ("disc_caps.yaml", "rhpf_wrong_net.yaml", "not FILT and VCM"),
    ("disc_caps.yaml", "absent.yaml", "no such file"),
    ("disc_caps.yaml", "disc_caps.yaml", "not rppd"),
]


def request_path(name):
    return study.CELLS / name if name.startswith("disc_") else CASES / name


@pytest.mark.parametrize("capacitor, resistor, message", BAD_REQUESTS)
def test_garbled_or_missing_request_fails(capacitor, resistor, message):
    with pytest.raises(study.StudyError, match=message):
        study.drawn_filter(request_path(capacitor), request_path(resistor))
    result = subprocess.run([sys.executable, str(SCRIPT), "--c-disc-ff", "60",
                             "--capacitor-request", str(request_path(capacitor)),
                             "--resistor-request", str(request_path(resistor))],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""


def test_drawn_filter_past_the_cutoff_fails_the_script():
    result = subprocess.run([sys.executable, str(SCRIPT), "--c-disc-ff", "60",
                             "--resistor-request", str(CASES / "rhpf_short.yaml")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1, result.stderr
    assert "| f_c at most 300 MHz, binding | ff_cold | both phases |" in result.stdout
    assert "FAIL" in result.stdout


def test_wiring_margin_takes_the_amplitude_to_its_limit():
    loads = {"storage": 30.0, "subtraction": {"tt": 160.0, "ss_hot": 150.0, "ss_cold": 140.0, "ff_cold": 170.0}}
    plate, resistor = study.drawn_filter()
    margin = study.wiring_margin_ff(plate, resistor, loads)
    assert margin > 10.0
    lowest = [min(row["amp_mv"] for row in study.fast_rows(plate, resistor, loads, wiring))
              for wiring in (margin, margin + 0.02)]
    assert lowest[0] >= study.AMPLITUDE_MIN_MV > lowest[1]


@pytest.mark.parametrize("order", [("storage", "subtraction"), ("subtraction", "storage")])
def test_wiring_margin_takes_the_largest_load(order):
    values = {"storage": 30.0, "subtraction": 170.0}
    loads = {phase: values[phase] for phase in order}
    plate, resistor = study.drawn_filter()
    assert study.wiring_margin_ff(plate, resistor, loads) == pytest.approx(
        study.wiring_margin_ff(plate, resistor, {"subtraction": 170.0}), abs=0.02)


def test_filter_short_of_the_amplitude_has_no_wiring_margin():
    plate, _ = study.drawn_filter()
    assert study.wiring_margin_ff(plate, study.Resistor(1.0), {"both phases": 60.0}) == 0.0


# AGAINST NGSPICE WITH THE KIT'S DEVICES
def run_ngspice(tmp_path, body, outputs):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / ".spiceinit").is_file():
        pytest.fail(f"no IHP SG13G2 ngspice set-up under {kit}")

    # the kit's .spiceinit loads its OSDI models from $PDK_ROOT/$PDK
    shutil.copy(kit / ".spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "filter.sp").write_text(body)
    result = subprocess.run(["ngspice", "-b", "filter.sp"], capture_output=True, text=True, timeout=120,
                            cwd=tmp_path, env={**os.environ, "PDK": "ihp-sg13g2"})
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "error" not in log.lower(), log
    data = {}
    for name in outputs:
        path = tmp_path / name
        assert path.is_file(), log
        data[name] = [tuple(float(word) for word in line.split()) for line in path.read_text().splitlines()
                      if line.strip()]
    return data


def filter_deck(corner, analysis, which):
    drawn = study.drawn_filter()
    source, loads = study.c_disc_loads(None, study.C_DISC_FILE, drawn[1])
    load = max(study.load_at(value, corner) for value in loads.values())
    plate, resistor = study.size(loads) if which == "sized" else drawn
    process, temp_c = study.CORNERS[corner]
    nodes = ["filt"] + [f"r{i}" for i in range(1, resistor.segments)] + ["vcm"]
    segments = "\n".join(f"X2_{i} {nodes[i]} {nodes[i + 1]} 0 rppd w={resistor.width_um}u "
                         f"l={resistor.length_um}u b=0 m={resistor.parallel}" for i in range(resistor.segments))
    pulse = (f"{study.PULSE_MV}m * (time < {study.RISE_NS}n ? time / {study.RISE_NS}n"
             f" : exp(-(time - {study.RISE_NS}n) / {study.FALL_NS}n))")
    deck = f"""* input filter at {corner}
.lib cornerRES.lib res_{process}
.lib cornerCAP.lib cap_{process}
.temp {temp_c}
X1 in filt cap_cmim w={plate.width_um}u l={plate.length_um}u m={plate.units}
{segments}
Cdisc filt 0 {load}f
Vac ac 0 dc 0 ac 1
Bin in 0 V = 0.6 + v(ac) + {pulse}
Vcm vcm 0 dc 0.6
.control
{analysis}
.endc
.end
"""
    return deck, study.filter_figures(plate, resistor, corner, load)


@pytest.mark.parametrize("which", ["sized", "drawn"])
@pytest.mark.parametrize("corner", list(study.CORNERS))
def test_tau_and_cutoff_match_ac(tmp_path, corner, which):
    deck, hand = filter_deck(corner, "ac dec 400 1meg 20g\nlet mag = abs(v(filt))\nwrdata ac.txt mag", which)
    points = run_ngspice(tmp_path, deck, ["ac.txt"])["ac.txt"]
    frequencies = [point[0] for point in points]
    magnitudes = [point[-1] for point in points]
    passband = magnitudes[-1]
    logs = [math.log(value) for value in magnitudes]
    fc_mhz = math.exp(crossing([math.log(f) for f in frequencies], logs, math.log(passband / math.sqrt(2)),
                               0, len(logs) - 1, 1)) / 1e6
    tau_ns = 1e3 / (2 * math.pi * fc_mhz)
    print(f"{which} {corner}: fc {fc_mhz:.2f} MHz against {hand['fc_mhz']:.2f}, tau {tau_ns:.4f} ns against "
          f"{hand['tau_ns']:.4f}, ratio {passband:.4f} against {hand['ratio']:.4f}")
    assert fc_mhz == pytest.approx(hand["fc_mhz"], rel=0.05)
    assert tau_ns == pytest.approx(hand["tau_ns"], rel=0.05)
    assert passband == pytest.approx(hand["ratio"], rel=0.05)


@pytest.mark.parametrize("which", ["sized", "drawn"])
@pytest.mark.parametrize("corner", list(study.CORNERS))
def test_amplitude_and_width_match_a_transient(tmp_path, corner, which):
    deck, hand = filter_deck(corner, "tran 1p 12n 0 1p\nlet out = v(filt) - 0.6\nwrdata tran.txt out", which)
    points = run_ngspice(tmp_path, deck, ["tran.txt"])["tran.txt"]
    times = [point[0] * 1e9 for point in points]
    values = [point[1] * 1e3 for point in points]
    top = max(range(len(values)), key=lambda i: values[i])
    width = (crossing(times, values, values[top] / 2, len(values) - 2, 0, -1)
             - crossing(times, values, values[top] / 2, 0, len(values) - 1, 1))
    print(f"{which} {corner}: amplitude {values[top]:.3f} mV against {hand['amp_mv']:.3f}, "
          f"width {width:.3f} ns against {hand['width_ns']:.3f}")
    assert values[top] == pytest.approx(hand["amp_mv"], rel=0.05)
    assert width == pytest.approx(hand["width_ns"], rel=0.05)
