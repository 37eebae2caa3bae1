#!/usr/bin/env python3
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "trim_tune.sp"

sys.path.insert(0, str(ROOT / "model"))
import trim_transistors  # noqa: E402

INPUTS = ("tune_code", "vinf_v", "tau_us", "det_v", "det_above_v")
TOLERANCE = {"tune_code_read": 0, "tripped_low": 0, "tripped_high": 0,
             "level_low_v": 50e-6, "level_high_v": 50e-6, "vstore_v": 50e-6,
             "slope_low_mv_us": 0.005, "slope_high_mv_us": 0.005}

# The macro is replaced by a storage node that settles exponentially from the start value
# of each run, and a detector output that reads det_v while the storage node is above
# det_above_v and 3 mV, as an untripped detector does, below it. The deck's parameters,
# host sources and control block are taken as they stand.
STUB = """.subckt settle_stub VSTORE
Bdet DET 0 V=v(VSTORE) > detabove ? det : 3m
Rdet DET 0 1k
.ends settle_stub
Bstore VSTORE 0 V={vinf + (vstart - vinf)*exp(-time/tau)}
Xdut VSTORE settle_stub
"""


def deck_parts():
    text = BENCH.read_text()
    params = re.findall(r"^\.param .*$", text, re.M)
    host = re.search(r"^\* HOST\n.*?(?=^\* DUT\n)", text, re.S | re.M)
    control = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    if not params or not host or not control:
        sys.exit(f"{BENCH}: no parameters, host section or control block")
    return "\n".join(params) + "\n", host.group(0), control.group(0)


def read_case(path):
    text = path.read_text()
    expects = re.findall(r"^# expect (.+)$", text, re.M)
    if len(expects) != 1:
        raise ValueError(f"{len(expects)} '# expect' lines, 1 needed")
    inputs = {}
    for line in text.splitlines():
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if fields[0] not in INPUTS or len(fields) != 2 or fields[0] in inputs:
            raise ValueError(f"'{line}' is not one of {', '.join(INPUTS)} with a value, given once")
        inputs[fields[0]] = float(fields[1])
    if {"vinf_v", "tau_us", "det_v"} - set(inputs):
        raise ValueError("the storage node needs vinf_v, tau_us and det_v")

    words = expects[0].split()
    if words[0] == "fail":
        return inputs, None, " ".join(words[1:])
    answer = {}
    for word in words:
        key, _, value = word.partition("=")
        if key not in TOLERANCE or not value:
            raise ValueError(f"'{word}' is not one of {', '.join(TOLERANCE)} with a value")
        answer[key] = float(value)
    return inputs, answer, None


def run_case(path, parts):
    try:
        inputs, answer, refusal = read_case(path)
    except ValueError as error:
        return False, f"bad case file: {error}"
    params, host, control = parts
    code = f".param tune_code={inputs['tune_code']:g}\n" if "tune_code" in inputs else ""
    deck = (f"settled level test\n{params}{host}{STUB}.param vdd=1.2 vinf={inputs['vinf_v']:g} "
            f"tau={inputs['tau_us']:g}u det={inputs['det_v']:g} detabove={inputs.get('det_above_v', 0):g}\n"
            f"{code}{control}.end\n")
    with tempfile.TemporaryDirectory() as folder:
        deck_path = pathlib.Path(folder) / "settle.sp"
        deck_path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder,
                                capture_output=True, text=True, timeout=120)

    try:
        figures = trim_transistors.read_figures(result.stdout, trim_transistors.TUNE_FIGURES, path.name)
    except trim_transistors.RunError as error:
        figures, unread = None, str(error)
    if refusal is not None:
        # only the deck's own stop counts, and its figures must then be unreadable
        stopped = result.returncode != 0 and f"trim_tune: {refusal}" in result.stdout
        if not stopped:
            return False, f"ngspice exited {result.returncode} without the stop '{refusal}'"
        if figures is not None:
            return False, "the figures read although the bench stopped"
        return True, f"stopped, {unread}"
    if result.returncode != 0 or figures is None:
        return False, f"ngspice exited {result.returncode}: {unread if figures is None else ''}"
    wrong = [f"{key} {figures[key]:.7g}, expected {value:.7g}" for key, value in answer.items()
             if abs(figures[key] - value) > TOLERANCE[key]]
    return not wrong, "; ".join(wrong) or f"vstore_v {figures['vstore_v']:.6f}"


def main():
    parts = deck_parts()
    cases = sorted(pathlib.Path(__file__).parent.glob("settle_*.case"))
    if not cases:
        sys.exit("no settle_*.case files")
    misses = 0
    for path in cases:
        passed, note = run_case(path, parts)
        misses += not passed
        print(f"{'pass' if passed else 'MISS'} {path.name}: {note}")
    print(f"{len(cases) - misses} passed, {misses} failed")
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
