import math

import numpy as np
import pytest

from furdrv import measure


# settling

T0 = 1.0e-6  # rising edge of track
TAU = 40e-9
KICK = 0.32  # V, returned step
DRIFT = 20.0  # V/s, slow tail still moving at 2 us
FINAL = 0.75  # V
PEDESTAL = 3e-3  # V, added when the switches open at T0 + 2.5 us


def settle_record(step=0.1e-9):
    time = np.arange(0, 4.0e-6 + step / 2, step)
    track = np.full_like(time, 1.8)

    # falling edge at 0.3 us, rising at 1.0 us, falling again at 3.5 us, 1 ns each
    track = np.where(time > 0.3e-6 - 0.5e-9, 1.8 * np.clip((0.3e-6 + 0.5e-9 - time) / 1e-9, 0, 1), track)
    track = np.where(time > T0 - 0.5e-9, 1.8 * np.clip((time - T0 + 0.5e-9) / 1e-9, 0, 1), track)
    track = np.where(time > 3.5e-6 - 0.5e-9, 1.8 * np.clip((3.5e-6 + 0.5e-9 - time) / 1e-9, 0, 1), track)

    since = np.maximum(time - T0, 0)
    v_diff = FINAL + KICK * np.exp(-since / TAU) + DRIFT * since
    held = np.interp(3.5e-6, time, v_diff) + PEDESTAL
    v_diff = np.where(time > 3.5e-6, held, v_diff)
    return time, v_diff, track


def test_rising_edge_skips_the_falling_one():
    time, _, track = settle_record()
    assert measure.rising_edge(time, track) == pytest.approx(T0, abs=0.01e-9)
    with pytest.raises(ValueError, match="rising edge"):
        measure.rising_edge(time, np.where(time < 0.3e-6, 1.8, 0.0))


def test_settling_error_known_residue_after_the_rising_edge():
    # v(T0 + 250 ns) - v(T0 + 2 us) = 0.32 exp(-6.25) - 0.32 exp(-50) + 20 x (0.25 - 2) us
    #                               = 617.75 uV - 0 - 35.00 uV = 582.75 uV
    # Timed from the falling edge at 0.3 us, the reads would fall in the hold before T0 and on
    # the tail, |1.07 V - v(2.3 us)| = 0.32 V. The held value after 3.5 us carries a pedestal.
    time, v_diff, track = settle_record()
    expected = KICK * (math.exp(-250e-9 / TAU) - math.exp(-2e-6 / TAU)) + DRIFT * (250e-9 - 2e-6)
    assert expected == pytest.approx(582.75e-6, abs=0.01e-6)
    assert measure.settling_error(time, v_diff, track) == pytest.approx(expected, abs=0.05e-6)


def test_settling_error_sign_of_the_drift_counts():
    # with the drift reversed: 617.75 uV + 35.00 uV = 652.75 uV
    time, v_diff, track = settle_record()
    since = np.maximum(time - T0, 0)
    reversed_drift = np.where(time > 3.5e-6, v_diff, FINAL + KICK * np.exp(-since / TAU) - DRIFT * since)
    assert measure.settling_error(time, reversed_drift, track) == pytest.approx(652.75e-6, abs=0.05e-6)


def test_settling_error_rejects_bad_records():
    time, v_diff, track = settle_record(step=1e-9)
    with pytest.raises(ValueError, match="rising edge"):
        measure.settling_error(time, v_diff, np.full_like(time, 1.8))
    with pytest.raises(ValueError, match="rising edge"):
        measure.settling_error(time, v_diff, np.where(time < 0.3e-6, 1.8, 0.0))
    with pytest.raises(ValueError, match="ends"):
        short = time < 2.5e-6
        measure.settling_error(time[short], v_diff[short], track[short])
    with pytest.raises(ValueError, match="increase"):
        measure.settling_error(time[::-1], v_diff, track)
    with pytest.raises(ValueError, match="finite"):
        garbled = v_diff.copy()
        garbled[100] = np.nan
        measure.settling_error(time, garbled, track)
    with pytest.raises(ValueError, match="length"):
        measure.settling_error(time, v_diff[:-1], track)
    with pytest.raises(ValueError):
        measure.settling_error([], [], [])
    with pytest.raises(ValueError, match="falls again"):
        early = np.where(time > 2.0e-6, 0.0, track)
        measure.settling_error(time, v_diff, early)


