# C_F after the pair grew

The input pair grew from 600/0.5 to 1008/0.85 um for trim yield (see the note on trim yield and the untrimmed offset), and the filter moved to 750 Ohm with 32 pF a side (see the note on THD near Nyquist). Each change held the differential loop's 60 deg on its own. Together, with C_F still at 1 pF, the differential margin at the crossing ss_hot_rc_low was 55.03 deg (`signoff sim signoff/crossings.toml stb_dm stb_cm --corner ss_hot_rc_low,ff_hot,ff_cold_rc_high,sf,fs --samples 0 -j 2`, extracted core), and 64.47 deg at fast_cold.

## Cause

The summing nodes VIN and VIP carry the pair's gate, about 2.86 times the old pair's area, against R_IN parallel to R_F (2.5 kOhm). Without enough C_F across R_F, the feedback factor falls with a pole near the loop's crossover. C_F cancels that pole when R_F C_F equals (R_IN || R_F)(C_F + C_IN), which for R_IN = R_F means C_F = C_IN. C_F had been sized a little above the old pair's 0.70 pF.

## Fix

C_F is now 2.74 pF (cap_mim_m3_1 of 37 by 37 um a side). At ss_hot_rc_low on copies of the project, 2 pF (31.5 um) gave 62.97 deg and 2.74 pF gave 67.46 deg (`signoff sim signoff/crossings.toml stb_dm --corner ss_hot_rc_low --samples 0 -j 1`, extracted core). At the four corners pm_differential reads 80.74, 94.58, 83.07 and 79.39 deg at tt, slow_cold, slow_hot and fast_cold, and at least 67.46 deg at ss_hot_rc_low, ff_hot and fs (`signoff sim signoff/furdrv.toml stb_dm --corner tt,slow_cold,slow_hot,fast_cold -j 2` and the crossings run above).

The larger C_F puts the signal path's pole at 1/(2 pi R_F C_F), about 11.6 MHz, which costs 0.09 % of gain at 484 kHz and lowers the noise bandwidth of the feedback network; the model's closed-loop bandwidth reads 10.6 MHz at tt instead of 22.2 MHz. The function row reads 0.200 % at tt and at most 0.335 % at slow_hot (`signoff sim signoff/furdrv.toml function --corner tt,slow_cold,slow_hot,fast_cold -j 2`).
