"""didwake harvester model: lossy match, loaded Bessel law of the doublers, load curves."""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy import integrate, optimize, special

BOLTZMANN_OVER_Q = 8.617333262e-5
TONE_HZ = 915e6
SOURCE_OHM = 50.0


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def available_amplitude(pin_dbm):
    """Open-circuit amplitude of a 50 ohm source that makes pin_dbm available."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (pin_dbm / 10))


# DIODE LAW

@dataclass
class DiodeLaw:
    """One diode-connected device in subthreshold, I(v) = Is (exp(v/n VT) - exp(-v/m VT)).

    The forward branch has the subthreshold slope n. The reverse branch grows slowly
    with m, from drain-induced barrier lowering of the reversed device.
    """
    i_s: float
    n: float
    m: float
    vt: float

    def current(self, v):
        v = np.asarray(v, dtype=float)
        return self.i_s * (np.exp(v / (self.n * self.vt)) - np.exp(-v / (self.m * self.vt)))

    def mean_current(self, u, swing):
        """Average current over a tone period with v = u + swing sin(wt)."""
        forward, reverse = swing / (self.n * self.vt), swing / (self.m * self.vt)
        return self.i_s * (math.exp(u / (self.n * self.vt) + forward) * special.i0e(forward)
                           - math.exp(-u / (self.m * self.vt) + reverse) * special.i0e(reverse))

    def mean_power(self, u, swing):
        """RF power the diode takes from its swing, the average of swing sin(wt) I(v)."""
        forward, reverse = swing / (self.n * self.vt), swing / (self.m * self.vt)
        return self.i_s * swing * (math.exp(u / (self.n * self.vt) + forward) * special.i1e(forward)
                                   + math.exp(-u / (self.m * self.vt) + reverse) * special.i1e(reverse))

    def bias_for_current(self, current, swing):
        """The bias u at which the diode passes a mean current, for one swing."""
        low, high = -0.1, 0.1
        while self.mean_current(low, swing) > current:
            low *= 2
        while self.mean_current(high, swing) < current:
            high *= 2
        return optimize.brentq(lambda u: self.mean_current(u, swing) - current, low, high, xtol=1e-9)


@dataclass
class DiodeTable:
    """One diode-connected device as its DC sweep, for swings beyond the fitted law's reach.

    The cycle averages are taken quasi-statically over the tone period. The current is
    interpolated on an asinh scale, so that pA and mA both count between sweep points, and
    extended beyond the sweep along its end slopes so that bracket searches can pass the
    ends. A solution that needs those extensions is marked by Rectifier.diode_span.
    """
    voltage: list
    current: list
    points: int = 256          # samples over a tone period

    def __post_init__(self):
        self.volts = np.asarray(self.voltage, dtype=float)
        amps = np.asarray(self.current, dtype=float)
        self.floor = float(np.max(np.abs(amps[np.abs(self.volts) < 0.06])))
        self.scaled = np.arcsinh(amps / self.floor)
        self.phase = np.sin(2 * math.pi * (np.arange(self.points) + 0.5) / self.points)

    def current_at(self, v):
        v = np.asarray(v, dtype=float)
        volts, scaled = self.volts, self.scaled
        inside = np.interp(v, volts, scaled)
        below = scaled[0] + (v - volts[0]) * (scaled[1] - scaled[0]) / (volts[1] - volts[0])
        above = scaled[-1] + (v - volts[-1]) * (scaled[-1] - scaled[-2]) / (volts[-1] - volts[-2])
        return self.floor * np.sinh(np.where(v < volts[0], below, np.where(v > volts[-1], above, inside)))

    def covers(self, low, high):
        return self.volts[0] <= low and high <= self.volts[-1]

    def mean_current(self, u, swing):
        return float(np.mean(self.current_at(u + swing * self.phase)))

    def mean_power(self, u, swing):
        return float(np.mean(swing * self.phase * self.current_at(u + swing * self.phase)))

    bias_for_current = DiodeLaw.bias_for_current


def fit_diode(voltage, current, temp_c):
    """Least-squares fit of the diode law to a DC sweep, on an asinh scale so that pA and uA both count."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    vt = thermal_voltage(temp_c)
    window = np.abs(voltage) <= 0.3
    if window.sum() < 10:
        raise ValueError("diode sweep: fewer than 10 points within 0.3 V of zero")
    voltage, current = voltage[window], current[window]
    floor = np.max(np.abs(current[np.abs(voltage) < 0.06]))
    if not floor > 0:
        raise ValueError("diode sweep: no current near zero bias")

    def residual(params):
        law = DiodeLaw(math.exp(params[0]), params[1], params[2], vt)
        return np.arcsinh(law.current(voltage) / floor) - np.arcsinh(current / floor)

    slope = np.gradient(current, voltage)[np.argmin(np.abs(voltage))]
    start = [math.log(max(slope * vt / 2, 1e-18)), 1.3, 5.0]
    fit = optimize.least_squares(residual, start, bounds=([-60, 1.0, 1.0], [0, 3.0, 50.0]))
    if not fit.success:
        raise ValueError(f"diode fit did not converge: {fit.message}")
    law = DiodeLaw(math.exp(fit.x[0]), fit.x[1], fit.x[2], vt)
    worst = float(np.max(np.abs(residual(fit.x))))
    return law, worst


