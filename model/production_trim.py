#!/usr/bin/env python3
import math
import pathlib
import re
import sys
from dataclasses import dataclass

TUNE_CODES = 16
TRIM_CODES = 8
TARGET_V = 1.0
TIE_V = 1e-12  # errors this close count as equal

# Same range as the nearest-code search of the trim bench: below 0 V marks a code
# that never tripped, above 2 V a trip out of range.
THRESHOLD_MIN_V = 0.0
THRESHOLD_MAX_V = 2.0

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
CODE = re.compile(r"\d+")


class TrimError(Exception):
    pass


class MeasurementError(TrimError):
    pass


class NoTripError(TrimError):
    pass


class WindowGapError(TrimError):
    pass


class ThresholdError(TrimError):
    pass


@dataclass
class Measurement:
    tone_dbm: float
    trip_v: float
    vstore_v: list
    vth_v: list


@dataclass
class Trim:
    tune_code: int
    first_code: int
    last_code: int
    trim_code: int
    vth_trimmed_v: float


# MEASUREMENT FILE

def parse_number(text, where):
    if not NUMBER.fullmatch(text):
        raise MeasurementError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: '{text}' is not a finite number")
    return value


def parse_code(text, count, where):
    if not CODE.fullmatch(text) or int(text) >= count:
        raise MeasurementError(f"{where}: code '{text}' is not one of 0 to {count - 1}")
    return int(text)


def read_measurement(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    scalars = {}
    tables = {"tune": ({}, TUNE_CODES), "trim": ({}, TRIM_CODES)}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path} line {number}"
        keyword = fields[0]

        if keyword in ("tone_dbm", "trip_v"):
            if len(fields) != 2:
                raise MeasurementError(f"{where}: '{keyword}' takes one value")
            if keyword in scalars:
                raise MeasurementError(f"{where}: '{keyword}' repeated (line {scalars[keyword][1]})")
            scalars[keyword] = (parse_number(fields[1], where), number)

        elif keyword in tables:
            if len(fields) != 3:
                raise MeasurementError(f"{where}: '{keyword}' takes a code and a value")
            values, count = tables[keyword]
            code = parse_code(fields[1], count, where)
            if code in values:
                raise MeasurementError(f"{where}: {keyword} code {code} repeated (line {values[code][1]})")
            values[code] = (parse_number(fields[2], where), number)

        else:
            raise MeasurementError(f"{where}: unknown keyword '{keyword}'")

    for keyword in ("tone_dbm", "trip_v"):
        if keyword not in scalars:
            raise MeasurementError(f"{path}: no '{keyword}' line")
    lists = {}
    for keyword, (values, count) in tables.items():
        missing = [str(code) for code in range(count) if code not in values]
        if missing:
            raise MeasurementError(f"{path}: no '{keyword}' line for code {', '.join(missing)}")
        lists[keyword] = [values[code][0] for code in range(count)]

    return Measurement(scalars["tone_dbm"][0], scalars["trip_v"][0], lists["tune"], lists["trim"])


# TUNING WINDOW

def check_threshold(value, name):
    if value < THRESHOLD_MIN_V:
        raise ThresholdError(f"{name} never tripped ({value:g} V)")
    if value > THRESHOLD_MAX_V:
        raise ThresholdError(f"{name} tripped out of range ({value:g} V)")


def tuning_window(vstore_v, trip_v, tone_dbm):
    check_threshold(trip_v, "the middle trim code")
    tripped = [code for code, value in enumerate(vstore_v) if value > trip_v]
    if not tripped:
        best = max(range(len(vstore_v)), key=lambda code: vstore_v[code])
        raise NoTripError(f"no tuning code trips WAKE at {tone_dbm:g} dBm: the highest VSTORE is "
                          f"{vstore_v[best]:g} V at code {best}, the trip {trip_v:g} V")

    first, last = tripped[0], tripped[-1]
    gaps = [str(code) for code in range(first, last + 1) if code not in tripped]
    if gaps:
        raise WindowGapError(f"at {tone_dbm:g} dBm codes {first} and {last} trip WAKE but code "
                             f"{', '.join(gaps)} between them does not")
    return first, last


def midway_code(vstore_v, first, last):
    lower = (first + last) // 2
    if (first + last) % 2 == 0:
        return lower

    # Of the two middle codes the one nearer the resonance, the lower on a tie
    upper = lower + 1
    return upper if vstore_v[upper] > vstore_v[lower] else lower


# THRESHOLD TRIM
# As in the trim bench's search, a code must be nearer than every lower code to
# be kept, so a tie keeps the lower code. The two errors of a tie in the written
# millivolts can differ in the last binary digit (0.975 and 1.025 V), so errors
# within TIE_V count as equal here.

def nearest_trim_code(vth_v, target_v=TARGET_V):
    for code, value in enumerate(vth_v):
        check_threshold(value, f"trim code {code}")
    best = 0
    best_error = abs(vth_v[0] - target_v)
    for code in range(1, len(vth_v)):
        error = abs(vth_v[code] - target_v)
        if error < best_error - TIE_V:
            best, best_error = code, error
    return best


def production_trim(measurement):
    first, last = tuning_window(measurement.vstore_v, measurement.trip_v, measurement.tone_dbm)
    tune = midway_code(measurement.vstore_v, first, last)
    trim = nearest_trim_code(measurement.vth_v)
    return Trim(tune, first, last, trim, measurement.vth_v[trim])


def main(argv):
    if len(argv) != 2:
        print("usage: production_trim.py FILE", file=sys.stderr)
        return 2
    try:
        result = production_trim(read_measurement(argv[1]))
    except TrimError as error:
        print(f"production_trim: {error}", file=sys.stderr)
        return 1
    print(f"tune_code = {result.tune_code}")
    print(f"first_code = {result.first_code}")
    print(f"last_code = {result.last_code}")
    print(f"trim_code = {result.trim_code}")
    print(f"vth_trimmed_v = {result.vth_trimmed_v!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
