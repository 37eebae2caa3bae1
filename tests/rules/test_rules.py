import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPTS = {name: os.path.join(ROOT, "layout", "rules", f"{name}.py") for name in ("lu_b", "wide_metal", "via_enclosure")}

# Counts in rules_violations.gds. Every rule also has near misses there and in rules_clean.gds,
# which must not be counted.
EXPECTED = {"LU.b": 3, "TM2.bR": 2, "TV1.c": 3, "TV1.d": 2}
EXPECTED.update({f"M{level}.e": 2 for level in range(1, 6)})
EXPECTED.update({f"M{level}.f": 1 for level in range(1, 6)})


def run(script, *arguments, environment=None):
    return subprocess.run([sys.executable, SCRIPTS[script], *arguments], capture_output=True, text=True,
                          env=environment, timeout=300)


def counts(gds, top):
    found = {}
    for script in SCRIPTS:
        done = run(script, gds, top, "--figures")
        if done.returncode != 0:
            raise SystemExit(f"{script} failed on {gds}: {done.stderr.strip()}")
        lines = done.stdout.strip().splitlines()
        counted = dict(re.fullmatch(r"(\S+) violations (\d+)", line).groups() for line in lines if "=" not in line)
        figures = dict(re.fullmatch(r"(\w+) = (\d+)", line).groups() for line in lines if "=" in line)
        for rule, count in counted.items():
            if figures.get(rule.lower().replace(".", "_")) != count:
                raise SystemExit(f"{script}: the figure of {rule} differs from its count")
            found[rule] = int(count)
    return found


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "rules")
    failures = []

    # COUNTS
    clean = counts(os.path.join(folder, "rules_clean.gds"), "rules_clean")
    violations = counts(os.path.join(folder, "rules_violations.gds"), "rules_violations")
    for rule, expected in EXPECTED.items():
        if clean.get(rule) != 0:
            failures.append(f"{rule}: the clean layout reads {clean.get(rule)}, not 0")
        if violations.get(rule) != expected:
            failures.append(f"{rule}: the violations layout reads {violations.get(rule)}, not {expected}")
    for rule in set(clean) | set(violations):
        if rule not in EXPECTED:
            failures.append(f"{rule} is printed but not tested")

    # INPUTS THAT CAN'T BE READ
    with tempfile.TemporaryDirectory() as scratch:
        garbage = os.path.join(scratch, "garbage.gds")
        with open(garbage, "w") as file:
            file.write("not a layout\n")
        no_kit = dict(os.environ, PDK_ROOT=os.path.join(scratch, "nokit"))
        cases = [
            ("a missing file", [os.path.join(scratch, "missing.gds"), "rules_clean"], None),
            ("a file that is no layout", [garbage, "rules_clean"], None),
            ("a missing cell", [os.path.join(folder, "rules_clean.gds"), "dw_none"], None),
            ("a missing layer map", [os.path.join(folder, "rules_clean.gds"), "rules_clean"], no_kit),
        ]
        for script in SCRIPTS:
            for case, arguments, environment in cases:
                done = run(script, *arguments, environment=environment)
                if done.returncode == 0 or not done.stderr.strip() or "violations" in done.stdout:
                    failures.append(f"{script} on {case}: exit {done.returncode}, stdout {done.stdout.strip()!r}")

    for failure in failures:
        print(f"FAIL {failure}")
    if failures:
        sys.exit(1)
    print(f"rule scripts: {len(EXPECTED)} rules counted as expected, and unreadable inputs fail")


if __name__ == "__main__":
    main()
