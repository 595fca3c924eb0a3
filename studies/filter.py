import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# A script's path starts at studies/, so the requests would be read by whichever genmatch is installed.
sys.path.insert(0, str(ROOT))

from genmatch.fields import RequestError
from genmatch.request import load_request

C_DISC_FILE = ROOT / "studies" / "c_disc.txt"
PHASES = ("storage", "subtraction")

# TEST PULSE
PULSE_MV = 29.45
RISE_NS = 2.56
HALF_WIDTH_NS = 286.91
# Half height is crossed halfway up the ramp and once more after tau_fall ln 2 of the fall.
FALL_NS = (HALF_WIDTH_NS - RISE_NS / 2) / math.log(2)

# ROWS
FC_MAX_MHZ = 300.0         # binding
AMPLITUDE_MIN_MV = 9.0     # stretch

# PAPER, SECTION II AND TABLE I
PAPER_R_OHM = 20e3
PAPER_C_HPF_FF = 35.0
PAPER_C_DISC_FF = 1.8
PAPER_TAU_NS = 0.7
PAPER_TABLE = ((0.5, 8.1, 2.8), (0.6, 9.3, 3.1), (0.7, 10.4, 3.3), (0.8, 11.2, 3.6), (0.9, 12.0, 3.9))

# RPPD, SG13G2 PROCESS SPECIFICATION, SECTION 2.8
RPPD_SHEET = {"typ": 260.0, "bcs": 235.0, "wcs": 285.0}   # Ohm per square
RPPD_WIDTH_DELTA_UM = 0.006
RPPD_WIDTH_DELTA_MAX_UM = 0.036
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
RPPD_END_OHM_UM = 35.0                                      # each end
RPPD_END_TC = -950e-6
RPPD_WIDTH_UM = 2.0                                         # the width the document recommends for precision
SEGMENT_MAX_UM = 40.0
LENGTH_STEP_UM = 0.01

# The document gives no body capacitance, so these come from the kit's model (resistors_mod.lib).
RPPD_AREA_FF_UM2 = 0.090
RPPD_PERIMETER_FF_UM = 0.025
RPPD_HEAD_UM = 0.86

# MIM, SECTION 2.12, AND THE LAYOUT RULES, SECTION 6.11
MIM_AREA_FF_UM2 = {"typ": 1.5, "bcs": 1.35, "wcs": 1.65}
MIM_PERIMETER_FF_UM = 0.040
MIM_TC1 = 3.6e-6
MIM_TC2 = 0.002e-6
MIM_SIDE_MIN_UM = 1.14
MIM_AREA_MAX_UM2 = 5625.0
SIDE_STEP_UM = 0.01

REFERENCE_C = 27.0                                          # T0 of 300 K, as in the kit's models
CORNERS = {"tt": ("typ", 27.0), "ss_hot": ("wcs", 125.0), "ss_cold": ("wcs", -40.0), "ff_cold": ("bcs", -40.0)}
FAST_CORNER = "ff_cold"
DESIGN_RATIO = 0.8
CANDIDATE_RATIOS = (0.75, 0.8, 0.85, 0.9)

# DRAWN FILTER
CELLS = ROOT / "designs" / "discriminator" / "cells"
CAPACITOR_REQUEST = CELLS / "disc_caps.yaml"
RESISTOR_REQUEST = CELLS / "disc_rhpf.yaml"
DRAWN_GROUP = "filter"


class StudyError(Exception):
    pass


# PULSE THROUGH THE FILTER
def pulse_mv(t_ns):
    if t_ns <= 0:
        return 0.0
    if t_ns <= RISE_NS:
        return PULSE_MV * t_ns / RISE_NS
    return PULSE_MV * math.exp(-(t_ns - RISE_NS) / FALL_NS)


def filtered_mv(t_ns, tau_ns, ratio):
    """Response of ratio * s tau / (1 + s tau) to the test pulse, in closed form."""
    slope = PULSE_MV / RISE_NS
    if t_ns <= 0:
        return 0.0
    if t_ns <= RISE_NS:
        return ratio * slope * tau_ns * (1 - math.exp(-t_ns / tau_ns))
    peak = ratio * slope * tau_ns * (1 - math.exp(-RISE_NS / tau_ns))
    s = t_ns - RISE_NS
    if math.isclose(tau_ns, FALL_NS, rel_tol=1e-6):
        fall = PULSE_MV * s / tau_ns * math.exp(-s / tau_ns)
    else:
        fall = PULSE_MV * tau_ns * (math.exp(-s / FALL_NS) - math.exp(-s / tau_ns)) / (FALL_NS - tau_ns)
    return peak * math.exp(-s / tau_ns) - ratio * fall


