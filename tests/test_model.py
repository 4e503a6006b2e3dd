import cmath
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from furdrv import model

CASES = Path(__file__).resolve().parent / "cases" / "model"
VOLTAGES = [round(0.5 + 0.01 * k, 2) for k in range(81)]


def parameters(name="good", **changes):
    figures = tomllib.loads((CASES / f"{name}.toml").read_text())
    return model.Parameters.read(figures | changes)


def switch(c0=0.0, c1=0.0, c2=0.0, r0=1e-3, r2=0.0):
    """A switch table every 10 mV of C0 + C1 v + C2 v^2 and R0 + R2 v^2, v about the common mode."""
    offsets = [voltage - 0.9 for voltage in VOLTAGES]
    return {"switch_voltage": VOLTAGES, "switch_capacitance": [c0 + c1 * v + c2 * v**2 for v in offsets],
            "switch_resistance": [r0 + r2 * v**2 for v in offsets]}


def ideal(**changes):
    """A driver that follows the input at once: a fast loop, no output impedance, a filter of
    picoseconds and a switch of no resistance and no charge."""
    fast = {"gain": 1.0, "bandwidth": 1e15, "slew_current": 1.0, "offset": 0.0, "r_filter": 1.0, "c_filter": 1e-12,
            "r_output": 1e-6, "l_output": 1e-12, "r_output_open": 1e-3, "c_output": 1e-9,
            "driver_hd3_real": 0.0, "driver_hd3_imag": 0.0}
    return parameters(**(fast | switch() | changes))


def bins(held):
    spectrum = np.fft.rfft(held)
    fundamental = model.THD_CYCLES
    third = 3 * fundamental % model.THD_POINTS
    return spectrum[fundamental], spectrum[min(third, model.THD_POINTS - third)]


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
    assert model.sndr_db(model.record(p, points=1024, cycles=509), 509) == pytest.approx(expected, abs=0.3)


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
    assert model.kickback(p)[0] == pytest.approx(expected, rel=1e-3)


def test_settling_scales_with_the_time_constant():
    slow = ideal(r_filter=10e3, c_filter=10e-12, c_dac=2e-12)
    assert model.kickback(slow)[0] == pytest.approx(1.6 * 2 / 12 * math.exp(-250e-9 / 120e-9), rel=1e-3)


def test_early_errors_and_the_fixture():
    # the settle deck's precharge of 0.85 V and 0.1 pF more on each CDAC node: 1.642 V shared 2.1:12.1,
    # then 5 kOhm x 12.1 pF = 60.5 ns
    p = ideal(r_filter=5e3, c_filter=10e-12, c_dac=2e-12)
    times = (25e-9, 50e-9, 100e-9)
    errors = model.kickback(p, times, precharge=0.85, c_fixture=0.1e-12)
    step = (0.85 + 0.8) * 2.1 / 12.1
    assert errors == pytest.approx([step * math.exp(-t / 60.5e-9) for t in times], rel=1e-3)


def test_switch_resistance_adds_to_the_time_constant():
    # R_FLT, C_FLT, then R_switch to C_DAC: 1 kOhm, 10 pF, 500 Ohm, 10 pF. The slow pole of the ladder
    # is the larger root of tau^2 - (R1 C1 + R1 C2 + R2 C2) tau + R1 C1 R2 C2 = 0, 22.8 ns against 20 ns
    # without the switch; the charge shared at the close holds both nodes equal, so the fast pole
    # carries almost nothing
    p = ideal(r_filter=1e3, c_filter=10e-12, c_dac=10e-12, **switch(r0=500.0))
    total, product = 1e3 * 10e-12 + 1e3 * 10e-12 + 500 * 10e-12, 1e3 * 10e-12 * 500 * 10e-12
    slow = (total + math.sqrt(total**2 - 4 * product)) / 2
    assert slow == pytest.approx(22.8e-9, rel=2e-3)
    errors = model.kickback(p, (100e-9, 200e-9))
    assert errors[0] / errors[1] == pytest.approx(math.exp(100e-9 / slow), rel=1e-3)


def test_slewing_delays_the_exponential():
    # 133.3 mV per side against 20 uA x 5 kOhm = 100 mV: a ramp of 33.3 mV x 12 pF / 20 uA = 20 ns,
    # then 100 mV decaying with 60 ns for the remaining 230 ns
    p = ideal(r_filter=5e3, c_filter=10e-12, c_dac=2e-12, slew_current=20e-6)
    ramp = (0.8 * 2 / 12 - 20e-6 * 5e3) * 12e-12 / 20e-6
    expected = 2 * 20e-6 * 5e3 * math.exp(-(250e-9 - ramp) / 60e-9)
    assert model.kickback(p)[0] == pytest.approx(expected, rel=0.01)