# distortion

def sine_record(levels_dbc, count=64, periods=7, amplitude=0.8):
    phase = 2 * np.pi * periods * np.arange(count) / count
    record = amplitude * np.sin(phase + 0.3) + 0.01
    for order, level in levels_dbc.items():
        record += amplitude * 10 ** (level / 20) * np.sin(order * phase + 0.1 * order)
    return record


@pytest.mark.parametrize("levels", [{2: -80, 3: -90}, {2: -90, 3: -80}])
def test_thd_two_harmonics_both_orders(levels):
    # 10 log10(1e-8 + 1e-9) = -79.586 dBc
    assert measure.thd_dbc(sine_record(levels), 7) == pytest.approx(-79.586, abs=0.01)


def test_thd_single_harmonic():
    assert measure.thd_dbc(sine_record({3: -80}), 7) == pytest.approx(-80.0, abs=0.01)


def test_thd_folds_high_harmonics():
    # HD5 sits at bin 35, folded to 29; HD9 at bin 63, folded to 1
    # 10 log10(1e-7 + 1e-6) = -59.586 dBc
    assert measure.thd_dbc(sine_record({5: -70, 9: -60}), 7) == pytest.approx(-59.586, abs=0.01)


def test_thd_rejects_bad_records():
    with pytest.raises(ValueError, match="coprime"):
        measure.thd_dbc(sine_record({3: -80}, periods=8), 8)
    with pytest.raises(ValueError, match="at least 16"):
        measure.thd_dbc(sine_record({3: -80}, count=15, periods=2), 2)
    with pytest.raises(ValueError, match="finite"):
        measure.thd_dbc(np.append(sine_record({3: -80})[:-1], np.inf), 7)
    with pytest.raises(ValueError, match="whole number"):
        measure.thd_dbc(sine_record({3: -80}), 7.0)
    with pytest.raises(ValueError, match="between"):
        measure.thd_dbc(sine_record({3: -80}), 33)
    with pytest.raises(ValueError, match="fundamental"):
        measure.thd_dbc(np.zeros(64), 7)


# gain

def test_record_gain_with_offset():
    # gain -0.99 and offset 2 mV on an input with a 50 mV mean; a fit without the offset term
    # would read the offset as gain
    v_in = 0.8 * np.sin(2 * np.pi * 3 * np.arange(16) / 16 + 0.3) + 0.05
    v_out = -0.99 * v_in + 2e-3
    gain, offset = measure.record_fit(v_in, v_out)
    assert gain == pytest.approx(-0.99, abs=1e-9)
    assert offset == pytest.approx(2e-3, abs=1e-9)
    assert measure.record_gain(v_in, v_out) == pytest.approx(-0.99, abs=1e-9)


def test_ideal_gain_and_error():
    # -5000 / (5000 + 50) = -0.990099
    ideal = measure.ideal_gain(5000, 5000, 50)
    assert ideal == pytest.approx(-0.990099, abs=1e-6)

    # 100 x |0.985 / 0.990099 - 1| = 0.5150 %
    assert measure.gain_error_pct(-0.985, ideal) == pytest.approx(0.5150, abs=1e-3)

    # a sign slip reads 100 x |-0.99 / 0.990099 - 1| = 199.99 %
    assert measure.gain_error_pct(0.99, ideal) == pytest.approx(199.99, abs=0.01)