# RECTIFIER

@dataclass
class Rectifier:
    """The Dickson chain: 2N diodes in series, each with its own law and share of the RFX swing.

    With a mean output current I every diode passes I, so each settles at the bias
    u_j where its cycle average equals I, and VSTORE = -sum(u_j). With n = 1, no reverse
    branch and one swing this is VOUT = 2N VT ln(I0(VA/VT) / (1 + I/Is)).
    """
    laws: list                 # one DiodeLaw a diode, from RFX upwards
    swings: list               # diode swing per volt at RFX, from the chain's AC run
    c_rect: float              # input capacitance at RFX
    node_caps: list = field(default_factory=list)   # at each diode's upper node

    def output_voltage(self, current, va):
        return -sum(law.bias_for_current(current, k * va) for law, k in zip(self.laws, self.swings))

    def output_current(self, vout, va):
        """Mean current into VSTORE at vout, by inverting output_voltage; negative above the
        open-circuit voltage, where the chain leaks back."""
        high = max(law.mean_current(0.0, k * va) for law, k in zip(self.laws, self.swings))
        low = -high
        for _ in range(60):
            if self.output_voltage(low, va) >= vout >= self.output_voltage(high, va):
                break
            low, high = low * 2, high * 2
        else:
            raise ValueError(f"rectifier: no current holds {vout:.3f} V at VA {va:.3f} V")
        return optimize.brentq(lambda i: self.output_voltage(i, va) - vout, low, high,
                               xtol=1e-20, rtol=1e-8)

    def diode_span(self, current, va):
        """Lowest and highest voltage across any diode over the tone period at this operating point."""
        low, high = math.inf, -math.inf
        for law, k in zip(self.laws, self.swings):
            u = law.bias_for_current(current, k * va)
            low, high = min(low, u - k * va), max(high, u + k * va)
        return low, high

    def input_conductance(self, current, va):
        """1/R_RECT: the RF power that the diodes take at their bias, as a conductance at RFX."""
        va = max(va, 1e-6)
        power = 0.0
        for law, k in zip(self.laws, self.swings):
            swing = k * va
            power += law.mean_power(law.bias_for_current(current, swing), swing)
        return 2 * power / va ** 2


# INPUT NETWORK

@dataclass
class Coil:
    """Off-core coil with its series loss at the tone, and its bondwire and pad."""
    inductance: float = 19e-9
    q: float = 40.0
    bondwire: float = 1e-9
    tolerance: float = 0.0     # relative change of the inductance

    def impedance(self, omega):
        inductance = self.inductance * (1 + self.tolerance)
        loss = 2 * math.pi * TONE_HZ * inductance / self.q
        return 1j * omega * (inductance + self.bondwire) + loss

    def parallel_loss(self, omega=2 * math.pi * TONE_HZ):
        """R_LP: the coil branch's loss as a resistance across RFX."""
        return 1 / (1 / self.impedance(omega)).real