def series_rlc(step, resistance, inductance, capacitance, t):
    """Error of C after a step, in series with R and L from a source that stands still, no current at first.

    The roots s1, s2 of L C s^2 + R C s + 1 = 0 give e(t) = step (s2 e^(s1 t) - s1 e^(s2 t)) / (s2 - s1),
    which starts at step with zero slope; complex roots give the ringing case.
    """
    alpha = resistance / (2 * inductance)
    root = cmath.sqrt(alpha**2 - 1 / (inductance * capacitance))
    s1, s2 = -alpha + root, -alpha - root
    return (step * (s2 * cmath.exp(s1 * t) - s1 * cmath.exp(s2 * t)) / (s2 - s1)).real


@pytest.mark.parametrize("inductance", [150e-6, 300e-6])
def test_the_loop_inductance_rings_with_the_filter(inductance):
    # a tank of pure inductance (r_output_open 1 GOhm, c_output 0.1 fF) in series with 5 kOhm into
    # 12 pF; critical damping is at R^2 C / 4 = 75 uH, so both ring
    p = ideal(r_filter=5e3, c_filter=10e-12, c_dac=2e-12, l_output=inductance, r_output_open=1e9, c_output=1e-16)
    times = (25e-9, 50e-9, 100e-9, 250e-9)
    expected = [series_rlc(1.6 * 2 / 12, 5e3, inductance, 12e-12, t) for t in times]
    assert model.kickback(p, times) == pytest.approx(expected, rel=2e-3, abs=1e-6)


def test_half_the_loop_bandwidth_grows_the_residue():
    # the loop's inductance is its open-loop output resistance over its crossover, so half the
    # bandwidth doubles it; once the filter rings, the decay rate R/2L halves, 16.7 to 8.3 per us
    residues = []
    for inductance in (150e-6, 300e-6):
        p = ideal(r_filter=5e3, c_filter=10e-12, c_dac=2e-12, l_output=inductance, r_output_open=1e9, c_output=1e-16)
        residues.append(abs(model.kickback(p)[0]))
    assert residues[1] > 5 * residues[0]


def test_a_slow_amplifier_loses_amplitude_near_nyquist():
    # one pole at 1 MHz passes 509/1024 MHz = 497 kHz at 1/sqrt(1 + 0.497^2) = 0.896, or -0.96 dB
    fast = ideal(noise_amplifier=1e-15, temperature=-273.14)
    slow = ideal(noise_amplifier=1e-15, temperature=-273.14, bandwidth=1e6)
    amplitude = [np.ptp(model.code_voltage(model.record(p, points=1024, cycles=509))) for p in (fast, slow)]
    assert 20 * math.log10(amplitude[1] / amplitude[0]) == pytest.approx(-0.96, abs=0.05)


# switch charge and THD near Nyquist

def test_a_linear_switch_gives_no_third_harmonic():
    p = ideal(r_filter=1e3, c_filter=10e-12, c_dac=1e-15, **switch(c0=0.5e-12))
    fundamental, third = bins(model.thd_record(p))
    assert abs(third) < 1e-9 * abs(fundamental)


def test_the_odd_part_of_the_switch_moves_only_the_common_mode():
    p = ideal(**switch(c0=0.5e-12, c1=0.3e-12, c2=-2e-12, r0=100.0, r2=50.0))
    capacitance, charge, resistance = p.switch
    offsets = model.switch_offsets()
    for v in (0.1, 0.25, 0.4):
        k = int(np.argmin(np.abs(offsets - v)))
        assert capacitance[k] == pytest.approx(0.5e-12 - 2e-12 * v**2, rel=1e-9)
        assert resistance[k] == pytest.approx(100.0 + 50.0 * v**2, rel=1e-9)
        # the charge is odd, C0 v + C2 v^3 / 3, to the table's millivolt steps
        assert charge[k] == pytest.approx(0.5e-12 * v - 2e-12 * v**3 / 3, rel=1e-4)
        assert charge[offsets.size - 1 - k] == pytest.approx(-charge[k], rel=1e-12)
    assert p.c_switch == pytest.approx(0.5e-12) and p.r_switch == pytest.approx(100.0)


@pytest.mark.parametrize("c2", [-0.5e-12, 0.5e-12])
def test_a_cubic_switch_charge_gives_the_third_harmonic_of_hand(c2):
    # The switch's C(v) = C0 + C2 v^2 stores q = C0 v + C2 v^3 / 3 on each side. With an ideal driver
    # behind R and C = C_FLT + C_DAC + C0, the node obeys C dv/dt + dq3/dt = (source - v) / R, where
    # q3 = C2 v^3 / 3. Taking v = Re(V1 e^(jwt)) from the linear part, v^3 holds Re(V1^3 e^(3jwt)) / 4,
    # so q3 has the phasor C2 V1^3 / 12 at 3w. It draws 3jw times that through R parallel to C:
    # V3 = -3jw R C2 V1^3 / (12 (1 + 3jw R C)), or V3 / V1^3 = -jw R C2 / (4 (1 + 3jw R C)).
    # Sampled, bin 31 holds (N/2) 2 V1 and bin 29 (the alias of 93) holds (N/2) 2 V3, each times the
    # same phase of the instants cubed, so V3 / V1^3 = N^2 X29 / X31^3 for N = 64 differential samples.
    resistance, capacitance = 1e3, 10e-12 + 1e-15 + 0.5e-12
    p = ideal(r_filter=resistance, c_filter=10e-12, c_dac=1e-15, **switch(c0=0.5e-12, c2=c2))
    omega = 2 * math.pi * model.THD_CYCLES * model.SAMPLE_RATE / model.THD_POINTS
    expected = -1j * omega * resistance * c2 / (4 * (1 + 3j * omega * resistance * capacitance))

    fundamental, third = bins(model.thd_record(p))
    measured = model.THD_POINTS**2 * third / fundamental**3
    assert abs(measured) == pytest.approx(abs(expected), rel=0.01)
    assert cmath.phase(measured / expected) == pytest.approx(0.0, abs=0.01)
    # about -84 dBc at the 0.4 V peak of each side
    assert 20 * math.log10(abs(expected) * 0.4**2) == pytest.approx(-84.4, abs=0.1)


