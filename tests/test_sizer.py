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


def test_chosen_values():
    # 7 pF returns 1.6 x 2 / 9 = 0.356 V, above 1.6 / 5 = 0.32 V; 8 pF returns exactly 0.32 V
    assert sizer.choose_c_flt() == pytest.approx(8e-12, rel=1e-12)

    # 3377.7 / 1.307465 = 2583.4 Ohm, so 2500 Ohm on the 100 Ohm grid
    assert sizer.choose_r_flt(3377.7, 1.307465) == 2500

    # 3377.7 / 2500 - 1 = 35.11 %
    figures = sizer.design()
    assert figures["c_flt_pf"] == pytest.approx(8)
    assert figures["r_flt_ohm"] == 2500
    assert figures["margin_pct"] == pytest.approx(35.11, abs=0.02)


def test_step_share_is_a_parameter():
    # a third of full scale needs C_FLT >= 2 C_DAC = 4 pF
    assert sizer.choose_c_flt(share=1 / 3) == pytest.approx(4e-12, rel=1e-12)


def test_printout():
    done = subprocess.run([sys.executable, "-m", "furdrv.sizer"], capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(figures) == ["lsb_uv", "step_v", "n_tc", "r_flt_limit_ohm", "growth", "c_flt_pf", "r_flt_ohm", "margin_pct"]
    assert float(figures["lsb_uv"]) == pytest.approx(390.625, rel=1e-5)
    assert float(figures["n_tc"]) == pytest.approx(7.40148, abs=1e-4)
    assert float(figures["r_flt_ohm"]) == 2500


@pytest.mark.parametrize("call", [
    lambda: sizer.returned_step(-8e-12),
    lambda: sizer.returned_step(0.0),
    lambda: sizer.returned_step(8e-12, c_dac=0.0),
    lambda: sizer.r_flt_limit(8e-12, t_window=0.0),
    lambda: sizer.r_flt_limit(float("nan")),
    lambda: sizer.time_constants(100e-6, TARGET),
    lambda: sizer.choose_r_flt(50.0, 1.3),
    lambda: sizer.choose_c_flt(share=0.0),
])
def test_bad_input_raises(call):
    with pytest.raises(ValueError):
        call()