def peak_and_width(tau_ns, ratio):
    """The output rises during the ramp and falls once the input falls, so the peak is at the end of the ramp."""
    peak = filtered_mv(RISE_NS, tau_ns, ratio)
    rise = -tau_ns * math.log((1 + math.exp(-RISE_NS / tau_ns)) / 2)

    # the falling input pulls the output below peak e^(-s/tau), so half height comes before tau ln 2
    low, high = 0.0, tau_ns * math.log(2)
    for _ in range(200):
        middle = (low + high) / 2
        if filtered_mv(RISE_NS + middle, tau_ns, ratio) > peak / 2:
            low = middle
        else:
            high = middle
    return peak, RISE_NS - rise + (low + high) / 2


def figures(r_ohm, c_hpf_ff, c_load_ff):
    tau_ns = r_ohm * (c_hpf_ff + c_load_ff) * 1e-6
    ratio = c_hpf_ff / (c_hpf_ff + c_load_ff)
    peak, width = peak_and_width(tau_ns, ratio)
    return {
        "r_kohm": r_ohm / 1e3,
        "c_hpf_ff": c_hpf_ff,
        "c_load_ff": c_load_ff,
        "tau_ns": tau_ns,
        "fc_mhz": 1e3 / (2 * math.pi * tau_ns),
        "ratio": ratio,
        "amp_mv": peak,
        "width_ns": width,
        "c_in_ff": c_hpf_ff * c_load_ff / (c_hpf_ff + c_load_ff),
        "charge_fc": c_hpf_ff * (PULSE_MV - peak) * 1e-3,
    }


# DEVICES
def temperature_factor(temp_c, tc1, tc2):
    delta = temp_c - REFERENCE_C
    return 1 + tc1 * delta + tc2 * delta * delta


@dataclass(frozen=True)
class Resistor:
    length_um: float
    segments: int = 1                  # in series
    width_um: float = RPPD_WIDTH_UM
    parallel: int = 1

    def resistance(self, corner, width_delta_um=RPPD_WIDTH_DELTA_UM):
        process, temp_c = CORNERS[corner]
        body = RPPD_SHEET[process] * self.length_um / (self.width_um + width_delta_um)
        ends = 2 * RPPD_END_OHM_UM / self.width_um
        return self.segments * (body * temperature_factor(temp_c, RPPD_TC1, RPPD_TC2)
                                + ends * (1 + RPPD_END_TC * (temp_c - REFERENCE_C))) / self.parallel

    def filt_capacitance_ff(self):
        """Each segment end to the substrate, weighted by the square of its share of the FILT signal."""
        area = 0.5 * (self.length_um + RPPD_HEAD_UM) * self.width_um
        perimeter = self.length_um + RPPD_HEAD_UM + self.width_um
        end = RPPD_AREA_FF_UM2 * area + RPPD_PERIMETER_FF_UM * perimeter
        return self.parallel * sum(end * ((self.segments - i) / self.segments) ** 2 for i in range(self.segments))

    def geometry(self):
        text = f"w {self.width_um:.2f} um, l {self.length_um:.2f} um, b = 0"
        if self.segments > 1:
            text = f"{self.segments} in series, {text}"
        if self.parallel > 1:
            text = f"{self.parallel} in parallel, {text}"
        return text


