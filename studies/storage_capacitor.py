import argparse
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

BLOCK_NETLIST = ROOT / "build" / "designs" / "discriminator" / "discriminator.spice"
CAPACITOR_REQUEST = ROOT / "designs" / "discriminator" / "cells" / "disc_caps.yaml"
WORK = ROOT / "build" / "storage_capacitor"
STORAGE_GROUPS = ("storage_p", "storage_n")

# MIM figures come from the filter study, which read them from the Process Specification
spec = importlib.util.spec_from_file_location("filter_study", ROOT / "studies" / "filter.py")
filter_study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(filter_study)

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# CANDIDATES, UNITS OF THE DRAWN 6.5 UM PLATE PER SIDE
UNIT_SIDE_UM = 6.5
CANDIDATE_UNITS = (4, 6, 8, 12)
CANDIDATE_ROWS = {4: ["BB", "BB"], 6: ["BBB", "BBB"], 8: ["BBBB", "BBBB"], 12: ["BBBBBB", "BBBBBB"]}

# PLAN FIGURES
SITE_AREA_UM2 = 43.7                    # 4 x 4 um capacitor site with its spacing
SITE_PLATE_UM = 4.0
BLOCK_AREA_UM2 = 3600.0                 # stretch row
STORAGE_TIME_NS = 10.0
RESIDUAL_MAX = 0.01
SUBTRACTION_US = 90.0
VTH_STEP_MV = 15.3
OFFSET_MAX_MV = 2.0                     # |mean| + 3 sigma
OFFSET_BUDGET_MV = 0.5
DROOP_MAX_MV = 0.5                      # 3 sigma at ss_hot, stretch
COUPLING_SIDE_UM = 3.6                  # C_cc, MIM from S2OUT to INV1
COUPLING_CC = 0.8                       # C_cc against INV1's own load, the sizing's ratio

# CORNERS
PROCESSES = {"tt": (1.2, "typ"), "ss": (1.08, "wcs"), "ff": (1.32, "bcs")}
TEMPERATURES = (-40.0, 27.0, 125.0)
ROW_CORNERS = {"tt": ("tt", 27.0), "ss_hot": ("ss", 125.0), "ss_cold": ("ss", -40.0), "ff_cold": ("ff", -40.0)}
DROOP_CORNERS = {"ss_hot": ("ss", 125.0), "ff_hot": ("ff", 125.0)}

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MISMATCH_LIB = KIT / "models" / "sg13g2_moslv_mismatch.lib"
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class StudyError(Exception):
    pass


# HAND FORMULAS
def storage_tau(c, gm, r_in, r_fb, r_out):
    """tau = C (1/gm + R_in)(1 + R_fb / R_out), in the units given (F, S, Ohm give s)."""
    if min(c, gm, r_in, r_fb, r_out) <= 0:
        raise StudyError("storage tau needs positive C, gm, R_in, R_fb and R_out")
    return c * (1 / gm + r_in) * (1 + r_fb / r_out)


def residual(tau, time=STORAGE_TIME_NS * 1e-9):
    return math.exp(-time / tau)


def tau_for_residual(share=RESIDUAL_MAX, time=STORAGE_TIME_NS * 1e-9):
    return time / math.log(1 / share)


def ktc_mv(c, temp_c):
    """rms of the voltage sampled on C, one side."""
    return 1e3 * math.sqrt(BOLTZMANN * (temp_c + KELVIN) / c)


def injected_mv(channel_f, overdrive_v, overlap_f, edge_v, node_f):
    """Half the channel charge and the overlap's share of the rest of the gate edge, on the node."""
    return 1e3 * (channel_f * overdrive_v / 2 + overlap_f * edge_v) / node_f


def injection_mismatch_mv(channel_f, sigma_vth_v, node_f):
    """Differential sigma from the switch threshold mismatch of each side, half the channel charge each."""
    return 1e3 * math.sqrt(2) * channel_f * sigma_vth_v / 2 / node_f


