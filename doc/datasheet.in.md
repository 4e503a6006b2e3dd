# furdrv datasheet

furdrv is a hard macro for SKY130 (sky130A) that drives the 2 pF-per-side sampling CDAC of a 12-bit, 1 MS/s SAR ADC. It takes a differential input at 0.5 V common mode, inverts it with a gain of one, moves the common mode to VOCM and settles the CDAC's full-scale kick-back to one LSB (390 uV differential) within the 250 ns sampling window.

A folded-cascode OTA with an lvt PMOS input pair and Miller-compensated class-A outputs closes the loop through equal res_high_po resistors. A differential RC filter between the OTA and the CDAC absorbs the charge that the CDAC returns when it reconnects, so the OTA only refills the filter capacitor through R_FLT.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| INP, INN | input | differential input, 0.5 V common mode |
| OUTP, OUTN | output | to the CDAC, through the kick-back filter |
| VOCM | input | output common mode (0.9 V), a gate input |
| IBIAS | input | 10 uA sunk into an NMOS diode |
| TRIM5..TRIM0 | input | static CMOS trim code, 0 to 63 |

## Operating conditions

The macro works from 1.7 to 1.9 V and from -40 to 85 C. Every figure is judged at four corners:

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| slow_cold | ss | 1.7 V | -40 C | high |
| slow_hot | ss | 1.7 V | 85 C | high |
| fast_cold | ff | 1.9 V | -40 C | low |

## Load

Every figure was measured with 2 pF of cap_mim_m3_1 per side on OUTP and OUTN. The transient and small-signal benches place it behind the transmission-gate sampling switches of the bench CDAC, sampled at 1 MS/s with a 250 ns sampling window. The trim search runs at DC and connects the capacitors directly. The filter (R_FLT of 1.8 kOhm and C_FLT of 10 pF per side) is part of the macro, so it is not part of the load.

## Electrical characteristics

Each corner column gives the worst value at that corner. Rows judged on mismatch samples give the worst of the fixed-seed samples and name it.

<!-- table: characteristics -->

## Offset and trim

A 6-bit current trim steers unit currents between the folding nodes. The code is searched at tt (27 C, 1.8 V) on each mismatch sample, and the same code is held while the sample is simulated at -40 C and 85 C. The rows offset_trimmed, offset_trimmed_cold, offset_trimmed_hot, trim_range and trim_step above give the result.

## Layout

The OTA, its CMFB and the trim DAC are drawn as one core by a Magic script that calls the kit's device generators. The core is signed off on its own, and its common-mode margin is judged on its extraction:

<!-- table: core -->

![furdrv_core](furdrv_core.png)

## Model

A discrete-time model of the driver and the CDAC gives the converter's SNDR from a 4096-point record with an ideal 12-bit quantizer and kT/C noise, with parameters from block benches at the same corner. The row model_agreement holds the model's settling error at 250 ns against the transistor bench's.

## Runs

<!-- table: run -->
