# The model follows the transistors

The discrete-time model now settles and distorts as the transistors do, instead of only agreeing with them at 250 ns, where both errors are microvolts. Each side of the closed loop is a source behind the loop's own output impedance. That drives R_FLT into C_FLT and, while the CDAC tracks, the switch's on-resistance into C_DAC. The switch's resistance and the charge its channel holds both follow the voltage on it, and the loop's own distortion near Nyquist comes from a short tone deck. Every one of these comes from a deck that the model bench runs at the same corner, on the same netlist as the transistor benches.

The design review's findings R1 and R2 (Review of the finished design) asked for this. Before, the model's output impedance was zero, so a slow loop settled the kick-back exactly as an ideal one, and the model was linear, so its SNDR near Nyquist left out the distortion that the transistors show there.

## What the model takes

The output impedance is measured in the loop deck. furdrv is placed as `ip/furdrv.spice` draws it, except that an ammeter sits in each lead from VOP and VON to the filter, and 1 A differential is driven into VOP and VON. The impedance the loop presents is then the voltage over the current that the amplifier itself takes, and the unloaded gain follows from the same deck. Below the loop's crossover the impedance looks like an inductance, and at a few tens of MHz it turns capacitive. So the model uses r_output in series with l_output, r_output_open and c_output in parallel, which the bench reads from the sweep's first point and from the point where the reactance falls through zero. Up to that resonance the tank stays within 1.1 % of the sweep at tt and within 5.9 % at slow_cold (output_stray_pct).

The switch is measured in the passives deck every 50 mV from 0.5 to 1.3 V, with both of its ends at each voltage. Its capacitance comes from 1 V at 1 MHz and its resistance from 1 mV across a second copy. The model keeps the even part of each about 0.9 V, because the two sides swing in opposite directions and the odd part only moves the common mode. It reads both tables every millivolt. The channel's charge is the integral of that capacitance. When the switch closes, the model shares C_FLT's and C_DAC's charge with it, and in track the excess over its linear part is a current into each end.

The tone deck drives the thd_nyquist deck's tone (484.4 kHz, 1.6 Vpp differential) without a break into furdrv, with each switch replaced by a resistor and capacitor of its values at 0.9 V. What is left on the CDAC is the loop's own third harmonic. The model puts it on its target as a u (u'/w)^2 + b (u'/w)^3. Both terms vanish for a still input, so the kick-back does not see them, and a and b are chosen so that, through the model's own network, the CDAC carries the measured V3/V1^3.

| parameter | deck | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| closed-loop bandwidth, unloaded (MHz) | loop | 27.98 | 20.41 | 21.91 | 36.90 |
| r_output (Ohm) | loop | 0.407 | 0.288 | 0.489 | 0.322 |
| l_output (uH) | loop | 3.869 | 3.223 | 5.502 | 2.421 |
| r_output_open (Ohm) | loop | 774.6 | 597.5 | 904.9 | 626.9 |
| c_output (pF) | loop | 2.043 | 1.853 | 2.161 | 1.917 |
| switch resistance at 0.9 V (Ohm) | passives | 26.99 | 95.19 | 58.22 | 13.30 |
| switch capacitance at 0.9 V, closed less open (pF) | passives | 0.547 | 0.373 | 0.534 | 0.556 |
| driver's own HD3 near Nyquist (dBc) | tone | -81.16 | -85.55 | -75.93 | -85.78 |
| its phase against V1^3 (deg) | tone | -78.8 | -74.8 | -81.3 | -76.2 |

At slow_cold the switch is barely on near 0.9 V. Its resistance peaks at 103 Ohm at 0.95 V and falls to 14 Ohm at 0.5 V.

## How the bench compares

The bench reruns the settle deck and reads the transistors' error at 25, 50, 100 and 250 ns after the switches close, against 2 us. The model starts its kick-back from the deck's own conditions. The CDAC holds what the deck held 1 ns before the switches close, which is 0.852 V at tt rather than 0.8 V, because the precharge gate leaves its own pedestal when it opens. Each CDAC node also carries that open gate (0.103 pF at tt, from the passives deck). Together these were worth about 7 % of the early error.