def test_gain_rejects_bad_input():
    with pytest.raises(ValueError, match="length"):
        measure.record_gain([0.1, 0.2, 0.3, 0.4], [0.1, 0.2, 0.3])
    with pytest.raises(ValueError, match="vary"):
        measure.record_gain([0.1, 0.1, 0.1], [0.1, 0.2, 0.3])
    with pytest.raises(ValueError, match="finite"):
        measure.record_gain([0.1, np.nan, 0.3], [0.1, 0.2, 0.3])
    with pytest.raises(ValueError, match="at least 3"):
        measure.record_gain([0.1, 0.2], [0.1, 0.2])
    with pytest.raises(ValueError):
        measure.ideal_gain(0, 5000, 50)
    with pytest.raises(ValueError):
        measure.ideal_gain(5000, 5000, -50)
    with pytest.raises(ValueError, match="zero"):
        measure.gain_error_pct(-0.99, 0.0)
    with pytest.raises(ValueError):
        measure.gain_error_pct(float("nan"), -0.99)


# offset

R_IN = R_F = 5000.0
R_S = 50.0


def amplifier_output(source_at_inp=0.0, ota_offset=0.0, open_loop_gain=1e7):
    """Differential output of the inverting stage from its node equations."""
    r_leg = R_IN + R_S
    # unknowns: VIN, VIP, VOP, VON
    matrix = np.array([
        [-1 / r_leg - 1 / R_F, 0, 1 / R_F, 0],
        [0, -1 / r_leg - 1 / R_F, 0, 1 / R_F],
        [open_loop_gain, -open_loop_gain, 1, -1],
        [0, 0, 1, 1],
    ])
    rhs = np.array([-source_at_inp / r_leg, 0, open_loop_gain * ota_offset, 0])
    _, _, vop, von = np.linalg.solve(matrix, rhs)
    return vop - von


def test_offset_of_a_source_at_inp():
    # output -1 mV x 5000 / 5050 = -0.990 mV, read back as 1.000 mV
    v_out = amplifier_output(source_at_inp=1e-3)
    assert v_out == pytest.approx(-0.990099e-3, rel=1e-5)
    assert measure.input_offset(v_out, R_IN, R_F, R_S) == pytest.approx(1.000e-3, rel=1e-5)


def test_offset_at_the_ota_input_counts_twice():
    # noise gain 1 + 5000 / 5050 = 1.990099, so 1.990 mV out, read as 1.990 x 5050 / 5000 = 2.010 mV
    v_out = amplifier_output(ota_offset=1e-3)
    assert v_out == pytest.approx(1.990099e-3, rel=1e-5)
    assert measure.input_offset(v_out, R_IN, R_F, R_S) == pytest.approx(-2.0100e-3, rel=1e-4)


def test_offset_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.input_offset(float("nan"), R_IN, R_F, R_S)
    with pytest.raises(ValueError):
        measure.input_offset(None, R_IN, R_F, R_S)
    with pytest.raises(ValueError):
        measure.input_offset(1e-3, R_IN, 0.0, R_S)


# stability

F1 = 1e3
FC = 30e6
F2 = FC * math.sqrt(3)
# |T(FC)| = 1 gives A = sqrt(1 + (3e7 / 1e3)^2) x sqrt(1 + 1/3) = 34641.02
A0 = math.sqrt(1 + (FC / F1) ** 2) * math.sqrt(1 + 1 / 3)
# margin = 180 - atan(30000) - atan(1 / sqrt(3)) = 180 - 89.99809 - 30 = 60.0019 deg
PM = 180 - math.degrees(math.atan(FC / F1)) - 30


def two_pole(freq):
    s = 1j * freq
    return A0 / ((1 + s / F1) * (1 + s / F2))


def test_two_pole_margin():
    assert PM == pytest.approx(60.0019, abs=1e-4)
    freq = np.logspace(2, 9, 701)
    [(f_unity, margin)] = measure.unity_crossings(freq, two_pole(freq))
    assert f_unity == pytest.approx(FC, rel=2e-3)
    assert margin == pytest.approx(PM, abs=0.05)
    assert measure.phase_margin_deg(freq, two_pole(freq)) == pytest.approx(PM, abs=0.05)


