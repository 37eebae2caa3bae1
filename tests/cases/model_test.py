#!/usr/bin/env python3
import math
import pathlib
import sys
import tempfile

import numpy as np
from scipy import special

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
from harvester import (TONE_HZ, Coil, DiodeLaw, DiodeTable, Harvester, InputNetwork,  # noqa: E402
                       LoadCurve, Rectifier, fit_diode, thermal_voltage)

VT = thermal_voltage(27)
OMEGA = 2 * math.pi * TONE_HZ


# CASES

def case_bessel_law_closed_form():
    """n = 1 and no reverse branch: VOUT = 2N VT ln(I0(VA/VT) / (1 + I/Is))."""
    law = DiodeLaw(1e-10, 1.0, 1e9, VT)
    chain = Rectifier([law] * 32, [1.0] * 32, 0.0)
    for va, current in ((0.1, 1e-9), (0.2, 5e-9), (0.3, 0.0)):
        expected = 32 * VT * math.log(special.i0(va / VT) / (1 + current / 1e-10))
        found = chain.output_voltage(current, va)
        if abs(found - expected) > 1e-5:
            return False, f"VA {va}, I {current}: {found:.6f} V, law {expected:.6f} V"
    return True, "three points within 10 uV of the law"


def case_output_current_inverts_voltage():
    law = DiodeLaw(2e-10, 1.2, 6.0, VT)
    chain = Rectifier([law] * 32, [0.75] * 32, 0.0)
    for current in (-2e-10, 1e-9, 2e-8):
        vout = chain.output_voltage(current, 0.25)
        back = chain.output_current(vout, 0.25)
        if abs(back - current) > 1e-3 * abs(current):
            return False, f"{current:g} A gave {vout:.4f} V and back {back:g} A"
    return True, "reverse, small and large currents come back within 0.1%"


def case_diode_fit_known_law():
    truth = DiodeLaw(3e-10, 1.25, 6.0, VT)
    voltage = np.arange(-0.35, 0.3501, 0.01)
    law, worst = fit_diode(voltage, truth.current(voltage), 27)
    errors = {"Is": law.i_s / truth.i_s - 1, "n": law.n / truth.n - 1, "m": law.m / truth.m - 1}
    bad = {key: value for key, value in errors.items() if abs(value) > 0.02}
    if bad:
        return False, f"fit off by {bad}"
    return True, f"Is, n and m within 2% (worst residual {worst:.2g})"


def case_diode_fit_sees_sign():
    truth = DiodeLaw(3e-10, 1.25, 6.0, VT)
    voltage = np.arange(-0.35, 0.3501, 0.01)
    law, _ = fit_diode(-voltage, truth.current(voltage), 27)
    if abs(law.n / truth.n - 1) < 0.5 and abs(law.m / truth.m - 1) < 0.5:
        return False, f"a mirrored sweep fitted n {law.n:.3f} and m {law.m:.3f}, close to the truth"
    return True, f"a mirrored sweep fits n {law.n:.3f}, m {law.m:.3f}"


def case_diode_table_matches_law():
    """The DC sweep of a known law, averaged over the period, gives the law's Bessel averages,
    within 0.5% of the mean magnitude of the current over the period (forward and reverse
    branches nearly cancel at small swings)."""
    truth = DiodeLaw(3e-10, 1.25, 6.0, VT)
    voltage = np.arange(-1.2, 1.2001, 0.01)
    table = DiodeTable(voltage, truth.current(voltage))
    for u, swing in ((-0.05, 0.1), (-0.02, 0.3), (-0.1, 0.6)):
        scale = float(np.mean(np.abs(truth.current(u + swing * table.phase))))
        for name, found, expected in (("current", table.mean_current(u, swing), truth.mean_current(u, swing)),
                                      ("power", table.mean_power(u, swing), truth.mean_power(u, swing))):
            if abs(found - expected) > 0.005 * scale * (swing if name == "power" else 1):
                return False, f"u {u} V, swing {swing} V: mean {name} {found:.4g}, law {expected:.4g}"
    return True, "mean current and power within 0.5% of the law at swings of 0.1 to 0.6 V"


def case_diode_span_marks_sweep_ends():
    truth = DiodeLaw(3e-10, 1.25, 6.0, VT)
    voltage = np.arange(-0.35, 0.3501, 0.01)
    table = DiodeTable(voltage, truth.current(voltage))
    chain = Rectifier([table] * 32, [1.0] * 32, 0.0)
    inside = chain.diode_span(1e-9, 0.2)
    outside = chain.diode_span(1e-9, 0.5)
    if not table.covers(*inside):
        return False, f"a 0.2 V swing spans {inside[0]:.3f} to {inside[1]:.3f} V, outside a 0.35 V sweep"
    if table.covers(*outside):
        return False, f"a 0.5 V swing spans {outside[0]:.3f} to {outside[1]:.3f} V, inside a 0.35 V sweep"
    return True, f"0.2 V swing inside, 0.5 V swing ({outside[0]:.2f} to {outside[1]:.2f} V) outside the sweep"