@dataclass(frozen=True)
class Plate:
    width_um: float
    length_um: float
    units: int = 1                     # in parallel

    def capacitance(self, corner):
        process, temp_c = CORNERS[corner]
        value = (MIM_AREA_FF_UM2[process] * self.width_um * self.length_um
                 + MIM_PERIMETER_FF_UM * 2 * (self.width_um + self.length_um))
        return self.units * value * temperature_factor(temp_c, MIM_TC1, MIM_TC2)

    def geometry(self):
        if math.isclose(self.width_um, self.length_um):
            text = f"w = l = {self.width_um:.2f} um"
        else:
            text = f"w {self.width_um:.2f} um, l {self.length_um:.2f} um"
        return f"{self.units} plates in parallel, {text}" if self.units > 1 else f"one plate, {text}"

    @classmethod
    def for_capacitance(cls, c_ff):
        area, perimeter = MIM_AREA_FF_UM2["typ"], 4 * MIM_PERIMETER_FF_UM
        side = (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * c_ff)) / (2 * area)
        side = max(round(side / SIDE_STEP_UM) * SIDE_STEP_UM, MIM_SIDE_MIN_UM)
        if side ** 2 > MIM_AREA_MAX_UM2:
            raise StudyError(f"C_HPF of {c_ff:.0f} fF needs {side ** 2:.0f} um2, "
                             f"above MIM.g ({MIM_AREA_MAX_UM2:.0f} um2)")
        return cls(round(side, 2), round(side, 2))


def drawn_group(path, device):
    try:
        request = load_request(path)
    except RequestError as error:
        raise StudyError(f"{path}: {error}") from None
    if request.device != device:
        raise StudyError(f"{path}: device is {request.device}, not {device}")
    try:
        group = request.group_named(DRAWN_GROUP)
    except KeyError:
        raise StudyError(f"{path}: no group {DRAWN_GROUP}") from None
    counts = request.unit_counts()
    return group, sum(counts[letter] for letter in group.devices)


def drawn_filter(capacitor_path=CAPACITOR_REQUEST, resistor_path=RESISTOR_REQUEST):
    """C_HPF and R_HPF as their cell requests draw them; every unit of each group lies between the filter's nets."""
    capacitors, plates = drawn_group(capacitor_path, "cap_cmim")
    for letter, terminals in capacitors.devices.items():
        if (terminals["p"], terminals["n"]) != ("FILT", "IN"):
            raise StudyError(f"{capacitor_path}: groups.{DRAWN_GROUP}.devices.{letter} has its top plate on "
                             f"{terminals['p']} and its bottom plate on {terminals['n']}, not on FILT and IN")
    resistors, lines = drawn_group(resistor_path, "rppd")
    for letter, terminals in resistors.devices.items():
        if sorted(terminals.values()) != ["FILT", "VCM"]:
            raise StudyError(f"{resistor_path}: groups.{DRAWN_GROUP}.devices.{letter} joins "
                             f"{' and '.join(terminals.values())}, not FILT and VCM")
    return (Plate(capacitors.w, capacitors.l, plates),
            Resistor(resistors.l, width_um=resistors.w, parallel=lines))


# C_DISC
def read_c_disc(path):
    """Lines of PHASE VALUE for every corner, or PHASE CORNER VALUE for each corner."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise StudyError(f"{path}: no such file (measure C_Disc with the filter bench, "
                         "or give it with --c-disc-ff)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: cannot be read ({error})") from None
    loads = {}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) not in (2, 3) or words[0] not in PHASES:
            raise StudyError(f"{where}: expected a phase ({', '.join(PHASES)}), optionally a corner "
                             f"({', '.join(CORNERS)}), and C_Disc in fF")
        phase, value = words[0], positive_ff(words[-1], where)
        if len(words) == 2:
            if phase in loads:
                raise StudyError(f"{where}: phase {phase} given twice")
            loads[phase] = value
            continue
        corner = words[1]
        if corner not in CORNERS:
            raise StudyError(f"{where}: unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
        corners = loads.setdefault(phase, {})
        if not isinstance(corners, dict):
            raise StudyError(f"{where}: phase {phase} was given for every corner already")
        if corner in corners:
            raise StudyError(f"{where}: phase {phase} at {corner} given twice")
        corners[corner] = value
    if not loads:
        raise StudyError(f"{path}: no C_Disc given")
    for phase, load in loads.items():
        if isinstance(load, dict) and len(load) != len(CORNERS):
            missing = [corner for corner in CORNERS if corner not in load]
            raise StudyError(f"{path}: phase {phase} lacks {', '.join(missing)}")
    return loads


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def load_at(load, corner):
    return load[corner] if isinstance(load, dict) else load


def positive_ff(text, where):
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{where}: C_Disc {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise StudyError(f"{where}: C_Disc must be a positive number of fF, not {text}")
    return value


def c_disc_loads(option, path, drawn_resistor=None):
    """The option wins over the file. Without the option the file must be there.

    The file holds what the filter bench measures, which includes the drawn R_HPF's own capacitance
    at FILT. Given that resistor, it is taken off, so that every filter adds its own Rppd again."""
    if option is not None:
        return "given by --c-disc-ff", {"both phases": positive_ff(option, "--c-disc-ff")}
    loads = read_c_disc(path)
    if drawn_resistor is None:
        return f"read from {shown(path)}", loads
    own = drawn_resistor.filt_capacitance_ff()

    def without(value):
        if value <= own:
            raise StudyError(f"{path}: C_Disc of {value:g} fF is not above the drawn Rppd's own "
                             f"{own:.2f} fF at FILT, which the bench includes")
        return value - own

    loads = {phase: {corner: without(value) for corner, value in load.items()} if isinstance(load, dict)
             else without(load) for phase, load in loads.items()}
    return f"read from {shown(path)}, less the drawn Rppd's own {own:.2f} fF at FILT", loads


# SIZING
def filter_figures(plate, resistor, corner, load_ff, width_delta_um=RPPD_WIDTH_DELTA_UM):
    return figures(resistor.resistance(corner, width_delta_um), plate.capacitance(corner),
                   load_ff + resistor.filt_capacitance_ff())


def meets_rows(plate, resistor, loads):
    """At the fast corner with the line at its widest, which the kit's corners leave out."""
    fast = fast_rows(plate, resistor, loads)
    return (max(row["fc_mhz"] for row in fast) <= FC_MAX_MHZ
            and min(row["amp_mv"] for row in fast) >= AMPLITUDE_MIN_MV)


