#!/usr/bin/env python3
"""The model bench: block runs at the corner, the fitted model, and the macro on transistors."""

import json
import math
import os
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import spice
from harvester import (TONE_HZ, Coil, DiodeLaw, DiodeTable, Harvester, InputNetwork, LoadCurve, Rectifier,
                       fit_diode)

STAGES = 16
THRESHOLD_V = 1.0
AC_LEVEL_V = 1.0           # VSTORE of the rectifier's and the network's small-signal runs
START_OFFSET_V = 0.04      # the transistor starts bracket the model's level by this much
START_DRIFT_V = 0.1        # farthest that a transistor run may move from its start


class BenchError(RuntimeError):
    pass


# NETLIST READING

SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.]+)u\b", re.I)


def rectifier_sizes(netlist):
    """Diode and capacitor sizes of dw_rect, from the cell as signoff hands it over."""
    diodes, caps = [], {}
    for line in spice.cell_text(netlist, "dw_rect").splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        sizes = {key.lower(): float(value) for key, value in SIZE.findall(line)}
        if "sg13_lv_nmos" in fields:
            diodes.append((sizes["w"], sizes["l"]))
        elif "cap_cmim" in fields:
            plates = {fields[1].lower(), fields[2].lower()}
            if "rfx" in plates:
                role = "pump"
            elif plates == {"vstore", "vss"}:
                role = "store"
            elif plates == {f"o{STAGES}", "vss"}:
                role = "out"
            else:
                role = "hold"
            caps.setdefault(role, set()).add((sizes["w"], sizes["l"]))
    if len(diodes) != 2 * STAGES:
        raise BenchError(f"dw_rect: {len(diodes)} diodes, expected {2 * STAGES}")
    if len(set(diodes)) != 1:
        raise BenchError(f"dw_rect: diodes of several sizes {sorted(set(diodes))}")
    for role in ("pump", "hold", "out", "store"):
        if len(caps.get(role, ())) != 1:
            raise BenchError(f"dw_rect: {role} caps of sizes {sorted(caps.get(role, ()))}, expected one")
    return diodes[0], {role: next(iter(sizes)) for role, sizes in caps.items()}


# TRANSISTOR SLOPES

def settled_level(low, high, starts=None):
    """VSTORE where the slope crosses zero, between two runs from below and above.

    Each run is a list of (start, end, average) windows; its level is the mean of the
    windows and its slope the change between the first and the last. With the runs' start
    levels given, a run that has left its start by more than START_DRIFT_V is refused: the
    chain's time constant is tens of us and more, so such a run lost its start.
    """
    points = []
    for index, windows in enumerate((low, high)):
        if len(windows) < 2:
            raise BenchError("a transistor run needs two averaging windows")
        first, last = windows[0], windows[-1]
        span = (last[0] + last[1]) / 2 - (first[0] + first[1]) / 2
        if span <= 0:
            raise BenchError("averaging windows out of order")
        level = sum(window[2] for window in windows) / len(windows)
        if starts is not None and abs(level - starts[index]) > START_DRIFT_V:
            raise BenchError(f"the run from {starts[index]:.4f} V reads {level:.4f} V, so it lost its start")
        points.append((level, (last[2] - first[2]) / span))
    (level_low, slope_low), (level_high, slope_high) = points
    if level_low >= level_high:
        raise BenchError(f"the run from below ({level_low:.4f} V) ends above the run from above "
                         f"({level_high:.4f} V)")
    if slope_low <= slope_high:
        raise BenchError(f"the slope from below ({slope_low:.4g} V/s) does not exceed the slope "
                         f"from above ({slope_high:.4g} V/s)")
    level = level_low + (level_high - level_low) * slope_low / (slope_low - slope_high)
    return level, points