def windows(level, slope):
    """Two 0.75 us averages of a ramp through level at the middle of 2.5 to 4 us."""
    middle = 3.25e-6
    return [(start, end, level + slope * ((start + end) / 2 - middle))
            for start, end in ((2.5e-6, 3.25e-6), (3.25e-6, 4e-6))]


def case_slope_reader_interpolates():
    # settled at 1.07 V, slope -8 V/ms per volt of offset
    low = windows(1.03, 8e3 * 0.04 * 1e0)
    high = windows(1.11, -8e3 * 0.04)
    level, points = bench.settled_level(low, high)
    if abs(level - 1.07) > 1e-9:
        return False, f"settled {level:.6f} V, expected 1.07 V"
    if abs(points[0][1] - 320) > 1e-6 or abs(points[1][1] + 320) > 1e-6:
        return False, f"slopes {points[0][1]:.6g} and {points[1][1]:.6g} V/s, expected +320 and -320"
    return True, "1.07 V from 1.03 and 1.11 V, slopes +-0.32 mV/us"


def case_slope_reader_extrapolates():
    level, _ = bench.settled_level(windows(1.00, 300.0), windows(1.05, 100.0))
    if abs(level - 1.075) > 1e-9:
        return False, f"settled {level:.6f} V, expected 1.075 V"
    return True, "1.075 V above both starts"


def case_slope_reader_refuses_swapped_runs():
    try:
        level, _ = bench.settled_level(windows(1.11, -320.0), windows(1.03, 320.0))
    except bench.BenchError as error:
        return True, str(error)
    return False, f"read {level:.4f} V from runs given in the wrong order"


def case_slope_reader_refuses_crossed_runs():
    try:
        level, _ = bench.settled_level(windows(1.31, 5.8e3), windows(1.30, 4.8e3))
    except bench.BenchError as error:
        return True, str(error)
    return False, f"read {level:.4f} V from a run from below that ends above the run from above"


def case_slope_reader_refuses_lost_start():
    try:
        level, _ = bench.settled_level(windows(0.0015, 4.7), windows(0.0020, 4.7 - 1e-3), (0.62, 0.70))
    except bench.BenchError as error:
        return True, str(error)
    return False, f"read {level:.4f} V from runs that fell to 0 V from 0.62 and 0.70 V"


def case_window_lines():
    log = "code_used = 6\nwindow 2.5e-6 3.25e-6 1.0712\nwindow 3.25e-6 4e-6 1.0709\n"
    found = bench.read_windows(log)
    if found != [(2.5e-6, 3.25e-6, 1.0712), (3.25e-6, 4e-6, 1.0709)]:
        return False, f"read {found}"
    try:
        bench.read_windows("window 2.5e-6 3.25e-6 1.07\n")
    except bench.BenchError:
        return True, "two windows read, one window refused"
    return False, "a log with one window was accepted"


def case_load_curve():
    curve = LoadCurve([0.5, 1.0, 1.5], [1e-9, 4e-9, 4e-5])
    checks = [(0.75, 2e-9), (1.25, 4e-7), (0.25, 0.5e-9), (2.0, 4e-1)]
    for volts, amps in checks:
        if abs(curve(volts) / amps - 1) > 1e-9:
            return False, f"{curve(volts):.4g} A at {volts} V, expected {amps:.4g} A"
    return True, "log interpolation, linear below the first level, log slope above the last"


def case_rectifier_sizes():
    text = """.subckt dw_rect RFX VSTORE VSS
X0 a1 VSS VSS VSS sg13_lv_nmos w=15u l=0.13u
X1 o1 a1 a1 o1 sg13_lv_nmos ad=5.1p w=15u l=0.13u
X2 a1 RFX cap_cmim l=14u w=14u
X3 o1 VSS cap_cmim l=10u w=10u
X4 o16 VSS cap_cmim l=18u w=18u
X5 VSTORE VSS cap_cmim l=32u w=32u
.ends dw_rect
"""
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "cells.spice"
        path.write_text(text.replace("X1 o1", "\n".join(
            f"X{9 + k} o1 a1 a1 o1 sg13_lv_nmos w=15u l=0.13u" for k in range(30)) + "\nX1 o1"))
        diode, caps = bench.rectifier_sizes(path)
    expected = {"pump": (14.0, 14.0), "hold": (10.0, 10.0), "out": (18.0, 18.0), "store": (32.0, 32.0)}
    if diode != (15.0, 0.13) or caps != expected:
        return False, f"read diode {diode}, caps {caps}"
    return True, "diode 15/0.13 um, pump 14, hold 10, out 18, store 32 um"