def fast_rows(plate, resistor, loads, wiring_ff=0.0):
    return [filter_figures(plate, resistor, FAST_CORNER, load_at(load, FAST_CORNER) + wiring_ff,
                           RPPD_WIDTH_DELTA_MAX_UM) for load in loads.values()]


def wiring_margin_ff(plate, resistor, loads):
    """Capacitance that wiring may add on FILT before the amplitude row fails at the fast corner, 0 if it fails."""
    def holds(wiring_ff):
        return min(row["amp_mv"] for row in fast_rows(plate, resistor, loads, wiring_ff)) >= AMPLITUDE_MIN_MV

    if not holds(0.0):
        return 0.0
    low, high = 0.0, 1.0
    while holds(high):
        if high > 1e6:
            raise StudyError("the amplitude row holds with 1 nF of wiring on FILT")
        low, high = high, 2 * high
    while high - low > 0.01:
        middle = (low + high) / 2
        if holds(middle):
            low = middle
        else:
            high = middle
    return low


def size(loads, ratio=DESIGN_RATIO):
    """C_HPF for the ratio against the largest load at tt, then the shortest Rppd that meets both rows."""
    plate = Plate.for_capacitance(max(load_at(load, "tt") for load in loads.values()) * ratio / (1 - ratio))
    return plate, shortest_resistor(plate, loads)


def shortest_resistor(plate, loads):
    steps = round(SEGMENT_MAX_UM / LENGTH_STEP_UM)
    for segments in range(1, 65):
        if not meets_rows(plate, Resistor(SEGMENT_MAX_UM, segments), loads):
            continue
        low, high = 0, steps
        while high - low > 1:
            middle = (low + high) // 2
            if meets_rows(plate, Resistor(middle * LENGTH_STEP_UM, segments), loads):
                high = middle
            else:
                low = middle
        return Resistor(round(high * LENGTH_STEP_UM, 2), segments)
    raise StudyError("no Rppd of up to 64 segments meets the rows")


# ROWS AND VERDICT
def corner_rows(plate, resistor, loads):
    rows = []
    for corner in CORNERS:
        for phase, load in loads.items():
            rows.append({"corner": corner, "phase": phase, "c_disc_ff": load_at(load, corner),
                         **filter_figures(plate, resistor, corner, load_at(load, corner))})
    return rows


def judge(rows):
    """The worst row of each figure against its limit: (name, worst row, value, passed)."""
    highest = max(rows, key=lambda row: row["fc_mhz"])
    lowest = min(rows, key=lambda row: row["amp_mv"])
    return [("cutoff", highest, highest["fc_mhz"], highest["fc_mhz"] <= FC_MAX_MHZ),
            ("amplitude", lowest, lowest["amp_mv"], lowest["amp_mv"] >= AMPLITUDE_MIN_MV)]


