import math
import subprocess
import sys

import pytest

from furdrv import sizer

LSB = 1.6 / 4096  # 390.625 uV
TARGET = LSB / 2  # 195.3125 uV


def test_lsb():
    # 1.6 V / 2^12 = 390.625 uV
    assert sizer.lsb() == pytest.approx(390.625e-6, rel=1e-12)


def test_architecture_example():
    # step = 1.6 x 2 / (2 + 8) = 0.32 V
    # N_TC = ln(0.32 / 195.3125e-6) = ln(1638.4) = 7.40148
    # limit = 250 ns / (7.40148 x 10 pF) = 3377.7 Ohm
    assert sizer.returned_step(8e-12) == pytest.approx(0.32, rel=1e-12)
    assert sizer.time_constants(0.32, TARGET) == pytest.approx(7.40148, abs=1e-4)
    assert sizer.r_flt_limit(8e-12) == pytest.approx(3377.7, abs=0.5)


def test_second_filter_capacitor():
    # step = 1.6 x 2 / (2 + 2) = 0.8 V
    # N_TC = ln(0.8 / 195.3125e-6) = ln(4096) = 8.31777
    # limit = 250 ns / (8.31777 x 4 pF) = 7514.0 Ohm
    assert sizer.returned_step(2e-12) == pytest.approx(0.8, rel=1e-12)
    assert sizer.time_constants(0.8, TARGET) == pytest.approx(8.31777, abs=1e-4)
    assert sizer.r_flt_limit(2e-12) == pytest.approx(7514.0, abs=0.5)


def test_wrong_target_or_ratio_would_fail():
    # target LSB:   ln(0.32 / 390.625e-6) = 6.70834, limit 3726.7 Ohm
    # target LSB/4: ln(0.32 / 97.65625e-6) = 8.09463, limit 3088.4 Ohm
    # swapped ratio, step = 1.6 x 8 / 10 = 1.28 V: ln(1.28 / 195.3125e-6) = 8.78777, limit 2844.8 Ohm
    n_tc = sizer.time_constants(sizer.returned_step(8e-12), sizer.lsb() / 2)
    limit = sizer.r_flt_limit(8e-12)
    for wrong_n_tc, wrong_limit in ((6.70834, 3726.7), (8.09463, 3088.4), (8.78777, 2844.8)):
        assert abs(n_tc - wrong_n_tc) > 0.3
        assert abs(limit - wrong_limit) > 200


def test_corner_growth():
    # (370 / 325) x (2.23 / 2.00) x 1.03 = 1.138462 x 1.115 x 1.03 = 1.307465
    assert sizer.corner_growth() == pytest.approx(1.307465, abs=1e-5)


def test_thd_bound():
    # 2500 x 10^((-84.5 + 81.2) / 25.6) = 2500 x 10^-0.128906 = 1857.95 Ohm
    assert sizer.r_flt_thd() == pytest.approx(1857.95, abs=0.05)
    # one slope of 25.6 dB lower is a tenth of the resistance
    assert sizer.r_flt_thd(target=-81.2 - 25.6) == pytest.approx(250.0, rel=1e-12)


def test_kick_bound():
    # 8 pF: 0.32 V / 150 uA = 2133.3 Ohm; 10 pF: 1.6 x 2 / 12 = 0.26667 V, / 150 uA = 1777.8 Ohm
    assert sizer.r_flt_kick(8e-12) == pytest.approx(2133.33, abs=0.01)
    assert sizer.r_flt_kick(10e-12) == pytest.approx(1777.78, abs=0.01)


def test_nyquist_bound():
    # 1000 x 10^((-81 + 78.35) / 26.3) = 1000 x 10^-0.100760 = 792.94 Ohm
    assert sizer.r_flt_nyquist() == pytest.approx(792.94, abs=0.05)
    # one slope of 26.3 dB lower is a tenth of the resistance
    assert sizer.r_flt_nyquist(target=-78.35 - 26.3) == pytest.approx(100.0, rel=1e-12)
    # at the fit's own reference the bound is the reference resistance
    assert sizer.r_flt_nyquist(target=-78.35) == pytest.approx(1000.0, rel=1e-12)


def test_wrong_nyquist_slope_or_sign_would_fail():
    # half the slope: 1000 x 10^(-2.65 / 13.15) = 628.75 Ohm; the sign swapped: 1000 x 10^(2.65 / 26.3) = 1261.1 Ohm
    bound = sizer.r_flt_nyquist()
    for wrong in (628.75, 1261.1):
        assert abs(bound - wrong) > 100


def test_nyquist_bound_is_the_tighter_thd_bound():
    # 792.94 Ohm near Nyquist against 1857.95 Ohm at 109 kHz
    assert sizer.r_flt_nyquist() < sizer.r_flt_thd()


def test_loop_bound():
    # at the fit's references (C_FLT + C_DAC = 30 pF) the 59.97 deg target needs exactly 750 Ohm,
    # and one R slope of 36.6 deg more needs ten times the resistance
    assert sizer.r_flt_loop(28e-12, target=59.97) == pytest.approx(750.0, rel=1e-12)
    assert sizer.r_flt_loop(28e-12, target=59.97 + 36.6) == pytest.approx(7500.0, rel=1e-12)
    # 32 pF, 61 deg: 61 - 59.97 - 23.9 log10(34 / 30) = -0.26915, 750 x 10^(-0.26915 / 36.6) = 737.41 Ohm
    assert sizer.r_flt_loop(32e-12) == pytest.approx(737.41, abs=0.05)
    # a decade more C_FLT + C_DAC (298 pF) lowers it by 23.9 / 36.6 of a decade: 750 x 10^-0.65301 = 166.7 Ohm
    assert sizer.r_flt_loop(298e-12, target=59.97) == pytest.approx(166.7, abs=0.05)


