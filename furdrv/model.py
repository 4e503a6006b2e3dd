"""Discrete-time model of furdrv tracking onto the CDAC, with an ideal 12-bit quantizer.

Each side of the closed loop is a source behind its measured output impedance, which drives
R_FLT into C_FLT and, while the CDAC tracks, the switch into C_DAC, one 250 ns window a
conversion. The switch's resistance and the charge it holds follow their measured values
against voltage, and with the loop's own distortion from a tone deck they make the model
distort near Nyquist as the transistors do. Every figure it takes comes from a deck at the
corner, listed in Parameters.
"""

import math
from dataclasses import dataclass, fields
from functools import cached_property
from operator import mul

import numpy as np

BOLTZMANN = 1.380649e-23  # J/K, exact in the SI
ZERO_CELSIUS = 273.15  # K

# the converter, from the specification
BITS = 12
SPAN = 1.6  # V differential, full scale
LSB = SPAN / 2**BITS  # V differential, 390.6 uV
SAMPLE_RATE = 1e6  # S/s
TRACK = 250e-9  # s, the sampling window
HOLD = 1 / SAMPLE_RATE - TRACK  # s, the CDAC is away converting
COMMON_MODE = 0.9  # V at OUTP and OUTN

# the record: its length from the specification, the rest chosen here
POINTS = 4096
CYCLES = 2039  # prime and near Nyquist, so every window opens with nearly a full-scale kick-back
LEVEL_DBFS = -0.5  # dB at the sampled node, clear of the quantizer's ends
SEED = 1  # fixed, so every run draws the same noise
WARM_UP = 64  # conversions run and thrown away before the record starts

# the record of benches/thd_nyquist.sp
THD_POINTS = 64
THD_CYCLES = 31
THD_WARM_UP = 8
THD_INPUT = 0.8  # V differential peak at INP, INN
THD_FREQUENCY = THD_CYCLES * SAMPLE_RATE / THD_POINTS  # Hz, 484.4 kHz

# Each step is exact for the linear network, so the steps only need to be short against the
# signal and the switch charge's change. Against steps of 0.1 and 2.5 ns, these moved THD near
# Nyquist by 0.03 dB and the kick-back error at 100 ns by 0.03 %.
STEP_TRACK = 1e-9  # s
STEP_HOLD = 25e-9  # s

# the full-scale kick-back of benches/settle.sp: outputs at the negative full scale, CDAC at the positive one
KICK_INPUT = 0.8  # V differential at INP, INN
KICK_PRECHARGE = 0.8  # V differential on the CDAC
KICK_READ = 250e-9  # s after the switches close
KICK_EARLY = (25e-9, 50e-9, 100e-9)  # s after the switches close
KICK_FINAL = 2e-6  # s, the reference value

# switch table: it must cover the swing, and the model reads it every millivolt out to SWITCH_GRID
SWITCH_REACH = SPAN / 4  # V either side of the common mode
SWITCH_GRID = 0.8  # V either side; the table's end values hold beyond its ends
SWITCH_STEP = 1e-3  # V
SWITCH_POINTS = 5  # fewest in a table
# The switch's resistance is held through each step, and a network is kept for every 0.2 % of it.
RESISTANCE_BIN = math.log(1.002)

