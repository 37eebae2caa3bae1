#!/usr/bin/env python3
"""Predictions of the fitted model beyond the reach of CI, from the model bench's runs."""

import argparse
import math
import pathlib
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor

import bench
import production_trim
from harvester import Coil

TARGET_V = 1.1             # the sensitivity row's level
THRESHOLD_V = 1.0
TOLERANCES = (-0.10, 0.0, 0.10)
POWERS_DBM = [-30 + 2 * step for step in range(16)]
CHARGE_DBM = (-24, -22, -20, -18, -16, -14, -12, -10)
TRIM_TONE_DBM = -18
LAW_SWING_V = 0.35          # the diode law is fitted within +-0.3 V of its DC sweep
STRONG_DBM = [-24 + 2 * step for step in range(13)]
STRONG_FROM_DBM = -18
TRIP_MARGIN_V = 0.025


def revision():
    """The commit of the runs' sources, as recorded beside them."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "model", "benches", "ip", "layout", "signoff"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"the work tree of {head}" + (" with changes" if dirty else "")


# SWEEPS

def sensitivity(harvester, code, tolerance):
    """Available power at which VSTORE settles at TARGET_V, in dBm."""
    harvester.network.coil = Coil(tolerance=tolerance)
    try:
        return harvester.power_for(TARGET_V, code)
    except ValueError:
        return math.nan
    finally:
        harvester.network.coil = Coil()


def corner_predictions(path):
    harvester, record = bench.load(path)
    code = int(record["figures"].get("code_used", record["figures"]["code_model"]))
    table = {tolerance: [sensitivity(harvester, c, tolerance) for c in range(16)] for tolerance in TOLERANCES}
    power = []
    for pin in POWERS_DBM:
        vstore, va = harvester.settle(pin, code)
        if max(harvester.rectifier.swings) * va <= LAW_SWING_V:
            power.append((pin, vstore))
    charge = [(pin, harvester.charge_time(pin, code, THRESHOLD_V)
               if harvester.open_swing(pin, code) <= LAW_SWING_V else None) for pin in CHARGE_DBM]
    return record, code, table, power, charge, strong_signal(path, code)


# STRONG SIGNAL
# Each diode as its DC sweep in place of the fitted law, since from about -18 dBm the swings
# leave the law's reach. The limiter's DC load curve alone sets the level; its fast path acts
# on steps only.

def strong_signal(path, code):
    harvester, _ = bench.load(path, table=True)
    rect = harvester.rectifier
    levels = []
    for pin in STRONG_DBM:
        try:
            vstore, va = harvester.settle(pin, code)
        except ValueError as error:
            levels.append((pin, None, str(error)))
            continue
        low, high = rect.diode_span(harvester.load(vstore), va)
        if all(law.covers(low, high) for law in rect.laws):
            levels.append((pin, vstore, None))
        else:
            levels.append((pin, None, f"the diodes swing from {low:.2f} to {high:.2f} V, beyond the DC sweep"))
    return levels


# PRODUCTION TRIM ON THE MODEL
# The settled VSTORE of each tuning code comes from the model; the trip at the middle code and
# the thresholds of the trim codes come from the recorded trim runs, since the model has no
# detector.

def read_trim_codes(path):
    codes = {}
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    header = lines[0].split(",")
    for line in lines[1:]:
        record = dict(zip(header, line.split(",")))
        codes.setdefault(record["corner"], {})[int(record["code"])] = float(record["vth_v"])
    return codes


def model_trim(path, thresholds, tone_dbm):
    harvester, record = bench.load(path)
    vth = [thresholds[code] for code in range(production_trim.TRIM_CODES)]
    vstore = [harvester.settle(tone_dbm, code)[0] for code in range(production_trim.TUNE_CODES)]
    measurement = production_trim.Measurement(tone_dbm, vth[4], vstore, vth)
    try:
        return record["corner"], vstore, production_trim.production_trim(measurement), None
    except production_trim.TrimError as error:
        return record["corner"], vstore, None, str(error)


# THRESHOLD SPREAD
# From the trim bench's recorded runs: the untrimmed trip at the middle code and the trip after
# the nearest-code trim at 27 C, over temperature and mismatch samples. The population figure
# is the mean and three sigma of the samples; the trim cannot do better than half a step.

def threshold_spread(path):
    rows = []
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    header = lines[0].split(",")
    for line in lines[1:]:
        record = dict(zip(header, line.split(",")))
        rows.append({key: (record[key] if key == "corner" else float(record[key]))
                     for key in ("corner", "sample", "temp_c", "trimmed_v", "untrimmed_v")})
    if not rows:
        raise ValueError(f"{path}: no rows")
    spread = []
    for corner in sorted({row["corner"] for row in rows}):
        for temp in sorted({row["temp_c"] for row in rows if row["corner"] == corner}):
            group = [row for row in rows if row["corner"] == corner and row["temp_c"] == temp]
            if len(group) < 3:
                continue
            for key in ("untrimmed_v", "trimmed_v"):
                values = [row[key] for row in group]
                mean = sum(values) / len(values)
                sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
                spread.append((corner, temp, key, len(values), mean, sigma, min(values), max(values)))
    if not spread:
        raise ValueError(f"{path}: no corner with three or more samples at one temperature")
    return spread


# REPORT

def dbm(value):
    return "no" if math.isnan(value) else f"{value:.1f}"


def write(results, runs, out, spread=None, trims=None, failed=(), trip_at_middle=None):
    lines = [f"# Model predictions, made by `make model` (model/predict.py) from the model bench's runs in "
             f"{runs} on {revision()}. Every figure is the model's, except the transistor VSTORE at the "
             "run's own power.", ""]
    lines += ["## Fit and agreement", "",
              "| Corner | Code | Transistors (V) | Model (V) | Error (%) | Charge time (us) |",
              "|---|---|---|---|---|---|"]
    for record, code, *_ in results:
        figures = record["figures"]
        if "vstore_tran_v" in figures:
            lines.append(f"| {record['corner']} | {code} | {figures['vstore_tran_v']:.3f} | "
                         f"{figures['vstore_model_v']:.3f} | {figures['vstore_err_pct']:.1f} | "
                         f"{figures['t_charge_us']:.0f} |")
        else:
            lines.append(f"| {record['corner']} | {code} | no figure (runs below) | "
                         f"{figures['vstore_model_v']:.3f} | | |")

    if failed:
        lines += ["", "Runs that gave no figure:", ""]
        lines += [f"- {name}: {reason}" for name, reason in failed]

    for record, code, table, *_ in results:
        lines += ["", f"## Sensitivity at {record['corner']}", "",
                  f"Available power (dBm) for VSTORE of {TARGET_V} V at each tuning code, coil at "
                  "-10%, nominal and +10%. The code search of the bench picks code "
                  f"{code} with the nominal coil. 'no' means 1.1 V is not reached at 0 dBm.", "",
                  "| Code | -10% | nominal | +10% |", "|---|---|---|---|"]
        for c in range(16):
            lines.append(f"| {c} | " + " | ".join(dbm(table[tolerance][c]) for tolerance in TOLERANCES) + " |")
        best = [min(range(16), key=lambda c: (math.isnan(table[t][c]), table[t][c])) for t in TOLERANCES]
        lines.append("")
        lines.append("Best code: " + ", ".join(f"{c} ({dbm(table[t][c])} dBm) with the coil at {t:+.0%}"
                                               for c, t in zip(best, TOLERANCES)) + ".")

    lines += ["", "## Charge time from 0 V to 1.0 V", "",
              "At the code of each run. 'outside the law' marks a power whose unloaded diode swing at "
              f"the start passes {LAW_SWING_V} V, beyond the sweep that the diode law is fitted to, and "
              "'never' one whose settled level stays below 1.0 V.", "",
              "| Power (dBm) | " + " | ".join(record["corner"] for record, *_ in results) + " |",
              "|---|" + "---|" * len(results)]
    for index, pin in enumerate(CHARGE_DBM):
        cells = []
        for _, _, _, _, charge, _ in results:
            value = charge[index][1]
            if value is None:
                cells.append("outside the law")
            else:
                cells.append("never" if math.isinf(value) else f"{value * 1e6:.1f} us")
        lines.append(f"| {pin} | " + " | ".join(cells) + " |")
    lines += ["", "## Strong signal", "",
              "Settled VSTORE (V) at the code of each run, with each diode taken as its DC sweep instead "
              "of the fitted law (quasi-static cycle averages), and the detector and limiter as their "
              "DC load curve. The law's own curve is given beside it where the swings stay within its reach.",
              "", "| Power (dBm) | " + " | ".join(f"{record['corner']} DC sweep | {record['corner']} law"
                                                   for record, *_ in results) + " |",
              "|---|" + "---|---|" * len(results)]
    for index, pin in enumerate(STRONG_DBM):
        cells = []
        for _, _, _, power, _, strong in results:
            level = strong[index][1]
            cells.append("outside the sweep" if level is None else f"{level:.3f}")
            law = dict(power).get(pin)
            cells.append("" if law is None else f"{law:.3f}")
        lines.append(f"| {pin} | " + " | ".join(cells) + " |")
    lines += ["", f"Lowest settled VSTORE from {STRONG_FROM_DBM} to {STRONG_DBM[-1]} dBm against the trip after "
              f"trim + {TRIP_MARGIN_V * 1e3:.0f} mV (production trim on the model, below, or the middle trim "
              "code where no trim is given):", "",
              "| Corner | Lowest VSTORE (V) | At (dBm) | Trip + 25 mV (V) | Held above |", "|---|---|---|---|---|"]
    trimmed = {}
    if trims:
        for corner, _, result, _ in trims[1]:
            if result is not None:
                trimmed[corner] = result.vth_trimmed_v
    for record, _, _, _, _, strong in results:
        corner = record["corner"]
        span = [(level, pin) for pin, level, _ in strong if pin >= STRONG_FROM_DBM and level is not None]
        gaps = [pin for pin, level, _ in strong if pin >= STRONG_FROM_DBM and level is None]
        trip = trimmed.get(corner, trip_at_middle.get(corner) if trip_at_middle else None)
        if not span or trip is None:
            lines.append(f"| {corner} | no figure | | | no |")
            continue
        lowest, at = min(span)
        held = "yes" if lowest >= trip + TRIP_MARGIN_V and not gaps else "no"
        if gaps:
            held += f" (no level at {', '.join(str(pin) for pin in gaps)} dBm)"
        lines.append(f"| {corner} | {lowest:.3f} | {at} | {trip + TRIP_MARGIN_V:.3f} | {held} |")

    if trims:
        codes_path, rows = trims
        lines += ["", "## Production trim on the model", "",
                  f"At {TRIM_TONE_DBM} dBm with the threshold at the middle code, model/production_trim.py "
                  "on the model's settled VSTORE of each tuning code, with the trip and the trim codes' "
                  f"thresholds at 27 C from {codes_path}.", "",
                  "| Corner | Codes that trip | Tuning code kept | Trim code | Threshold (V) |",
                  "|---|---|---|---|---|"]
        for corner, vstore, result, error in rows:
            if result is None:
                lines.append(f"| {corner} | none | {error} | | |")
            else:
                lines.append(f"| {corner} | {result.first_code} to {result.last_code} | {result.tune_code} | "
                             f"{result.trim_code} | {result.vth_trimmed_v:.3f} |")
        lines += ["", "Settled VSTORE (V) of each tuning code at the trim tone:", "",
                  "| Code | " + " | ".join(corner for corner, *_ in rows) + " |",
                  "|---|" + "---|" * len(rows)]
        for code in range(production_trim.TUNE_CODES):
            lines.append(f"| {code} | " + " | ".join(f"{vstore[code]:.3f}" for _, vstore, _, _ in rows) + " |")
    if spread is not None:
        path, table = spread
        lines += ["", "## Threshold spread", "",
                  f"From the recorded trim runs in {path}: the trip at the middle code before trim and "
                  "after the nearest-code trim at 27 C, mean and sample sigma over the mismatch samples "
                  "at each temperature, and mean +- 3 sigma as the population's spread.", "",
                  "| Corner | Temperature (C) | | Samples | Mean (V) | Sigma (mV) | Range (V) | Mean +- 3 sigma (V) |",
                  "|---|---|---|---|---|---|---|---|"]
        for corner, temp, key, count, mean, sigma, low, high in table:
            name = "before trim" if key == "untrimmed_v" else "after trim"
            lines.append(f"| {corner} | {temp:g} | {name} | {count} | {mean:.3f} | {sigma * 1e3:.1f} | "
                         f"{low:.3f} to {high:.3f} | {mean - 3 * sigma:.3f} to {mean + 3 * sigma:.3f} |")
    out.write_text("\n".join(lines) + "\n")


def write_curves(results, points, runs, data):
    with open(data / "power.csv", "w") as power:
        power.write(f"# make model (model/predict.py) from the model bench's runs in {runs} on {revision()}: "
                    "model curve at the "
                    "code of each run, transistor points from the same runs (extracted dw_rect and dw_tune, "
                    "other blocks schematic)\n")
        power.write("corner,pin_dbm,vstore_v,source\n")
        for record, _, _, curve, _, strong in results:
            for pin, vstore in curve:
                power.write(f"{record['corner']},{pin},{vstore:.4f},model\n")
            for pin, vstore, _ in strong:
                if vstore is not None:
                    power.write(f"{record['corner']},{pin},{vstore:.4f},model on the DC sweep\n")
            for pin, vstore in sorted(points.get(record["corner"], [])):
                power.write(f"{record['corner']},{pin:g},{vstore:.4f},transistors\n")
    with open(data / "load.csv", "w") as load:
        load.write(f"# make model (model/predict.py): the model bench's load runs in {runs} on {revision()}, "
                   "VSTORE held "
                   "without tone, rectifier left out (schematic dw_det, dw_ls, dw_clamp; extracted dw_tune)\n")
        load.write("corner,vstore_v,current_a,part\n")
        for record, *_ in results:
            for volts, amps in zip(record["load"]["voltage"], record["load"]["current"]):
                if amps > 0:
                    load.write(f"{record['corner']},{volts},{amps:.4g},detector and limiter\n")


def main():
    parser = argparse.ArgumentParser(description="Model predictions from saved model bench runs.")
    parser.add_argument("runs", type=pathlib.Path, help="folder holding the runs' model.json files")
    parser.add_argument("--out", type=pathlib.Path, required=True, help="markdown file of the predictions")
    parser.add_argument("--data", type=pathlib.Path, help="folder for power.csv and load.csv")
    parser.add_argument("--threshold", type=pathlib.Path, help="recorded threshold_temp.csv of the trim runs")
    parser.add_argument("--trim-codes", type=pathlib.Path, help="recorded trim_codes.csv of the trim runs")
    args = parser.parse_args()

    paths = sorted(args.runs.rglob("model.json"))
    if not paths:
        print(f"model: no model.json under {args.runs}", file=sys.stderr)
        return 1
    failed = []
    for log in sorted(args.runs.rglob("command.log")):
        saved = log.parent / "model.json"
        if not saved.exists() or "vstore_tran_v" not in bench.load(saved)[1]["figures"]:
            lines = [line for line in log.read_text().splitlines() if line.strip()]
            failed.append((log.parent.name, lines[-1] if lines else "no output"))

    # ONE FIT A CORNER
    # Runs at other powers only add transistor points; the fit comes from the run at -20 dBm.
    records = {path: bench.load(path)[1] for path in paths}
    points = {}
    chosen = {}
    for path, record in records.items():
        figures = record["figures"]
        if "vstore_tran_v" in figures:
            points.setdefault(record["corner"], []).append((figures["pin_dbm"], figures["vstore_tran_v"]))
        if record["corner"] not in chosen or figures["pin_dbm"] == -20:
            chosen[record["corner"]] = path
    order = ["tt", "ss_cold", "ff_hot"]
    corners = sorted(chosen, key=lambda corner: (order.index(corner) if corner in order else 9, corner))
    missing = [corner for corner in corners if records[chosen[corner]]["figures"]["pin_dbm"] != -20]
    if missing:
        print(f"model: no run at -20 dBm for {', '.join(missing)}", file=sys.stderr)
        return 1
    with ProcessPoolExecutor(max_workers=min(3, len(corners))) as pool:
        results = list(pool.map(corner_predictions, [chosen[corner] for corner in corners]))
    spread = None
    if args.threshold:
        spread = (args.threshold, threshold_spread(args.threshold))
    trims = None
    trip_at_middle = None
    if args.trim_codes:
        thresholds = read_trim_codes(args.trim_codes)
        trip_at_middle = {corner: codes[4] for corner, codes in thresholds.items() if 4 in codes}
        missing = [corner for corner in corners if corner not in thresholds]
        if missing:
            print(f"model: {args.trim_codes} has no thresholds at {', '.join(missing)}", file=sys.stderr)
            return 1
        trims = (args.trim_codes, [model_trim(chosen[corner], thresholds[corner], TRIM_TONE_DBM)
                                   for corner in corners])
    write(results, args.runs, args.out, spread, trims, failed, trip_at_middle)
    if args.data:
        write_curves(results, points, args.runs, args.data)
    print(f"model: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
