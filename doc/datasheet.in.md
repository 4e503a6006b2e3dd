# furdrv datasheet

furdrv is a hard macro for SKY130 (sky130A) that drives the 2 pF-per-side sampling CDAC of a 12-bit, 1 MS/s SAR ADC. It takes a differential input at 0.5 V common mode, inverts it with a gain of one, moves the common mode to VOCM and settles the CDAC's full-scale kick-back to one LSB (390 uV differential) within the 250 ns sampling window.

A folded-cascode OTA with an lvt PMOS input pair and Miller-compensated class-A outputs closes the loop through equal res_high_po resistors (R_IN = R_F = 5 kOhm, with C_F = 2.74 pF across R_F). A differential RC filter between the OTA and the CDAC absorbs the charge that the CDAC returns when it reconnects, so the OTA only refills the filter capacitor through R_FLT (750 Ohm a side, with 16 MIM units of 1 pF across the pair, so 32 pF a side for a differential signal). A 6-bit current DAC trims the input offset from static pins.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| INP, INN | input | differential input, 0.5 V common mode, 1.6 V differential full scale |
| OUTP, OUTN | output | to the CDAC, through the kick-back filter |
| VOCM | input | output common mode (0.9 V); it also feeds the trim reference's 968 kOhm divider, 0.93 uA while ENA is high |
| IBIAS | input | 10 uA sunk into an NMOS diode |
| ENA | input | 1.8 V CMOS enable, high for on; low turns the macro off |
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

Every figure was measured with the bench CDAC on OUTP and OUTN: 2 pF of cap_mim_m3_1 per side behind a transmission-gate sampling switch (nfet_01v8_lvt of 80/0.15 um and pfet_01v8_lvt of 160/0.35 um, at most 104.7 Ohm from 0.5 to 1.3 V, at slow_cold near 0.94 V, in a DC sweep of the switch alone with 10 uA through it at the four corners, run of 2026-12-23), clocked at 1 MS/s with a 250 ns sampling window. The switch is part of the measured load. THD is read on the CDAC 0.5 ns, and the sampled gain 1 ns, before its switches start to open, so the bench switch's own pedestal is not counted. A sampler adds its own charge injection on top, and with a transmission gate like the bench's it depends on the signal. Its channel charge follows the signal, and its tracking current across R_FLT and across its own signal-dependent on-resistance sets most of the HD3 in the THD figures, so a different switch gives a different THD. Near Nyquist at slow_cold the switch alone costs about 11 dB: the sampled output reads -74.55 dBc with the bench switch and -85.77 dBc with a linear 100 Ohm switch in its place, while the OTA's outputs read -85.70 dBc (scratch copies of the thd_nyquist deck, described in the design note on THD near Nyquist). For the settling figure, the CDAC is precharged to the positive full scale (1.3 V and 0.5 V) while the outputs sit at the negative full scale, and the switches close once. The trim search connects the 2 pF per side directly. The filter (R_FLT of 750 Ohm per side, res_high_po of 2.85 by 5.33 um, and 16 cap_mim_m3_1 units of 22.21 um square across OUTP and OUTN with alternating plates, none to VSS) is part of the macro. Its capacitors lie across the pair, so the common-mode loop sees only R_FLT and the CDAC, while each side sees 32 pF against a differential kick-back. A CDAC that returned a common-mode step would find no capacitor to share it with.

## Electrical characteristics

Each corner column gives the worst value at that corner. Rows judged on mismatch samples give the worst of the 30 fixed-seed samples and name it. Stretch rows gate nothing.

<!-- table: characteristics -->

The noise rows are estimates from .noise with the sampling switches held closed, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Settling and the kick-back filter

`make sizer` chooses the filter. It bounds R_FLT five ways and takes the smallest C_FLT, on a 1 pF grid, that leaves a window on a 50 Ohm grid of R_FLT: C_FLT = 32 pF per side and R_FLT = 750 Ohm. The CDAC's worst returned step of 94.1 mV must decay to LSB/2 within the window, which takes N_TC = 6.18 time constants and bounds R_FLT to 1190 Ohm, or 910 Ohm after the slow corner's growth of 1.307 (58.7 % margin at 750 Ohm). THD at 109 kHz bounds it to 1858 Ohm (25.6 dB a decade of R_FLT), and THD near Nyquist to 793 Ohm (a line through thd_nyquist runs at 628 to 1827 Ohm: -78.35 dBc at 1 kOhm, 26.3 dB a decade, with -80 dBc and 1 dB of margin). From below, the kick-back current that the output driver can give up (150 uA) asks for at least 627 Ohm, and the differential loop's 60 deg at ss_hot_rc_low, from a plane fitted to stb_dm runs in R_FLT and C_FLT + C_DAC, asks for at least 737 Ohm. The runs behind each fit are in the design notes on THD near Nyquist and on the THD stretch.