The bench also reruns the thd_nyquist deck, and the model runs the same record: 64 samples of 31 periods, 8 warm-up samples, the input at 1.6 Vpp differential, nothing quantized, and the CDAC keeping what it held. Both THDs go through the same measurement. The SNDR record is the 4096-point one as before, now with the distortion in it.

The bench prints the early figures as `early_25ns_pct` and so on (100 |model - transistors| / |transistors|), with the model's and the transistors' errors in mV beside them, and `model_thd_nyquist_dbc`, `transistor_thd_nyquist_dbc` and `thd_difference_db`. With the thd_nyquist deck inside it, the bench took 25 to 40 minutes a corner on the shared machine, so its entry needs `minutes = 60`. Without that, slow_hot and fast_cold were stopped at signoff's 30 minutes.

## Results

These are from `signoff sim signoff/furdrv.toml model --corner tt,slow_cold,slow_hot,fast_cold -j 2` for tt and slow_cold. That run stopped slow_hot and fast_cold at 30 minutes, and `signoff sim signoff/furdrv.toml model --corner slow_hot,fast_cold -j 2` with `minutes = 60` gave the other two. Both runs had the new figures in `as_printed`, and both used the extracted core with the bias, feedback network and filter as schematic.

| figure | limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| early error at 25 ns, model against transistors (%) | at most 10 | 0.90 | 0.67 | 0.93 | 0.42 |
| early error at 50 ns (%) | at most 10 | 0.18 | 0.60 | 0.62 | 1.79 |
| early error at 100 ns (%) | at most 10 | 3.37 | 0.64 | 1.45 | 8.84 |
| transistors' error at 25 ns (mV) | | 112.19 | 130.71 | 146.19 | 73.18 |
| transistors' error at 100 ns (mV) | | 2.566 | 7.533 | 8.742 | 0.406 |
| THD near Nyquist, model (dBc) | | -71.95 | -72.47 | -72.03 | -71.61 |
| THD near Nyquist, transistors (dBc) | | -71.65 | -72.09 | -71.52 | -71.32 |
| difference (dB) | at most 3 | 0.31 | 0.37 | 0.50 | 0.29 |
| SNDR, 4096 points (dB) | at least 68 | 68.02 | 68.35 | 67.99 | 67.95 |
| difference of the settling errors at 250 ns (uV) | at most 100 | 0.36 | 1.06 | 2.90 | 0.23 |

Every early and THD row is met. The 100 ns figure at fast_cold is the closest to its limit. There the model's slow time constant is about 2 % longer than the transistors', and at 100 ns (six time constants) that grows to 8.8 %.

sndr_model is missed at slow_hot (67.99 dB) and fast_cold (67.95 dB) and only just met at tt. This is the present filter's distortion near Nyquist, which the model now carries. Its HD3 is about -72 dBc, so with 123 uV of noise per sample and the quantizer, SNDR sits at 68 dB, as R1 predicted. The resized filter should bring it back (see below).

## Getting THD near Nyquist right

The early rows were met by the first version. THD took three attempts.

| attempt | what the model took for the switch and the loop | difference tt / slow_cold / slow_hot / fast_cold (dB) |
|---|---|---|
| 1 | charge from a fourth-order fit of the switch's capacitance at 9 points, resistance at 0.9 V only | 2.20 / 6.60 / 2.11 / 1.68 |
| 2 | capacitance and resistance as tables every 50 mV | 2.03 / 0.95 / 3.33 / 1.10 |
| 3 | as 2, with the loop's own distortion from the tone deck | 0.31 / 0.37 / 0.50 / 0.29 |