def test_middlebrook_recovers_the_loop():
    # t_v = T (1 + H) + H and t_i = T (1 + 1/H) + 1/H for an impedance ratio H = Z_s / Z_l
    freq = np.logspace(2, 9, 701)
    loop = two_pole(freq)
    ratio = 0.5 / (1 + 1j * freq / 1e7)
    t_v = loop * (1 + ratio) + ratio
    t_i = loop * (1 + 1 / ratio) + 1 / ratio
    recovered = measure.middlebrook_loop_gain(t_v, t_i)
    assert np.allclose(recovered, loop, rtol=1e-9)
    assert measure.phase_margin_deg(freq, recovered) == pytest.approx(PM, abs=0.05)

    # the voltage ratio alone reads 56.6 deg here
    assert measure.phase_margin_deg(freq, t_v) == pytest.approx(56.62, abs=0.05)


def test_two_integrators_and_a_zero():
    # T = K (1 + s/z) / (s^2 (1 + s/p)) with f in Hz: phase -180 + atan(f/z) - atan(f/p);
    # at fc = 8 MHz, z = 1 MHz, p = 50 MHz the margin is atan(8) - atan(0.16)
    # = 82.87506 - 9.09028 = 73.78478 deg, and K = fc^2 sqrt(1 + 0.16^2) / sqrt(1 + 8^2)
    zero, pole, crossover = 1e6, 50e6, 8e6
    gain = crossover**2 * math.sqrt(1 + 0.16**2) / math.sqrt(1 + 8**2)
    freq = np.logspace(3, 9, 601)
    s = 1j * freq
    loop = gain * (1 + s / zero) / (s**2 * (1 + s / pole))
    [(f_unity, margin)] = measure.unity_crossings(freq, loop)
    assert f_unity == pytest.approx(crossover, rel=2e-3)
    assert margin == pytest.approx(73.78478, abs=0.05)


def dipping_loop(dips):
    # |T| falls from 1e4 at 1 kHz to one at x = log10 f = 7; the phase sits at -170 deg with a
    # Gaussian dip of the given depth at each given x, so the least lead is 10 - the deepest dip
    x = np.linspace(3, 9, 601)
    phase = np.full_like(x, -170.0)
    for place, depth in dips:
        phase -= depth * np.exp(-(((x - place) / 0.2) ** 2))
    return 10**x, 10 ** (7 - x) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("dips, least", [
    ([(4.0, 25.0), (6.0, 5.0)], -15.0),
    ([(4.0, 5.0), (6.0, 25.0)], -15.0),
    ([(4.0, 5.0), (6.0, 8.0)], 2.0),
    ([(4.0, 8.0), (6.0, 5.0)], 2.0),
])
def test_lead_below_crossover_finds_the_deepest_dip(dips, least):
    freq, loop = dipping_loop(dips)
    assert measure.lead_below_crossover(freq, loop) == pytest.approx(least, abs=0.05)


def test_lead_below_crossover_ignores_what_lies_past_the_crossover():
    # a dip of 60 deg at 100 MHz, where |T| is 0.1, is no part of the figure
    freq, loop = dipping_loop([(8.0, 60.0)])
    assert measure.lead_below_crossover(freq, loop) == pytest.approx(10.0, abs=0.05)


def test_lead_below_crossover_of_two_integrators_and_a_zero():
    # -180 + atan(f/z) - atan(f/p) is least at the sweep's first point, 1 kHz:
    # atan(1e-3) - atan(2e-5) = 0.057296 - 0.001146 = 0.05615 deg
    zero, pole = 1e6, 50e6
    freq = np.logspace(3, 9, 601)
    s = 1j * freq
    loop = 1e12 * (1 + s / zero) / (s**2 * (1 + s / pole))
    assert measure.lead_below_crossover(freq, loop) == pytest.approx(0.05615, abs=1e-4)


def zigzag_loop(phase_slope):
    # log10|T| runs 1 -> -1 -> 0.5 -> -1 at x = log10 f = 4, 6, 6.5, 8, crossing one at
    # x = 5, 6.3333 and 7; the phase is linear in x, so interpolation is exact
    x = np.linspace(4, 8, 401)
    log_t = np.interp(x, [4, 6, 6.5, 8], [1, -1, 0.5, -1])
    phase = np.radians(-120 + phase_slope * (x - 6))
    return 10**x, 10**log_t * np.exp(1j * phase)


