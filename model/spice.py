"""Block decks for the model: composed, run in ngspice and read back."""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Undefined parameter", re.M)


class SimulationError(RuntimeError):
    pass


def cell_text(netlist, cell):
    """The .subckt block of one cell in a netlist file."""
    text = pathlib.Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b.*?$", text, re.S | re.M | re.I)
    if not match:
        raise SimulationError(f"{netlist}: no subcircuit {cell}")
    return match.group(0)


def macro_without_rectifier(folder):
    """didwake with its rectifier instance left out, as didwake_norect."""
    text = (ROOT / "ip" / "didwake.spice").read_text()
    kept = [line for line in text.splitlines() if not re.match(r"^X\S*\s.*\bdw_rect\s*$", line, re.I)]
    if len(kept) != len(text.splitlines()) - 1:
        raise SimulationError("ip/didwake.spice: expected exactly one dw_rect instance")
    body = "\n".join(kept).replace(".subckt didwake ", ".subckt didwake_norect ")
    body = body.replace(".ends didwake", ".ends didwake_norect")
    path = pathlib.Path(folder) / "didwake_norect.spice"
    path.write_text(body + "\n")
    return path


def compose(folder, name, deck, header, netlist, includes=(), params=None, extra=""):
    """Write folder/name.sp: title, corner header, cells, parameters and the deck body."""
    lines = [f"* didwake model: {name}", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    lines.append((DECKS / deck).read_text())
    lines.append(extra)
    lines.append(".end")
    path = pathlib.Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(deck, minutes=60):
    """Run a deck in its own folder; any ngspice error raises SimulationError."""
    deck = pathlib.Path(deck)
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck.name}: no result within {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    found = ERROR.search(done.stdout + done.stderr)
    if done.returncode != 0 or found:
        why = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"{deck.name}: {why}; see {log}")
    return done.stdout


def values(text):
    """Every 'name = number' line of a log."""
    found = {}
    for name, number in re.findall(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        found[name] = float(number)
    return found


def read_raw(path):
    """Vectors of an ascii raw file with one point, as complex numbers."""
    text = pathlib.Path(path).read_text()
    head, _, body = text.partition("\nValues:")
    names = [line.split()[1].lower() for line in head.partition("\nVariables:")[2].splitlines()
             if len(line.split()) >= 2]
    fields = body.split()[1:]
    if not names or len(fields) != len(names):
        raise SimulationError(f"{path}: {len(names)} vectors but {len(fields)} values")
    found = {}
    for name, field in zip(names, fields):
        real, _, imag = field.partition(",")
        found[name] = complex(float(real), float(imag or 0))
    return found