The plot shows the kick-back at the worst corner of the settling row.

![settling](settling.png)

## Linearity and stability

![THD spectrum](thd_spectrum.png)

THD near Nyquist (thd_nyquist: 31 periods in 64 samples at 1 MS/s, 484 kHz, the same record otherwise) is a project row at -80 dBc beside the specification's -76 dBc. Both rows read the thd_nyquist deck that the model bench runs at each corner for its own comparison. At the slow corners the bench switch's own on-resistance, which varies with the signal while it carries the CDAC's tracking current, sets most of it (see Load); those corners are listed in `signoff/pending` with their figures.

Both loops are measured by Middlebrook's double injection on the extracted core, the differential one at the OTA's outputs and the common-mode one between the CMFB's output (CMCY) and the folding sinks' gates (CMCX).

![loop gain](bode.png)

## Power-down

ENA low turns the macro off. Every bias net goes to its off rail (IBIAS and VCN to VSS, VBP, VCP and VBT to VDD), the trim reference's divider is opened at its foot, the CMFB's share of the folding sinks is cut at CMC and its error amplifier's output is held at VDD, the trim DAC's NAND gates open both steering switches of every bit, and the drivers' gates are pulled to VSS. No DC path from VDD to VSS is left, so the VDD pin draws only leakage, and VOCM draws nothing. IBIAS is held at VSS too, so a source that is left on is sunk at the pin (its 10 uA is the integrator's, not the VDD pin's), and nothing that it feeds turns on. A TRIM pin left floating draws no current either, because ENA blocks the first gate of each bit.

The outputs are not driven while the macro is off. Each follows its input through R_IN and R_F, so the CDAC sits at the source's common mode without current, and the outputs start near their operating point when ENA rises. Each cell draws its own power-down devices next to what they serve, each with a local inverter where it needs the complement of ENA.

<!-- table: modes -->

The off current is measured with the inputs at their common mode, VOCM driven, and the TRIM pins at half the supply, as a logic domain that is off may leave them. The wake-up is timed from ENA rising until the common mode stays within 10 mV of VOCM and the differential within one LSB of its final value, with +0.4 V differential at the input. The crossings configuration also holds the off current at ff, 1.7 V and 85 C, where the devices leak most.

![wake-up](wakeup.png)

## Supply rejection and recovery