def test_lowest_margin_at_the_last_crossing():
    # phase -120 - 20 (x - 6): -100, -126.67, -140 deg, so margins 80, 53.33, 40
    freq, loop = zigzag_loop(-20)
    crossings = measure.unity_crossings(freq, loop)
    assert [f for f, _ in crossings] == pytest.approx([1e5, 10 ** (19 / 3), 1e7], rel=1e-6)
    assert [m for _, m in crossings] == pytest.approx([80, 160 / 3, 40], abs=1e-6)
    assert measure.phase_margin_deg(freq, loop) == pytest.approx(40, abs=1e-6)


def test_lowest_margin_at_the_first_crossing():
    # phase -120 + 20 (x - 6): -140, -113.33, -100 deg, so margins 40, 66.67, 80
    freq, loop = zigzag_loop(20)
    assert measure.phase_margin_deg(freq, loop) == pytest.approx(40, abs=1e-6)
    assert [m for _, m in measure.unity_crossings(freq, loop)] == pytest.approx([40, 200 / 3, 80], abs=1e-6)


def test_stability_rejects_bad_input():
    freq = np.logspace(2, 9, 701)
    loop = two_pole(freq)
    with pytest.raises(ValueError, match="starts below one"):
        measure.phase_margin_deg(freq, loop / A0 / 2)
    with pytest.raises(ValueError, match="never crosses"):
        measure.phase_margin_deg(freq[:100], loop[:100])
    with pytest.raises(ValueError, match="increasing"):
        measure.phase_margin_deg(freq[::-1], loop)
    with pytest.raises(ValueError, match="finite"):
        garbled = loop.copy()
        garbled[10] = complex("nan")
        measure.phase_margin_deg(freq, garbled)
    with pytest.raises(ValueError, match="length"):
        measure.phase_margin_deg(freq[:-1], loop)
    with pytest.raises(ValueError, match="length"):
        measure.middlebrook_loop_gain(loop, loop[:-1])
    with pytest.raises(ValueError, match="zero"):
        measure.middlebrook_loop_gain([-1.0], [-1.0])
    with pytest.raises(ValueError):
        measure.middlebrook_loop_gain([], [])


# time to stay within a band

def test_time_within_reads_the_last_crossing():
    time = np.linspace(0, 10e-6, 10001)
    error = 0.4 * np.exp(-np.maximum(time - 1e-6, 0) / 0.3e-6)
    # 0.3 ln(40) = 1.1067 us after the start at 1 us
    assert measure.time_within(time, error, 10e-3, 1e-6) == pytest.approx(1.1067e-6, abs=2e-9)
    ringing = error * np.cos(2 * np.pi * np.maximum(time - 1e-6, 0) / 1e-6)
    assert measure.time_within(time, ringing, 10e-3, 1e-6) > measure.time_within(time, np.abs(ringing) * 0.5, 10e-3, 1e-6)
    assert measure.time_within(time, np.zeros_like(time), 10e-3, 1e-6) == 0.0


def test_time_within_refuses_what_it_cannot_judge():
    time = np.linspace(0, 2e-6, 201)
    with pytest.raises(ValueError, match="still beyond"):
        measure.time_within(time, np.ones_like(time), 0.1, 0.5e-6)
    with pytest.raises(ValueError, match="less than"):
        measure.time_within(time, np.where(time < 1.5e-6, 1.0, 0.0), 0.1, 0.5e-6)
    with pytest.raises(ValueError, match="outside the record"):
        measure.time_within(time, np.zeros_like(time), 0.1, 3e-6)
    with pytest.raises(ValueError, match="positive"):
        measure.time_within(time, np.zeros_like(time), 0.0, 0.5e-6)


def test_falling_edge():
    time = np.linspace(0, 4e-6, 4001)
    drive = np.where((time > 1e-6) & (time < 3e-6), 0.6, 0.0)
    assert measure.falling_edge(time, drive) == pytest.approx(3e-6, abs=1.1e-9)
