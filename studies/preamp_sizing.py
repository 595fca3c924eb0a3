"""Sizing levers of the discriminator's preamplifier, tried on the block netlist."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "discriminator.toml"
NETLIST = ROOT / "build" / "designs" / "discriminator" / "discriminator.spice"
NEXT = "discriminator_next"    # the second block; its bench delay_budget runs the variant under this name
WORK = ROOT / "build" / "preamp_sizing"
FIGURE = re.compile(r"^(\w+) ([^:]+): (.*)$")
SIZE = re.compile(r"\b([wl])=([0-9.]+)u\b")
LEVERS = """levers (a variant is a comma-separated list of them):
  stage1_length=L       stage 1 pair and loads at channel length L um, W/L kept
  cmfb=W/L              every unit of the CMFB sense and reference devices at W/L um
  rhpf_length=F         R_HPF F times as long
  cancel=C              release step cancelled: an inverter from AZFB drives a C fF MIM into INV1
"""
# the devices each lever touches: subcircuit, then drain and gate of its units
PAIR = ("disc_n05", {("S1N", "G1P"), ("S1P", "G1N")})
LOADS = ("disc_p05", {("S1N", "CMFB"), ("S1P", "CMFB")})
CMFB = ("disc_n05", {("CMSENSE", "S1P"), ("CMSENSE", "S1N"), ("CMFB", "VCM")})
MIM_FF_PER_UM2 = 1.5           # cap_cmim at tt, for the side of the cancelling plate


class LeverError(ValueError):
    pass


# NETLIST

def subcircuit_span(lines, name):
    """Indices of the first and last line inside `.subckt name`."""
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise LeverError(f"the netlist holds {len(starts)} subcircuits {name}")
    end = next((k for k in range(starts[0], len(lines)) if lines[k].split()[:1] == [".ends"]), None)
    if end is None:
        raise LeverError(f"subcircuit {name} has no .ends")
    return starts[0] + 1, end


def resize(text, target, size):
    """Devices of `target` (subcircuit, {(drain, gate)}) set by `size(w, l)` to a new (w, l) in um."""
    lines = text.splitlines()
    name, terminals = target
    first, last = subcircuit_span(lines, name)
    found = 0
    for k in range(first, last):
        fields = lines[k].split()
        if len(fields) < 5 or (fields[1], fields[2]) not in terminals:
            continue
        sizes = dict(SIZE.findall(lines[k]))
        if set(sizes) != {"w", "l"}:
            raise LeverError(f"unread size in {lines[k]}")
        w, l = size(float(sizes["w"]), float(sizes["l"]))
        lines[k] = SIZE.sub(lambda match: f"{match.group(1)}={round(w if match.group(1) == 'w' else l, 4):g}u",
                            lines[k])
        found += 1
    if not found:
        raise LeverError(f"no device of {name} has drain and gate {sorted(terminals)}")
    return "\n".join(lines) + "\n"


def renamed(text, name):
    """The netlist with the discriminator's own subcircuit named `name`."""
    lines = text.splitlines()
    first, end = subcircuit_span(lines, "discriminator")
    lines[first - 1] = " ".join([".subckt", name] + lines[first - 1].split()[2:])
    lines[end] = f".ends {name}"
    return "\n".join(lines) + "\n"


def add_to_block(text, lines):
    """Device lines added to the discriminator's own subcircuit, before its .ends."""
    rows = text.splitlines()
    _, end = subcircuit_span(rows, "discriminator")
    return "\n".join(rows[:end] + lines + rows[end:]) + "\n"


# LEVERS

def number(text, lever):
    try:
        value = float(text)
    except ValueError:
        raise LeverError(f"{lever}: {text!r} is not a number") from None
    if not value > 0:
        raise LeverError(f"{lever}: {text!r} is not positive")
    return value


def apply(text, lever):
    if "=" not in lever:
        raise LeverError(f"{lever}: a lever is NAME=VALUE")
    kind, value = lever.split("=", 1)
    if kind == "stage1_length":
        length = number(value, lever)
        for target in (PAIR, LOADS):
            text = resize(text, target, lambda w, l: (w * length / l, length))
        return text
    if kind == "cmfb":
        parts = value.split("/")
        if len(parts) != 2:
            raise LeverError(f"{lever}: cmfb takes W/L")
        w, l = (number(part, lever) for part in parts)
        return resize(text, CMFB, lambda _w, _l: (w, l))
    if kind == "rhpf_length":
        times = number(value, lever)
        lines = text.splitlines()
        first, last = subcircuit_span(lines, "disc_rhpf")
        for k in range(first, last):
            if " rppd " in f" {lines[k]} ":
                sizes = dict(SIZE.findall(lines[k]))
                lines[k] = re.sub(r"\bl=[0-9.]+u", f"l={float(sizes['l']) * times:g}u", lines[k])
        return "\n".join(lines) + "\n"
    if kind == "cancel":
        farads = number(value, lever)
        side = round((farads / MIM_FF_PER_UM2) ** 0.5, 2)
        return add_to_block(text, [
            "XCANCELN AZFBB AZFB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1",
            "XCANCELP AZFBB AZFB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1",
            f"XCANCELC INV1 AZFBB cap_cmim w={side}u l={side}u",
        ])
    raise LeverError(f"{lever}: unknown lever {kind}")