def pelgrom_sigma_v(coefficient_v_um, width_um, length_um, units):
    return coefficient_v_um / math.sqrt(width_um * length_um * units)


def droop_mv(current_a, time_s, c):
    return 1e3 * current_a * time_s / c


def mim_capacitance(side_um, units, passives, temp_c):
    area = filter_study.MIM_AREA_FF_UM2[passives] * side_um ** 2 + filter_study.MIM_PERIMETER_FF_UM * 4 * side_um
    return 1e-15 * units * area * filter_study.temperature_factor(temp_c, filter_study.MIM_TC1, filter_study.MIM_TC2)


def site_area_um2(side_um, units):
    """The plan's site of 43.7 um2 for a 4 um plate gives the spacing around a plate."""
    spacing = math.sqrt(SITE_AREA_UM2) - SITE_PLATE_UM
    return units * (side_um + spacing) ** 2


def kit_delvto_mm(path=MISMATCH_LIB):
    text = Path(path).read_text()
    found = re.search(r"sg13g2_lv_nmos_delvto_mm\s*=\s*([0-9.eE+-]+)", text)
    if not found:
        raise StudyError(f"{path}: no sg13g2_lv_nmos_delvto_mm")
    return float(found.group(1))


# FIGURES PRINTED BY NGSPICE
def parse_figures(text, names, where="ngspice"):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise StudyError(f"{where}: {name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise StudyError(f"{where}: {name} = {value} is not finite")
        figures[name] = number
    missing = [name for name in names if name not in figures]
    if missing:
        raise StudyError(f"{where}: no figure {', '.join(missing)}")
    return {name: figures[name] for name in names}


def parse_waveform(text, where="ngspice"):
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise StudyError(f"{where}:{number}: {line.strip()!r} is not a pair of numbers") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise StudyError(f"{where}:{number}: {line.strip()!r} is not a pair of numbers")
        points.append(tuple(values))
    if len(points) < 10:
        raise StudyError(f"{where}: {len(points)} points, too few for a waveform")
    return points


def settling(points, start_s, step_v, time_s=STORAGE_TIME_NS * 1e-9):
    """Residual share at start + time, and tau fitted to ln(residual) from 1 ns until 0.2 % is left."""
    before = [v for t, v in points if t <= start_s]
    if not before:
        raise StudyError("no point before the VTH step")
    initial = before[-1]
    final = sum(v for t, v in points[-20:]) / 20
    moved = final - initial
    if not 0.9 * step_v <= moved <= 1.1 * step_v:
        raise StudyError(f"the stored differential moved {1e3 * moved:.3f} mV for a {1e3 * step_v:.1f} mV step")

    def left(t):
        return (final - value_at(points, t)) / moved

    share = left(start_s + time_s)
    fit = [(t - start_s, math.log(left(t))) for t, _ in points
           if start_s + 1e-9 <= t <= start_s + time_s and left(t) > 2e-3]
    if len(fit) < 5:
        raise StudyError("too few points above 0.2 % to fit tau")
    count = len(fit)
    mean_t = sum(t for t, _ in fit) / count
    mean_y = sum(y for _, y in fit) / count
    slope = (sum((t - mean_t) * (y - mean_y) for t, y in fit) / sum((t - mean_t) ** 2 for t, _ in fit))
    if slope >= 0:
        raise StudyError("the residual does not decay")
    return share, -1 / slope


def value_at(points, t):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    raise StudyError(f"no point at {t * 1e9:.2f} ns")


# BLOCK NETLIST
def parse_netlist(text):
    """Devices of the block flattened to top-level nets, each with its path under xdut."""
    subckts, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = subckts[words[1]] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    if "discriminator" not in subckts:
        raise StudyError("no subcircuit discriminator in the block netlist")
    devices = []
    for words in subckts["discriminator"]["lines"]:
        cell = subckts.get(words[-1])
        if cell is None or not words[0].upper().startswith("X"):
            raise StudyError(f"block line {' '.join(words)!r} is not an instance of a cell")
        nets = dict(zip(cell["ports"], words[1:-1]))
        for line in cell["lines"]:
            model = next((word for word in line[1:] if word.startswith(("sg13_", "cap_", "rppd"))), None)
            if model is None:
                raise StudyError(f"{words[-1]}: line {' '.join(line)!r} has no kit device")
            terminals = [nets.get(net, net) for net in line[1:line.index(model)]]
            devices.append({"path": f"xdut.{words[0]}.{line[0]}".lower(), "model": model, "nets": terminals})
    return devices


def mos(devices, **terminals):
    """MOS devices whose named terminals (d, g, s) are on the nets given; d and s may swap."""
    found = []
    for device in devices:
        if not device["model"].startswith("sg13_lv_"):
            continue
        d, g, s = device["nets"][:3]
        if "g" in terminals and g != terminals["g"]:
            continue
        channel = {terminals[key] for key in ("d", "s") if key in terminals}
        if channel and not channel <= {d, s}:
            continue
        found.append(device)
    return found


def instance(device):
    return f"@n.{device['path']}.n{device['model']}"


def with_storage_units(text, units, side_um=UNIT_SIDE_UM):
    """The block netlist with each C_az rebuilt as a number of plates of one size."""
    lines, seen = [], {"PLATEP": 0, "PLATEN": 0}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[3] == "cap_cmim" and words[1] in seen:
            if seen[words[1]] == 0:
                for index in range(units):
                    lines.append(f"X{words[1]}_{index} {words[1]} {words[2]} cap_cmim w={side_um}u l={side_um}u")
            seen[words[1]] += 1
            continue
        lines.append(line)
    if not all(seen.values()):
        raise StudyError("the block netlist has no storage plates on PLATEP and PLATEN")
    return "\n".join(lines) + "\n"


# DECKS
def header(title, netlist, process, temp_c, seed=None):
    vdd, passives = PROCESSES[process]
    mismatch = "_mismatch" if seed is not None else ""
    seed_line = f".options seed={seed}\n" if seed is not None else ""
    return f"""* storage capacitor study: {title}
{seed_line}.lib cornerMOSlv.lib mos_{process}{mismatch}
.lib cornerCAP.lib cap_{passives}{mismatch}
.lib cornerRES.lib res_{passives}{mismatch}
.include {netlist}
.temp {temp_c}
xdut in filt vcm vth az ibias out vdd 0 discriminator
vsup vdd 0 {vdd}
vcm vcm 0 0.6
vin in 0 0.6
ibias vdd ibias 5u
cout out 0 20f
"""


def sums(devices, parameter):
    if not devices:
        raise StudyError(f"no device for {parameter}")
    return " + ".join(f"{instance(device)}[{parameter}]" for device in devices)


def operating_lines(devices):
    """Figures of the storage operating point for the hand formula, one side (G1P)."""
    pair = mos(devices, g="G1P", d="S1N")
    feedback = mos(devices, g="AZFB", d="G1P", s="S1N")
    inputs = mos(devices, d="PLATEP", s="VTH")
    drains = [device for device in devices if device["model"].startswith("sg13_lv_")
              and "S1N" in (device["nets"][0], device["nets"][2]) and device not in feedback]
    gates = mos(devices, g="S1N")
    inverter = mos(devices, g="INV1")
    short = mos(devices, g="AZFB", d="INV1", s="INV1OUT")
    for name, group in (("pair", pair), ("feedback", feedback), ("input gates", inputs), ("S1N", drains),
                        ("first inverter", inverter), ("short", short)):
        if not group:
            raise StudyError(f"the block netlist has no {name} device")
    one = instance(feedback[0])
    lines = {
        "gm_pair": sums(pair, "gm"),
        "g_out": sums(drains, "gds"),
        "g_in": sums(inputs, "gds"),
        "g_fb": sums(feedback, "gds"),
        "c_gate": sums(pair, "cgg"),
        "c_miller": sums(pair, "cgdol"),
        "fb_units": f"{len(feedback)}",
        "c_fb": f"{len(feedback)} * ({one}[cdd] + {one}[cjd] + {one}[cgdol])",
        "c_out": f"{sums(drains, 'cdd')} + {sums(drains, 'cjd')} + {sums(gates, 'cgg')}",
        "c_inv1": f"{sums(inverter, 'cgg')} + {sums(short, 'cjd')} + {sums(short, 'cgdol')}",
        "fb_cox": f"{len(feedback)} * {one}[lp_cox]",
        "fb_vgs": f"{one}[vgs]",
        "fb_vth": f"{one}[vth]",
        "fb_overlap": f"{len(feedback)} * {one}[cgsol]",
        "g1p_v": "v(xdut.g1p)",
    }
    text = "\n".join(f"let {name} = {expression}" for name, expression in lines.items())
    return text + "\nprint " + " ".join(lines)


OPERATING = ("c_miller", "fb_units", "gm_pair", "g_out", "g_in", "g_fb", "c_gate", "c_fb", "c_out", "c_inv1", "fb_cox", "fb_vgs",
             "fb_vth", "fb_overlap", "g1p_v")
STEP_AT_NS = 5.0


def storage_deck(netlist, devices, process, temp_c):
    vdd = PROCESSES[process][0]
    step = VTH_STEP_MV * 1e-3
    return header(f"VTH step during storage at {process} {temp_c:g} C", netlist, process, temp_c) + f"""vth vth 0 pwl(0 0.6 {STEP_AT_NS}n 0.6 {STEP_AT_NS + 0.01}n {0.6 + step})
vaz az 0 {vdd}
.control
op
{operating_lines(devices)}
tran 10p {STEP_AT_NS + 40}n 0 20p
let stored = v(xdut.platep) - v(xdut.g1p) - v(xdut.platen) + v(xdut.g1n)
wrdata stored.txt stored
.endc
.end
"""


INJECTION = ("g1p_before", "g1n_before", "g1p_after", "g1n_after", "d_before_filt", "d_after_filt")


def injection_deck(netlist, process, temp_c, seed):
    vdd = PROCESSES[process][0]
    return header(f"charge injection at {process} {temp_c:g} C", netlist, process, temp_c, seed) + f"""vth vth 0 0.6
vfilt filt 0 pwl(0 0.6 50n 0.6 50.01n 0.601)
vaz az 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
.control
tran 10p 65n 0 50p
meas tran g1p_before find v(xdut.g1p) at=19.9n
meas tran g1n_before find v(xdut.g1n) at=19.9n
meas tran g1p_after find v(xdut.g1p) at=49.9n
meas tran g1n_after find v(xdut.g1n) at=49.9n
let gates = v(xdut.g1p) - v(xdut.g1n)
meas tran d_before_filt find gates at=49.9n
meas tran d_after_filt find gates at=64.9n
.endc
.end
"""


LEAKAGE = ("a0_db", "i_g1p", "i_g1n", "i_inv1", "inv1_rest_v")


def leakage_deck(netlist, process, temp_c, seed):
    """Leakage of the floating nodes in the subtraction phase, each held near its resting point through 100 MOhm.

    A transient over the whole 90 us takes more than ten minutes on the block, so the droop is worked from
    these currents. INV1 rests where stage 2's swing, coupled through C_cc, puts it."""
    vdd = PROCESSES[process][0]
    return header(f"leakage in the subtraction phase at {process} {temp_c:g} C", netlist, process, temp_c,
                  seed) + f"""vth vth 0 0.604
vfilt filt 0 dc 0.6 ac 1
vaz az 0 {vdd}
vhp holdp 0 0.6
vhn holdn 0 0.6
vhi holdi 0 0.5
rhp xdut.g1p holdp 100meg noisy=0
rhn xdut.g1n holdn 100meg noisy=0
rhi xdut.inv1 holdi 100meg noisy=0
.control
* STORAGE PHASE
op
let g1p = v(xdut.g1p)
let g1n = v(xdut.g1n)
let inv1 = v(xdut.inv1)
let s2out = v(xdut.s2out)
set s2out_stored = "$&s2out"
set g1p_stored = "$&g1p"
set g1n_stored = "$&g1n"
set inv1_stored = "$&inv1"
alter vhp dc = $g1p_stored
alter vhn dc = $g1n_stored
alter vhi dc = $inv1_stored
alter vaz dc = 0

* GAIN FROM FILT TO S2OUT WITH FILT AT VTH
alter vfilt dc = 0.604
op
ac dec 5 1e5 1e6
meas ac a0_db find vdb(xdut.s2out) at=1e5

* RESTING POINT WITH FILT 4 MV BELOW VTH
alter vfilt dc = 0.6
op
let i_g1p = i(vhp)
let i_g1n = i(vhn)
print i_g1p i_g1n
let rest = $inv1_stored + {COUPLING_CC} * (v(xdut.s2out) - $s2out_stored)
set inv1_rest = "$&rest"
alter vhi dc = $inv1_rest
op
let i_inv1 = i(vhi)
let inv1_rest_v = v(xdut.inv1)
print i_inv1 inv1_rest_v
.endc
.end
"""


def run_deck(deck, outputs=()):
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    if not (KIT / ".spiceinit").is_file():
        raise StudyError(f"no IHP SG13G2 ngspice set-up under {KIT}")
    WORK.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=WORK) as folder:
        folder = Path(folder)
        shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
        with open(folder / ".spiceinit", "a") as init:
            init.write("\nset num_threads=1\n")
        (folder / "deck.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], capture_output=True, text=True, timeout=1200,
                                cwd=folder, env={**os.environ, "PDK": "ihp-sg13g2"})
        log = result.stdout + result.stderr
        title = deck.splitlines()[0]
        if result.returncode != 0 or re.search(r"^error|\berror:|failed", log, re.IGNORECASE | re.MULTILINE):
            raise StudyError(f"ngspice failed on {title!r}:\n{log[-2000:]}")
        files = {}
        for name in outputs:
            if not (folder / name).is_file():
                raise StudyError(f"ngspice wrote no {name} for {title!r}")
            files[name] = (folder / name).read_text()
        return log, files


