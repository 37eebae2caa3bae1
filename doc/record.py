#!/usr/bin/env python3
import argparse
import csv
import math
import re
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/didwake.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPERATURES_C = (0, 10, 20, 27, 40, 55, 70)
SAMPLES = 10
TUNE_CODES = 16
TRIM_CODES = 8
CELLS = ("dw_tune", "dw_rect", "dw_det", "dw_ls", "dw_clamp")
DESIGN_PATHS = ("ip", "benches", "layout", "signoff")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})\s*$")
HEADER = re.compile(rf"^\* run at (\w+), ({NUMBER}) V, ({NUMBER}) C(?:,.*)?$")
FOLDER = re.compile(rf"^({'|'.join(CORNERS)})(?:_temp_{NUMBER})?(?:_sample_(\d+))?$")
SEED = re.compile(r"^\.option seed=(\d+)\b", re.MULTILINE)
MISMATCH_LIB = re.compile(r"^\.lib .*_(?:mm|mismatch)\s*$", re.MULTILINE)


class RecordError(Exception):
    pass


# PROVENANCE

def git(*words):
    result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def revision():
    commit = git("rev-parse", "--short", "HEAD")
    if not git("status", "--porcelain"):
        return f"on commit {commit}"
    changed = sorted(git("status", "--porcelain", "--untracked-files=all", "--", *DESIGN_PATHS).split())
    changed = [word for word in changed if "/" in word]
    if not changed:
        return f"on the work tree of {commit}, whose {', '.join(DESIGN_PATHS)} are as committed"
    if len(changed) > 4:
        changed = sorted({path.split("/")[0] + "/" for path in changed})
    return f"on the work tree of {commit}, uncommitted there: {', '.join(changed)}"


def cell_sources(cells_path):
    # signoff writes each cell's netlist after a comment line naming the cell, and adds
    # "extracted by Magic" where it put in the drawn layout.
    sources = {}
    comment = ""
    for line in cells_path.read_text().splitlines():
        if line.startswith("*"):
            comment = line
            continue
        match = re.match(r"(?i)^\.subckt\s+(\S+)", line)
        if match and match[1] in CELLS:
            sources[match[1]] = "extracted" if "extracted" in comment.lower() else "schematic"
    missing = [cell for cell in CELLS if cell not in sources]
    if missing:
        raise RecordError(f"{cells_path}: no netlist for {', '.join(missing)}")
    return sources


def describe_sources(sources):
    extracted = [cell for cell in CELLS if sources[cell] == "extracted"]
    schematic = [cell for cell in CELLS if sources[cell] == "schematic"]
    parts = []
    if extracted:
        parts.append(f"{' and '.join(extracted)} extracted from the drawn layout")
    if schematic:
        parts.append(f"{', '.join(schematic)} schematic")
    return ", ".join(parts)


# SIGNOFF RUNS

