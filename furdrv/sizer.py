"""Kick-back filter sizer after Kim et al., "A CMOS Analog Front-End for Driving a High-Speed
SAR ADC in Low-Power Ultrasound Imaging Systems", Section II, equations 3 to 6.

We size for the worst step the CDAC can return, a full-scale one, in place of the paper's
sine-slope step. Settling sets only the largest R_FLT. Four more bounds come from our transistor
runs: the sampled THD at 109 kHz and near Nyquist grows with R_FLT, because the tracking current of
the sampling switches' channel charge drops across it, the kick-back current V_step / R_FLT takes
the output driver towards weak inversion, and the differential loop loses phase margin as R_FLT and
C_FLT shrink. C_FLT is the smallest whole picofarad that leaves a window between them.

C_FLT is the capacitance that one side presents to the differential kick-back, so a capacitor
across the pair counts twice.
"""

import math

FULL_SCALE = 1.6  # V, differential
BITS = 12
C_DAC = 2e-12  # F per side
T_WINDOW = 250e-9  # s, sampling window
R_GRID = 50.0  # Ohm, fine enough for an R_FLT under 1 kOhm

# THD at the sampled output against R_FLT, thd bench at tt with C_FLT = 8 pF: -81.20 dBc at 2.5 kOhm,
# -83.64 at 2.0 and -84.85 at 1.77 kOhm (scratch signoff sim runs, in the design note on the THD stretch),
# so THD moves as 25.6 log10(R_FLT)
THD_REFERENCE = -81.2  # dBc
R_REFERENCE = 2500.0  # Ohm
THD_SLOPE = 25.6  # dB per decade of R_FLT
THD_TARGET = -84.0  # dBc, the stretch row
THD_MARGIN = 0.5  # dB

# THD near Nyquist (31 periods in 64 samples) against R_FLT, thd_nyquist bench at tt on the extracted core:
# -71.65 dBc at 1827 Ohm with C_FLT = 10 pF, -77.64 at 1027 and -83.90 at 628 Ohm with 26 pF (signoff sim
# runs, in the design note on THD near Nyquist; R_FLT from an operating point of the resistor alone).
# The least-squares line through the three gives -78.35 dBc at 1 kOhm and 26.3 dB a decade. The margin
# covers the corners, up to 0.33 dB above tt at 1.8 kOhm, and the fit's scatter of 0.4 dB. At slow_hot and
# slow_cold the bench switch's own on-resistance adds distortion that no R_FLT removes.
NYQUIST_REFERENCE = -78.35  # dBc
NYQUIST_R_REFERENCE = 1000.0  # Ohm
NYQUIST_SLOPE = 26.3  # dB per decade of R_FLT
NYQUIST_TARGET = -80.0  # dBc, the project's row
NYQUIST_MARGIN = 1.0  # dB

# differential loop margin against R_FLT and C_FLT, stb_dm at the crossing ss_hot_rc_low (ss, 1.7 V, 85 C,
# res and cap low) on the extracted core: 56.80 deg at 750 Ohm and 20 pF, 59.62 at 27, 59.97 at 28, 61.90
# at 34 and 63.51 at 40 pF, 61.87 at 850 Ohm and 28 pF, 59.51 at 650 Ohm and 34 pF (signoff sim runs, in
# the design note on THD near Nyquist). A least-squares plane in log R_FLT and log (C_FLT + C_DAC) fits
# all seven within 0.09 deg.
LOOP_REFERENCE = 59.97  # deg
LOOP_R_REFERENCE = 750.0  # Ohm
LOOP_C_REFERENCE = 30e-12  # F, C_FLT + C_DAC
LOOP_SLOPE_R = 36.6  # deg per decade of R_FLT
LOOP_SLOPE_C = 23.9  # deg per decade of C_FLT + C_DAC
LOOP_TARGET = 60.0  # deg, the specification's row
LOOP_MARGIN = 1.0  # deg

# largest kick-back current through R_FLT for which the driver keeps 0.15 V of overdrive at fast_cold:
# 161 mV at 128 uA and 149.9 mV at 160 uA in the same runs
KICK_CURRENT = 150e-6  # A

# kit corners of R_FLT x (C_FLT + C_DAC)
SHEET_NOMINAL = 325.0  # Ohm/sq, res_high_po
SHEET_HIGH = 370.0
MIM_NOMINAL = 2.00  # fF/um2, cap_mim_m3_1
MIM_HIGH = 2.23
HOT = 0.03  # more resistance at 85 C


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive finite number, got {value!r}")


def lsb(full_scale=FULL_SCALE, bits=BITS):
    _positive(full_scale=full_scale, bits=bits)
    return full_scale / 2**bits


def returned_step(c_flt, c_dac=C_DAC, full_scale=FULL_SCALE):
    """Equation 3: the returned step after charge sharing with C_FLT."""
    _positive(c_flt=c_flt, c_dac=c_dac, full_scale=full_scale)
    return full_scale * c_dac / (c_dac + c_flt)


def time_constants(step, target):
    """Equation 5: time constants to decay from the step to the target."""
    _positive(step=step, target=target)
    if step <= target:
        raise ValueError(f"step {step} V is already within the target {target} V")
    return math.log(step / target)


