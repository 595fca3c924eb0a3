"""Run time of the discriminator benches: a bench of an earlier commit against the same bench now.

Each bench named is run twice by `signoff sim`, as it was at --old and as it is in the working tree: on the schematic
with mismatch samples at every corner, and on the extracted block without mismatch. The script prints a Markdown
table of every figure of both versions, side by side, and the ngspice time of each extracted run, which it times
itself with one thread on one core. It gates nothing; its report is studies/bench_time.md.
"""
import argparse
import csv
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "discriminator.toml"
BENCHES = ROOT / "designs" / "discriminator" / "benches"
BLOCK = "build/designs/discriminator/discriminator.gds"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)")


def config_text(benches):
    """The discriminator's configuration with the faults left out and each bench in two versions."""
    text = CONFIG.read_text().split("# FAULTS")[0]
    for bench in benches:
        for version in ("old", "new"):
            text += f'\n[[bench]]\nname = "{bench}_{version}"\ndeck = "build/bench_time/{bench}_{version}.sp"\n'
    return text


def figures(log):
    """Every "name = number" line of an ngspice log; a garbled number or a run without figures fails."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SystemExit(f"bench_time: unread figure in {log}: {line}")
    if not found:
        raise SystemExit(f"bench_time: no figure in {log}")
    return found


def sim(config, bench, corner, extra):
    command = ["signoff", "sim", str(config), bench, "--corner", corner, *extra]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"bench_time: {' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    runs = ROOT / "build" / "signoff" / f"{config.stem}.sim.{bench}" / "spec" / bench
    return sorted(p for p in runs.iterdir() if p.is_dir())


def bare_time(run):
    """ngspice time of one run's deck, again, alone on one thread."""
    init = run.parents[2] / "spice" / ".spiceinit"
    if not init.is_file():
        raise SystemExit(f"bench_time: no {init}")
    (run / ".spiceinit").write_text(init.read_text())
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"bench_time: ngspice failed again in {run}")
    return time.monotonic() - start


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--old", required=True, help="commit of the earlier benches")
    parser.add_argument("--samples", type=int, default=8)
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args()
    work = ROOT / "build" / "bench_time"
    work.mkdir(parents=True, exist_ok=True)
    for bench in args.benches:
        old = subprocess.run(["git", "show", f"{args.old}:designs/discriminator/benches/{bench}.sp"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout
        (work / f"{bench}_old.sp").write_text(old)
        (work / f"{bench}_new.sp").write_text((BENCHES / f"{bench}.sp").read_text())
    config = work / "bench_time.toml"
    config.write_text(config_text(args.benches))
    rows = []
    for bench in args.benches:
        for corner in CORNERS:
            for netlist, extra in (("schematic", ["--schematic", "--samples", str(args.samples)]),
                                   ("extracted", ["--samples", "0", "-D", f"block_layout={BLOCK}"])):
                pair = {}
                for version in ("old", "new"):
                    runs = sim(config, f"{bench}_{version}", corner, extra)
                    seconds = bare_time(runs[0]) if netlist == "extracted" else None
                    pair[version] = ([figures(run / "run.log") for run in runs], seconds)
                for index, (old, new) in enumerate(zip(pair["old"][0], pair["new"][0])):
                    for name in sorted(set(old) | set(new)):
                        rows.append((bench, corner, netlist, index + 1, name, old.get(name), new.get(name)))
                if netlist == "extracted":
                    rows.append((bench, corner, netlist, 1, "ngspice_s", pair["old"][1], pair["new"][1]))
    writer = csv.writer(sys.stdout)
    writer.writerow(("bench", "corner", "netlist", "run", "figure", "old", "new"))
    writer.writerows(rows)


if __name__ == "__main__":
    main()
