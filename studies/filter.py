import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
C_DISC_FILE = ROOT / "studies" / "c_disc.txt"
C_DISC_DEFAULT_FF = 60.0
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
    segments: int = 1
    width_um: float = RPPD_WIDTH_UM

    def resistance(self, corner, width_delta_um=RPPD_WIDTH_DELTA_UM):
        process, temp_c = CORNERS[corner]
        body = RPPD_SHEET[process] * self.length_um / (self.width_um + width_delta_um)
        ends = 2 * RPPD_END_OHM_UM / self.width_um
        return self.segments * (body * temperature_factor(temp_c, RPPD_TC1, RPPD_TC2)
                                + ends * (1 + RPPD_END_TC * (temp_c - REFERENCE_C)))

    def filt_capacitance_ff(self):
        """Each segment end to the substrate, weighted by the square of its share of the FILT signal."""
        area = 0.5 * (self.length_um + RPPD_HEAD_UM) * self.width_um
        perimeter = self.length_um + RPPD_HEAD_UM + self.width_um
        end = RPPD_AREA_FF_UM2 * area + RPPD_PERIMETER_FF_UM * perimeter
        return sum(end * ((self.segments - i) / self.segments) ** 2 for i in range(self.segments))


@dataclass(frozen=True)
class Plate:
    side_um: float

    def capacitance(self, corner):
        process, temp_c = CORNERS[corner]
        value = MIM_AREA_FF_UM2[process] * self.side_um ** 2 + MIM_PERIMETER_FF_UM * 4 * self.side_um
        return value * temperature_factor(temp_c, MIM_TC1, MIM_TC2)

    @classmethod
    def for_capacitance(cls, c_ff):
        area, perimeter = MIM_AREA_FF_UM2["typ"], 4 * MIM_PERIMETER_FF_UM
        side = (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * c_ff)) / (2 * area)
        side = max(round(side / SIDE_STEP_UM) * SIDE_STEP_UM, MIM_SIDE_MIN_UM)
        if side ** 2 > MIM_AREA_MAX_UM2:
            raise StudyError(f"C_HPF of {c_ff:.0f} fF needs {side ** 2:.0f} um2, "
                             f"above MIM.g ({MIM_AREA_MAX_UM2:.0f} um2)")
        return cls(round(side, 2))


# C_DISC
def read_c_disc(path):
    loads = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in PHASES:
            raise StudyError(f"{path}:{number}: expected a phase ({', '.join(PHASES)}) and C_Disc in fF")
        if words[0] in loads:
            raise StudyError(f"{path}:{number}: phase {words[0]} given twice")
        loads[words[0]] = positive_ff(words[1], f"{path}:{number}")
    if not loads:
        raise StudyError(f"{path}: no C_Disc given")
    return loads


