import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from furdrv import model

CASES = Path(__file__).resolve().parent / "cases" / "model"


def parameters(name="good", **changes):
    figures = tomllib.loads((CASES / f"{name}.toml").read_text())
    return model.Parameters.read(figures | changes)


def ideal(**changes):
    """A driver that follows the input at once: a fast loop and a filter of picoseconds."""
    fast = {"gain": 1.0, "bandwidth": 1e15, "slew_current": 1.0, "offset": 0.0, "r_filter": 1.0, "c_filter": 1e-12}
    return parameters(**(fast | changes))


# SNDR of known records

def test_ideal_quantizer_on_a_full_scale_sine():
    n = np.arange(model.POINTS)
    sine = model.SPAN / 2 * np.sin(2 * np.pi * model.CYCLES * n / model.POINTS)
    assert model.sndr_db(model.quantize(sine), model.CYCLES) == pytest.approx(74.0, abs=0.2)


def test_quantizer_steps_and_ends():
    assert model.quantize([0.0, model.LSB * 0.99, -1e-9, 5.0, -5.0]).tolist() == [2048, 2048, 2047, 4095, 0]
    assert float(model.code_voltage(2048)) == pytest.approx(model.LSB / 2)


def test_white_noise_on_the_record():
    # 300 uV of amplifier noise plus kT/C of 1 pF per side at 27 C (91.0 uV), over LSB^2/12
    p = ideal(noise_amplifier=300e-6, c_dac=1e-12)
    assert p.ktc == pytest.approx(91.0e-6, rel=1e-3)
    signal = (model.SPAN / 2 * 10 ** (model.LEVEL_DBFS / 20)) ** 2 / 2
    expected = 10 * math.log10(signal / (model.LSB**2 / 12 + 300e-6**2 + p.ktc**2))
    assert model.sndr_db(model.record(p), model.CYCLES) == pytest.approx(expected, abs=0.3)


def test_record_without_noise_is_the_quantizer_alone():
    # ideal driver, no amplifier noise and kT/C at 0.01 K: 73.5 dB for a sine 0.5 dB below full scale
    p = ideal(noise_amplifier=1e-15, temperature=-273.14)
    assert model.sndr_db(model.record(p, points=1024, cycles=509), 509) == pytest.approx(73.5, abs=0.3)


def test_sndr_refuses_a_record_that_is_not_coherent():
    with pytest.raises(model.ModelError, match="coherent"):
        model.sndr_db(np.zeros(4096), 2048)
    with pytest.raises(model.ModelError, match="coherent"):
        model.sndr_db(np.zeros(4096), 2040)


# kick-back

def test_single_pole_settling():
    # 1.6 V across the CDAC, shared 2:12, then R_FLT (C_FLT + C_DAC) = 5 kOhm x 12 pF = 60 ns
    p = ideal(r_filter=5e3, c_filter=10e-12, c_dac=2e-12)
    expected = 1.6 * 2 / 12 * math.exp(-250e-9 / 60e-9)
    assert model.kickback(p) == pytest.approx(expected, rel=1e-3)


def test_settling_scales_with_the_time_constant():
    slow = ideal(r_filter=10e3, c_filter=10e-12, c_dac=2e-12)
    assert model.kickback(slow) == pytest.approx(1.6 * 2 / 12 * math.exp(-250e-9 / 120e-9), rel=1e-3)


def test_slewing_delays_the_exponential():
    # 133.3 mV per side against 20 uA x 5 kOhm = 100 mV: a ramp of 33.3 mV x 12 pF / 20 uA = 20 ns,
    # then 100 mV decaying with 60 ns for the remaining 230 ns
    p = ideal(r_filter=5e3, c_filter=10e-12, c_dac=2e-12, slew_current=20e-6)
    ramp = (0.8 * 2 / 12 - 20e-6 * 5e3) * 12e-12 / 20e-6
    expected = 2 * 20e-6 * 5e3 * math.exp(-(250e-9 - ramp) / 60e-9)
    assert model.kickback(p) == pytest.approx(expected, rel=0.01)


def test_a_slow_amplifier_loses_amplitude_near_nyquist():
    # one pole at 1 MHz passes 509/1024 MHz = 497 kHz at 1/sqrt(1 + 0.497^2) = 0.896, or -0.96 dB
    fast = ideal(noise_amplifier=1e-15, temperature=-273.14)
    slow = ideal(noise_amplifier=1e-15, temperature=-273.14, bandwidth=1e6)
    amplitude = [np.ptp(model.code_voltage(model.record(p, points=1024, cycles=509))) for p in (fast, slow)]
    assert 20 * math.log10(amplitude[1] / amplitude[0]) == pytest.approx(-0.96, abs=0.05)


# parameters

def test_good_parameters_and_their_noise():
    p = parameters()
    assert p.ktc == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / 2.10e-12))
    assert p.noise == pytest.approx(math.hypot(106e-6, p.ktc))


@pytest.mark.parametrize("case, message", [
    ("missing", "lacks the parameter c_dac"),
    ("garbled", "bandwidth is '22 MHz', not a number"),
    ("negative", "r_filter is -1827 and must be positive"),
    ("unknown", "no parameter c_dacs"),
])
def test_bad_parameters_are_refused(case, message):
    with pytest.raises(model.ModelError, match=message):
        parameters(case)


def test_parameters_refuse_what_is_not_finite():
    with pytest.raises(model.ModelError, match="not a finite number"):
        parameters(gain="nan")
    with pytest.raises(model.ModelError, match="below absolute zero"):
        parameters(temperature=-300)
    with pytest.raises(model.ModelError, match="not a number"):
        parameters(offset=True)