def simulate(bench, corners, out, jobs, temperatures=None, samples=0):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(jobs), "--samples", str(samples)]
    if temperatures:
        command += ["--at", "temp=" + ",".join(str(value) for value in temperatures)]
    shown = shlex.join(command)
    command += ["--out", str(out)]
    print("record: " + shlex.join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff.txt").write_text(result.stdout + result.stderr)

    # Exit 1 also marks a row outside its limit, which is still a figure to record.
    # A run that failed is never recorded.
    if result.returncode not in (0, 1):
        raise RecordError(f"{shown} exited with {result.returncode}:\n{result.stderr.strip()}")
    for line in result.stdout.splitlines():
        if line.startswith(("row ", "Not a sign-off")):
            continue
        if "failed" in line or "; see " in line or "was printed" in line:
            raise RecordError(f"a run of {bench} failed: {line}")
    for line in result.stdout.splitlines():
        if line.startswith("row ") and ", met" not in line and ", measured" not in line:
            print(f"record: note, {line}", flush=True)
    return shown


def read_run(folder):
    deck = folder / "run.sp"
    log = folder / "run.log"
    for path in (deck, log, folder / "cells.spice"):
        if not path.is_file():
            raise RecordError(f"{path}: missing")
    # signoff names a run's folder after its corner, changed conditions and sample, and
    # heads its deck with the process, supply and temperature that it ran at.
    name = FOLDER.match(folder.name)
    if not name:
        raise RecordError(f"{folder}: the folder name gives no corner")
    text = deck.read_text()
    header = HEADER.match(text.splitlines()[0]) if text else None
    if not header:
        raise RecordError(f"{deck}: the first line names no process, supply and temperature")
    if header[1] != name[1][:2]:
        raise RecordError(f"{deck}: ran at process {header[1]}, which is not that of {name[1]}")
    seeds = SEED.findall(text)
    if len(seeds) != 1:
        raise RecordError(f"{deck}: expected one .option seed line, found {len(seeds)}")
    mismatch = bool(MISMATCH_LIB.search(text))
    sample = int(name[2]) if name[2] else 0
    if mismatch != bool(sample) or mismatch and int(seeds[0]) != sample:
        raise RecordError(f"{deck}: sample {sample} ran with seed {seeds[0]} and "
                          f"{'the' if mismatch else 'no'} mismatch models")

    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            value = float(match[2])
            if not math.isfinite(value):
                raise RecordError(f"{log}: {match[1]} is {match[2]}")
            figures.setdefault(match[1], []).append(value)
    return {
        "folder": folder,
        "corner": name[1],
        "vdd": float(header[2]),
        "temp": float(header[3]),
        "sample": sample,
        "figures": figures,
        "sources": cell_sources(folder / "cells.spice"),
    }


def figure(run, name):
    values = run["figures"].get(name)
    if not values:
        raise RecordError(f"{run['folder']}/run.log: no figure {name}")
    if len(values) > 1:
        raise RecordError(f"{run['folder']}/run.log: {name} printed {len(values)} times")
    return values[0]


def runs_in(out, bench):
    folders = sorted(path.parent for path in (out / "spec" / bench).glob("*/run.sp"))
    if not folders:
        raise RecordError(f"{out}/spec/{bench}: no runs")
    return [read_run(folder) for folder in folders]


def one_source(runs):
    described = {describe_sources(run["sources"]) for run in runs}
    if len(described) != 1:
        raise RecordError("the runs did not all use the same netlists: " + "; ".join(sorted(described)))
    return described.pop()


def write_table(path, comment, names, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# {comment}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(names)
        writer.writerows(rows)
    print(f"record: wrote {path} ({len(rows)} rows)", flush=True)


# RESONANCE AGAINST CODE

def record_resonance(runs_folder, data, jobs, samples):
    out = runs_folder / "resonance"
    command = simulate("tune", CORNERS, out, jobs)
    runs = runs_in(out, "tune")
    corners = sorted(run["corner"] for run in runs)
    if corners != sorted(CORNERS):
        raise RecordError(f"{out}: expected one tune run at each of {', '.join(CORNERS)}, found {', '.join(corners)}")

    rows = []
    for run in sorted(runs, key=lambda run: CORNERS.index(run["corner"])):
        for code in range(TUNE_CODES):
            rows.append([run["corner"], code, f"{figure(run, f'f_code{code}_mhz'):.2f}"])
    comment = (f"{command}, {revision()}; tune bench, resonance of each code from the peak of |V(RFX)|; "
               f"corners {', '.join(CORNERS)}; {one_source(runs)}")
    write_table(data / "resonance.csv", comment, ["corner", "code", "f_mhz"], rows)


# THRESHOLD AGAINST TEMPERATURE

def record_threshold(runs_folder, data, jobs, samples):
    plain = runs_folder / "threshold_corners"
    spread = runs_folder / "threshold_tt"
    others = [corner for corner in CORNERS if corner != "tt"]
    commands = [simulate("trim", others, plain, jobs, TEMPERATURES_C, 0)]
    commands.append(simulate("trim", ["tt"], spread, jobs, TEMPERATURES_C, samples))
    runs = runs_in(plain, "trim") + runs_in(spread, "trim")

    expected = {(corner, float(temp), 0) for corner in CORNERS for temp in TEMPERATURES_C}
    expected |= {("tt", float(temp), sample) for temp in TEMPERATURES_C for sample in range(1, samples + 1)}
    found = [(run["corner"], run["temp"], run["sample"]) for run in runs]
    if sorted(found) != sorted(expected):
        lacking = sorted(expected - set(found))
        raise RecordError(f"trim runs: expected {len(expected)}, found {len(found)}; lacking {lacking[:5]}")

    rows = []
    for run in sorted(runs, key=lambda run: (CORNERS.index(run["corner"]), run["sample"], run["temp"])):
        circuit_temp = figure(run, "temp_final")
        if abs(circuit_temp - run["temp"]) > 0.01:
            raise RecordError(f"{run['folder']}: the circuit ran at {circuit_temp} C, not {run['temp']} C")
        rows.append([run["corner"], run["sample"], f"{run['temp']:g}", f"{run['vdd']:g}",
                     int(round(figure(run, "trim_code"))), f"{figure(run, 'vth_v'):.4f}",
                     f"{figure(run, 'vth_untrimmed_v'):.4f}"])
    comment = (f"{' and '.join(commands)}, {revision()}; trim bench, trimmed at 27 C and read at each temperature, "
               f"untrimmed at the middle code 4; corners {', '.join(CORNERS)} with their own process and supply; "
               f"sample 0 without mismatch, samples 1 to {samples} with mismatch at tt; {one_source(runs)}")
    names = ["corner", "sample", "temp_c", "vdd_v", "trim_code", "trimmed_v", "untrimmed_v"]
    write_table(data / "threshold_temp.csv", comment, names, rows)

    # TRIM CODES AT 27 C
    # Every run sweeps the eight codes at 27 C before it reads its own temperature, so
    # the sweep of the plain run at 27 C stands for each corner.
    rows = []
    for corner in CORNERS:
        run = next(run for run in runs if run["corner"] == corner and run["sample"] == 0 and run["temp"] == 27)
        sweep = run["figures"].get("v_det", [])
        if len(sweep) != TRIM_CODES:
            raise RecordError(f"{run['folder']}/run.log: {len(sweep)} values of v_det, not {TRIM_CODES}")
        code = int(round(figure(run, "trim_code")))
        if abs(sweep[code] - figure(run, "vth_27c_v")) > 1e-6:
            raise RecordError(f"{run['folder']}/run.log: v_det of code {code} is not vth_27c_v")
        rows += [[corner, number, f"{value:.4f}"] for number, value in enumerate(sweep)]
    comment = (f"{' and '.join(commands)}, {revision()}; trim bench, threshold of each trim code "
               f"at 27 C, runs without mismatch; corners {', '.join(CORNERS)}; {one_source(runs)}")
    write_table(data / "trim_codes.csv", comment, ["corner", "code", "vth_v"], rows)


RECORDS = {
    "resonance": record_resonance,
    "threshold_temp": record_threshold,
}


def main():
    parser = argparse.ArgumentParser(description="Run the benches behind the datasheet's plots and record their figures.")
    parser.add_argument("records", nargs="*", help=f"some of {', '.join(RECORDS)} (default: all)")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "datasheet", help="folder for the signoff runs")
    parser.add_argument("--data", type=Path, default=ROOT / "doc" / "data", help="folder for the CSV files")
    parser.add_argument("-j", dest="jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples of the threshold at tt")
    args = parser.parse_args()
    chosen = args.records or list(RECORDS)
    unknown = [name for name in chosen if name not in RECORDS]
    if unknown:
        print(f"record: no record named {', '.join(unknown)}", file=sys.stderr)
        return 2
    if args.samples < 2:
        print("record: --samples must be 2 or more", file=sys.stderr)
        return 2

    for name in chosen:
        try:
            RECORDS[name](args.runs.resolve(), args.data.resolve(), args.jobs, args.samples)
        except RecordError as error:
            print(f"record: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
