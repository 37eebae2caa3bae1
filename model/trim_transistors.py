#!/usr/bin/env python3
import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

import production_trim

ROOT = pathlib.Path(__file__).resolve().parents[1]
PRODUCTION_TRIM = ROOT / "model" / "production_trim.py"
TRIM_CONFIG = "signoff/didwake.toml"
TUNE_CONFIG = "trim/didwake.toml"

TUNE_CODES = 16
TRIM_CODES = 8
MIDDLE_TRIM_CODE = 4
JOBS = 2  # ngspice runs at once, one thread each
CELLS = ("dw_tune", "dw_rect", "dw_det", "dw_ls", "dw_clamp")

TUNE_FIGURES = ("tune_code_read", "tripped_low", "tripped_high", "level_low_v", "slope_low_mv_us",
                "level_high_v", "slope_high_mv_us", "vstore_v")


class RunError(Exception):
    pass


# PRINTED FIGURES

def parse_number(word, where):
    try:
        return production_trim.parse_number(word, where)
    except production_trim.MeasurementError as error:
        raise RunError(str(error)) from None


def read_figures(text, names, where):
    figures = {}
    for name in names:
        words = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        if not words:
            raise RunError(f"{where}: no figure {name}")
        values = {parse_number(word, f"{where}: {name}") for word in words}
        if len(values) != 1:
            raise RunError(f"{where}: {name} printed with {len(values)} different values")
        figures[name] = values.pop()
    return figures


def read_vector(text, name, length, where):
    # ngspice prints a vector as a table: a line "Index NAME", a rule, then a row an index
    lines = text.splitlines()
    heads = [number for number, line in enumerate(lines) if line.split() == ["Index", name]]
    if len(heads) != 1:
        raise RunError(f"{where}: {len(heads)} tables of {name}, 1 needed")
    rows = [line.split() for line in lines[heads[0] + 2:heads[0] + 2 + length]]
    if not set(lines[heads[0] + 1]) == {"-"} or [row[:1] for row in rows] != [[str(index)] for index in range(length)]:
        raise RunError(f"{where}: the table of {name} does not hold indices 0 to {length - 1}")
    if any(len(row) != 2 for row in rows):
        raise RunError(f"{where}: the table of {name} does not hold one value an index")
    return [parse_number(row[1], f"{where}: {name}[{row[0]}]") for row in rows]


# SIGNOFF RUNS

