# Differential loop crossing at 130 MHz

Middlebrook's loop gain of the first cut crossed unity at 130 MHz instead of about 30 MHz, with the phase rising again above 10 MHz. Two zeros caused it. C_F was 2 pF, but the summing node carries only 0.70 pF of pair gate (C_gg of xm_inp in weak inversion) plus wiring, so the feedback factor rose from 1/2 towards 0.8 above the R_F C_F corner. The nulling resistor was 1.28 kOhm against 1/gm2 of about 390 Ohm, which put a left-half-plane zero at 45 MHz.

C_F is now 0.75 pF, equal to the summing-node capacitance, and R_Z is 450 Ohm, which moves the Miller zero near the output pole. The loop gain then falls at 20 dB a decade to a 29 MHz crossover at tt, and the closed-loop response has no peaking (3 dB at 21 MHz).

On the extracted core the differential margin fell by 3.3 to 3.8 deg, and the crossing ss_hot_rc_low (ss, 1.7 V, 85 C, res and cap low) read 59.79 deg against 60 (`signoff run signoff/crossings.toml`). The extraction puts 77 fF on each summing node where the schematic estimated 30 fF, so 0.75 pF of C_F now sat below the node's capacitance and beta fell ahead of the crossover. In `signoff sim` runs at that crossing on the extracted core, C_F of 0.65, 0.75, 0.85 and 1.0 pF gave 58.6, 59.8, 60.9 and 62.2 deg. C_F is now 1 pF, which keeps 69.8 to 77.8 deg at the four corners on the extracted core and moves the common-mode margin by 0.1 deg at most.
