# Differential loop crossing at 130 MHz

Middlebrook's loop gain of the first cut crossed unity at 130 MHz instead of about 30 MHz, with the phase rising again above 10 MHz. Two zeros caused it. C_F was 2 pF, but the summing node carries only 0.70 pF of pair gate (C_gg of xm_inp in weak inversion) plus wiring, so the feedback factor rose from 1/2 towards 0.8 above the R_F C_F corner. The nulling resistor was 1.28 kOhm against 1/gm2 of about 390 Ohm, which put a left-half-plane zero at 45 MHz.

C_F is now 0.75 pF, equal to the summing-node capacitance, and R_Z is 450 Ohm, which moves the Miller zero near the output pole. The loop gain then falls at 20 dB a decade to a 29 MHz crossover at tt, and the closed-loop response has no peaking (3 dB at 21 MHz).
