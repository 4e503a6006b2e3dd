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


def test_window_closed_at_8_pf_and_open_at_10():
    growth = sizer.corner_growth()
    # 8 pF: at least 2200 by the kick-back, at most min(3377.7 / 1.3075, 1858.0) = 1858 -> 1800
    assert sizer.r_flt_window(8e-12, growth) == (2200, 1800)
    # 10 pF: N_TC = ln(0.26667 / 195.3125e-6) = 7.21915, limit 250 ns / (7.21915 x 12 pF) = 2885.8 Ohm,
    # 2885.8 / 1.3075 = 2207.2; THD bounds it to 1858, the kick-back to 1777.8, so 1800 to 1800
    assert sizer.r_flt_limit(10e-12) == pytest.approx(2885.8, abs=0.1)
    assert sizer.r_flt_window(10e-12, growth) == (1800, 1800)


def test_tighter_of_the_two_upper_bounds_wins():
    # at 20 pF the settling bound falls below the THD bound, at 10 pF the THD bound is the lower
    growth = sizer.corner_growth()
    settle_20 = sizer.r_flt_limit(20e-12) / growth
    assert settle_20 < sizer.r_flt_thd()
    assert sizer.r_flt_window(20e-12, growth)[1] == math.floor(settle_20 / 100) * 100
    assert sizer.r_flt_limit(10e-12) / growth > sizer.r_flt_thd()
    assert sizer.r_flt_window(10e-12, growth)[1] == 1800


def test_chosen_values():
    # 9 pF needs 1.6 x 2 / 11 / 150 uA = 1939 -> 2000 Ohm, above 1800, so 10 pF is the first with a window
    c_flt, r_flt = sizer.choose_filter(sizer.corner_growth())
    assert c_flt == pytest.approx(10e-12, rel=1e-12)
    assert r_flt == 1800

    # 2885.8 / 1800 - 1 = 60.32 %
    figures = sizer.design()
    assert figures["c_flt_pf"] == pytest.approx(10)
    assert figures["r_flt_ohm"] == 1800
    assert figures["margin_pct"] == pytest.approx(60.32, abs=0.02)


def test_printout():
    done = subprocess.run([sys.executable, "-m", "furdrv.sizer"], capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(figures) == ["lsb_uv", "c_flt_pf", "step_v", "n_tc", "r_flt_limit_ohm", "growth", "r_flt_thd_ohm",
                             "r_flt_kick_ohm", "r_flt_ohm", "margin_pct"]
    assert float(figures["lsb_uv"]) == pytest.approx(390.625, rel=1e-5)
    assert float(figures["n_tc"]) == pytest.approx(7.21915, abs=1e-4)
    assert float(figures["r_flt_ohm"]) == 1800


@pytest.mark.parametrize("call", [
    lambda: sizer.returned_step(-8e-12),
    lambda: sizer.returned_step(0.0),
    lambda: sizer.returned_step(8e-12, c_dac=0.0),
    lambda: sizer.r_flt_limit(8e-12, t_window=0.0),
    lambda: sizer.r_flt_limit(float("nan")),
    lambda: sizer.time_constants(100e-6, TARGET),
    lambda: sizer.r_flt_thd(slope=0.0),
    lambda: sizer.r_flt_thd(target=float("nan")),
    lambda: sizer.r_flt_kick(8e-12, current=-1e-6),
    lambda: sizer.r_flt_window(8e-12, growth=0.0),
    lambda: sizer.choose_filter(1.3, largest_pf=8),
])
def test_bad_input_raises(call):
    with pytest.raises(ValueError):
        call()