Attempt 1 is `signoff sim signoff/furdrv.toml model --corner tt,slow_cold,slow_hot,fast_cold -j 2` at the commit that first added the output impedance. Attempt 2 was not a bench run. We reran the switch decks every 50 mV at each corner and ran the model on attempt 1's recorded decks, so its transistor figures are attempt 1's. Attempt 3 is the results above.

At slow_cold the switch's resistance peaks at the common mode, and its even part falls from 95 to 27 Ohm over the swing. The voltage across it then carries HD3 in phase with the channel charge's, so attempt 1 read 6.6 dB low. With the resistance in the model, slow_hot read 3.3 dB high instead. The loop's own HD3 comes in at about -80 degrees, almost opposite to the switch's, and takes up to 3 dB off. We checked this at tt with the thd_nyquist deck itself, each transmission gate replaced by a linear 27 Ohm switch (a scratch copy of the deck on the tt run's netlist). The transistors gave HD3 of -81.1 dBc at -79 degrees, and added to the model's -69.6 dBc switch term at +79 degrees, that gives -71.9 dBc, against -71.9 dBc of HD3 in the real deck.

## A slower loop

A slower loop has a larger l_output (about the open-loop output resistance over the crossover). With the tt parameters, the early error grows as the loop slows (111.2, 119.8, 129.7 and 139.1 mV at 25 ns for 1, 2, 4 and 10 times l_output). At 250 ns the result is not monotonic. l_output in series with R_FLT and the capacitors first shortens the slow time constant (about R C - L/R), up to critical damping at 2.75 times the present l_output. Past that point the pair rings. So the residue at 250 ns is 1.44 uV at tt, 0.33 uV with twice l_output, 53 uV with four times and 1.51 mV with ten times (scratch runs of the model on the tt parameters). A loop ten times slower, near 3 MHz, therefore no longer gives the same residue as an ideal one. The model's test uses a filter that already rings, where doubling l_output halves the decay rate and the residue grows by more than five times against the series RLC's own formula.

## The planted filter fault

The planted fault draws both R_FLT resistors ten times long. The model now reads the longer resistor from its passives deck and follows the transistors closely, so the fault no longer parts them at 250 ns. A scratch copy of the project with the fault's patch applied gave these figures (`signoff sim signoff/furdrv.toml model --corner tt -j 1`, extracted core, tt only):

| figure | model | transistors |
|---|---|---|
| R_FLT (kOhm) | 16.98 | |
| settling error at 250 ns (mV) | 98.642 | 98.700 |
| difference at 250 ns (uV) | 58.0 | |
| early errors, 25 / 50 / 100 ns (%) | 0.065 / 0.064 / 0.061 | |
| THD near Nyquist (dBc) | -61.39 | -59.82 |
| SNDR (dB) | 61.36 | |

model_agreement is met under the fault at tt (58.0 uV against 100 uV), so the fault does not fail the row it names. It does fail sndr_model (61.36 dB) at tt, and the transistors' own settling row (98.7 mV against 390 uV). The other corners were not run with the fault.

## A resized filter

The filter is being resized for THD near Nyquist. On a scratch copy with R_FLT of 0.83 kOhm (l = 6.0 um at w = 2.85 um) and 26 units of C_FLT a side, not committed, the model bench gave these at tt (`signoff sim signoff/furdrv.toml model --corner tt -j 1`, extracted core). The other corners were not run.

| figure | limit | tt |
|---|---|---|
| early error at 25 / 50 / 100 ns (%) | at most 10 | 1.63 / 0.32 / 85.94 |
| transistors' error at 25 / 100 ns (mV) | | 54.95 / 0.171 |
| THD near Nyquist, model / transistors (dBc) | | -80.69 / -80.34 |
| difference (dB) | at most 3 | 0.35 |
| SNDR (dB) | at least 68 | 69.64 |
| difference of the settling errors at 250 ns (uV) | at most 100 | 1.07 |

THD and SNDR follow as intended, and SNDR is back above 68 dB. The 100 ns row is missed. With C_FLT at 26 pF the filter and the loop's inductance sit near critical damping (R^2 C / 4 is 4.9 uH against l_output of 3.87 uH). The transistors' error at 100 ns is then 0.16 % of its value at 10 ns and crosses zero near 112 ns, while the model's crosses near 133 ns. A kick-back 14 times smaller (a scratch settle deck with the CDAC precharged 0.12 V from the outputs instead of 1.64 V) gave the transistors the same waveform once scaled, so the difference lies in the model's linear network and not in any large-signal effect. Near critical damping the pole pair moves with the square root of any error in the output impedance. The tank is within 1 % of the sweep up to resonance, but 5 % more l_output would bring the model to within 11 % at 100 ns. A better fit will need more than one tank, fitted over the filter's own band. This has not been tried.

## The early rows on the final design

With the filter of 750 Ohm and 32 pF, the 1008/0.85 um pair and C_F of 2.74 pF, the 100 ns row failed again. The transistors' error there lies just before (tt) or just after (fast_cold) its zero crossing, tens of microvolts against 50 to 90 mV at 10 ns, so the row asks the model to follow the tail to a few hundredths of a per cent of the kick-back. Three attempts, each at all four corners:

| attempt | output impedance taken | early error at 100 ns, tt / slow_cold / slow_hot / fast_cold (%) | source |
|---|---|---|---|
| 1 | the tank from the sweep's first point and its resonance, at mid-scale | 35.81 / 0.52 / 1.26 / 103.36 | `signoff sim signoff/furdrv.toml model --corner tt,slow_cold,slow_hot,fast_cold -j 4` |
| 2 | the tank fitted by weighted least squares on its admittance below half its resonance, at mid-scale | 31.64 / 0.61 / 2.33 / 85.10 | the bench's own functions on attempt 1's recorded decks |
| 3 | as 2, with the impedance swept at the settle deck's full-scale output | 6.88 / 0.94 / 1.67 / 23.61 offline; 6.88 / 1.13 / 1.97 / 28.41 in the sign-off run | as 2, with the loop deck rerun by ngspice at each corner on a copy of its folder; then `signoff run signoff/furdrv.toml` of 2026-12-23 |

Attempt 2 alone changed little, because the single tank already fitted the sweep within 5 % below resonance; on the design with C_F of 1 pF it had brought tt from 10.88 % (`signoff sim signoff/furdrv.toml model --corner tt -j 1`) to about 3.9 % (the same offline check). Attempt 3 found the larger term. The kick-back settles onto the settle deck's final output, -0.8 V differential, where each driver carries the feedback network's current as well, and there l_output is 4 to 5 % larger than at mid-scale (3.90 against 3.75 uH at tt). The loop deck now sweeps the output impedance a second time with the input held at that full scale, and the model takes that tank; the gain and bandwidth still come from mid-scale. In the sign-off run the early rows at 25 and 50 ns read at most 0.94 and 2.12 % (fast_cold), and model_agreement at most 7.58 uV (slow_hot). The offline check and the bench part most at fast_cold, where the figure divides by tens of microvolts; we did not trace the 4.8 points between them.

At fast_cold the 100 ns row is still missed. There the transistors' error crosses zero near 88 ns and reads -58.9 uV at 100 ns, and the model's crosses near 90 ns and reads -45.0 uV. From 40 to 80 ns the transistors' error falls about 2 % a time constant faster than the model's. The tank fits the sweep within 0.9 % below 38 MHz at that corner, so the difference lies outside the loop's small-signal output impedance as measured, and we did not find it in this session. The row stays in `signoff/pending` with the sign-off run's 28.41 % as its figure.

## What the model still leaves out

The model does not include the pedestal the switch leaves when it opens (the decks sample before it), the common mode, or any distortion of the loop's output impedance with signal. The switch tables are taken with both ends at one voltage, so the first nanosecond after closing, with 0.8 V across the switch, is only a charge share.
