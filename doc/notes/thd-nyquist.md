# THD near Nyquist and the kick-back filter

The kick-back filter is now R_FLT of 750 Ohm per side (res_high_po, w = 2.85 um, l = 5.33 um) with 16 units of cap_mim_m3_1 (w = l = 22.21 um) across the pair and none to VSS. A capacitor across the pair counts twice for a differential signal, so each side sees 32 pF against the CDAC's kick-back and against the switches' tracking current, while the common-mode loop sees only R_FLT and the CDAC. The filter takes 16 MIM units, against 20 for the filter it replaces (R_FLT of 1.8 kOhm with 10 pF per side to VSS).

Near Nyquist the THD at the sampled output improved by 9.1 dB at tt and 9.4 dB at fast_cold, to -80.75 dBc at both, which meets the -80 dBc row. At slow_hot (-78.20 dBc) and slow_cold (-74.55 dBc) it does not, and slow_cold also misses the specification's -76 dBc. There the distortion arises across the bench CDAC's sampling switch, which the filter cannot reach (see "Where the rest comes from").

## The distortion

With 31 periods in 64 samples at 1 MS/s (484 kHz) the old filter gave these figures (`signoff sim signoff/furdrv.toml thd_nyquist --corner tt,slow_cold,slow_hot,fast_cold -j 2`, extracted core):

| corner | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| thd_nyquist (dBc) | -71.65 | -72.09 | -71.52 | -71.32 |

The sampling switches' channel charge follows the signal, and the current that charges it while the CDAC tracks flows through R_FLT. At 484 kHz C_FLT is tens of kOhm, so the error voltage is R_FLT times that current, and the current grows with frequency. R_FLT is the lever, as it was for THD at 109 kHz (see the note on the THD stretch). The bench CDAC and its transmission gates are not changed, because they stand for the ADC's switch.

We ran the thd_nyquist bench at tt on the extracted core with two smaller resistors on copies of the project:

| R_FLT (operating point) | C_FLT per side | thd_nyquist at tt (dBc) |
|---|---|---|
| 1827 Ohm (l = 14.78 um) | 10 pF | -71.65 |
| 1027 Ohm (l = 7.761 um) | 26 pF | -77.64 |
| 628 Ohm (l = 4.253 um) | 26 pF | -83.90 |

