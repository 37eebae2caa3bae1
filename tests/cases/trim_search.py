#!/usr/bin/env python3
"""Run the nearest-code search of benches/trim_search.spice on the known answers in tests/cases/trim_*.case."""
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "trim_search.spice"


def search_block():
    text = BENCH.read_text()
    match = re.search(r"^\* NEAREST CODE\n.*?^print trim_code vth_27c_v\n", text, re.S | re.M)
    if not match:
        sys.exit(f"{BENCH}: no nearest-code block")
    return match.group(0)


def run_case(path, block):
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) != 2:
        return False, "case file needs a line of thresholds and a line with the answer"
    values, expected = lines[0].split(), lines[1].strip()
    if len(values) != 8:
        return False, f"{len(values)} thresholds, 8 expected"
    assign = "\n".join(f"let vth_code[{code}] = {value}" for code, value in enumerate(values))
    deck = (f"trim search test\nRload probe 0 1k\n.control\nlet vth_code = vector(8)*0 - 1\n{assign}\n"
            f"{block}quit 0\n.endc\n.end\n")
    with tempfile.TemporaryDirectory() as folder:
        deck_path = pathlib.Path(folder) / "search.sp"
        deck_path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder,
                                capture_output=True, text=True, timeout=60)
    found = re.search(r"^trim_code\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)
    failed = result.returncode != 0 or not found
    if expected == "fail":
        # only the search's own stop counts, not an ngspice error elsewhere in the deck
        stopped = result.returncode != 0 and re.search(r"^trim: code \d+ ", result.stdout, re.M)
        if stopped:
            return True, "stopped"
        return False, f"picked code {found.group(1)} instead of stopping" if found else "ngspice failed without the search's stop"
    if failed:
        return False, "the search stopped"
    code = round(float(found.group(1)))
    return code == int(expected), f"picked code {code}, expected {expected}"


def main():
    block = search_block()
    cases = sorted(pathlib.Path(__file__).parent.glob("trim_*.case"))
    if not cases:
        sys.exit("no trim_*.case files")
    misses = 0
    for path in cases:
        passed, note = run_case(path, block)
        misses += not passed
        print(f"{'pass' if passed else 'MISS'} {path.name}: {note}")
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