# the switch's tables, all at switch_voltage
TABLES = ("switch_voltage", "switch_capacitance", "switch_resistance")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """Every figure the model takes from the block decks at one corner."""

    gain: float  # V/V, closed-loop DC gain from the source to VOP-VON, output unloaded (loop deck)
    bandwidth: float  # Hz, -3 dB frequency of that gain (loop deck)
    r_output: float  # Ohm per side, closed-loop output resistance at DC (loop deck)
    l_output: float  # H per side, the output's inductance below the loop's crossover (loop deck)
    r_output_open: float  # Ohm per side, output resistance where the loop has run out of gain (loop deck)
    c_output: float  # F per side, output capacitance that resonates with l_output (loop deck)
    slew_current: float  # A, the most one output sources into its load (slew deck)
    offset: float  # V, VOP-VON with the input shorted, trim at mid-scale (loop deck)
    noise_amplifier: float  # V rms differential on the CDAC, less the filter and switches (noise deck)
    r_filter: float  # Ohm per side, R_FLT at the corner's res (passives deck)
    c_filter: float  # F per side, C_FLT at the corner's cap with the open switch's near side (passives deck)
    c_dac: float  # F per side, the CDAC with the open switch's far side (passives deck)
    switch_voltage: tuple  # V, where the closed switch was taken, both ends at once (passives deck)
    switch_capacitance: tuple  # F, the closed switch's capacitance less the open one's, at each voltage (passives deck)
    switch_resistance: tuple  # Ohm, the closed switch's resistance at each voltage (passives deck)
    driver_hd3_real: float  # 1/V^2, V3 / V1^3 per side on a linear CDAC at THD_FREQUENCY, real part (tone deck)
    driver_hd3_imag: float  # 1/V^2, and its imaginary part (tone deck)
    temperature: float  # C, the corner's

    @classmethod
    def read(cls, figures):
        """Parameters from a mapping of names to numbers or numeric text, refusing any gap."""
        names = [field.name for field in fields(cls)]
        unknown = sorted(set(figures) - set(names))
        if unknown:
            raise ModelError(f"the model has no parameter {', '.join(unknown)}")
        missing = [name for name in names if name not in figures]
        if missing:
            raise ModelError(f"the model lacks the parameter{'s' if len(missing) > 1 else ''} {', '.join(missing)}")

        values = {}
        for name in names:
            if name in TABLES:
                values[name] = _table(name, figures[name])
                continue
            value = _number(name, figures[name])
            if name not in ("offset", "temperature", "driver_hd3_real", "driver_hd3_imag") and value <= 0:
                raise ModelError(f"the parameter {name} is {value:g} and must be positive")
            values[name] = value
        if values["temperature"] <= -ZERO_CELSIUS:
            raise ModelError(f"the temperature {values['temperature']:g} C is below absolute zero")

        voltage = values["switch_voltage"]
        for name in TABLES[1:]:
            if len(values[name]) != len(voltage):
                raise ModelError(f"switch_voltage has {len(voltage)} values and {name} {len(values[name])}")
        if len(voltage) < SWITCH_POINTS:
            raise ModelError(f"the switch table has {len(voltage)} points, too few to follow the switch")
        if any(later <= earlier for earlier, later in zip(voltage, voltage[1:])):
            raise ModelError("switch_voltage must rise from point to point")
        if voltage[0] > COMMON_MODE - SWITCH_REACH + 1e-9 or voltage[-1] < COMMON_MODE + SWITCH_REACH - 1e-9:
            raise ModelError(f"the switch table spans {voltage[0]:g} to {voltage[-1]:g} V, not the swing "
                             f"{COMMON_MODE - SWITCH_REACH:g} to {COMMON_MODE + SWITCH_REACH:g} V")
        if min(values["switch_resistance"]) <= 0:
            raise ModelError("switch_resistance must be positive at every voltage")
        return cls(**values)

    @property
    def ktc(self):
        """kT/C of both sampling capacitors, V rms differential."""
        return math.sqrt(2 * BOLTZMANN * (self.temperature + ZERO_CELSIUS) / self.c_dac)

    @property
    def noise(self):
        """Noise on each held sample, V rms differential.

        The .noise figure on the CDAC holds R_FLT's and the switches' noise only up to 100 MHz,
        so the noise bench takes both out again and kT/C stands in for them. In track the
        passive network is R_FLT to C_FLT, then the switch to C_DAC, each capacitor to ground,
        so by equipartition its noise on C_DAC over all frequencies is exactly kT/C_DAC per side.
        """
        return math.hypot(self.noise_amplifier, self.ktc)

    @cached_property
    def switch(self):
        """The closed switch, one side, every SWITCH_STEP about the common mode: (capacitance, charge, resistance).

        The two sides swing in opposite directions about the common mode, so the differential
        sees the even part of each, (f(v) + f(-v)) / 2. The odd part of the capacitance stores
        the same charge on both sides and moves only the common mode. The charge is the
        integral of the even capacitance from the common mode, so it is odd in v.
        """
        offsets = switch_offsets()
        voltage = np.asarray(self.switch_voltage) - COMMON_MODE

        def even(table):
            return (np.interp(offsets, voltage, table) + np.interp(-offsets, voltage, table)) / 2

        capacitance = even(self.switch_capacitance)
        charge = np.concatenate([[0.0], np.cumsum((capacitance[1:] + capacitance[:-1]) / 2 * SWITCH_STEP)])
        charge -= charge[offsets.size // 2]
        return capacitance, charge, even(self.switch_resistance)

    @property
    def c_switch(self):
        """The closed switch's capacitance at the common mode, F."""
        return float(self.switch[0][self.switch[0].size // 2])

    @property
    def r_switch(self):
        """The closed switch's resistance at the common mode, Ohm."""
        return float(self.switch[2][self.switch[2].size // 2])


def switch_offsets():
    """Where the model reads the switch, V per side about the common mode."""
    reach = round(SWITCH_GRID / SWITCH_STEP)
    return np.arange(-reach, reach + 1) * SWITCH_STEP


def _lookup(table, v):
    """A switch table at v per side, between its millivolt points."""
    place = min(max((v + SWITCH_GRID) / SWITCH_STEP, 0.0), len(table) - 1.0)
    k = min(int(place), len(table) - 2)
    return table[k] + (place - k) * (table[k + 1] - table[k])


def _number(name, text):
    try:
        if isinstance(text, bool):
            raise TypeError
        value = float(text)
    except (TypeError, ValueError):
        raise ModelError(f"the parameter {name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"the parameter {name} is {text!r}, not a finite number")
    return value


def _table(name, values):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__iter__"):
        raise ModelError(f"the parameter {name} is {values!r}, not a list of numbers")
    return tuple(_number(name, value) for value in values)


def _exponential(matrix):
    """exp(matrix), by squaring the Taylor series of a scaled copy."""
    norm = np.abs(matrix).sum(axis=1).max()
    halvings = max(0, math.ceil(math.log2(norm)) + 1) if norm > 0 else 0
    scaled = matrix / 2.0**halvings
    result = term = np.eye(len(matrix))
    for k in range(1, 16):
        term = term @ scaled / k
        result = result + term
    for _ in range(halvings):
        result = result @ result
    return result


class Driver:
    """One side of the driver and the CDAC, in volts about the common mode.

    The state is [v_source, i_inductor, v_tank, v_filter, v_dac]. The closed loop is a source
    (one pole at the bandwidth towards -gain times the input) behind its output impedance,
    r_output in series with the tank of l_output, r_output_open and c_output. The loop
    looks inductive to a load current below its crossover and falls back to the open-loop
    output resistance above it. The output current runs through R_FLT into C_FLT and, in track,
    through the switch into C_DAC:

        i_out = (v_source - v_tank - v_filter) / (R_FLT + r_output)
        L di_inductor/dt = v_tank
        C_out dv_tank/dt = i_out - i_inductor - v_tank / r_output_open
        C_FLT dv_filter/dt = i_out - (v_filter - v_dac) / R_switch(v)
        C_DAC dv_dac/dt = (v_filter - v_dac) / R_switch(v)

    The switch's resistance is taken at its mean voltage and held through each step. Its
    capacitance at the common mode, C0, is split between its two ends, and the charge beyond
    C0 v is a current into each end, taken from the voltages that a step without it reaches
    and applied through the same step. The output never sources more than slew_current, and
    while it would, the current is held there instead.

    The loop's own distortion grows with the signal's slope, and it is put on the target as
    a u (u'/w)^2 + b (u'/w)^3, w being the tone deck's. Both terms vanish for a still input, and
    their third harmonic at the tone is -(a + jb) U^3 / 4. a and b are chosen so that it reaches
    the CDAC as the tone deck measured it, through this network's own response.
    """

    def __init__(self, parameters, c_fixture=0.0):
        p = self.p = parameters
        self.c_dac = p.c_dac + c_fixture
        self.c_switch = p.c_switch
        capacitance, charge, resistance = p.switch
        self.excess_charge = (charge - self.c_switch * switch_offsets()).tolist()
        self.excess_capacitance = (capacitance - self.c_switch).tolist()
        self.resistance = resistance.tolist()
        self.state = [0.0] * 5
        self.propagators = {}
        self.mixed_cubic, self.slope_cubic = self.distortion()

    def response(self, frequency):
        """v_dac over the target at frequency, the switch held closed at its common-mode resistance."""
        a, b = self.network(True, False, self.p.r_switch)
        s = 2j * math.pi * frequency
        return complex(np.linalg.solve(s * np.eye(5) - a, b[:, 0])[4])

    def distortion(self):
        """a and b of the target's distortion, from the tone deck's V3 / V1^3 on the CDAC."""
        measured = complex(self.p.driver_hd3_real, self.p.driver_hd3_imag)
        at_target = measured * self.response(THD_FREQUENCY) ** 3 / self.response(3 * THD_FREQUENCY)
        return -4 * at_target.real, -4 * at_target.imag

    @property
    def v_dac(self):
        return float(self.state[4])

    def settle_to(self, target):
        """At rest: no load current, so the tank carries nothing and the filter sits at the source."""
        self.state = [target, 0.0, 0.0, target, target]

    def connect(self, cdac):
        """The switch closes on the CDAC at cdac, the channel's charge included.

        The charge on C_FLT and C_DAC is shared, and the switch takes its own from it:
        (C_FLT + C_DAC + C0) v + q(v) = C_FLT v_filter + C_DAC cdac, q being the charge beyond C0 v.
        """
        p, x = self.p, self.state
        charge = p.c_filter * x[3] + self.c_dac * cdac
        linear = p.c_filter + self.c_dac + self.c_switch
        v = charge / linear
        for _ in range(8):
            residue = linear * v + _lookup(self.excess_charge, v) - charge
            v -= residue / (linear + _lookup(self.excess_capacitance, v))
        x[3] = x[4] = v

    def network(self, tracking, slewing, r_switch):
        """A and B of dx/dt = A x + B u, u = [target, slewing current, switch current at each end]."""
        p = self.p
        series = p.r_filter + p.r_output
        c_filter = p.c_filter + (self.c_switch / 2 if tracking else 0.0)
        c_dac = self.c_dac + self.c_switch / 2
        a, b = np.zeros((5, 5)), np.zeros((5, 4))

        # output current, from the source or held at the slewing limit
        out_state, out_input = np.zeros(5), np.zeros(4)
        if slewing:
            out_input[1] = 1.0
        else:
            out_state[[0, 2, 3]] = np.array([1.0, -1.0, -1.0]) / series

        # source, one pole
        pole = 2 * math.pi * p.bandwidth
        a[0, 0], b[0, 0] = -pole, pole

        # tank
        a[1, 2] = 1 / p.l_output
        a[2] = out_state / p.c_output
        a[2, 1] -= 1 / p.c_output
        a[2, 2] -= 1 / (p.r_output_open * p.c_output)
        b[2] = out_input / p.c_output

        # filter node
        a[3] = out_state / c_filter
        b[3] = out_input / c_filter

        # switch and CDAC in track
        if tracking:
            a[3, 3] -= 1 / (r_switch * c_filter)
            a[3, 4] += 1 / (r_switch * c_filter)
            a[4, 3] = 1 / (r_switch * c_dac)
            a[4, 4] = -1 / (r_switch * c_dac)
            b[3, 2] = 1 / c_filter
            b[4, 3] = 1 / c_dac
        return a, b

    def propagator(self, tracking, slewing, step, resistance_bin=0):
        """Phi and Gamma of x(t + step) = Phi x(t) + Gamma u, u held through the step, as rows."""
        key = (tracking, slewing, step, resistance_bin)
        if key not in self.propagators:
            a, b = self.network(tracking, slewing, math.exp(resistance_bin * RESISTANCE_BIN))
            # Squaring multiplies the rounding of the scaled series by about norm x step, so a
            # network far stiffer than any furdrv corner would lose its slow modes.
            if np.abs(a).sum(axis=1).max() * step > 1e9:
                raise ModelError(f"a time constant of the network is 1e9 times shorter than the {step:g} s step")
            augmented = np.zeros((9, 9))
            augmented[:5, :5], augmented[:5, 5:] = a, b
            exact = _exponential(augmented * step)
            self.propagators[key] = exact[:5, :5].tolist(), exact[:5, 5:].tolist()
        return self.propagators[key]

    def run(self, source, start, duration, step, tracking):
        """Advance by duration; source(t) is the differential input at the times t (an array)."""
        p = self.p
        series = p.r_filter + p.r_output
        excess = self.excess_charge
        steps = max(1, round(duration / step))
        middles = start + (np.arange(steps) + 0.5) * step
        targets = -p.gain * source(middles) / 2
        if self.mixed_cubic or self.slope_cubic:
            slopes = -p.gain * (source(middles + step / 2) - source(middles - step / 2)) / (2 * step)
            slopes /= 2 * math.pi * THD_FREQUENCY
            targets = targets + (self.mixed_cubic * targets + self.slope_cubic * slopes) * slopes**2
        x = self.state
        resistance_bin = 0
        for target in targets.tolist():
            drive = (x[0] - x[2] - x[3]) / series
            slewing = abs(drive) > p.slew_current
            if tracking:
                r_switch = _lookup(self.resistance, (x[3] + x[4]) / 2)
                resistance_bin = round(math.log(r_switch) / RESISTANCE_BIN)
            phi, gamma = self.propagator(tracking, slewing, step, resistance_bin)
            pushed = math.copysign(p.slew_current, drive) if slewing else 0.0
            new = [sum(map(mul, row, x)) + into[0] * target + into[1] * pushed for row, into in zip(phi, gamma)]

            if tracking:
                # half the switch's excess charge at each end
                to_filter = (_lookup(excess, x[3]) - _lookup(excess, new[3])) / (2 * step)
                to_dac = (_lookup(excess, x[4]) - _lookup(excess, new[4])) / (2 * step)
                new = [value + into[2] * to_filter + into[3] * to_dac for value, into in zip(new, gamma)]
            x = new
        self.state = x


def quantize(v_diff):
    """Ideal 12-bit mid-rise quantizer over the differential span."""
    code = np.floor(np.asarray(v_diff, dtype=float) / LSB) + 2 ** (BITS - 1)
    return np.clip(code, 0, 2**BITS - 1).astype(int)


def code_voltage(code):
    """Differential voltage at the middle of a code's step."""
    return (np.asarray(code) - 2 ** (BITS - 1) + 0.5) * LSB


def sndr_db(codes, cycles):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 16:
        raise ModelError("a record needs at least 16 samples in one dimension")
    if not np.all(np.isfinite(codes)):
        raise ModelError("the record holds a value that is not finite")
    count = codes.size
    if not (isinstance(cycles, (int, np.integer)) and 0 < cycles < count / 2 and math.gcd(int(cycles), count) == 1):
        raise ModelError(f"{cycles!r} cycles in {count} samples is not a coherent record")

    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    # one-sided: every bin but DC and Nyquist has its mirror
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ModelError("the record has no signal or no noise, so SNDR is not finite")
    return float(10 * np.log10(signal / rest))


def input_amplitude(parameters, level_dbfs=LEVEL_DBFS):
    """Differential input peak that puts the held sine level_dbfs below full scale."""
    return SPAN / 2 * 10 ** (level_dbfs / 20) / parameters.gain


def conversions(parameters, source, points, warm_up, convert):
    """Track source onto the CDAC once a conversion, for warm_up conversions and then points more.

    convert(n, held) is called with each differential voltage held on the CDAC (n < 0 during
    the warm-up) and returns the differential voltage the CDAC comes back with.
    """
    driver = Driver(parameters)
    first = -warm_up
    driver.run(source, first / SAMPLE_RATE - HOLD, HOLD, STEP_HOLD, tracking=False)
    returned = 0.0
    for n in range(first, points):
        start = n / SAMPLE_RATE
        driver.connect(returned / 2)
        driver.run(source, start, TRACK, STEP_TRACK, tracking=True)
        returned = convert(n, 2 * driver.v_dac)
        driver.run(source, start + TRACK, HOLD, STEP_HOLD, tracking=False)


def record(parameters, points=POINTS, cycles=CYCLES, seed=SEED):
    """Codes of a coherent sine record, each sample tracked through the driver onto the CDAC.

    The CDAC comes back from each conversion at its code's voltage. Conversions before the
    record are thrown away, so that a slow filter's start-up does not spread over the spectrum.
    """
    p = parameters
    amplitude = input_amplitude(p)
    frequency = cycles * SAMPLE_RATE / points

    def source(t):
        return amplitude * np.sin(2 * math.pi * frequency * t)

    noise = np.random.default_rng(seed).normal(0.0, p.noise, points)
    codes = np.empty(points, dtype=int)

    def convert(n, held):
        code = int(quantize(held + p.offset + (noise[n] if n >= 0 else 0.0)))
        if n >= 0:
            codes[n] = code
        return float(code_voltage(code))

    conversions(p, source, points, WARM_UP, convert)
    return codes


def thd_record(parameters, points=THD_POINTS, cycles=THD_CYCLES, amplitude=THD_INPUT):
    """Differential samples held on the CDAC for the thd_nyquist deck's record.

    As in the deck, the input is amplitude peak at INP, INN, nothing is quantized or noisy,
    and the CDAC keeps what it held through each conversion.
    """
    frequency = cycles * SAMPLE_RATE / points

    def source(t):
        return amplitude * np.sin(2 * math.pi * frequency * t)

    held = np.empty(points)

    def convert(n, voltage):
        if n >= 0:
            held[n] = voltage
        return voltage

    conversions(parameters, source, points, THD_WARM_UP, convert)
    return held


def kickback(parameters, times=(KICK_READ,), precharge=KICK_PRECHARGE, c_fixture=0.0):
    """Differential errors at times after the settle deck's kick-back, against KICK_FINAL, signed.

    precharge is the differential voltage the CDAC holds as the switches close, and c_fixture
    what the deck hangs on each CDAC node besides the CDAC (its precharge gate).
    """
    p = parameters
    driver = Driver(p, c_fixture)
    driver.settle_to(-p.gain * KICK_INPUT / 2)
    driver.connect(precharge / 2)

    def source(t):
        return np.full_like(t, KICK_INPUT)

    readings, now = [], 0.0
    for instant in sorted(times) + [KICK_FINAL]:
        driver.run(source, now, instant - now, STEP_TRACK, tracking=True)
        readings.append(2 * driver.v_dac)
        now = instant
    final = readings.pop()
    by_time = dict(zip(sorted(times), readings))
    return np.array([by_time[instant] - final for instant in times])
