# Trim step over the corners

Once the locked limits judged the trim DAC's range and step at every corner, the step missed at slow_cold: 252.25 uV against 250 uV on the cells' extractions, with a reach of 7.94 mV (`signoff sim signoff/furdrv.toml trim --corner slow_cold --samples 0`, before the change). The crossing ff_hot read 259.35 uV and ss_hot_rc_low 223.04 uV with a reach of 7.02 mV (`signoff sim signoff/crossings.toml trim`, same netlists).

## Cause

One code moves one unit current I_U from one folding node to the other, which is 4 I_U / gm1 at INP and INN. The units were PMOS of 0.5/12.6 um on VBP, so I_U was a fixed fraction of the 10/1 um reference's current, and gm1 is the pair's current times its gm/ID. Scratch operating points of the schematic at mid-scale, with the step taken as the mean over the 63 codes:

| case | step (uV) | I_U / I_ref (x 1e-3) | gm/ID of the pair (1/V) |
|---|---|---|---|
| tt | 241.6 | 8.917 | 15.83 |
| slow_cold | 251.4 | 10.664 | 18.41 |
| slow_hot | 222.8 | 7.665 | 14.86 |
| fast_cold | 223.8 | 9.547 | 18.11 |
| ff_hot | 259.7 | 8.824 | 14.53 |
| ss_hot_rc_low | 222.5 | 7.665 | 14.86 |
| ff_cold_rc_high | 224.1 | 9.547 | 18.11 |
| sf | 226.0 | 8.465 | 16.06 |
| fs | 259.1 | 9.383 | 15.56 |

4 I_U / gm1 gives every step within 0.6 %, and the pair's tail stayed within 18.55 to 18.94 reference units, so the spread is I_U / I_ref against gm/ID. The gm/ID of the pair changes by a factor of about 1.25 between -40 and 85 C. The narrow, long unit carries more current than W/L predicts, by an amount that rises at low temperature, and at tt that happened to follow gm/ID. The kit shifts each W and L bin of a device on its own at the process corners, though, so at ss the ratio overshoots the temperature change and at ff it falls short, and the skewed processes move it by 7 % either way. A reach of 7 mV in 31.5 codes and a step of at most 250 uV leave a window of 1.125 between the least and the largest step, against 1.17 over the corners and crossings.

## Attempts

1. The unit alone. A scan of single PMOS units on VBP (regular, lvt and hvt, W from 0.42 to 10 um, L from 0.35 to 20 um, scratch operating points at the four corners and five crossings) found none under a ratio of 1.13 between the largest and the least step; the best, 0.7/4 um, gave 1.135. Units on a diode of their own did better only between two neighbouring narrow bins (1.09), which fits the kit's bin shifts rather than the pair, so it was not kept.
2. A reference that follows gm1. The step becomes a voltage if the unit current is a copy of the pair's gm times a fixed voltage: a scaled replica of the input pair takes two taps of a resistor divider on VOCM across its gates, and a mirror load keeps the difference of its drain currents. In the first cut the 1/20 mirror and the 8 reference cells were multi-finger devices in the schematic, and the spread was 1.149, because ngspice bins a multi-finger device by its total width, so neither copied its sub-units. Written as separate instances, as the extraction gives them, the spread fell to 1.038.
3. The replica's length and size. At the pair's own L of 0.85 um the spread was 1.05 to 1.07 over the corners and crossings; at L = 2 um and the pair's current per square it is 1.017 to 1.022. The copy's mismatch moves each die's step: 2.62 % one sigma with a tail of two PMOS units (60 fixed-seed samples at tt, scratch operating points on the schematic), 1.75 % with four units, 16 reference cells and two of 22 mirror sub-units, which is kept.

## The change

The trim reference sits in `furdrv_bias`. A divider of 43 units of 22.5 kOhm from VOCM puts tap_high and tap_low 41.9 mV apart about 0.71 V. The replica pair (pfet_01v8_lvt, 531.2/2 um a device) runs on four PMOS units of the tail's kind, 2/9 of the input pair's tail, at the pair's current per square. A mirror of 2/8 um NMOS sub-units keeps the difference of its drain currents, about 15 uA at tt, and a tenth of it flows out of 16 copies of the DAC's unit cell, whose gate VBT replaces VBP on the DAC's units. ENA low pulls VBT to VDD and opens the divider at its foot. The layout is in the note on the trim reference's layout.