# REPORT
COLUMNS = (("R (kOhm)", "r_kohm", 3), ("C_HPF (fF)", "c_hpf_ff", 1), ("C_L (fF)", "c_load_ff", 1),
           ("tau (ns)", "tau_ns", 3), ("f_c (MHz)", "fc_mhz", 1), ("ratio", "ratio", 3),
           ("amplitude (mV)", "amp_mv", 2), ("width (ns)", "width_ns", 2), ("C at IN (fF)", "c_in_ff", 1),
           ("charge (fC)", "charge_fc", 2))
LIMITS = {"cutoff": f"f_c at most {FC_MAX_MHZ:.0f} MHz, binding",
          "amplitude": f"amplitude at least {AMPLITUDE_MIN_MV:.0f} mV, stretch"}


def table(heads, lines):
    text = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def cells(row):
    return [f"{row[key]:.{digits}f}" for _, key, digits in COLUMNS]


def corners_table(paper, rows):
    lines = [["paper, recomputed", "", f"{PAPER_C_DISC_FF}"] + cells(paper)]
    for row in rows:
        lines.append([row["corner"], row["phase"], f"{row['c_disc_ff']:.4g}"] + cells(row))
    return table(["corner", "phase", "C_Disc (fF)"] + [head for head, _, _ in COLUMNS], lines)


def rows_table(verdicts):
    return table(["row", "worst corner", "phase", "value", "verdict"], [
        [LIMITS[name], row["corner"], row["phase"], f"{value:.2f}", "pass" if passed else "FAIL"]
        for name, row, value, passed in verdicts])


def devices_table(plate, resistor):
    return table(["device", "geometry", "value at tt"], [
        ["C_HPF (cap_cmim)", plate.geometry(), f"{plate.capacitance('tt'):.1f} fF"],
        ["R_HPF (rppd)", resistor.geometry(), f"{resistor.resistance('tt') / 1e3:.3f} kOhm"],
        ["Rppd to substrate at FILT", "kit model", f"{resistor.filt_capacitance_ff():.2f} fF"],
    ])


def candidate_line(label, plate, resistor, loads):
    typical = [filter_figures(plate, resistor, "tt", load_at(load, "tt")) for load in loads.values()]
    fast = [filter_figures(plate, resistor, FAST_CORNER, load_at(load, FAST_CORNER)) for load in loads.values()]
    worst = max(typical, key=lambda row: row["width_ns"])
    return [label, f"{worst['c_hpf_ff']:.1f}", f"{worst['r_kohm']:.3f}", f"{worst['tau_ns']:.3f}",
            f"{worst['width_ns']:.2f}", f"{min(row['amp_mv'] for row in fast):.2f}",
            f"{max(row['fc_mhz'] for row in fast):.1f}", f"{worst['c_in_ff']:.1f}", f"{worst['charge_fc']:.2f}",
            f"{wiring_margin_ff(plate, resistor, loads):.1f}"]


