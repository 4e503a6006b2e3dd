"""Discrete-time model of furdrv tracking onto the CDAC, with an ideal 12-bit quantizer."""

import math
from dataclasses import dataclass, fields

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

# the record: its length from the specification, the rest chosen here
POINTS = 4096
CYCLES = 2039  # prime and near Nyquist, so every window opens with nearly a full-scale kick-back
LEVEL_DBFS = -0.5  # dB at the sampled node, clear of the quantizer's ends
SEED = 1  # fixed, so every run draws the same noise
WARM_UP = 64  # conversions run and thrown away before the record starts

# integration steps, small against the loop's and the filter's time constants (5 ns and up at every corner)
STEP_TRACK = 0.25e-9  # s
STEP_HOLD = 2.5e-9  # s

# the full-scale kick-back of benches/settle.sp: outputs at the negative full scale, CDAC at the positive one
KICK_INPUT = 0.8  # V differential at INP, INN
KICK_PRECHARGE = 0.8  # V differential on the CDAC
KICK_READ = 250e-9  # s after the switches close
KICK_FINAL = 2e-6  # s, the reference value


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """Every figure the model takes from the block benches at one corner."""

    gain: float  # V/V, closed-loop DC gain from the source to VOP-VON (loop deck)
    bandwidth: float  # Hz, -3 dB frequency of that gain (loop deck)
    slew_current: float  # A, the most one output sources into its load (slew deck)
    offset: float  # V, VOP-VON with the input shorted, trim at mid-scale (loop deck)
    noise_amplifier: float  # V rms differential on the CDAC, less the filter and switches (noise deck)
    r_filter: float  # Ohm per side, R_FLT at the corner's res (passives deck)
    c_filter: float  # F per side, C_FLT at the corner's cap with the open switch's near side (passives deck)
    c_dac: float  # F per side, the CDAC with the open switch's far side (passives deck)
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
            text = figures[name]
            try:
                if isinstance(text, bool):
                    raise TypeError
                value = float(text)
            except (TypeError, ValueError):
                raise ModelError(f"the parameter {name} is {text!r}, not a number") from None
            if not math.isfinite(value):
                raise ModelError(f"the parameter {name} is {text!r}, not a finite number")
            if name not in ("offset", "temperature") and value <= 0:
                raise ModelError(f"the parameter {name} is {value:g} and must be positive")
            values[name] = value
        if values["temperature"] <= -ZERO_CELSIUS:
            raise ModelError(f"the temperature {values['temperature']:g} C is below absolute zero")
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


class Driver:
    """One side of the driver, per-side volts, the CDAC side of R_FLT being the filter node.

    The closed loop is one pole at the measured bandwidth towards -gain times the input. Its
    output drives at most slew_current through R_FLT, either way, and past that the filter node
    only ramps. The class-A outputs sink more than they source, so in a differential step the
    sourcing side sets that limit. The filter node charges C_FLT, with C_DAC in track.
    """

    def __init__(self, parameters):
        self.p = parameters
        self.amplifier = 0.0  # V at VOP
        self.filter = 0.0  # V at OUTP

    def settle_to(self, target):
        self.amplifier = self.filter = target

    def connect(self, cdac):
        """Charge sharing as the switches close on the CDAC at the previous code's voltage."""
        p = self.p
        self.filter = (p.c_filter * self.filter + p.c_dac * cdac) / (p.c_filter + p.c_dac)

    def run(self, source, start, duration, step, tracking):
        """Advance by duration; source(t) is the differential input at t."""
        p = self.p
        capacitance = p.c_filter + (p.c_dac if tracking else 0.0)
        amplifier_decay = math.exp(-2 * math.pi * p.bandwidth * step)
        filter_decay = math.exp(-step / (p.r_filter * capacitance))
        limit = p.slew_current * p.r_filter

        steps = max(1, round(duration / step))
        for k in range(steps):
            target = -p.gain * source(start + (k + 0.5) * step) / 2
            self.amplifier = target + (self.amplifier - target) * amplifier_decay

            drive = self.amplifier - self.filter
            if abs(drive) > limit:
                # slewing: slew_current into R_FLT, the output tied to the filter node
                self.filter += math.copysign(p.slew_current, drive) * step / capacitance
                self.amplifier = self.filter + math.copysign(limit, drive)
            else:
                self.filter = self.amplifier + (self.filter - self.amplifier) * filter_decay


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


def record(parameters, points=POINTS, cycles=CYCLES, seed=SEED):
    """Codes of a coherent sine record, each sample tracked through the driver onto the CDAC."""
    p = parameters
    amplitude = input_amplitude(p)
    frequency = cycles * SAMPLE_RATE / points

    def source(t):
        return amplitude * math.sin(2 * math.pi * frequency * t)

    generator = np.random.default_rng(seed)
    noise = generator.normal(0.0, p.noise, points)

    # Conversions before the record are thrown away, so that a slow filter's start-up
    # does not spread over the spectrum.
    driver = Driver(p)
    first = -WARM_UP
    driver.run(source, first / SAMPLE_RATE - HOLD, HOLD, STEP_HOLD, tracking=False)
    previous = 0.0

    codes = np.empty(points, dtype=int)
    for n in range(first, points):
        start = n / SAMPLE_RATE
        driver.connect(previous / 2)
        driver.run(source, start, TRACK, STEP_TRACK, tracking=True)

        held = 2 * driver.filter + p.offset + (noise[n] if n >= 0 else 0.0)
        code = int(quantize(held))
        if n >= 0:
            codes[n] = code
        previous = float(code_voltage(code))

        driver.run(source, start + TRACK, HOLD, STEP_HOLD, tracking=False)
    return codes


def kickback(parameters):
    """Differential error at KICK_READ against KICK_FINAL, signed, after the settle deck's kick-back."""
    p = parameters
    driver = Driver(p)
    driver.settle_to(-p.gain * KICK_INPUT / 2)
    driver.connect(KICK_PRECHARGE / 2)

    def source(t):
        return KICK_INPUT

    driver.run(source, 0.0, KICK_READ, STEP_TRACK, tracking=True)
    read = 2 * driver.filter
    driver.run(source, KICK_READ, KICK_FINAL - KICK_READ, STEP_TRACK, tracking=True)
    return read - 2 * driver.filter