def simulate(config, bench, corner, out, parameters=()):
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--samples", "0", "--out", str(out)]
    for name, value in parameters:
        command += ["--at", f"{name}={value}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    transcript = out.parent / f"{out.name}.txt"
    transcript.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{bench} {' '.join(f'{n}={v}' for n, v in parameters)} exited {result.returncode}, see {transcript}")
    logs = sorted(out.glob(f"spec/{bench}/*/run.log"))
    if len(logs) != 1:
        raise RunError(f"{out}: {len(logs)} run logs of {bench}, 1 needed")
    return logs[0].read_text(), str(logs[0])


def netlist_kinds(out):
    kinds = {}
    for cell in CELLS:
        schematic = out / "netlists" / f"{cell}.schematic.spice"
        drawn = out / "netlists" / f"{cell}.spice"
        if schematic.is_file():
            kinds[cell] = "schematic"
        elif drawn.is_file() and "extracted" in drawn.read_text().split("\n", 1)[0]:
            script = out / "cells" / cell / "extract.tcl"
            only_c = script.is_file() and "extract no resistance" in script.read_text()
            kinds[cell] = "extracted (capacitance only)" if only_c else "extracted"
        else:
            raise RunError(f"{out}: no netlist of {cell}")
    return kinds


def measure_trim(corner, out):
    text, where = simulate(TRIM_CONFIG, "trim", corner, out / "trim")
    vth = read_vector(text, "vth_code", TRIM_CODES, where)
    chosen = read_figures(text, ("trim_code", "vth_27c_v"), where)
    if chosen["trim_code"] not in range(TRIM_CODES) or chosen["vth_27c_v"] != vth[int(chosen["trim_code"])]:
        raise RunError(f"{where}: vth_27c_v does not read the threshold of trim_code")
    return vth, netlist_kinds(out / "trim")


def measure_tune(code, corner, tone_dbm, out):
    text, where = simulate(TUNE_CONFIG, "trim_tune", corner, out / f"tune_{code}",
                           (("tune_code", code), ("pin_dbm", tone_dbm)))
    figures = read_figures(text, TUNE_FIGURES, where)
    if figures["tune_code_read"] != code:
        raise RunError(f"{where}: the pins read code {figures['tune_code_read']:g}, not {code}")
    if {figures["tripped_low"], figures["tripped_high"]} - {0, 1}:
        raise RunError(f"{where}: tripped_low and tripped_high must read 0 or 1")
    return figures, netlist_kinds(out / f"tune_{code}")


# MEASUREMENT FILE

def provenance(kinds):
    groups = {}
    for cell in CELLS:
        groups.setdefault(kinds[cell], []).append(cell)
    return ", ".join(f"{listed(cells)} {kind}" for kind, cells in groups.items())


def listed(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def tune_line(code, figures):
    low, high, value = figures["level_low_v"], figures["level_high_v"], figures["vstore_v"]
    how = "interpolated" if low <= value <= high else "extrapolated"
    tripped = [start for start, flag in (("0.88", "tripped_low"), ("0.96", "tripped_high")) if figures[flag]]
    trips = f", DET tripped in the run from {listed(tripped)} V" if tripped else ""
    return (f"tune {code} {value:.10g}  # {how}, slope {figures['slope_low_mv_us']:+.4g} mV/us at "
            f"{low:.4f} V and {figures['slope_high_mv_us']:+.4g} mV/us at {high:.4f} V{trips}")


def run(corner, tone_dbm, out):
    out.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        trim_job = pool.submit(measure_trim, corner, out)
        tune_jobs = {code: pool.submit(measure_tune, code, corner, tone_dbm, out) for code in range(TUNE_CODES)}

    errors = []
    kinds = set()
    try:
        vth, trim_kinds = trim_job.result()
        kinds.add(tuple(sorted(trim_kinds.items())))
    except (RunError, OSError) as error:
        vth = None
        errors.append(str(error))
    tune = {}
    for code, job in tune_jobs.items():
        try:
            tune[code], code_kinds = job.result()
            kinds.add(tuple(sorted(code_kinds.items())))
        except (RunError, OSError) as error:
            errors.append(str(error))
    if len(kinds) > 1:
        errors.append("the runs did not all simulate the same netlists")

    # A tone that tripped the detector within a run must settle above the trip
    for code, figures in tune.items():
        tripped = figures["tripped_low"] or figures["tripped_high"]
        if vth is not None and tripped and figures["vstore_v"] <= vth[MIDDLE_TRIM_CODE]:
            errors.append(f"tuning code {code} tripped the detector in a run but settles at "
                          f"{figures['vstore_v']:.4f} V, below the trip")
    return vth, tune, (dict(kinds.pop()) if len(kinds) == 1 else None), errors


def write_record(path, corner, tone_dbm, vth, tune, kinds, errors, result):
    where = provenance(kinds) if kinds else "netlists not known"
    lines = [f"# make trim-transistors at {corner}, signoff sim of the trim and trim_tune benches: {where}",
             f"# Tone at 915 MHz, middle trim code {MIDDLE_TRIM_CODE}. VSTORE of each tuning code is where its "
             f"slope crosses zero, from two runs that start below the trip.",
             "",
             f"tone_dbm {tone_dbm:g}"]
    if vth is not None:
        lines.append(f"trip_v {vth[MIDDLE_TRIM_CODE]:.10g}")
    lines.append("")
    lines += [tune_line(code, tune[code]) for code in sorted(tune)]
    lines.append("")
    if vth is not None:
        lines += [f"trim {code} {value:.10g}" for code, value in enumerate(vth)]
        lines.append("")
    lines += [f"# failed: {error}" for error in errors]
    lines += [f"# production_trim: {line}" for line in result]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description="Production trim on transistors through signoff sim.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tone-dbm", type=float, default=-18)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "trim")
    parser.add_argument("--record", type=pathlib.Path, required=True, help="measurement file with the trim's result")
    args = parser.parse_args(argv[1:])

    vth, tune, kinds, errors = run(args.corner, args.tone_dbm, args.out.resolve())
    result = []
    if not errors:
        measurement = args.out / f"measurement_{args.corner}.txt"
        write_record(measurement, args.corner, args.tone_dbm, vth, tune, kinds, errors, result)
        trim = subprocess.run([sys.executable, str(PRODUCTION_TRIM), str(measurement)],
                              capture_output=True, text=True)
        result = (trim.stdout + trim.stderr).splitlines()
        if trim.returncode != 0:
            errors.append(f"production_trim.py exited {trim.returncode}")
    write_record(args.record, args.corner, args.tone_dbm, vth, tune, kinds, errors, result)
    print(args.record.read_text(), end="")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