@dataclass
class Branch:
    """A capacitance with a parallel loss, taken at the tone and held over frequency."""
    capacitance: float
    conductance: float

    @classmethod
    def at_tone(cls, admittance):
        return cls(admittance.imag / (2 * math.pi * TONE_HZ), admittance.real)

    def admittance(self, omega):
        return self.conductance + 1j * omega * self.capacitance


@dataclass
class InputNetwork:
    """Source, bondwire and pad at RFIN, the macro between RFIN and RFX with its rectifier
    left out (series cap, bank, clamp and wires, measured as a two-port at each code), and
    the coil at RFX."""
    y_codes: dict              # code -> 2x2 admittance matrix at the tone
    coil: Coil = field(default_factory=Coil)
    bondwire: float = 1e-9
    pad: float = 100e-15

    def series(self, code):
        return Branch.at_tone(-self.y_codes[code][0][1])

    def input_shunt(self, code):
        return Branch.at_tone(self.y_codes[code][0][0] + self.y_codes[code][0][1])

    def bank(self, code):
        """Shunt at RFX with the series cap taken out: the bank, clamp and wires."""
        return Branch.at_tone(self.y_codes[code][1][1] + self.y_codes[code][0][1])

    def rfx_phasor(self, pin_dbm, code, y_rect, omega=2 * math.pi * TONE_HZ):
        series = self.series(code).admittance(omega)
        source = SOURCE_OHM + 1j * omega * self.bondwire
        pad = 1j * omega * self.pad
        matrix = np.array([
            [1 / source + pad + self.input_shunt(code).admittance(omega) + series, -series],
            [-series, series + self.bank(code).admittance(omega) + pad + 1 / self.coil.impedance(omega)
             + y_rect(omega)]])
        drive = np.array([available_amplitude(pin_dbm) / source, 0])
        return np.linalg.solve(matrix, drive)[1]

    def rfx_amplitude(self, pin_dbm, code, y_rect):
        return abs(self.rfx_phasor(pin_dbm, code, lambda omega: y_rect))

    def resonance(self, code, c_rect, low=600e6, high=1200e6, points=601):
        """Frequency of the RFX peak, as the code search of the sensitivity bench finds it."""
        freqs = np.linspace(low, high, points)
        mags = [abs(self.rfx_phasor(-20, code, lambda omega: 1j * omega * c_rect, 2 * math.pi * f))
                for f in freqs]
        peak = int(np.argmax(mags))
        if peak in (0, points - 1):
            return math.nan
        ya, yb, yc = mags[peak - 1:peak + 2]
        return freqs[peak] + (freqs[1] - freqs[0]) * 0.5 * (ya - yc) / (ya - 2 * yb + yc)

    def nearest_code(self, c_rect):
        return min(self.y_codes, key=lambda code: abs(self.resonance(code, c_rect) - TONE_HZ))


# LOAD CURVE

@dataclass
class LoadCurve:
    """Current drawn from VSTORE by the detector, level shifter and limiter, from their DC runs."""
    voltage: list
    current: list

    def __call__(self, v):
        volts = np.asarray(self.voltage)
        amps = np.maximum(np.asarray(self.current), 1e-18)
        if v <= volts[0]:
            return amps[0] * max(v, 0.0) / volts[0]
        if v >= volts[-1]:
            slope = (math.log(amps[-1]) - math.log(amps[-2])) / (volts[-1] - volts[-2])
            return amps[-1] * math.exp(slope * (v - volts[-1]))
        return float(np.exp(np.interp(v, volts, np.log(amps))))


# THE HARVESTER

