# Trim yield and the untrimmed offset

The trim DAC moves the input-referred offset by at most 250 uV a code, so its 63 codes reach about 7.5 mV either side of mid-scale (7.49 mV at tt since the trim reference of the note on the trim step over the corners). A die whose untrimmed offset lies beyond that cannot be trimmed to 200 uV. To keep such dies rare, the untrimmed sigma at INP and INN must stay at or below a quarter of the reach, which the project row offset_untrimmed_sigma holds at 1870 uV over the 30 fixed-seed samples at tt (1890 uV while the reach at tt was 7.61 mV). Before this change the extracted core read 2.53 mV in one draw and 3.07 mV in the draw before it (see the note on the untrimmed offset beyond the trim's reach).

## Where the spread comes from

We screened with a scratch copy of the trim deck that solves one operating point per sample at mid-scale (code 32), run by `signoff sim ... --samples 30 --corner tt --schematic`. The kit's models scale each device's threshold mismatch by 1/sqrt(W L mult), and mult enters nothing else, so a scratch netlist that gives one group's instances mult=1e12 removes that group's mismatch and leaves the rest of the draw alone. The difference from the full draw, sample by sample, is the group's share of the offset at INP and INN. The same 30 seeds gave every column below.

| group | size before (um) | share before (mV) | size after (um) | share after (mV) |
|---|---|---|---|---|
| input pair xm_inp, xm_inn | 600/0.5 | 1.61 | 1008/0.85 | 0.96 |
| CMFB sinks xm_cmp, xm_cmn | 28.8/0.5 | 1.86 | 48/1.6 | 0.65 |
| fixed sinks xm_fixp, xm_fixn | 50/2 | 0.66 | 60/2.9 | 0.43 |
| PMOS loads xm_pldp, xm_pldn | 140/2 | 0.53 | 140/2 | 0.52 |
| NMOS and PMOS cascodes | | 0.07 | | 0.04 |
| CMFB, trim DAC, tail and output stages | | below 0.02 | | below 0.02 |
| outside the core (the feedback resistors) | | 0.93 | | 0.93 |
| whole circuit | | 2.63 | | 1.64 |

The pair alone sets a floor that no change of the sinks can get under. The lvt PMOS has 10.89 mV um of threshold mismatch, so 300 um2 a device gives 0.63 mV, 0.89 mV for the pair, and 1.79 mV at INP and INN once the noise gain of 1.99 over the signal gain of 0.99 is applied. The ratios of R_IN and R_F add about 0.72 mV on average (2.06 % um of sheet mismatch on units of 2.85 by 20.66 um, with 0.4 V across each side), and this draw happens to read 0.93 mV. Together that is 1.93 mV before any sink counts, so the pair had to grow as well.

## Attempts

1. The CMFB share alone, as the design review proposed: xm_cmp and xm_cmn at 57.6/1 um (four times the area at the same W/L) and the CMC diode twice as wide (30/1 um). On the schematic the common-mode margin stayed at 58.5 deg at fast_cold (58.7 before, `signoff sim ... stb_cm --schematic`), but the sigma of the draw above only fell from 2.63 to 2.27 mV, because the pair and the resistors stayed.
2. The pair, both sink pairs, the CMC diode and the nulling resistors, as described below. The same schematic draw reads 1.64 mV, and the trim bench on the extracted core reads 1.14 mV. This was kept.

NMOS cascodes of the lvt flavour lift the folding nodes by 110 mV, which would let the CMFB sinks run at a lower gm/ID for the same margin. The margins bench probes the cascodes by the regular device's model name, so this was not pursued.

## The change

The pair keeps its W/L (1186 against 1200) at 2.86 times the gate area, so gm1 moves from 1.574 to 1.564 mS and the trim units still fit 59 uV x gm1. Its gate capacitance doubles, which lowers the feedback factor ahead of the differential crossover. With R_Z at 450 Ohm the differential margin fell to 64.1 deg at fast_cold on the schematic. R_Z of 1.05 kOhm against 1/gm2 of 620 Ohm moves the Miller zero down to about 90 MHz and wins that phase back.

The CMFB sinks went to a lower W/L (30 instead of 57.6) and 5.3 times the area. The lower W/L cuts their gm/ID from 15 to 12, which takes another fifth off their share, and the folding nodes' 294 mV still leaves them 111 mV of margin at fast_cold. Their gates now put about 0.85 pF on CMC, so the diode went from 7.5/0.5 to 32/1.6 um at the sinks' L and density. Each sink now carries about 1.5 times the diode's current, and the CMC pole sits near 100 MHz. The mirror current rose from 24 to 64 uA. With xr_mirs left at 5 kOhm, the larger current pulls drnr below drns, and an intermediate run with a 24/1.6 um diode read 146 mV between them and 2.0 mV of systematic common-mode error at start-up at slow_cold (schematic). xr_mirs is now 1.37 kOhm, which puts drnr within 20 mV of drns again.

The fixed sinks are 1.74 times larger at about the same W/L on VBN. They carry 70 uA at tt instead of 76 uA, which leaves the start-up balance against the 60 uA PMOS loads no worse than before.

In the drawing, the pair's two rows have 74 fingers of 14 by 0.85 um each and are 8 um taller, so everything above them moves up and the core's bounding box grows from 72,581 to 75,813 um2. The NMOS block is about 19 um wider. The CMFB sinks and fixed sinks keep their ABAB rows with end dummies, and the NMOS cascodes and the drivers move outside the outp1 and outn1 risers. The CMC diode sits in the empty corner left of the CMFB's sense resistors, with CMC carried to its pad in metal3.

## Results

Every figure is from the extracted core with the bias, feedback network and filter as schematic, in `signoff run signoff/furdrv.toml` of 2026-12-23 (run by `.ci/run` on a clean clone, with the new filter and C_F of 2.74 pF as well; see the note on C_F after the pair grew), except the margins, which `make margins` of the same day prints on the schematic only.

| figure | limit or target | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| untrimmed sigma over 30 samples (uV) | at most 1890 | 1140 | | | |
| trimmed offset, worst sample (uV) | at most 200 | 114.0 | | | |
| trimmed code held at -40 C and 85 C (uV) | at most 1500 | 201.3 and 190.2 | | | |
| trim range (mV) | at least 7 | 7.610 | | | |
| trim step (uV) | at most 250 | 241.7 | | | |
| pm_common_mode (deg) | at least 45 (55 review) | 60.40 | 65.70 | 62.30 | 58.12 |
| pm_differential (deg) | at least 60 | 80.74 | 94.58 | 83.07 | 79.39 |
| start-up common-mode error (mV) | at most 10 | 0.224 | 0.381 | 0.471 | 0.001 |
| start-up from VDD, 30 samples (mV) | at most 10 | | 3.463 (sample 6) | | |
| least first-stage saturation margin (mV) | at least 100 | 127 | 132 | 122 | 106 |
| supply current (mA) | at most 1.5 | 1.171 | | | |

The common-mode margin is also 55.42 deg at the crossing ss_hot_rc_low (`signoff run signoff/crossings.toml` of the same run), where it was 50.74 deg before. The filter's capacitors moved across the pair in the same design, so this run does not separate what the CMC diode won back from what the filter gave. The core's bounding box is 75,813 um2 (`signoff run signoff/furdrv_core.toml`, which passes DRC, LVS and its planted fault).

## After the macro was drawn

Drawing every cell changed the netlist, and with it the mismatch draw of the 30 fixed seeds. With the core, bias, feedback network and filter each from its own extraction, the untrimmed sigma read 2031 uV against the row's 1890 uV (`signoff run signoff/furdrv.toml` in `.ci/run` on a clean clone, 2026-12-23), although every trimmed offset still met its row. The same core with the other three cells as schematic read 1834 uV (`signoff sim signoff/furdrv.toml trim --corner tt --samples 30`), so the 1140 uV above was a kind draw of a circuit whose sigma lies nearer the 1.64 mV of the screening table. The feedback resistors were the largest share after the pair, and the cheapest to shrink, because they are passive and their cell had room. Their units went from 2.85 x 20.66 um to 5.73 x 42.79 um at the same resistance (note on the feedback network's layout). The untrimmed sigma now reads 1688 uV, the worst trimmed offset 115.8 uV, the held codes 149.4 and 107.9 uV, the range 7.610 mV and the step 241.7 uV (`signoff sim signoff/furdrv.toml trim --corner tt --samples 30`, 2026-12-23). The row leaves 12 % over a figure whose 30-sample estimate scatters by about 13 %, so a later change of the netlist can fail it again. The next share to cut is the CMFB sinks' (0.65 mV), which costs common-mode phase at ss_hot_rc_low, where the margin is 55.0 deg.