WINDOW = re.compile(r"^window\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def read_windows(log):
    windows = [tuple(float(field) for field in match) for match in WINDOW.findall(log)]
    if len(windows) != 2:
        raise BenchError(f"expected two 'window' lines, found {len(windows)}")
    return windows


# BLOCK RUNS

class Runs:
    def __init__(self, folder, header, netlist):
        self.folder = pathlib.Path(folder)
        self.header = header
        self.netlist = netlist

    def deck(self, name, deck, includes=(), params=None, extra=""):
        path = spice.compose(self.folder, name, deck, self.header, self.netlist, includes, params, extra)
        return spice.run(path)

    def diode(self, size):
        self.deck("diode", "diode.sp", params={"diode_w": f"{size[0]}u", "diode_l": f"{size[1]}u"})
        table = np.loadtxt(self.folder / "diode.dat")
        if table.ndim != 2 or table.shape[1] != 4 or len(table) < 50:
            raise BenchError(f"diode.dat: unexpected shape {table.shape}")
        return table[:, 0], table[:, 1], table[:, 3]

    def rectifier_ac(self, caps):
        params = {"vstore": AC_LEVEL_V}
        for role, (width, length) in caps.items():
            params[f"{role}_w"] = f"{width}u"
            params[f"{role}_l"] = f"{length}u"
        nodesets = " ".join(f"v(xrect.o{k})={AC_LEVEL_V * k / STAGES:.6g} "
                            f"v(xrect.a{k})={AC_LEVEL_V * (k - 0.5) / STAGES:.6g}"
                            for k in range(1, STAGES + 1))
        log = self.deck("rect_ac", "rect_ac.sp", params=params, extra=f".nodeset {nodesets}")
        found = spice.values(log)
        missing = [name for name in ("c_rect_ff", "c_pump_ff", "c_hold_ff", "c_out_ff", "c_store_ff",
                                     "g_rect_us") if name not in found]
        if missing:
            raise BenchError(f"rect_ac: no {', '.join(missing)}")
        return found, spice.read_raw(self.folder / "rect_ac.raw")

    def network(self, norect):
        log = self.deck("network", "network.sp", includes=[norect], params={"vstore": AC_LEVEL_V})
        halves = {}
        for code, port, *numbers in re.findall(r"^network\s+(\d+)\s+([12])\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)",
                                                log, re.M):
            values = [float(number) for number in numbers]
            halves[(int(code), port)] = (complex(values[0], values[1]), complex(values[2], values[3]))
        y_codes = {}
        for code in range(16):
            if (code, "1") not in halves or (code, "2") not in halves:
                raise BenchError(f"network: code {code} not measured")
            (y11, y21), (y12, y22) = halves[(code, "1")], halves[(code, "2")]
            y_codes[code] = [[y11, y12], [y21, y22]]
        return y_codes

    def load(self, norect):
        log = self.deck("load", "load.sp", includes=[norect])
        rows = re.findall(r"^load\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log, re.M)
        levels = re.search(r"^foreach level (.+)$", (spice.DECKS / "load.sp").read_text(), re.M).group(1).split()
        if [row[0] for row in rows] != levels:
            raise BenchError(f"load: levels {[row[0] for row in rows]} measured, expected {levels}")
        levels = [float(level) for level, _, _ in rows]
        early = [-float(value) for _, value, _ in rows]
        late = [-float(value) for _, _, value in rows]
        drift = max(abs(a - b) / max(abs(b), 1e-12) for a, b in zip(early, late))
        return levels, late, drift

    def transistors(self, start, tag):
        log = self.deck(f"tran_{tag}", "tran.sp", params={"tone_start": f"{start:.4f}"})
        found = spice.values(log)
        if "code_used" not in found:
            raise BenchError(f"tran_{tag}: no code_used")
        return int(found["code_used"]), read_windows(log)


# MODEL FROM THE RUNS

def diode_swings(raw):
    """Each diode's swing per volt at RFX, from RFX upwards: a_k above o_(k-1), then o_k above a_k."""
    def node(name):
        key = f"v(xrect.{name})"
        if key not in raw:
            raise BenchError(f"rect_ac.raw: no {key}")
        return raw[key]

    swings = []
    below = 0
    for k in range(1, STAGES + 1):
        pump, hold = node(f"a{k}"), node(f"o{k}")
        swings += [abs(pump - below), abs(hold - pump)]
        below = hold
    return swings


def build_model(folder, header, netlist, temp_c):
    runs = Runs(folder, header, netlist)
    size, caps = rectifier_sizes(netlist)
    norect = spice.macro_without_rectifier(folder)
    with ThreadPoolExecutor(max_workers=4) as pool:
        diode = pool.submit(runs.diode, size)
        ac = pool.submit(runs.rectifier_ac, caps)
        network = pool.submit(runs.network, norect)
        load = pool.submit(runs.load, norect)
        voltage, current_a, current_b = diode.result()
        ac_values, raw = ac.result()
        y_codes = network.result()
        load_voltage, load_current, load_drift = load.result()

    law_a, worst_a = fit_diode(voltage, current_a, temp_c)
    law_b, worst_b = fit_diode(voltage, current_b, temp_c)
    pump = ac_values["c_pump_ff"] * 1e-15
    hold = ac_values["c_hold_ff"] * 1e-15
    store = (ac_values["c_out_ff"] + ac_values["c_store_ff"]) * 1e-15
    node_caps = []
    for k in range(1, STAGES + 1):
        node_caps += [pump, store if k == STAGES else hold]
    rectifier = Rectifier(laws=[law_a, law_b] * STAGES, swings=diode_swings(raw),
                          c_rect=ac_values["c_rect_ff"] * 1e-15, node_caps=node_caps)
    harvester = Harvester(rectifier, InputNetwork(y_codes, Coil()), LoadCurve(load_voltage, load_current))
    fits = {"law_a": law_a, "law_b": law_b, "fit_worst": max(worst_a, worst_b),
            "sweep": {"voltage": voltage.tolist(), "current_a": current_a.tolist(), "current_b": current_b.tolist()},
            "g_rect_small_us": ac_values["g_rect_us"], "load_drift": load_drift}
    return harvester, fits


def figures(harvester, pin_dbm, code):
    vstore, va = harvester.settle(pin_dbm, code)
    current = harvester.load(vstore)
    network = harvester.network
    omega = 2 * math.pi * TONE_HZ
    bank = network.bank(code)
    return {
        "vstore_model_v": vstore,
        "va_model_mv": va * 1e3,
        "load_model_na": current * 1e9,
        "r_rect_kohm": 1e-3 / harvester.rectifier.input_conductance(current, va),
        "c_rect_ff": harvester.rectifier.c_rect * 1e15,
        "r_lp_kohm": network.coil.parallel_loss(omega) * 1e-3,
        "cs_ff": network.series(code).capacitance * 1e15,
        "bank_ff": bank.capacitance * 1e15,
        "bank_kohm": (1e-3 / bank.conductance) if bank.conductance > 0 else math.inf,
    }


# BENCH

def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    pin_dbm = float(os.environ.get("SIGNOFF_PIN_DBM", "-20"))

    try:
        harvester, fits = build_model(folder, header, netlist, temp_c)
        code = harvester.network.nearest_code(harvester.rectifier.c_rect)
        model = figures(harvester, pin_dbm, code)
    except (spice.SimulationError, BenchError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    law_a, law_b = fits["law_a"], fits["law_b"]
    lines = {
        "pin_dbm": pin_dbm,
        "code_model": code,
        **model,
        "diode_a_is_na": law_a.i_s * 1e9, "diode_a_n": law_a.n, "diode_a_m": law_a.m,
        "diode_b_is_na": law_b.i_s * 1e9, "diode_b_n": law_b.n, "diode_b_m": law_b.m,
        "diode_fit_worst": fits["fit_worst"],
        "g_rect_small_us": fits["g_rect_small_us"],
        "load_drift_pct": 100 * fits["load_drift"],
    }
    # The fit is kept for `make model` even where the transistor runs then fail.
    save(folder / "model.json", harvester, lines, fits["sweep"])

    # TRANSISTORS
    try:
        starts = (model["vstore_model_v"] - START_OFFSET_V, model["vstore_model_v"] + START_OFFSET_V)
        with ThreadPoolExecutor(max_workers=2) as pool:
            low = pool.submit(Runs(folder, header, netlist).transistors, starts[0], "low")
            high = pool.submit(Runs(folder, header, netlist).transistors, starts[1], "high")
            (code_low, windows_low), (code_high, windows_high) = low.result(), high.result()
        if code_low != code_high:
            raise BenchError(f"the two transistor runs chose codes {code_low} and {code_high}")
        vstore_tran, points = settled_level(windows_low, windows_high, starts)
        if code_low != code:
            model = figures(harvester, pin_dbm, code_low)
        t_charge = harvester.charge_time(pin_dbm, code_low, THRESHOLD_V)
    except (spice.SimulationError, BenchError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    lines.update(model)
    lines.update({
        "code_used": code_low,
        "vstore_tran_v": vstore_tran,
        "tran_level_low_v": points[0][0],
        "tran_slope_low_mv_us": points[0][1] * 1e-3,
        "tran_level_high_v": points[1][0],
        "tran_slope_high_mv_us": points[1][1] * 1e-3,
        "vstore_err_pct": 100 * abs(model["vstore_model_v"] - vstore_tran) / vstore_tran,
        "t_charge_us": t_charge * 1e6,
    })
    print(f"model: every figure below is the model's, fitted at corner {os.environ.get('SIGNOFF_CORNER', '?')} "
          f"from the block runs in {folder}, except vstore_tran_v and the tran_ levels, which are "
          f"the whole macro on transistors")
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    save(folder / "model.json", harvester, lines, fits["sweep"])
    return 0


def save(path, harvester, printed, sweep):
    """The fitted model and the printed figures, for the predictions of `make model`."""
    rect = harvester.rectifier
    law = lambda item: {"i_s": item.i_s, "n": float(item.n), "m": float(item.m), "vt": item.vt}
    pair = lambda value: [value.real, value.imag]
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temp_c": float(os.environ["SIGNOFF_TEMP"]),
        "laws": [law(item) for item in rect.laws],
        "swings": [float(k) for k in rect.swings],
        "c_rect": rect.c_rect,
        "node_caps": [float(c) for c in rect.node_caps],
        "y_codes": {str(code): [[pair(y) for y in row] for row in matrix]
                    for code, matrix in harvester.network.y_codes.items()},
        "load": {"voltage": list(harvester.load.voltage), "current": list(harvester.load.current)},
        "figures": {name: float(value) for name, value in printed.items()},
        "diode_sweep": sweep,
    }
    path.write_text(json.dumps(record, indent=1) + "\n")


def load(path, table=False):
    """A Harvester and its figures from a saved model.json. With table set, each diode is its
    DC sweep instead of the fitted law, for swings beyond the law's reach."""
    record = json.loads(pathlib.Path(path).read_text())
    if table:
        if "diode_sweep" not in record:
            raise ValueError(f"{path}: no diode sweep saved")
        sweep = record["diode_sweep"]
        pair = [DiodeTable(sweep["voltage"], sweep["current_a"]), DiodeTable(sweep["voltage"], sweep["current_b"])]
        laws = pair * (len(record["laws"]) // 2)
    else:
        laws = [DiodeLaw(item["i_s"], item["n"], item["m"], item["vt"]) for item in record["laws"]]
    rectifier = Rectifier(laws, record["swings"], record["c_rect"], record["node_caps"])
    y_codes = {int(code): [[complex(*y) for y in row] for row in matrix]
               for code, matrix in record["y_codes"].items()}
    curve = LoadCurve(record["load"]["voltage"], record["load"]["current"])
    return Harvester(rectifier, InputNetwork(y_codes, Coil()), curve), record


if __name__ == "__main__":
    sys.exit(main())