def positive_ff(text, where):
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{where}: C_Disc {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise StudyError(f"{where}: C_Disc must be a positive number of fF, not {text}")
    return value


def c_disc_loads(option, path):
    """The option wins over the file, and the file over the default."""
    if option is not None:
        return "given by --c-disc-ff", {"both phases": positive_ff(option, "--c-disc-ff")}
    if Path(path).exists():
        return f"read from {path}", read_c_disc(path)
    return "the default until an .ac bench of the discriminator measures it", {"both phases": C_DISC_DEFAULT_FF}


# SIZING
def filter_figures(plate, resistor, corner, load_ff, width_delta_um=RPPD_WIDTH_DELTA_UM):
    return figures(resistor.resistance(corner, width_delta_um), plate.capacitance(corner),
                   load_ff + resistor.filt_capacitance_ff())


def meets_rows(plate, resistor, loads):
    """At the fast corner with the line at its widest, which the kit's corners leave out."""
    fast = [filter_figures(plate, resistor, FAST_CORNER, load, RPPD_WIDTH_DELTA_MAX_UM) for load in loads.values()]
    return (max(row["fc_mhz"] for row in fast) <= FC_MAX_MHZ
            and min(row["amp_mv"] for row in fast) >= AMPLITUDE_MIN_MV)


def size(loads, ratio=DESIGN_RATIO):
    """C_HPF for the ratio against the largest load, then the shortest Rppd that meets both rows."""
    plate = Plate.for_capacitance(max(loads.values()) * ratio / (1 - ratio))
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
        return plate, Resistor(round(high * LENGTH_STEP_UM, 2), segments)
    raise StudyError("no Rppd of up to 64 segments meets the rows")


# ROWS AND VERDICT
def corner_rows(plate, resistor, loads):
    rows = []
    for corner in CORNERS:
        for phase, load in loads.items():
            rows.append({"corner": corner, "phase": phase, "c_disc_ff": load,
                         **filter_figures(plate, resistor, corner, load)})
    return rows


def judge(rows):
    """The worst row of each figure against its limit: (name, worst row, value, passed)."""
    highest = max(rows, key=lambda row: row["fc_mhz"])
    lowest = min(rows, key=lambda row: row["amp_mv"])
    return [("cutoff", highest, highest["fc_mhz"], highest["fc_mhz"] <= FC_MAX_MHZ),
            ("amplitude", lowest, lowest["amp_mv"], lowest["amp_mv"] >= AMPLITUDE_MIN_MV)]


# REPORT
COLUMNS = (("R (kOhm)", "r_kohm", 3), ("C_HPF (fF)", "c_hpf_ff", 1), ("tau (ns)", "tau_ns", 3),
           ("f_c (MHz)", "fc_mhz", 1), ("ratio", "ratio", 3), ("amplitude (mV)", "amp_mv", 2),
           ("width (ns)", "width_ns", 2), ("C at IN (fF)", "c_in_ff", 1), ("charge (fC)", "charge_fc", 2))


def table(heads, lines):
    text = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def cells(row):
    return [f"{row[key]:.{digits}f}" for _, key, digits in COLUMNS]


def report(source, loads):
    plate, resistor = size(loads)
    rows = corner_rows(plate, resistor, loads)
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

    out.append(f"\n### Candidates, each sized for the rows at {FAST_CORNER}\n")
    lines = []
    for ratio in CANDIDATE_RATIOS:
        candidate_plate, candidate_resistor = size(loads, ratio)
        typical = [filter_figures(candidate_plate, candidate_resistor, "tt", load) for load in loads.values()]
        fast = [filter_figures(candidate_plate, candidate_resistor, FAST_CORNER, load) for load in loads.values()]
        worst = max(typical, key=lambda row: row["width_ns"])
        lines.append([f"{ratio}" + (" (chosen)" if ratio == DESIGN_RATIO else ""),
                      f"{worst['c_hpf_ff']:.1f}", f"{worst['r_kohm']:.3f}", f"{worst['tau_ns']:.3f}",
                      f"{worst['width_ns']:.2f}", f"{min(row['amp_mv'] for row in fast):.2f}",
                      f"{max(row['fc_mhz'] for row in fast):.1f}", f"{worst['c_in_ff']:.1f}",
                      f"{worst['charge_fc']:.2f}"])
    out.append(table(["ratio", "C_HPF (fF)", "R (kOhm)", "tau (ns)", "width (ns)",
                      f"amplitude at {FAST_CORNER} (mV)", f"f_c at {FAST_CORNER} (MHz)", "C at IN (fF)",
                      "charge (fC)"], lines))

    out.append("\n### Chosen filter\n")
    out.append(table(["device", "geometry", "value at tt"], [
        ["C_HPF (cap_cmim)", f"one plate, w = l = {plate.side_um:.2f} um", f"{plate.capacitance('tt'):.1f} fF"],
        ["R_HPF (rppd)", f"{resistor.segments} x w {resistor.width_um:.2f} um, l {resistor.length_um:.2f} um, b = 0",
         f"{resistor.resistance('tt') / 1e3:.3f} kOhm"],
        ["Rppd to substrate at FILT", "kit model", f"{resistor.filt_capacitance_ff():.2f} fF"],
    ]))
    out.append("\nC_Disc " + ", ".join(f"{value:g} fF in {phase}" for phase, value in loads.items())
               + f" ({source}).")

    out.append("\n### Corners\n")
    lines = [["paper, recomputed", "", f"{PAPER_C_DISC_FF}"] + cells(paper)]
    for row in rows:
        lines.append([row["corner"], row["phase"], f"{row['c_disc_ff']:g}"] + cells(row))
    out.append(table(["corner", "phase", "C_Disc (fF)"] + [head for head, _, _ in COLUMNS], lines))

    out.append("\n### Rows\n")
    verdicts = judge(rows)
    limits = {"cutoff": f"f_c at most {FC_MAX_MHZ:.0f} MHz, binding",
              "amplitude": f"amplitude at least {AMPLITUDE_MIN_MV:.0f} mV, stretch"}
    out.append(table(["row", "worst corner", "phase", "value", "verdict"], [
        [limits[name], row["corner"], row["phase"], f"{value:.2f}", "pass" if passed else "FAIL"]
        for name, row, value, passed in verdicts]))
    return "\n".join(out), verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/filter.py")
    parser.add_argument("--c-disc-ff", help="discriminator load on FILT in fF, over the file and the default")
    parser.add_argument("--c-disc-file", default=str(C_DISC_FILE), help="lines of PHASE VALUE, VALUE in fF")
    arguments = parser.parse_args(argv)
    try:
        source, loads = c_disc_loads(arguments.c_disc_ff, arguments.c_disc_file)
        text, verdicts = report(source, loads)
    except StudyError as error:
        print(f"filter study: {error}", file=sys.stderr)
        return 2
    print(text)
    return 0 if verdicts[0][3] else 1


if __name__ == "__main__":
    sys.exit(main())