def test_wrong_loop_slopes_would_fail():
    # the C slope's sign swapped: 750 x 10^((1.03 + 1.29915) / 36.6) = 869.8 Ohm;
    # the R slope doubled: 750 x 10^(-0.26915 / 73.2) = 743.7 Ohm
    bound = sizer.r_flt_loop(32e-12)
    for wrong in (869.8, 743.7):
        assert abs(bound - wrong) > 5


def test_windows_around_the_choice():
    growth = sizer.corner_growth()
    # the upper end is the Nyquist bound, 792.94 -> 750, from 8 pF up
    # 8 pF: the kick-back sets the lower end, 0.32 V / 150 uA = 2133.3 -> 2150
    assert sizer.r_flt_window(8e-12, growth) == (2150, 750)
    assert sizer.r_flt_kick(8e-12) > sizer.r_flt_loop(8e-12)
    # 27 pF: kick-back 735.6, loop 750 x 10^((1.03 - 23.9 log10(29 / 30)) / 36.6) = 818.1 -> 850
    assert sizer.r_flt_loop(27e-12) == pytest.approx(818.1, abs=0.1)
    assert sizer.r_flt_window(27e-12, growth) == (850, 750)
    # 31 pF: loop 751.9 -> 800, still closed
    assert sizer.r_flt_window(31e-12, growth) == (800, 750)
    # 32 pF: loop 737.4 and kick-back 1.6 x 2 / 34 / 150 uA = 627.5 -> 750, open
    assert sizer.r_flt_kick(32e-12) == pytest.approx(627.45, abs=0.01)
    assert sizer.r_flt_window(32e-12, growth) == (750, 750)


def test_tightest_upper_bound_wins():
    growth = sizer.corner_growth()
    # at 10 pF the Nyquist bound (792.94) lies under the settling (2207.2) and 109 kHz (1857.95) bounds
    assert sizer.r_flt_nyquist() < sizer.r_flt_limit(10e-12) / growth
    assert sizer.r_flt_window(10e-12, growth)[1] == 750
    # 60 pF: step = 3.2 / 62 = 0.051613 V, N_TC = ln(264.26) = 5.57695,
    # limit = 250 ns / (5.57695 x 62 pF) = 723.0 Ohm, / 1.30747 = 553.0, under the Nyquist bound -> 550
    settle_60 = sizer.r_flt_limit(60e-12) / growth
    assert settle_60 == pytest.approx(553.0, abs=0.5)
    assert sizer.r_flt_window(60e-12, growth)[1] == 550


def test_chosen_values():
    # 31 pF needs 800 Ohm for the loop, above 750, so 32 pF is the first with a window
    c_flt, r_flt = sizer.choose_filter(sizer.corner_growth())
    assert c_flt == pytest.approx(32e-12, rel=1e-12)
    assert r_flt == 750

    # 32 pF: N_TC = ln(0.0941176 / 195.3125e-6) = 6.17770, limit 250 ns / (6.17770 x 34 pF) = 1190.24 Ohm,
    # 1190.24 / 750 - 1 = 58.70 %
    figures = sizer.design()
    assert figures["c_flt_pf"] == pytest.approx(32)
    assert figures["r_flt_ohm"] == 750
    assert figures["n_tc"] == pytest.approx(6.17770, abs=1e-4)
    assert figures["r_flt_limit_ohm"] == pytest.approx(1190.24, abs=0.05)
    assert figures["r_flt_nyquist_ohm"] == pytest.approx(792.94, abs=0.05)
    assert figures["r_flt_loop_ohm"] == pytest.approx(737.41, abs=0.05)
    assert figures["margin_pct"] == pytest.approx(58.70, abs=0.02)


def test_printout():
    done = subprocess.run([sys.executable, "-m", "furdrv.sizer"], capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(figures) == ["lsb_uv", "c_flt_pf", "step_v", "n_tc", "r_flt_limit_ohm", "growth", "r_flt_thd_ohm",
                             "r_flt_nyquist_ohm", "r_flt_kick_ohm", "r_flt_loop_ohm", "r_flt_ohm", "margin_pct"]
    assert float(figures["lsb_uv"]) == pytest.approx(390.625, rel=1e-5)
    assert float(figures["n_tc"]) == pytest.approx(6.17770, abs=1e-4)
    assert float(figures["r_flt_nyquist_ohm"]) == pytest.approx(792.94, abs=0.05)
    assert float(figures["r_flt_ohm"]) == 750


@pytest.mark.parametrize("call", [
    lambda: sizer.returned_step(-8e-12),
    lambda: sizer.returned_step(0.0),
    lambda: sizer.returned_step(8e-12, c_dac=0.0),
    lambda: sizer.r_flt_limit(8e-12, t_window=0.0),
    lambda: sizer.r_flt_limit(float("nan")),
    lambda: sizer.time_constants(100e-6, TARGET),
    lambda: sizer.r_flt_thd(slope=0.0),
    lambda: sizer.r_flt_thd(target=float("nan")),
    lambda: sizer.r_flt_nyquist(target=float("nan")),
    lambda: sizer.r_flt_nyquist(target="-81"),
    lambda: sizer.r_flt_nyquist(target=None),
    lambda: sizer.r_flt_loop(-32e-12),
    lambda: sizer.r_flt_loop(32e-12, target=float("inf")),
    lambda: sizer.r_flt_loop(32e-12, target="61"),
    lambda: sizer.r_flt_kick(8e-12, current=-1e-6),
    lambda: sizer.r_flt_window(8e-12, growth=0.0),
    lambda: sizer.choose_filter(1.3, largest_pf=31),
])
def test_bad_input_raises(call):
    with pytest.raises(ValueError):
        call()
