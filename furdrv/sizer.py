"""Kick-back filter sizer after Kim et al., "A CMOS Analog Front-End for Driving a High-Speed
SAR ADC in Low-Power Ultrasound Imaging Systems", Section II, equations 3 to 6.

We size for the worst step the CDAC can return, a full-scale one, in place of the paper's
sine-slope step.
"""

import math

FULL_SCALE = 1.6  # V, differential
BITS = 12
C_DAC = 2e-12  # F per side
T_WINDOW = 250e-9  # s, sampling window
STEP_SHARE = 1 / 5  # largest returned step, as a share of full scale
R_GRID = 100.0  # Ohm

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


def choose_c_flt(c_dac=C_DAC, share=STEP_SHARE, full_scale=FULL_SCALE, largest_pf=1000):
    """Smallest whole picofarad C_FLT whose returned step is at most share x full scale."""
    _positive(share=share)
    if share >= 1:
        raise ValueError(f"share must be below 1, got {share}")
    for picofarads in range(1, largest_pf + 1):
        # The tolerance keeps an exact ratio such as 2/(2+8) from failing on rounding.
        if returned_step(picofarads * 1e-12, c_dac, full_scale) <= share * full_scale * (1 + 1e-12):
            return picofarads * 1e-12
    raise ValueError(f"no C_FLT up to {largest_pf} pF brings the step to {share} of full scale")


def choose_r_flt(limit, growth, grid=R_GRID):
    """Largest multiple of the grid that keeps R_FLT within the limit at the slow corner."""
    _positive(limit=limit, growth=growth, grid=grid)
    steps = math.floor(limit / growth / grid * (1 + 1e-12))
    if steps < 1:
        raise ValueError(f"limit {limit} Ohm over growth {growth} is below one grid step of {grid} Ohm")
    return steps * grid


def margin(limit, chosen):
    _positive(limit=limit, chosen=chosen)
    return limit / chosen - 1


def design():
    c_flt = choose_c_flt()
    step = returned_step(c_flt)
    n_tc = time_constants(step, lsb() / 2)
    limit = r_flt_limit(c_flt)
    growth = corner_growth()
    r_flt = choose_r_flt(limit, growth)
    return {
        "lsb_uv": lsb() * 1e6,
        "step_v": step,
        "n_tc": n_tc,
        "r_flt_limit_ohm": limit,
        "growth": growth,
        "c_flt_pf": c_flt * 1e12,
        "r_flt_ohm": r_flt,
        "margin_pct": margin(limit, r_flt) * 100,
    }


def main():
    for name, value in design().items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
