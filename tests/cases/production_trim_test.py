#!/usr/bin/env python3
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
PROGRAM = ROOT / "model" / "production_trim.py"
FIELDS = ("tune_code", "first_code", "last_code", "trim_code", "vth_trimmed_v")

sys.path.insert(0, str(PROGRAM.parent))
import production_trim  # noqa: E402


def read_case(path):
    text = path.read_text()
    expects = re.findall(r"^# expect (.+)$", text, re.M)
    if len(expects) != 1:
        raise ValueError(f"{len(expects)} '# expect' lines, 1 needed")
    inputs = re.findall(r"^# input (\S+)$", text, re.M)
    source = path.parent / inputs[0] if inputs else path

    words = expects[0].split()
    if words[0] == "fail":
        if len(words) < 2:
            raise ValueError("'# expect fail' needs the refusal's exception class")
        return source, None, (words[1], " ".join(words[2:]))
    answer = {}
    for word in words:
        key, _, value = word.partition("=")
        if key not in FIELDS or not value:
            raise ValueError(f"'{word}' is not one of {', '.join(FIELDS)} with a value")
        answer[key] = float(value)
    return source, answer, None


def run_library(source, answer, refusal):
    try:
        result = production_trim.production_trim(production_trim.read_measurement(source))
    except production_trim.TrimError as error:
        if answer is not None:
            return False, f"refused: {error}"
        kind, text = refusal
        if type(error).__name__ != kind:
            return False, f"refused with {type(error).__name__}, {kind} expected: {error}"
        if text not in str(error):
            return False, f"message lacks '{text}': {error}"
        return True, str(error)
    except Exception as error:
        return False, f"crashed with {type(error).__name__}: {error}"

    if answer is None:
        return False, f"gave {result} instead of refusing with {refusal[0]}"
    wrong = [f"{key} {getattr(result, key)}, expected {value:g}"
             for key, value in answer.items() if getattr(result, key) != value]
    return not wrong, "; ".join(wrong)


def run_command(source, answer, message):
    result = subprocess.run([sys.executable, str(PROGRAM), str(source)],
                            capture_output=True, text=True, timeout=60)
    if answer is None:
        lines = result.stderr.splitlines()
        if result.returncode == 0 or result.stdout:
            return False, f"command exited {result.returncode} with output {result.stdout!r}"
        if len(lines) != 1 or not lines[0].endswith(message):
            return False, f"command message is not the one refusal line: {result.stderr!r}"
        return True, ""

    if result.returncode != 0:
        return False, f"command exited {result.returncode}: {result.stderr.strip()}"
    printed = [line.split(" = ") for line in result.stdout.splitlines()]
    if [pair[0] for pair in printed] != list(FIELDS) or any(len(pair) != 2 for pair in printed):
        return False, f"command printed {result.stdout!r}"
    values = dict(printed)
    wrong = [f"command {key} {values[key]}" for key, value in answer.items() if float(values[key]) != value]
    return not wrong, "; ".join(wrong)


def run_case(path):
    try:
        source, answer, refusal = read_case(path)
    except ValueError as error:
        return False, f"bad case file: {error}"
    passed, note = run_library(source, answer, refusal)
    if not passed:
        return False, note
    return run_command(source, answer, note)


def main():
    cases = sorted(pathlib.Path(__file__).parent.glob("production_trim_*.case"))
    if not cases:
        sys.exit("no production_trim_*.case files")
    passed = failed = 0
    for path in cases:
        ok, note = run_case(path)
        if ok:
            passed += 1
            print(f"pass {path.name}")
        else:
            failed += 1
            print(f"MISS {path.name}: {note}")
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