def variant(text, levers):
    for lever in levers:
        text = apply(text, lever)
    return text


# RUNS

# the fast, hot, low-supply crossing, where the first inverter's off short leaks most over the hold
CROSSING = """
[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.08
temp = 125
res = "bcs"
cap = "bcs"
"""


def config_text(folder, probes=()):
    """The discriminator's configuration, faults left out, with the variant in `folder` as the schematic of both
    blocks, the crossing ff_hot_low as one more corner, and a bench BENCH_probe for each probed bench."""
    text = CONFIG.read_text().split("# FAULTS")[0]
    for block in ("discriminator", NEXT):
        old = f'schematic = "build/designs/discriminator/{block}.spice"'
        if text.count(old) != 1:
            raise LeverError(f"the configuration does not name the netlist of {block} once")
        text = text.replace(old, f'schematic = "{folder}/{block}.spice"')
    text += CROSSING
    for bench, deck in probes:
        text += f'\n[[bench]]\nname = "{bench}_probe"\ndeck = "{deck}"\n'
    return text


def probed(deck, probe):
    """The bench deck with the probe's lines before its .endc."""
    lines = deck.splitlines()
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise LeverError(f"the deck holds {len(ends)} .endc lines")
    extra = [line for line in probe.splitlines() if line.strip()]
    if not extra:
        raise LeverError("the probe is empty")
    return "\n".join(lines[:ends[0]] + extra + lines[ends[0]:]) + "\n"


def figures(output, bench):
    """{corner: {figure: value}} of what `signoff sim` printed for `bench`."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) != bench:
            continue
        values = {}
        for item in match.group(3).split(", "):
            name, _, value = item.partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                values[name] = value
        found[match.group(2)] = values
    return found


def run(name, levers, benches, probes=()):
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "discriminator.spice"
    netlist.write_text(variant(NETLIST.read_text(), levers))
    (folder / f"{NEXT}.spice").write_text(renamed(netlist.read_text(), NEXT))
    decks = []
    for bench, probe in probes:
        deck = folder / f"{bench}_probe.sp"
        deck.write_text(probed((ROOT / "designs" / "discriminator" / "benches" / f"{bench}.sp").read_text(),
                               Path(probe).read_text()))
        decks.append((bench, deck.relative_to(ROOT).as_posix()))
    config = folder / f"{name}.toml"
    config.write_text(config_text(folder.relative_to(ROOT).as_posix(), decks))
    for bench, corners in benches:
        bench, _, samples = bench.partition("*")
        command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--schematic", "--corner", corners,
                   "--samples", samples or "0"]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        found = figures(result.stdout, bench)
        if not found:
            raise SystemExit(f"preamp_sizing: {' '.join(command)} printed no figure:\n{result.stdout}{result.stderr}")
        yield bench, found, [line for line in result.stdout.splitlines() if line.startswith("row ")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0], epilog=LEVERS,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("name", help="folder of the variant under build/preamp_sizing")
    parser.add_argument("levers", nargs="*")
    parser.add_argument("--benches", default="delay_budget:ss_cold,gain:ss_hot,storage:ss_cold",
                        help="BENCH[*SAMPLES]:CORNER[+CORNER] pairs; BENCH_probe runs a probed bench")
    parser.add_argument("--probe", action="append", default=[], metavar="BENCH=FILE",
                        help="lines inserted before the bench's .endc, run as BENCH_probe")
    args = parser.parse_args(argv)
    probes = []
    for item in args.probe:
        bench, _, path = item.partition("=")
        if not path or not Path(path).is_file():
            raise SystemExit(f"preamp_sizing: --probe {item}: no probe file")
        probes.append((bench, path))
    benches = [(item.split(":")[0], item.split(":")[1].replace("+", ",")) for item in args.benches.split(",")]
    wanted = {"delay_budget": ["td_ns"], "delay": ["td_ns"], "gain": ["a0_db"], "storage": ["residual_pct"],
              "offset": ["vos_mv", "droop_mv"], "offset_probe": ["vos_mv", "inv1_rest", "inv1_drift_mv"],
              "current": ["idd_ua"], "filter": ["fc_mhz", "amp_mv"], "noise": ["vn_mv"]}
    try:
        for bench, by_corner, rows in run(args.name, args.levers, benches, probes):
            for line in rows:
                print(f"{args.name} {line}", flush=True)
            for corner, values in by_corner.items():
                shown = ", ".join(f"{name}={values.get(name, 'none')}" for name in wanted.get(bench, values))
                print(f"{args.name} {bench} {corner}: {shown}", flush=True)
    except LeverError as error:
        raise SystemExit(f"preamp_sizing: {error}") from None
    return 0


if __name__ == "__main__":
    sys.exit(main())