The resistances come from an operating point of the resistor alone at tt, which gives 143 Ohm of heads and 113.9 Ohm per um of length (the heads are about 28 Ohm more than the old filter's comment assumed). A least-squares line gives -78.35 dBc at 1 kOhm and 26.3 dB a decade of R_FLT, within 0.4 dB of each run. C_FLT hardly enters, because its impedance at 484 kHz is more than ten times R_FLT. The sizer's new bound takes that line with -80 dBc and 1 dB of margin for the corners and the fit, which allows at most 793 Ohm.

## The loops

A lower R_FLT lets the output see more of C_FLT near the crossovers. The differential loop depends only on the capacitance a side presents to a differential signal, and the common-mode loop only on what is tied to VSS. We measured both with stb_dm and stb_cm at the crossing ss_hot_rc_low (ss, 1.7 V, 85 C, res and cap low), where both margins are least (`signoff sim signoff/crossings.toml stb_dm stb_cm --corner ss_hot_rc_low -j 2` with each filter, extracted core):

| R_FLT | to VSS, per side | across the pair | C_FLT per side, differential | pm_differential (deg) | pm_common_mode (deg) |
|---|---|---|---|---|---|
| 1.8 kOhm | 10 pF | none | 10 pF | 62.18 | 50.74 |
| 750 Ohm | 20 pF | none | 20 pF | 56.80 | 42.62 |
| 750 Ohm | 27 pF | none | 27 pF | 59.62 | 42.04 |
| 750 Ohm | 4 pF | 12 pF | 28 pF | 59.97 | 49.96 |
| 750 Ohm | 4 pF | 15 pF | 34 pF | 61.90 | 49.96 |
| 750 Ohm | 4 pF | 18 pF | 40 pF | 63.51 | 49.96 |
| 850 Ohm | 4 pF | 12 pF | 28 pF | 61.87 | 50.13 |
| 650 Ohm | 4 pF | 15 pF | 34 pF | 59.51 | 49.79 |
| 750 Ohm | 2 pF | 16 pF | 34 pF | 61.90 | 52.15 |
| 750 Ohm | 6 pF | 14 pF | 34 pF | 61.90 | 48.18 |
| 750 Ohm | none | 16 pF | 32 pF | 61.30 | 54.77 |

The first row is the `signoff run signoff/crossings.toml` of 2026-12-23, and the last is the final filter (attempt 3 below). Equal differential capacitance gives equal differential margin however it is split, and the common-mode margin falls by 1 to 1.3 deg for each pF to VSS. Unlike a plain capacitive load, more C_FLT helps the differential loop here. We read this as the filter's zero at 1/(2 pi R_FLT (C_FLT + C_DAC)) moving further below the 13 MHz crossover, so that the load looks like R_FLT there. A least-squares plane through the seven differential runs at 650 to 850 Ohm gives 59.97 deg at 750 Ohm and C_FLT + C_DAC = 30 pF, 36.6 deg a decade of R_FLT and 23.9 deg a decade of C_FLT + C_DAC, within 0.09 deg of each run. The sizer takes that plane with 60 deg and 1 deg of margin as a lower bound on R_FLT.

## Sizer

`make sizer` now bounds R_FLT five ways. With a 50 Ohm grid the smallest C_FLT that leaves a window is 32 pF, and R_FLT is 750 Ohm:

| bound | R_FLT |
|---|---|
| settling to LSB/2, after the slow corner's growth of 1.307 (N_TC = 6.18) | at most 910 Ohm |
| THD at 109 kHz | at most 1858 Ohm |
| THD near Nyquist | at most 793 Ohm |
| kick-back current of 150 uA (V_step = 94.1 mV) | at least 627 Ohm |
| differential loop margin at ss_hot_rc_low | at least 737 Ohm |

At 31 pF the loop asks for 752 Ohm, which rounds to 800 and closes the window.

## Attempts

Each attempt was checked with stb_dm and stb_cm at the four corners and at ss_hot_rc_low, and with the margins bench at the four corners (`signoff sim signoff/furdrv.toml margins --schematic --corner tt,slow_cold,slow_hot,fast_cold -j 2`). The third also ran every bench that the filter can move.

| attempt | filter | thd_nyquist tt / worst (dBc) | pm_differential worst corner / ss_hot_rc_low (deg) | pm_common_mode worst corner / ss_hot_rc_low (deg) | least driver overdrive | result |
|---|---|---|---|---|---|---|
| 1 | 750 Ohm, 27 pF per side to VSS (54 units) | not run | 68.16 (fast_cold) / 59.62 | 48.82 (fast_cold) / 42.04 | 170.8 mV (fast_cold) | both loop rows missed at ss_hot_rc_low |
| 2 | 750 Ohm, 2 pF per side to VSS and 15 pF across (19 units) | not run | 69.47 (fast_cold) / 61.30 | 54.86 (fast_cold) / 52.15 | not run | common-mode margin under the review's 55 deg at fast_cold |
| 3 | 750 Ohm, 16 pF across (16 units) | -80.75 / -74.55 (slow_cold) | 69.47 (fast_cold) / 61.30 | 57.28 (fast_cold) / 54.77 | 173.2 mV (fast_cold) | -80 dBc met at tt and fast_cold, missed at slow_hot and slow_cold; -76 dBc missed at slow_cold |

Attempt 1 was the first sizer's choice, with three bounds and the new one near Nyquist. Its common-mode margin fell by 5 to 9 deg at every corner and crossing, to 42.04 deg at ss_hot_rc_low against 45, and the differential loop read 59.62 deg there against 60. Its THD was not run, because the crossing's rows already failed. Attempt 2 moved most of C_FLT across the pair and added the loop bound to the sizer. Its common-mode margin at fast_cold, 54.86 deg, fell below both the old filter's 55.70 and the design review's 55 deg. Attempt 3 has no capacitor to VSS at all. Its differential figures equal those of attempt 2, and its common-mode margin is above the old filter's at every corner and crossing.

## Checks of attempt 3

Attempt 3 at the four corners, on the extracted core unless marked:

| figure | limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| thd_nyquist (dBc) | at most -80 (-76) | -80.75 | -74.55 | -78.20 | -80.75 |
| thd at 109 kHz (dBc) | at most -76 (-84 stretch) | -98.20 | -88.08 | -95.30 | -95.71 |
| settling error at 250 ns (uV) | at most 390 | 0.03 | 9.72 | 0.84 | 0.09 |
| noise (uV rms) | at most 150 | 104.03 | 89.20 | 104.03 | 101.01 |
| pm_differential (deg) | at least 60 | 70.00 | 78.23 | 71.00 | 69.47 |
| pm_common_mode (deg) | at least 45 (55 review) | 58.32 | 61.31 | 59.07 | 57.28 |
| gain error (%) | at most 0.5 | 0.141 | 0.206 | 0.232 | 0.082 |
| start-up common-mode error (mV) | at most 10 | 0.57 | 0.10 | 0.44 | 0.64 |
| least first-stage margin, schematic (mV) | at least 100 | 130.9 | 132.9 | 125.1 | 111.0 |
| driver overdrive VON, schematic (mV) | at least 150 | 243.96 | 204.45 | 310.58 | 173.22 |
| supply current (mA) | at most 1.5 | 1.131 | not run | not run | not run |

The runs were `signoff sim signoff/furdrv.toml BENCH --corner tt,slow_cold,slow_hot,fast_cold -j 2` for stb_dm, stb_cm, settle, noise, startup (`--samples 0`), thd_nyquist, thd and function, the same with `--schematic` for margins, and `--corner tt` for supply. At the crossings (`signoff sim signoff/crossings.toml stb_dm stb_cm settle startup --corner ff_hot,ss_hot_rc_low,ff_cold_rc_high,sf,fs --samples 0 -j 2`) settling was at most 13.37 uV (ff_cold_rc_high), pm_differential at least 61.30 deg and pm_common_mode at least 54.77 deg (both ss_hot_rc_low), and the start-up error at most 1.00 mV (fs).

## Where the rest comes from

To find where the remaining distortion of attempt 3 arises at slow_cold, we ran its thd_nyquist deck on a copy that also samples VOP - VON and OUTP - OUTN at the same instants, and on a second copy with an ideal 100 Ohm switch in place of each transmission gate (`signoff sim signoff/furdrv.toml thd_nyquist --corner slow_cold` on each copy, extracted core):

| node | with the bench switch (dBc) | with a linear 100 Ohm switch (dBc) |
|---|---|---|
| VOP - VON, the OTA's outputs | -85.70 | -85.49 |
| OUTP - OUTN, after R_FLT | -85.03 | -85.78 |
| CP - CN, the sampled output | -74.55 | -85.77 |

R_FLT now adds less than 1 dB to the OTA's own distortion. The other 11 dB arise across the transmission gate, whose on-resistance varies with the signal (up to 104.7 Ohm near 0.94 V at slow_cold) while it carries the CDAC's tracking current. That current is C_DAC times the slope of the signal, so no filter changes it. With a linear switch the sampled output reads -85.77 dBc, which is the OTA's figure. The harmonics tell the same story: with the bench switch HD3, HD5, HD7 and HD9 read -76.6, -79.9, -86.0 and -91.5 dBc at CP - CN and -87.1, -90.2, -97.4 and -103.8 dBc at OUTP - OUTN. slow_hot shares the low supply and slow devices, and we read its -78.20 dBc as the same switch term, although it was not broken down. At 109 kHz the tracking current is 4.4 times smaller, so the thd row is not at risk.

Reaching -76 dBc at slow_cold needs a switch whose on-resistance varies less over the signal range (a bootstrapped switch or a wider transmission gate). The bench CDAC stands for the ADC's switch, so this is a question for the ADC rather than for the driver. The -76 and -80 dBc rows are missed at slow_cold, and the -80 dBc row at slow_hot, with the figures above as the best.

## With the larger pair and C_F

The input pair then grew to 1008/0.85 um for trim yield, and C_F to 2.74 pF to keep the differential margin (see the notes on trim yield and on C_F after the pair grew). The sizer's loop bound was fitted before both changes and was not refitted; with them the differential margin is 67.46 deg at ss_hot_rc_low, above the 61.30 deg that the fit describes. On the final design the model bench's rerun of the thd_nyquist deck (`signoff sim signoff/furdrv.toml model --corner tt,slow_cold,slow_hot,fast_cold -j 4`, extracted core) read -80.64, -74.60, -78.19 and -80.48 dBc at tt, slow_cold, slow_hot and fast_cold, within 0.27 dB of attempt 3.

## Caveats

The bench CDAC returns a differential step, precharged to 1.3 V and 0.5 V around the 0.9 V common mode. A CDAC that came back at another common mode would find no capacitor to share its charge with, and the whole common-mode step would drive current through R_FLT. An ADC whose switching moves the top plates' common mode would need some of C_FLT to VSS, at 1 to 1.3 deg of common-mode margin a pF (the table above).

Note that the model bench's passives deck drives OUTP alone with OUTN held, so it reads a capacitor across the pair once, not twice. With this filter it reads 16 pF for C_FLT where the differential kick-back sees 32 pF.
