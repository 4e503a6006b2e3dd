# furdrv datasheet

furdrv is a hard macro for SKY130 (sky130A) that drives the 2 pF-per-side sampling CDAC of a 12-bit, 1 MS/s SAR ADC. It takes a differential input at 0.5 V common mode, inverts it with a gain of one, moves the common mode to VOCM and settles the CDAC's full-scale kick-back to one LSB (390 uV differential) within the 250 ns sampling window.

A folded-cascode OTA with an lvt PMOS input pair and Miller-compensated class-A outputs closes the loop through equal res_high_po resistors (R_IN = R_F = 5 kOhm, with C_F = 1 pF across R_F). A differential RC filter between the OTA and the CDAC absorbs the charge that the CDAC returns when it reconnects, so the OTA only refills the filter capacitor through R_FLT. A 6-bit current DAC trims the input offset from static pins.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| INP, INN | input | differential input, 0.5 V common mode, 1.6 V differential full scale |
| OUTP, OUTN | output | to the CDAC, through the kick-back filter |
| VOCM | input | output common mode (0.9 V), a gate input |
| IBIAS | input | 10 uA sunk into an NMOS diode |
| TRIM5..TRIM0 | input | static CMOS trim code, 0 to 63; 32 is mid-scale |

## Operating conditions

The macro works from 1.7 to 1.9 V and from -40 to 85 C. Every figure is judged at four corners:

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| slow_cold | ss | 1.7 V | -40 C | high |
| slow_hot | ss | 1.7 V | 85 C | high |
| fast_cold | ff | 1.9 V | -40 C | low |

The source has 50 Ohm per leg, and IBIAS comes from a 10 uA current source. The crossings of these ranges (ff at 1.7 V and 85 C, ss at 1.7 V and 85 C with resistors and capacitors low, ff at 1.9 V and -40 C with them high, sf and fs) are recorded in `doc/crossings.md`.

## Load

Every figure was measured with the bench CDAC on OUTP and OUTN: 2 pF of cap_mim_m3_1 per side behind a transmission-gate sampling switch (nfet_01v8_lvt of 80/0.15 um and pfet_01v8_lvt of 160/0.35 um, at most 104.7 Ohm from 0.5 to 1.3 V, at slow_cold near 0.94 V, in a DC sweep of the switch alone with 10 uA through it at the four corners, run of 2026-12-23), clocked at 1 MS/s with a 250 ns sampling window. The switch is part of the measured load. Its channel charge follows the signal, and its tracking current across R_FLT sets most of the HD3 in the THD figure, so a different switch gives a different THD. For the settling figure, the CDAC is precharged to the positive full scale (1.3 V and 0.5 V) while the outputs sit at the negative full scale, and the switches close once. The trim search connects the 2 pF per side directly. The filter (R_FLT of 1.8 kOhm and C_FLT of 10 pF per side) is part of the macro.

## Electrical characteristics

Each corner column gives the worst value at that corner. Rows judged on mismatch samples give the worst of the 30 fixed-seed samples and name it. Stretch rows gate nothing.

<!-- table: characteristics -->

The noise rows are estimates from .noise with the sampling switches held closed, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Settling and the kick-back filter

`make sizer` chooses the filter. The CDAC's worst returned step, attenuated by C_DAC/(C_DAC + C_FLT), must decay to LSB/2 within the window, which takes N_TC = 7.22 time constants with C_FLT = 10 pF. That bounds R_FLT to 2886 Ohm, or 2207 Ohm after the slow corner's growth of 1.307. THD bounds it to 1858 Ohm and the kick-back current that the output driver can give up to 1778 Ohm, so R_FLT is 1.8 kOhm, with 60.3 % margin against the settling bound.

The plot shows the kick-back at the worst corner of the settling row.

![settling](settling.png)

## Linearity and stability

![THD spectrum](thd_spectrum.png)

Both loops are measured by Middlebrook's double injection on the extracted core, the differential one at the OTA's outputs and the common-mode one between the CMFB's output (CMCY) and the folding sinks' gates (CMCX).

![loop gain](bode.png)

## Offset and trim

The trim DAC steers unit currents between the folding nodes. The production routine measures the output with the input shorted, searches the code by successive approximation at tt, 27 C and 1.8 V, and keeps the better neighbour. The same code is then held while the sample is simulated at -40 and 85 C. The table gives the input-referred offset of the 30 fixed-seed mismatch samples at the mid-scale code, before the search, and with the code that the search found.

<!-- table: offset -->

![offset histogram](offset_histogram.png)

## Layout

The OTA, its CMFB and the trim DAC are drawn as one core by a Magic script that calls the kit's device generators, with a common-centroid cross-quad input pair, interdigitated folding sinks and PMOS cascode mirrors with dummies, a common-centroid CMFB error amplifier and the 63 trim units in a common-centroid array with a dummy ring. The bias, feedback network and filter lie outside the drawn core and are simulated as schematic. The core is signed off on its own, with its common-mode margin judged on its extraction, and the area is that of its bounding box.

<!-- table: core -->

![furdrv_core](furdrv_core.png)

## Model

The converter's SNDR comes from a discrete-time model (`furdrv/model.py`) that takes its parameters from block decks at each corner. Each conversion tracks for 250 ns. The input passes the closed loop, one pole at the measured bandwidth with the measured DC gain, and the loop's output drives at most the measured slew current through R_FLT. At the start of the window the CDAC, still at the previous code's voltage, shares its charge with C_FLT, and the filter node then settles through R_FLT (C_FLT + C_DAC). The held sample gets the offset and a seeded Gaussian noise, and an ideal 12-bit quantizer over the 1.6 V span gives the code. The record is 4096 conversions of a sine of 2039 cycles (497.8 kHz, near Nyquist, so that every window opens with nearly a full-scale kick-back), 0.5 dB below full scale at the sampled node.

The .noise figure on the CDAC already holds R_FLT's and the switches' thermal noise, but only up to 100 MHz. The model therefore takes both out of it and adds kT/C of C_DAC instead. In track each capacitor of that passive network sits between one node and ground, so its noise on C_DAC over all frequencies is kT/C_DAC per side. No source is counted twice.

The same model runs the settle deck's full-scale kick-back, and the bench compares its error at 250 ns with that of the transistor settle deck, which it runs at the same corner. Both errors fall as e to the power of -250 ns over the filter's time constant, so a few per cent in that time constant moves them by tens of per cent. The model's errors are the larger ones at tt and at both slow corners.

<!-- table: model -->

![model spectrum](model_spectrum.png)

## Runs

Every table above is written by `make datasheet` from these runs, and every plot by `make plots` from the first.

<!-- table: run -->