def synthetic_harvester(load):
    law = DiodeLaw(2.5e-10, 1.2, 6.0, VT)
    y = complex(-2e-7, -2.02e-3)
    y_codes = {6: [[complex(1e-6, 2.1e-3), y], [y, complex(4.1e-5, 5.35e-3)]]}
    rectifier = Rectifier([law] * 32, [0.75] * 32, 500e-15, node_caps=[300e-15] * 31 + [2e-12])
    return Harvester(rectifier, InputNetwork(y_codes, Coil()), load)


def case_limiter_active_and_inactive():
    """The settled level follows the detector alone at -28 dBm and stops on the knee at -20 dBm."""
    volts = [0.2, 0.6, 1.0, 1.05, 1.1, 1.15, 1.2]
    detector = [3e-11, 5e-10, 4.5e-9, 5.5e-9, 6.6e-9, 7.9e-9, 9.4e-9]
    limited = detector[:4] + [2e-6, 2e-5, 5e-5]     # knee between 1.05 and 1.1 V
    free = synthetic_harvester(LoadCurve(volts, detector))
    clamped = synthetic_harvester(LoadCurve(volts, limited))

    quiet_free, _ = free.settle(-28, 6)
    quiet_clamped, _ = clamped.settle(-28, 6)
    if quiet_free > 1.0 or abs(quiet_free - quiet_clamped) > 1e-4:
        return False, f"-28 dBm: {quiet_free:.4f} V without and {quiet_clamped:.4f} V with the limiter"
    loud_free, _ = free.settle(-20, 6)
    loud_clamped, _ = clamped.settle(-20, 6)
    if not (loud_free > 1.15 and 1.05 < loud_clamped < 1.1):
        return False, f"-20 dBm: {loud_free:.4f} V without and {loud_clamped:.4f} V with the limiter"
    return True, (f"-28 dBm {quiet_clamped:.3f} V either way, -20 dBm {loud_free:.3f} V free and "
                  f"{loud_clamped:.3f} V on the knee")


def case_power_for_inverts_settle():
    volts = [0.2, 0.6, 1.0, 1.2]
    harvester = synthetic_harvester(LoadCurve(volts, [3e-11, 5e-10, 4.5e-9, 9.4e-9]))
    pin = harvester.power_for(1.1, 6)
    vstore, _ = harvester.settle(pin, 6)
    if abs(vstore - 1.1) > 1e-4:
        return False, f"{pin:.2f} dBm settles at {vstore:.5f} V, not 1.1 V"
    return True, f"1.1 V needs {pin:.2f} dBm, and {pin:.2f} dBm settles at {vstore:.5f} V"


def case_charge_time_grows_with_cap():
    volts = [0.2, 0.6, 1.0, 1.2]
    load = LoadCurve(volts, [3e-11, 5e-10, 4.5e-9, 9.4e-9])
    small = synthetic_harvester(load)
    large = synthetic_harvester(load)
    large.rectifier.node_caps = [2 * cap for cap in large.rectifier.node_caps]
    t_small = small.charge_time(-20, 6, 0.8)
    t_large = large.charge_time(-20, 6, 0.8)
    if not (0 < t_small < math.inf) or abs(t_large / t_small - 2) > 0.02:
        return False, f"{t_small * 1e6:.2f} us, and {t_large * 1e6:.2f} us with every cap doubled"
    return True, f"{t_small * 1e6:.1f} us, twice that with every cap doubled"


def case_coil_loss():
    coil = Coil()
    series = 2 * math.pi * TONE_HZ * 19e-9 / 40
    reactance = OMEGA * 20e-9
    expected = (series ** 2 + reactance ** 2) / series
    if abs(coil.parallel_loss() / expected - 1) > 1e-9:
        return False, f"R_LP {coil.parallel_loss():.1f} ohm, expected {expected:.1f}"
    return True, f"R_LP {expected / 1e3:.2f} kohm"


# RUNNER

def main():
    cases = [(name, function) for name, function in globals().items() if name.startswith("case_")]
    passed = failed = 0
    for name, function in cases:
        try:
            ok, note = function()
        except Exception as error:
            ok, note = False, f"crashed with {type(error).__name__}: {error}"
        print(f"{'pass' if ok else 'MISS'} {name[5:]}: {note}")
        passed += ok
        failed += not ok
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