The supply rejection rows take a small ripple on the VDD pin alone (the CDAC's switch drivers and IBIAS keep their own rails) and read it at the differential output on the CDAC, at each corner and on the 30 fixed-seed mismatch samples at tt. Without mismatch the differential rejection is set only by the layout's small asymmetries, so the samples give the figure that matters. The common mode's rejection is not judged. It is printed below for each corner, with the overload's common-mode excursion and the start-up with IBIAS late.

The overload row drives the input to 1.5 times full scale (1.2 V differential) for 2 us and then releases it to zero. The recovery is timed until the differential on the CDAC stays within one LSB of its final value. The common-mode loop's phase lies below -180 deg under its crossover, so the table gives the common mode's largest excursion after the release and its largest swing the other way after that peak, which a ringing loop would make comparable to the excursion. The start-up row's bench also starts with IBIAS arriving 5 us after the supply ramp, and the table gives that start's common-mode error over the last 5 us of 30 us.

<!-- table: recovery -->

## Offset and trim

The trim DAC steers unit currents between the folding nodes. Its unit current is set in the bias cell by a scaled copy of the input pair (the same current per square, on 2/9 of its tail current) whose gates sit 41.9 mV apart on a resistor divider from VOCM. The difference of the copy's drain currents is that voltage times the pair's gm, and each unit carries 1/160 of it, so one code moves the input-referred offset by a fixed fraction of VOCM at every corner and temperature, instead of by a current over gm1, which drifts with the pair's gm/ID. The trim rows hold the range and the step at the four corners and at the crossings. The trim bench measures each kind of step between adjacent codes once, at the carry into each bit (codes 0 to 4, 7 and 8, 15 and 16, 31 and 32), because every other step clears and sets the same bits with some higher bits held, and takes the reach from codes 0 and 63 to the zero between 31 and 32. `make trim-sweep` sweeps all 64 codes at every corner and crossing, and its figures are in `doc/trim-sweep.md`. A die's own step still moves with the mismatch of the copy and its mirrors, by 1.75 % (one sigma of 60 fixed-seed samples at tt, scratch operating points of the trim deck on the schematic). The production routine measures the output with the input shorted at tt, 27 C and 1.8 V. It reads codes 0 and 32, guesses the code where the line through them crosses zero, and steps from there to the two codes on either side of the zero, keeping the better one, which takes four operating points on most dies. The same code is then held while the sample is simulated at -40 and 85 C. The table gives the input-referred offset of the 30 fixed-seed mismatch samples at the mid-scale code, before the search, and with the code that the search found. The project row offset_untrimmed_sigma holds the sigma of the offsets before the search to a quarter of the trim's reach at tt (1870 uV, against a reach of 7.49 mV), so that a die beyond the reach lies past four sigma. The input pair (1008/0.85 um), the folding sinks (CMFB share 48/1.6 um, fixed share 60/2.9 um) and the CMC diode were sized for it; the design note on trim yield gives each group's share.

<!-- table: offset -->

![offset histogram](offset_histogram.png)

## Layout

The macro is drawn whole: the core (OTA, CMFB and trim DAC) across the top, the feedback network under the input pair's gates with the filter below it, both centred on the pair's axis, and the bias to their left. Each is a cell of its own, drawn by its own Magic script from one shared file of drawing primitives. The summing nodes VIP and VIN run a few microns straight up from the network to the pair's gates, and the outputs are mirror images from the OTA to the pins. A channel of metal2 tracks between the core and the cells below joins them, one track a net, with metal3 risers from the pins. The supplies run on metal4 straps sized to the kit's electromigration figures, and every pin lies on the boundary, signals on metal3 and supplies on metal4. The macro has one VSS, which taps the substrate.

Each cell is signed off on its own (DRC, LVS and one row on that cell alone), and the whole macro again on its own extraction, where the settling and noise rows are held at every corner. The table below gives both extractions side by side: the first is that of signoff/furdrv.toml, which simulates each cell from its own extraction and so leaves out the wiring between the cells, and the second that of the whole macro.

<!-- table: macro -->

The core's own configuration judges its common-mode margin on its extraction:

<!-- table: core -->

Areas are those of each cell's bounding box, and the utilization is the share of the macro's box that the four cells' boxes cover.

<!-- table: areas -->

![furdrv](furdrv.png)

## Pin placement

Written from the LEF that Magic writes (`lef write -hide`), so that it agrees with the abstract an integrator places. The Verilog stub `verilog/furdrv.v` has the same pins, with VDD and VSS under `USE_POWER_PINS`.

<!-- table: pins -->

## Model

The converter's SNDR comes from a discrete-time model (`furdrv/model.py`) that takes its parameters from block decks at each corner. Each conversion tracks for 250 ns. Each side of the closed loop is a source with the measured DC gain and bandwidth behind the loop's closed-loop output impedance, a series R and L (from the loop deck's output-impedance sweep) in parallel with the open loop's R and C, so a slower loop settles the kick-back more slowly. It drives at most the measured slew current through R_FLT into C_FLT, and while the CDAC tracks, through the switch into C_DAC. The switch's resistance and the charge it holds follow tables against voltage every 50 mV from 0.5 to 1.3 V (passives deck), and the loop's own HD3 near Nyquist comes from a tone deck on a linear CDAC, so the model distorts near Nyquist as the transistors do. The held sample gets the offset and a seeded Gaussian noise, and an ideal 12-bit quantizer over the 1.6 V span gives the code. The record is 4096 conversions of a sine of 2039 cycles (497.8 kHz, near Nyquist, so that every window opens with nearly a full-scale kick-back), 0.5 dB below full scale at the sampled node.

The .noise figure on the CDAC already holds R_FLT's and the switches' thermal noise, but only up to 100 MHz. The model therefore takes both out of it and adds kT/C of C_DAC instead. In track each capacitor of that passive network sits between one node and ground, so its noise on C_DAC over all frequencies is kT/C_DAC per side. No source is counted twice.

The same model runs the settle deck's full-scale kick-back, and the bench compares its error with that of the transistor settle deck, which it runs at the same corner: at 250 ns (the locked model_agreement row) and 25, 50 and 100 ns after the switches close, where both errors are still large. It also runs the thd_nyquist record (31 periods in 64 samples) through the same measurement as the transistors' deck and compares the two THDs.

<!-- table: model -->

![model spectrum](model_spectrum.png)

## Runs

Every table above is written by `make datasheet` from these runs, and every plot by `make plots` from the first.

<!-- table: run -->