def r_flt_limit(c_flt, c_dac=C_DAC, t_window=T_WINDOW, full_scale=FULL_SCALE, bits=BITS):
    """Equations 4 and 6: the largest R_FLT that settles to LSB/2 within the window."""
    _positive(t_window=t_window)
    n_tc = time_constants(returned_step(c_flt, c_dac, full_scale), lsb(full_scale, bits) / 2)
    return t_window / (n_tc * (c_flt + c_dac))


def corner_growth(sheet_nominal=SHEET_NOMINAL, sheet_high=SHEET_HIGH, mim_nominal=MIM_NOMINAL,
                  mim_high=MIM_HIGH, hot=HOT):
    """Growth of R_FLT x (C_FLT + C_DAC) at res high, cap high and 85 C."""
    _positive(sheet_nominal=sheet_nominal, sheet_high=sheet_high, mim_nominal=mim_nominal, mim_high=mim_high)
    if not (math.isfinite(hot) and hot >= 0):
        raise ValueError(f"hot must be a finite share of at least 0, got {hot!r}")
    res_high = sheet_high / sheet_nominal - 1
    cap_high = mim_high / mim_nominal - 1
    return (1 + res_high) * (1 + cap_high) * (1 + hot)


def r_flt_thd(target=THD_TARGET - THD_MARGIN, reference=THD_REFERENCE, r_reference=R_REFERENCE,
              slope=THD_SLOPE):
    """Largest R_FLT whose THD stays at the target, on a line of slope dB a decade through the reference."""
    _positive(r_reference=r_reference, slope=slope)
    for name, value in (("target", target), ("reference", reference)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"{name} must be a finite number, got {value!r}")
    return r_reference * 10 ** ((target - reference) / slope)


def r_flt_nyquist(target=NYQUIST_TARGET - NYQUIST_MARGIN):
    """Largest R_FLT whose THD near Nyquist stays at the target."""
    return r_flt_thd(target, NYQUIST_REFERENCE, NYQUIST_R_REFERENCE, NYQUIST_SLOPE)


def r_flt_kick(c_flt, c_dac=C_DAC, full_scale=FULL_SCALE, current=KICK_CURRENT):
    """Smallest R_FLT that keeps the kick-back current at the driver's limit."""
    _positive(current=current)
    return returned_step(c_flt, c_dac, full_scale) / current


def r_flt_loop(c_flt, c_dac=C_DAC, target=LOOP_TARGET + LOOP_MARGIN):
    """Smallest R_FLT that keeps the differential loop's margin at the target with this C_FLT."""
    _positive(c_flt=c_flt, c_dac=c_dac)
    if not (isinstance(target, (int, float)) and math.isfinite(target)):
        raise ValueError(f"target must be a finite number, got {target!r}")
    shortfall = target - LOOP_REFERENCE - LOOP_SLOPE_C * math.log10((c_flt + c_dac) / LOOP_C_REFERENCE)
    return LOOP_R_REFERENCE * 10 ** (shortfall / LOOP_SLOPE_R)


def r_flt_window(c_flt, growth, grid=R_GRID, c_dac=C_DAC):
    """Grid values (lowest, highest) that R_FLT may take with this C_FLT; lowest > highest when none."""
    _positive(growth=growth, grid=grid)
    # The tolerance keeps a bound that falls on the grid from moving a step on rounding.
    upper = min(r_flt_limit(c_flt, c_dac) / growth, r_flt_thd(), r_flt_nyquist())
    highest = math.floor(upper / grid * (1 + 1e-12)) * grid
    lower = max(r_flt_kick(c_flt, c_dac), r_flt_loop(c_flt, c_dac))
    lowest = math.ceil(lower / grid * (1 - 1e-12)) * grid
    return lowest, highest


def choose_filter(growth, grid=R_GRID, c_dac=C_DAC, largest_pf=100):
    """Smallest whole picofarad C_FLT with a window, and the highest R_FLT in it (least noise and current)."""
    for picofarads in range(1, largest_pf + 1):
        lowest, highest = r_flt_window(picofarads * 1e-12, growth, grid, c_dac)
        if lowest <= highest:
            return picofarads * 1e-12, highest
    raise ValueError(f"no C_FLT up to {largest_pf} pF leaves a window for R_FLT")


def margin(limit, chosen):
    _positive(limit=limit, chosen=chosen)
    return limit / chosen - 1


def design():
    growth = corner_growth()
    c_flt, r_flt = choose_filter(growth)
    step = returned_step(c_flt)
    limit = r_flt_limit(c_flt)
    return {
        "lsb_uv": lsb() * 1e6,
        "c_flt_pf": c_flt * 1e12,
        "step_v": step,
        "n_tc": time_constants(step, lsb() / 2),
        "r_flt_limit_ohm": limit,
        "growth": growth,
        "r_flt_thd_ohm": r_flt_thd(),
        "r_flt_nyquist_ohm": r_flt_nyquist(),
        "r_flt_kick_ohm": r_flt_kick(c_flt),
        "r_flt_loop_ohm": r_flt_loop(c_flt),
        "r_flt_ohm": r_flt,
        "margin_pct": margin(limit, r_flt) * 100,
    }


def main():
    for name, value in design().items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