# STUDY
def netlist_for(units, text):
    WORK.mkdir(parents=True, exist_ok=True)
    path = WORK / f"discriminator_{units}.spice"
    path.write_text(with_storage_units(text, units))
    return path


def storage_point(units, netlist, devices, process, temp_c):
    log, files = run_deck(storage_deck(netlist, devices, process, temp_c), ["stored.txt"])
    where = f"storage run, {units} units, {process} {temp_c:g} C"
    op = parse_figures(log, OPERATING, where)
    passives = PROCESSES[process][1]
    c_az = mim_capacitance(UNIT_SIDE_UM, units, passives, temp_c)
    c_total = c_az + op["c_gate"] + op["c_out"]
    tau = storage_tau(c_total, op["gm_pair"], 1 / op["g_in"], 1 / op["g_fb"], 1 / op["g_out"])
    share, tau_sim = settling(parse_waveform(files["stored.txt"], where), STEP_AT_NS * 1e-9, VTH_STEP_MV * 1e-3)
    # once the feedback switch is open the pair's overlap is multiplied by the stage 1 gain
    node = c_az + op["c_gate"] + op["c_fb"] + op["c_miller"] * (1 + op["gm_pair"] / op["g_out"])
    return {"units": units, "process": process, "temp": temp_c, "c_az": c_az, "c_total": c_total, "node": node,
            "tau_hand": tau, "tau_sim": tau_sim, "residual_hand": residual(tau), "residual_sim": share,
            "injected_hand_mv": -injected_mv(op["fb_cox"], op["fb_vgs"] - op["fb_vth"], op["fb_overlap"],
                                            op["g1p_v"] + op["fb_vth"], node),
            **op}