On the cells' extractions (`signoff sim signoff/furdrv.toml trim --corner tt,slow_cold,slow_hot,fast_cold --samples 0`) the step reads 237.78, 234.20, 238.07 and 234.47 uV and the reach 7.486, 7.372, 7.496 and 7.381 mV at tt, slow_cold, slow_hot and fast_cold. At the crossings (`signoff sim signoff/crossings.toml trim`) the step reads 236.87, 237.58, 234.92, 238.13 and 236.68 uV and the reach 7.458, 7.481, 7.395, 7.497 and 7.452 mV at ff_hot, ss_hot_rc_low, ff_cold_rc_high, sf and fs. With the code held, the nominal run's offset moves by less than 2 uV between -40 and 85 C. On the 30 fixed-seed samples at tt (`signoff sim signoff/furdrv.toml trim --corner tt --samples 30`) the worst trimmed offset reads 113.2 uV, 152.0 and 144.1 uV with the code held at -40 and 85 C, and the untrimmed sigma 1436 uV. The VBP capacitor of the next section adds a device, which shifts the fixed-seed mismatch draws of the devices after it: the same run then read 118.6 uV, 144.6 and 135.3 uV, and 1580 uV (2026-12-25). The listed misses did not move by a tenth: thd_nyquist reads -74.71 dBc at slow_cold and -78.08 dBc at slow_hot (`signoff sim signoff/furdrv.toml thd_nyquist`), model_early_100ns 164.3 % at fast_cold (`signoff sim signoff/furdrv.toml model`). The supply current rises by the replica's 44 uA to 1.216 mA at tt (schematic). The project row offset_untrimmed_sigma follows the reach at tt down to 1870 uV.

## What else moved

In the sign-off run of `.ci/run` (2026-12-24, every cell extracted) the supply current reads 1.216 mA at tt (1.171 before). The wake-up takes 2.54, 3.09, 2.80 and 2.24 us at tt, slow_cold, slow_hot and fast_cold (1.76 to 1.93 us before), because VBT starts at VDD and the 1.6 uA from xmn_co charges the gates of the 63 units and the 16 reference cells. Without more, the common-mode margin fell by 1.1 to 1.4 deg at every corner and crossing, to 58.77, 64.13, 60.72 and 56.42 deg at the corners and 53.67 deg at ss_hot_rc_low, below the design review's 55 deg (that run). The units' gates, about 400 um2, had loaded VBP. A scratch copy with a 25.2/12.6 um PMOS capacitor from VBP to VDD gave the margin back on the schematic (63.14 deg at tt and 60.90 at fast_cold, against 62.50 and 60.19 without it and 63.09 and 60.82 before the change, `signoff sim signoff/furdrv.toml stb_cm --schematic`). Drawn at 318 um2 in the bias cell it gave 54.89 deg at ss_hot_rc_low on the extractions; at the units' 397 um2 (xmp_vbpcap, 25.2/15.75 um) it gives 55.12 deg there, 59.06 deg at ff_hot and 57.82 deg at fast_cold (`signoff sim signoff/crossings.toml stb_cm` and `signoff sim signoff/furdrv.toml stb_cm`), against 55.01, 58.98 and 57.66 deg before the change.

## The bench's run time

Every operating point of the extracted cells fails direct Newton iteration and dynamic gmin stepping and is found by true gmin stepping, 9 to 27 s each depending on the machine's load. Newton's method also fails from a converged point: a DC sweep of the input by 0.1 mV, or of the code, fell back to gmin stepping at every point, on the schematic as on the extraction and before the trim reference was added, and neither a larger gmin, reltol at 1e-3 nor the bias or CMC held by sources changed that (scratch decks). We did not find the cause.

With the first sweep of all 64 codes at each corner and crossing, CI took 8341 s on this machine, past the 7200 s in which CI must finish. The bench now loads KLU, which halved the time of a point in a scratch run with the same result to 1e-11 V, and solves no code twice. We tried ngspice's transient op in place of its gmin stepping: three points of a tt mismatch sample took 3372 iterations against 7219, and their outputs agree within 1.4 nV (scratch run). But the ramp fails at some points after minutes: three times in the nominal run at ff_cold_rc_high, once at ff_hot, and once in each of 6 of the first 16 tt mismatch samples (CI run of 2026-12-25 at the commit that tried it, with gmin stepping kept for the rest of a run after the first failure). A failed sample took 7 to 10 minutes against 2 to 3, so the bench went back to ngspice's default order. Where both found a point, they agree within 0.4 uV input-referred on a step (237.22 against 236.87 uV at ff_hot). A nominal run measures each kind of step between adjacent codes once, at the carry into each bit, and both ends, about 20 points with the search. `make trim-sweep` sweeps all 64 codes at every corner and crossing (table in `doc/trim-sweep.md`).