def report(source, loads, drawn):
    plate, resistor = size(loads)
    drawn_plate, drawn_resistor = drawn
    rows = corner_rows(plate, resistor, loads)
    drawn_rows = corner_rows(drawn_plate, drawn_resistor, loads)
    paper = figures(PAPER_R_OHM, PAPER_C_HPF_FF, PAPER_C_DISC_FF)
    out = []

    out.append("### Paper's filter recomputed\n")
    out.append(table(["figure", "recomputed", "paper"], [
        ["tau (ns)", f"{paper['tau_ns']:.3f}", f"{PAPER_TAU_NS} (chosen, section II)"],
        ["f_c (MHz)", f"{paper['fc_mhz']:.1f}", f"below {FC_MAX_MHZ:.0f} (section II)"],
        ["passband ratio", f"{paper['ratio']:.3f}", "C_HPF / (C_HPF + C_Disc)"],
        ["amplitude (mV)", f"{paper['amp_mv']:.2f}", "10.4 (Table I, 0.7 ns)"],
        ["width above half amplitude (ns)", f"{paper['width_ns']:.2f}", "3.3 (Table I, 0.7 ns)"],
        ["C at IN (fF)", f"{paper['c_in_ff']:.2f}", ""],
        ["charge at the peak (fC)", f"{paper['charge_fc']:.3f}", ""],
    ]))

    out.append("\n### Table I against the test pulse (C_HPF 35 fF, C_Disc 1.8 fF, R from tau)\n")
    lines = []
    for tau, amplitude, width in PAPER_TABLE:
        row = figures(tau / ((PAPER_C_HPF_FF + PAPER_C_DISC_FF) * 1e-6), PAPER_C_HPF_FF, PAPER_C_DISC_FF)
        lines.append([f"{tau}", f"{row['r_kohm']:.2f}", f"{row['amp_mv']:.2f}", f"{amplitude}",
                      f"{row['width_ns']:.2f}", f"{width}"])
    out.append(table(["tau (ns)", "R (kOhm)", "amplitude (mV)", "paper (mV)", "width (ns)", "paper (ns)"], lines))

    out.append("\nC_Disc " + "; ".join(
        f"{phase} " + (", ".join(f"{value:.4g} fF at {corner}" for corner, value in load.items())
                       if isinstance(load, dict) else f"{load:.4g} fF")
        for phase, load in loads.items()) + f" ({source}).")

    out.append(f"\n### Candidates, each sized for the rows at {FAST_CORNER}, and the drawn filter\n")
    lines = [candidate_line(f"{ratio}" + (" (sized)" if ratio == DESIGN_RATIO else ""), *size(loads, ratio), loads)
             for ratio in CANDIDATE_RATIOS]
    lines.append(candidate_line("drawn plate, shortest Rppd", drawn_plate,
                                shortest_resistor(drawn_plate, loads), loads))
    lines.append(candidate_line("drawn", drawn_plate, drawn_resistor, loads))
    out.append(table(["filter", "C_HPF (fF)", "R (kOhm)", "tau (ns)", "width (ns)",
                      f"amplitude at {FAST_CORNER} (mV)", f"f_c at {FAST_CORNER} (MHz)", "C at IN (fF)",
                      "charge (fC)", f"wiring on FILT to {AMPLITUDE_MIN_MV:.0f} mV (fF)"], lines))

    out.append(f"\n### Sized filter (ratio {DESIGN_RATIO})\n")
    out.append(devices_table(plate, resistor))
    out.append("\n### Corners of the sized filter\n")
    out.append(corners_table(paper, rows))
    out.append("\n### Rows of the sized filter\n")
    verdicts = judge(rows)
    out.append(rows_table(verdicts))

    out.append(f"\n### Drawn filter (group {DRAWN_GROUP} of {CAPACITOR_REQUEST.name} and {RESISTOR_REQUEST.name})\n")
    out.append(devices_table(drawn_plate, drawn_resistor))
    out.append("\n### Corners of the drawn filter\n")
    out.append(corners_table(paper, drawn_rows))
    out.append("\n### Rows of the drawn filter\n")
    drawn_verdicts = judge(drawn_rows)
    out.append(rows_table(drawn_verdicts))
    return "\n".join(out), verdicts + drawn_verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/filter.py")
    parser.add_argument("--c-disc-ff", help="discriminator load on FILT in fF without R_HPF, "
                                              "instead of the file")
    parser.add_argument("--c-disc-file", default=str(C_DISC_FILE),
                        help="lines of PHASE VALUE or PHASE CORNER VALUE, VALUE in fF as the filter bench "
                             "measures it with the drawn R_HPF")
    parser.add_argument("--capacitor-request", default=str(CAPACITOR_REQUEST), help="cell request of C_HPF")
    parser.add_argument("--resistor-request", default=str(RESISTOR_REQUEST), help="cell request of R_HPF")
    arguments = parser.parse_args(argv)
    try:
        drawn = drawn_filter(arguments.capacitor_request, arguments.resistor_request)
        source, loads = c_disc_loads(arguments.c_disc_ff, arguments.c_disc_file, drawn[1])
        text, verdicts = report(source, loads, drawn)
    except StudyError as error:
        print(f"filter study: {error}", file=sys.stderr)
        return 2
    print(text)
    return 0 if all(passed for name, _, _, passed in verdicts if name == "cutoff") else 1


if __name__ == "__main__":
    sys.exit(main())