@pytest.mark.parametrize("r2", [-500.0, 500.0])
def test_a_switch_resistance_that_varies_gives_the_third_harmonic_of_hand(r2):
    # The filter node follows the source, and the switch charges C_DAC with R(m) = R0 + R2 m^2 at its
    # mean voltage m: v + R(m) C dv/dt = v_filter. To first order m = v + R0 C dv/dt / 2, the phasor
    # M = V1 (1 + jw R0 C / 2). The part R2 C m^2 dv/dt holds Re(M^2 jw V1 e^(3jwt)) / 4 at 3w, so
    # V3 (1 + 3jw R0 C) = -jw R2 C M^2 V1 / 4. Read from the bins as in the test above.
    resistance, capacitance = 1e3, 10e-12
    p = ideal(c_filter=10e-12, c_dac=capacitance, **switch(r0=resistance, r2=r2))
    omega = 2 * math.pi * model.THD_CYCLES * model.SAMPLE_RATE / model.THD_POINTS
    mean = 1 + 0.5j * omega * resistance * capacitance
    expected = -1j * omega * r2 * capacitance * mean**2 / (4 * (1 + 3j * omega * resistance * capacitance))

    fundamental, third = bins(model.thd_record(p))
    measured = model.THD_POINTS**2 * third / fundamental**3
    assert abs(measured) == pytest.approx(abs(expected), rel=0.02)
    assert cmath.phase(measured / expected) == pytest.approx(0.0, abs=0.02)


def test_the_driver_distortion_reaches_the_cdac_as_the_tone_deck_gave_it():
    # the tone deck's V3 / V1^3 per side, as at tt, on a linear switch and a 22 ns filter
    measured = complex(1.1e-4, -5.6e-4)
    p = ideal(r_filter=1.8e3, c_filter=10e-12, c_dac=2e-12, driver_hd3_real=measured.real,
              driver_hd3_imag=measured.imag, **switch(c0=0.5e-12, r0=27.0))
    fundamental, third = bins(model.thd_record(p))
    assert model.THD_POINTS**2 * third / fundamental**3 == pytest.approx(measured, rel=0.01)


def test_the_driver_distortion_leaves_a_still_input_alone():
    still = ideal(r_filter=5e3, c_filter=10e-12, c_dac=2e-12)
    distorting = ideal(r_filter=5e3, c_filter=10e-12, c_dac=2e-12, driver_hd3_real=1e-3, driver_hd3_imag=-1e-3)
    assert model.kickback(distorting, model.KICK_EARLY) == pytest.approx(model.kickback(still, model.KICK_EARLY), rel=1e-12)


# parameters

def test_good_parameters_and_their_noise():
    p = parameters()
    assert p.ktc == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / 2.10e-12))
    assert p.noise == pytest.approx(math.hypot(106e-6, p.ktc))


@pytest.mark.parametrize("case, message", [
    ("missing", "lacks the parameter c_dac"),
    ("missing_inductance", "lacks the parameter l_output"),
    ("garbled", "bandwidth is '27 MHz', not a number"),
    ("negative", "r_filter is -1827 and must be positive"),
    ("unknown", "no parameter c_dacs"),
    ("switch_garbled", "switch_capacitance is '0.547 pF', not a number"),
    ("switch_short", "switch_voltage has 8 values and switch_capacitance 9"),
    ("switch_resistance_missing", "lacks the parameter switch_resistance"),
    ("switch_resistance_zero", "switch_resistance must be positive"),
    ("driver_missing", "lacks the parameters driver_hd3_real, driver_hd3_imag"),
    ("switch_narrow", "spans 0.6 to 1.2 V, not the swing 0.5 to 1.3 V"),
    ("switch_unsorted", "switch_voltage must rise"),
    ("switch_number", "switch_capacitance is 5.47e-13, not a list of numbers"),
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
    with pytest.raises(model.ModelError, match="too few"):
        parameters(switch_voltage=[0.5, 0.9, 1.3], switch_capacitance=[0.1e-12, 0.5e-12, 0.5e-12],
                   switch_resistance=[13.0, 27.0, 38.0])