@dataclass
class Harvester:
    rectifier: Rectifier
    network: InputNetwork
    load: LoadCurve

    def rfx_amplitude(self, pin_dbm, code, current):
        """VA at RFX, where the rectifier's own loss at this output current loads the tank."""
        omega = 2 * math.pi * TONE_HZ
        va = self.network.rfx_amplitude(pin_dbm, code, 1j * omega * self.rectifier.c_rect)
        for _ in range(50):
            y_rect = self.rectifier.input_conductance(current, va) + 1j * omega * self.rectifier.c_rect
            new = self.network.rfx_amplitude(pin_dbm, code, y_rect)
            if abs(new - va) < 1e-7:
                return new
            va = new
        return va

    def balance(self, vstore, pin_dbm, code):
        """Rectifier current less load current at vstore, with VA consistent with both."""
        current = self.load(vstore)
        va = self.rfx_amplitude(pin_dbm, code, current)
        return self.rectifier.output_current(vstore, va) - current, va

    def settle(self, pin_dbm, code, step=0.05, top=3.0):
        """Settled VSTORE and VA: where the rectifier's output meets the load curve, the
        first crossing found in steps upwards from 0 V."""
        low = 0.0
        while self.balance(low + step, pin_dbm, code)[0] > 0:
            low += step
            if low + step > top:
                raise ValueError(f"VSTORE above {top} V at {pin_dbm} dBm")
        vstore = optimize.brentq(lambda v: self.balance(v, pin_dbm, code)[0], low, low + step, xtol=1e-6)
        return vstore, self.balance(vstore, pin_dbm, code)[1]

    def power_for(self, vstore, code):
        """Available power in dBm at which VSTORE settles at vstore: the VA that carries the
        load there, and the source that gives that VA with the rectifier's own loss."""
        current = self.load(vstore)
        rect = self.rectifier
        low, high = 1e-3, 0.1
        while rect.output_voltage(current, high) < vstore:
            high *= 2
            if high > 10:
                raise ValueError(f"no RFX amplitude reaches {vstore} V")
        va = optimize.brentq(lambda amplitude: rect.output_voltage(current, amplitude) - vstore,
                             low, high, xtol=1e-7)
        y_rect = rect.input_conductance(current, va) + 2j * math.pi * TONE_HZ * rect.c_rect
        gain = self.network.rfx_amplitude(0.0, code, y_rect) / available_amplitude(0.0)
        return 20 * math.log10(va / gain / available_amplitude(0.0))

    def open_swing(self, pin_dbm, code):
        """The largest diode swing with the chain unloaded, at the start of a charge."""
        omega = 2 * math.pi * TONE_HZ
        va = self.network.rfx_amplitude(pin_dbm, code, 1j * omega * self.rectifier.c_rect)
        return max(self.rectifier.swings) * va

    def charge_time(self, pin_dbm, code, target, limit=1e-3):
        """Time from an empty chain to VSTORE = target, each diode passing its cycle average."""
        rect = self.rectifier
        caps = np.asarray(rect.node_caps, dtype=float)
        count = len(rect.laws)
        if len(caps) != count:
            raise ValueError("charge time: one node cap a diode is needed")
        omega = 2 * math.pi * TONE_HZ
        va_open = self.network.rfx_amplitude(pin_dbm, code, 1j * omega * rect.c_rect)

        def amplitude(bias):
            va = va_open
            for _ in range(20):
                power = sum(law.mean_power(u, k * va) for law, k, u in zip(rect.laws, rect.swings, bias))
                new = self.network.rfx_amplitude(pin_dbm, code, 2 * power / va ** 2 + 1j * omega * rect.c_rect)
                if abs(new - va) < 1e-9:
                    break
                va = new
            return new

        def rates(_, nodes):
            bias = np.concatenate(([0.0], nodes[:-1])) - nodes
            va = amplitude(bias)
            flow = np.array([law.mean_current(u, k * va) for law, k, u in zip(rect.laws, rect.swings, bias)])
            outflow = np.concatenate((flow[1:], [self.load(nodes[-1])]))
            return (flow - outflow) / caps

        def reached(_, nodes):
            return nodes[-1] - target
        reached.terminal = True
        reached.direction = 1

        # The first diodes charge their nodes within a few ns, so the first step is set short.
        result = integrate.solve_ivp(rates, (0, limit), np.zeros(count), method="BDF", first_step=1e-12,
                                     events=reached, rtol=1e-6, atol=1e-9)
        if result.t_events[0].size:
            return float(result.t_events[0][0])
        return math.inf