def injection_point(units, netlist, process, temp_c, seed):
    log, _ = run_deck(injection_deck(netlist, process, temp_c, seed))
    figures = parse_figures(log, INJECTION, f"injection run, {units} units, {process} {temp_c:g} C, seed {seed}")
    coupling = (figures["d_after_filt"] - figures["d_before_filt"]) / 1e-3
    if not 0.3 < coupling < 1.0:
        raise StudyError(f"FILT reaches the gates at {coupling:.3f}, outside 0.3 to 1")
    gates = (figures["g1p_after"] - figures["g1n_after"]) - (figures["g1p_before"] - figures["g1n_before"])
    return {"side_mv": 1e3 * (figures["g1p_after"] - figures["g1p_before"]),
            "offset_mv": -1e3 * gates / coupling, "coupling": coupling}


def leakage_point(netlist, process, temp_c, seed):
    log, _ = run_deck(leakage_deck(netlist, process, temp_c, seed))
    figures = parse_figures(log, LEAKAGE, f"leakage run, {process} {temp_c:g} C, seed {seed}")
    return {**figures, "gain": 10 ** (figures["a0_db"] / 20)}


def statistics(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    return mean, sigma


def built_area(units, work=WORK):
    """Builds disc_caps with the candidate's rows in build/ and reads the cell's size from its LEF."""
    request = yaml.safe_load(CAPACITOR_REQUEST.read_text())
    for group, letter in zip(STORAGE_GROUPS, "BC"):
        request["groups"][group]["w"] = request["groups"][group]["l"] = UNIT_SIDE_UM
        request["groups"][group]["rows"] = [row.replace("B", letter) for row in CANDIDATE_ROWS[units]]
    folder = work / f"disc_caps_{units}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "request.yaml"
    path.write_text(yaml.safe_dump(request, sort_keys=False))
    result = subprocess.run([sys.executable, "-m", "genmatch", "build", str(path), str(folder / "cell")],
                            capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise StudyError(f"building disc_caps with {units} units failed:\n{result.stderr[-2000:]}")
    lef = folder / "cell" / "disc_caps.lef"
    found = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef.read_text()) if lef.is_file() else None
    if not found:
        raise StudyError(f"{lef}: no SIZE")
    return float(found.group(1)) * float(found.group(2))


def table(heads, lines):
    text = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def find_row(storage, units, process, temp):
    return next(row for row in storage if (row["units"], row["process"], row["temp"]) == (units, process, temp))


def injection_rows(storage, injection, units_list, samples, delvto):
    rows = []
    for units in units_list:
        for corner, (process, temp) in ROW_CORNERS.items():
            row = find_row(storage, units, process, temp)
            sigma_vth = pelgrom_sigma_v(delvto, 2.0, 0.5, round(row["fb_units"]))
            runs = [injection[(units, corner, seed)] for seed in range(1, samples + 1)]
            coupling = statistics([run["coupling"] for run in runs])[0]
            mean, sigma = statistics([run["offset_mv"] for run in runs])
            rows.append({"units": units, "corner": corner, "ktc_side_mv": ktc_mv(row["node"], temp),
                         "ktc_filt_mv": math.sqrt(2) * ktc_mv(row["node"], temp) * row["node"] / row["c_az"],
                         "injected_hand_mv": row["injected_hand_mv"],
                         "injected_sim_mv": statistics([run["side_mv"] for run in runs])[0],
                         "coupling_hand": row["c_az"] / row["node"], "coupling_sim": coupling,
                         "sigma_hand_mv": injection_mismatch_mv(row["fb_cox"], sigma_vth, row["node"])
                         * row["node"] / row["c_az"],
                         "mean_mv": mean, "sigma_mv": sigma, "offset_mv": abs(mean) + 3 * sigma})
    return rows


def droop_rows(storage, leakage, units_list, samples):
    rows = []
    time_s = SUBTRACTION_US * 1e-6
    for units in units_list:
        for corner, (process, temp) in DROOP_CORNERS.items():
            row = find_row(storage, units, process, temp)
            runs = [leakage[(corner, seed)] for seed in range(1, samples + 1)]
            c_cc = mim_capacitance(COUPLING_SIDE_UM, 1, PROCESSES[process][1], temp)
            # a node loses what its hold supplies; the trip moves against the gates and with INV1
            gates = [droop_mv(run["i_g1p"] - run["i_g1n"], time_s, row["c_az"]) for run in runs]
            inverter = [droop_mv(run["i_inv1"], time_s, c_cc) / run["gain"] for run in runs]
            total = [a + b for a, b in zip(gates, inverter)]
            mean, sigma = statistics(total)
            side = statistics([abs(run["i_g1p"]) for run in runs])[0]
            rows.append({"units": units, "corner": corner, "side_pa": 1e12 * side,
                         "side_mv": droop_mv(side, time_s, row["node"]),
                         "mismatch_pa": 1e12 * statistics([run["i_g1p"] - run["i_g1n"] for run in runs])[1],
                         "inv1_pa": 1e12 * statistics([run["i_inv1"] for run in runs])[0],
                         "gain_db": 20 * math.log10(statistics([run["gain"] for run in runs])[0]),
                         "inv1_mv": statistics(inverter)[0], "mean_mv": mean, "sigma_mv": sigma,
                         "droop_mv": abs(mean) + 3 * sigma, "bound_mv": droop_mv(side, time_s, row["c_az"])})
    return rows


def study(units_list, samples, leakage_samples, jobs=2):
    if not BLOCK_NETLIST.is_file():
        raise StudyError(f"{BLOCK_NETLIST} is missing, run make cells first")
    text = BLOCK_NETLIST.read_text()
    devices = parse_netlist(text)
    netlists = {units: netlist_for(units, text) for units in units_list}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        storage = [pool.submit(storage_point, units, netlists[units], devices, process, temp)
                   for units in units_list for process in PROCESSES for temp in TEMPERATURES]
        injection = {(units, corner, seed): pool.submit(injection_point, units, netlists[units],
                                                        *ROW_CORNERS[corner], seed)
                     for units in units_list for corner in ROW_CORNERS for seed in range(1, samples + 1)}
        leakage = {(corner, seed): pool.submit(leakage_point, netlists[units_list[0]], *DROOP_CORNERS[corner], seed)
                   for corner in DROOP_CORNERS for seed in range(1, leakage_samples + 1)}
        storage = [future.result() for future in storage]
        injection = {key: future.result() for key, future in injection.items()}
        leakage = {key: future.result() for key, future in leakage.items()}
    areas = {units: built_area(units) for units in units_list}
    charge = injection_rows(storage, injection, units_list, samples, kit_delvto_mm())
    droop = droop_rows(storage, leakage, units_list, leakage_samples)

    out = ["### Storage time, hand against the block netlist\n"]
    lines = [[f"{row['units']}", f"{1e15 * row['c_az']:.0f}", row["process"], f"{row['temp']:g}",
              f"{1e-3 / row['g_in']:.3f}", f"{1e-3 / row['g_fb']:.3f}", f"{1e3 * row['gm_pair']:.3f}",
              f"{1e-3 / row['g_out']:.1f}", f"{1e15 * row['c_total']:.0f}", f"{1e9 * row['tau_hand']:.3f}",
              f"{1e9 * row['tau_sim']:.3f}", f"{row['tau_sim'] / row['tau_hand'] - 1:+.0%}",
              f"{100 * row['residual_hand']:.2g}", f"{100 * row['residual_sim']:.2g}"] for row in storage]
    out.append(table(["units", "C_az (fF)", "process", "T (C)", "R_in (kOhm)", "R_fb (kOhm)", "gm (mS)",
                      "R_out (kOhm)", "C (fF)", "tau hand (ns)", "tau sim (ns)", "sim against hand",
                      "left at 10 ns, hand (%)", "left at 10 ns, sim (%)"], lines))

    out.append(f"\n### kT/C and charge injection, {samples} mismatch samples per corner\n")
    lines = [[f"{row['units']}", row["corner"], f"{row['ktc_side_mv']:.3f}", f"{row['ktc_filt_mv']:.3f}",
              f"{row['injected_hand_mv']:.2f}", f"{row['injected_sim_mv']:.2f}", f"{row['coupling_hand']:.3f}",
              f"{row['coupling_sim']:.3f}", f"{row['sigma_hand_mv']:.3f}", f"{row['mean_mv']:+.3f}",
              f"{row['sigma_mv']:.3f}", f"{row['offset_mv']:.3f}"] for row in charge]
    out.append(table(["units", "corner", "kT/C per side at the gate (mV)", "kT/C differential at FILT (mV)",
                      "injected per side, hand (mV)", "injected per side, sim (mV)", "FILT to gate, hand",
                      "FILT to gate, sim", "injection sigma at FILT, hand (mV)", "offset mean (mV)",
                      "offset sigma (mV)", "abs(mean) + 3 sigma (mV)"], lines))

    out.append(f"\n### Droop over {SUBTRACTION_US:g} us, leakage from {leakage_samples} mismatch samples\n")
    lines = [[f"{row['units']}", row["corner"], f"{row['side_pa']:.2f}", f"{row['side_mv']:.3f}",
              f"{row['mismatch_pa']:.3f}", f"{row['inv1_pa']:+.3f}", f"{row['gain_db']:.1f}",
              f"{row['inv1_mv']:+.4f}", f"{row['mean_mv']:+.4f}", f"{row['sigma_mv']:.4f}",
              f"{row['droop_mv']:.4f}", f"{row['bound_mv']:.3f}"] for row in droop]
    out.append(table(["units", "corner", "leakage per gate (pA)", "per gate over 90 us (mV)",
                      "gate leakage mismatch, sigma (pA)", "INV1 leakage (pA)", "FILT to S2OUT (dB)",
                      "INV1 at FILT (mV)", "droop mean at FILT (mV)", "droop sigma (mV)",
                      "abs(mean) + 3 sigma (mV)", "one gate's whole leakage at FILT (mV)"], lines))

    out.append("\n### Area\n")
    lines = []
    for units in units_list:
        delta = f"{areas[units] - areas[8]:+.0f}" if 8 in areas else ""
        lines.append([f"{units}", f"{1e15 * mim_capacitance(UNIT_SIDE_UM, units, 'typ', 27.0):.0f}",
                      f"{2 * site_area_um2(UNIT_SIDE_UM, units):.0f}", f"{areas[units]:.0f}", delta])
    out.append(table(["units per side", "C_az at tt (fF)", "both C_az in plan sites (um2)",
                      "disc_caps cell as built (um2)", "cell against 8 units (um2)"], lines))
    return "\n".join(out), storage, charge, droop, areas


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/storage_capacitor.py")
    parser.add_argument("--units", default=",".join(str(units) for units in CANDIDATE_UNITS),
                        help="candidates, plates of 6.5 um per side")
    parser.add_argument("--samples", type=int, default=8, help="mismatch samples of the injection runs")
    parser.add_argument("--leakage-samples", type=int, default=8, help="mismatch samples of the leakage runs")
    arguments = parser.parse_args(argv)
    try:
        units_list = [int(word) for word in arguments.units.split(",")]
        unknown = [units for units in units_list if units not in CANDIDATE_ROWS]
        if unknown:
            raise StudyError(f"no rows for {unknown}, only for {sorted(CANDIDATE_ROWS)}")
        if arguments.samples < 2 or arguments.leakage_samples < 2:
            raise StudyError("at least two samples are needed for a sigma")
        text, *_ = study(units_list, arguments.samples, arguments.leakage_samples)
    except (StudyError, ValueError) as error:
        print(f"storage capacitor study: {error}", file=sys.stderr)
        return 2
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
