# furdrv

furdrv is a hard macro for SKY130 (sky130A): a fully differential, offset-trimmed driver for the 2 pF-per-side sampling CDAC of a 12-bit, 1 MS/s SAR ADC. It takes a differential input at 0.5 V common mode, inverts it with a gain of one, moves the common mode to VOCM (0.9 V) and settles the CDAC's full-scale kick-back to one LSB (390 uV differential) within the 250 ns sampling window, from 1.7 to 1.9 V and -40 to 85 C.

A folded-cascode OTA with an lvt PMOS input pair and Miller-compensated class-A outputs closes the loop through equal res_high_po resistors. A differential RC filter between the OTA and the CDAC absorbs the charge that the CDAC returns when it reconnects, so the OTA only refills the filter capacitor through R_FLT. The filter is R_FLT of 750 Ohm a side with 16 pF of MIM capacitors across the pair, so each side sees 32 pF against a differential kick-back and the common-mode loop sees none of it; it is sized by `furdrv/sizer.py`. The OTA, its CMFB and the trim DAC are drawn as one core by a Magic script that calls the kit's device generators. A 6-bit current trim steers unit currents between the folding nodes, and its search runs as a command bench. Its unit current comes from a scaled copy of the input pair across a fixed fraction of VOCM, so a code moves the input-referred offset by the same voltage at every corner.

```
                  +------------- R_F -------------+
                  |                               |
 INP o---R_IN-----+--- VIN (-)          VOP ------+------R_FLT-----+----o OUTP
                       |   furdrv_core    |                        |
                       |   OTA, CMFB,     |                      C_FLT
                       |   trim DAC       |                        |
 INN o---R_IN-----+--- VIP (+)          VON ------+------R_FLT-----+----o OUTN
                  |                               |
                  +------------- R_F -------------+

 IBIAS -> furdrv_bias -> bias nets      VOCM -> CMFB, trim reference      TRIM5..TRIM0 -> trim DAC
 ENA -> power-down devices in the bias, OTA, CMFB and trim DAC
```

## Results

Every row below is from `signoff run signoff/furdrv.toml` as `make test` runs it in `.ci/run` on a clean clone (run of 2026-12-25, verdict SIGNOFF OPEN: thd_nyquist, thd_nyquist_limit and model_early_100ns are missed and stand in `signoff/pending` with their figures; every other row is met). The macro is 305.1 by 414.545 um (note on the layout of the whole macro). It simulates each of the four drawn cells (core, bias, feedback network and filter) from its own Magic extraction, capacitance only, without the wiring between them; signoff's `spec/values.csv` labels such a netlist "configured", and the run's `cells.spice` holds the four extracted netlists. The whole macro's extraction, with that wiring, holds the settling and noise rows in `signoff/furdrv_macro.toml` (below). The model rows come from the discrete-time model, with its parameters from block decks on the same netlist. Rows judged on mismatch give the worst of 30 fixed-seed samples. THD and the sampled gain are read on the CDAC before its switches start to open (0.5 ns before for THD, 1 ns for the gain), so the bench switch's own pedestal is not counted. A sampler adds its own charge injection on top, and with a transmission gate like the bench's it depends on the signal. `make datasheet` writes this table and the datasheet's from that run, so the two agree; the datasheet is `doc/datasheet.md`.

<!-- table: results -->

| parameter | limit | tt | slow_cold | slow_hot | fast_cold | source |
|---|---|---|---|---|---|---|
| settling: differential error at 250 ns after a full-scale kick-back, against the value at 2 us | at most 390 uV | 0.9641 uV | 7.261 uV | 14.12 uV | 0.08039 uV | extracted cells |
| settling_stretch (stretch): half an LSB | at most 195 uV | 0.9641 uV | 7.261 uV | 14.12 uV | 0.08039 uV | extracted cells |
| offset_trimmed: input-referred offset after the trim search, every mismatch sample | at most 200 uV | 115.3 uV (sample 25) |  |  |  | extracted cells |
| offset_trimmed_cold: input-referred offset with the trimmed code held at -40 C | at most 1500 uV | 128.6 uV (sample 19) |  |  |  | extracted cells |
| offset_trimmed_hot: input-referred offset with the trimmed code held at 85 C | at most 1500 uV | 141.3 uV (sample 28) |  |  |  | extracted cells |
| trim_range: smaller of the two input-referred reaches of the trim DAC from its zero, every corner | at least 7 mV | 7.486 mV | 7.372 mV | 7.496 mV | 7.381 mV | extracted cells |
| trim_step: largest input-referred step between adjacent trim codes, every corner | at most 250 uV | 237.8 uV | 234.2 uV | 238.1 uV | 234.5 uV | extracted cells |
| thd: 7 periods in 64 samples at 1 MS/s, 1.6 Vpp differential, at the sampled output | at most -76 dBc | -97.81 dBc | -88.21 dBc | -94.95 dBc | -95.41 dBc | extracted cells |
| thd_stretch (stretch): THD at typical on transistors | at most -84 dBc | -97.81 dBc |  |  |  | extracted cells |
| noise: differential noise on the sampling capacitor in track, 1 kHz to 100 MHz, from .noise | at most 150 uV rms | 75.01 uV rms | 60.95 uV rms | 76.75 uV rms | 69.67 uV rms | extracted cells |
| pm_differential: phase margin of the differential loop | at least 60 deg | 81.39 deg | 94.86 deg | 83.54 deg | 80.20 deg | extracted cells |
| pm_common_mode: phase margin of the common-mode loop | at least 45 deg | 60.05 deg | 65.29 deg | 61.95 deg | 57.77 deg | extracted cells |
| startup: output common-mode error 20 us after the supply ramp ends | at most 10 mV | 0.3355 mV | 0.4778 mV | 0.5374 mV | 0.1707 mV | extracted cells |
| function_typical: sampled-record inverting gain against -R_F/(R_IN+R_S), whole circuit | at most 0.5 % | 0.2174 % |  |  |  | extracted cells |
| function: sampled-record inverting gain against -R_F/(R_IN+R_S), whole circuit, every corner | at most 1 % | 0.2174 % | 0.3220 % | 0.3624 % | 0.1229 % | extracted cells |
| supply_current: VDD current in track with the input shorted, from a transient | at most 1.5 mA | 1.216 mA |  |  |  | extracted cells |
| sndr_model: 4096-point record with an ideal 12-bit quantizer and kT/C, parameters from block benches at the same corner | at least 68 dB | 70.78 dB | 69.97 dB | 70.32 dB | 70.80 dB | model |
| model_agreement: model against transistors: difference of the settling error at 250 ns | at most 100 uV | 0.5455 uV | 5.893 uV | 9.729 uV | 0.07914 uV | model |
| startup_mismatch_slow_cold: largest output common-mode error over the last 5 us of a 30 us start from both outputs held at VDD, 30 fixed-seed samples | at most 10 mV |  | 5.149 mV (sample 21) |  |  | extracted cells |
| thd_nyquist: 31 periods in 64 samples at 1 MS/s (484 kHz), 1.6 Vpp differential, at the sampled output | at most -80 dBc | -80.41 dBc | -74.68 dBc (missed) | -78.10 dBc (missed) | -80.41 dBc | extracted cells |
| thd_nyquist_limit: the specification's THD limit, held near Nyquist | at most -76 dBc | -80.41 dBc | -74.68 dBc (missed) | -78.10 dBc | -80.41 dBc | extracted cells |
| model_early_25ns: settling error 25 ns after the switches close, against the transistors' settle deck | at most 10 % | 0.6939 % | 0.3349 % | 0.6086 % | 0.8152 % | model |
| model_early_50ns: settling error 50 ns after the switches close, against the transistors' settle deck | at most 10 % | 0.4594 % | 0.6903 % | 0.4504 % | 0.9974 % | model |
| model_early_100ns: settling error 100 ns after the switches close, against the transistors' settle deck | at most 10 % | 2.395 % | 1.253 % | 1.994 % | 161.8 % (missed) | model |
| model_thd_nyquist: THD near Nyquist against the transistors' thd_nyquist deck, magnitude of the difference | at most 3 dB | 0.3082 dB | 0.05757 dB | 1.003 dB | 0.2323 dB | model |
| off_current: VDD pin with ENA low, the inputs at their common mode, the IBIAS source off and the TRIM pins at half the supply | at most 1000 nA | 0.4505 nA | 0.2674 nA | 1.297 nA | 0.3197 nA | extracted cells |
| off_current_ibias_on: as off_current, with the IBIAS source still on | at most 1000 nA | 0.4515 nA | 0.2674 nA | 1.303 nA | 0.3197 nA | extracted cells |
| off_current_aim (stretch): the aim for off_current | at most 100 nA | 0.4505 nA |  |  |  | extracted cells |
| off_current_ibias_on_aim (stretch): the aim for off_current_ibias_on | at most 100 nA | 0.4515 nA |  |  |  | extracted cells |
| wake_up: from ENA rising until the output common mode stays within 10 mV of VOCM and the differential within one LSB of its final value, +0.4 V differential input | at most 10 us | 2.550 us | 3.096 us | 2.802 us | 2.249 us | extracted cells |
| wake_up_aim (stretch): the aim for wake_up | at most 5 us | 2.550 us | 3.096 us | 2.802 us | 2.249 us | extracted cells |
| psrr_100k: VDD ripple at 100 kHz to the differential output on the CDAC | at least 60 dB | 95.20 dB | 95.51 dB | 95.14 dB | 96.02 dB | extracted cells |
| psrr_1m: VDD ripple at 1 MHz to the differential output on the CDAC | at least 40 dB | 75.62 dB | 76.82 dB | 75.67 dB | 76.39 dB | extracted cells |
| psrr_100k_mismatch: as psrr_100k, every one of 30 fixed-seed mismatch samples | at least 60 dB | 79.18 dB (sample 22) |  |  |  | extracted cells |
| psrr_1m_mismatch: as psrr_1m, every one of 30 fixed-seed mismatch samples | at least 40 dB | 69.41 dB (sample 14) |  |  |  | extracted cells |
| overload_recovery: from the release until the differential on the CDAC stays within one LSB of its final value | at most 1000 ns | 207.3 ns | 261.3 ns | 232.5 ns | 164.8 ns | extracted cells |
| overload_recovery_aim (stretch): the aim for overload_recovery | at most 250 ns | 207.3 ns | 261.3 ns (missed) | 232.5 ns | 164.8 ns | extracted cells |
| offset_untrimmed_sigma: sigma of the input-referred offset at mid-scale code over the mismatch samples, a quarter of the trim range | at most 1870 uV | 1421 uV (sigma of 30 samples) |  |  |  | extracted cells |

Note that "extracted cells" means each of furdrv_core, furdrv_bias, furdrv_fbnet and furdrv_filter
from its own extraction, without the wiring between them, which the whole macro's extraction adds.
signoff's `spec/values.csv` labels such a netlist of parts "configured".

<!-- end of table: written by make datasheet -->

The whole macro is drawn: the core across the top, and under it the feedback network and the filter centred on the input pair's axis, so that the summing nodes run straight up to the pair's gates and the outputs are mirror images, with the bias beside them. A channel of metal2 tracks joins the cells, the supplies run on 4 um metal4 straps sized to the kit's electromigration figures, and every pin is on the boundary (signals on metal3, supplies on metal4). `signoff/furdrv_macro.toml` signs it off on its own extraction, and each cell has its own configuration; the results are in the datasheet's layout section and the note on the layout of the whole macro. The macro's LEF (`build/lef/furdrv.lef`, Magic's `lef write -hide`) and the stub `verilog/furdrv.v` name the same pins as `ip/furdrv.spice`, which `tests/test_views.py` checks. The picture is `doc/furdrv.png` (`make picture`).

![furdrv](doc/furdrv.png)

The core stacks the CMFB over the trim DAC, with the OTA beside them, over its own routing channel (`doc/furdrv_core.png`). Its repairs after the design review (supply straps, common-centroid rows, a symmetric channel and the pair's guard rings) are in the notes on the core's supply wiring and layout.

![furdrv_core](doc/furdrv_core.png)

The noise figure is an estimate from .noise with the sampling switches held closed, because ngspice has no periodic noise analysis and its devices are silent in transient. startup_mismatch_slow_cold is the project's own row. It starts the circuit from both outputs held at VDD on 30 mismatch samples at slow_cold, where a starved input pair leaves only the fixed folding sinks against the PMOS loads.

The model (`furdrv/model.py`) runs a 4096-point record of a sine near Nyquist through the closed loop, the kick-back filter, the sampling switch and an ideal 12-bit quantizer, one 250 ns window at a time, with the CDAC reconnecting at the previous code's voltage. Its bench (`furdrv/model_bench.py`, bench `model`) takes from its own decks at each corner the loop's gain and bandwidth, its closed-loop output impedance (a series R and L with the open loop's R and C, fitted below half the tank's resonance, so a slower loop settles the kick-back more slowly), the output's slew current, the offset, the noise on the CDAC, R_FLT, C_FLT and C_DAC, the switch's resistance and charge against voltage every 50 mV, and the loop's own HD3 near Nyquist from a tone deck. It then runs the transistor settle deck and compares the settling errors at 250 ns (model_agreement) and at 25, 50 and 100 ns (model_early_*), and the transistor thd_nyquist deck against the model's THD on the same record (model_thd_nyquist). The .noise figure holds R_FLT's and the switches' noise only up to 100 MHz, so the model takes both out and adds kT/C of C_DAC, their whole contribution on the sampled node, in their place. The datasheet gives every parameter at each corner. The planted circuit fault draws both R_FLT resistors ten times too long; the model follows it, but its distortion near Nyquist then takes sndr_model below 68 dB.

The crossings of the specification's ranges (`sweeps/crossings.toml`, table in `doc/crossings.md`) and the device margins at every corner and crossing (`make margins`, table in `doc/margins.md`) are recorded apart. The design review asks for 55 deg of common-mode margin, 100 mV of saturation margin for every first-stage device and 150 mV of driver overdrive. All three hold at the four corners and at every crossing: the common-mode margin is least at ss_hot_rc_low (55.12 deg, `signoff run signoff/crossings.toml` of 2026-12-25, before the configuration moved to `sweeps/`, with every cell extracted), the saturation margin is least for the fixed folding sinks at fast_cold (106 mV) and the PMOS cascodes at ss_hot_rc_low (107 mV), and the VON driver's overdrive is least at fast_cold (170 mV, `make margins` of 2026-12-23, on the schematic after the core was redrawn).

ENA low turns the macro off: the bias nets go to their off rails, the CMFB and the trim DAC are cut, and the drivers' gates are pulled low, so the VDD pin draws only leakage while the outputs follow the inputs through the feedback resistors. The project's rows hold the off current at the VDD pin to 1 uA at every corner (and at the crossing ff_hot, where the devices leak most), with the IBIAS source off and still on, and the wake-up from ENA to a settled output to 10 us. The supply rejection at 100 kHz and 1 MHz is held to 60 and 40 dB at the differential output, at each corner and on the 30 mismatch samples at tt, and the recovery from an input at 1.5 times full scale to 1 us. The start-up bench also starts with IBIAS 5 us late. The datasheet's power-down section gives the modes, the wake-up plot and the common-mode figures that no row judges. The planted power-down fault leaves the pull on IBIAS out of the bias cell, which the off current with IBIAS on catches; it is planted in the crossings configuration, which runs outside CI, and its off-current rows rerun in seconds.

The sizer (`make sizer`) bounds R_FLT five ways: settling, THD at 109 kHz, THD near Nyquist and, from below, the kick-back current that the output driver can give up and the differential loop's margin at the crossing ss_hot_rc_low. The smallest C_FLT that leaves a window is 32 pF a side, with N_TC = 6.18, a settling limit of 910 Ohm after the slow corner's growth of 1.307, a THD limit of 1858 Ohm, a Nyquist THD limit of 793 Ohm, a kick-back limit of 627 Ohm and a loop limit of 737 Ohm, so R_FLT is 750 Ohm with 58.7 % margin against the settling limit. The two THD fits and the loop fit come from the runs in the design notes on the THD stretch and on THD near Nyquist; the loop fit was made with the 600/0.5 um pair and C_F of 1 pF, before the pair grew for trim yield and C_F with it.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| INP, INN | input | differential input, 0.5 V common mode |
| OUTP, OUTN | output | to the CDAC, through the kick-back filter |
| VOCM | input | output common mode (0.9 V); 0.93 uA into the trim reference's divider while ENA is high |
| IBIAS | input | 10 uA sunk into an NMOS diode |
| TRIM5..TRIM0 | input | static CMOS trim code, 0 to 63 |
| ENA | input | 1.8 V CMOS enable, high for on |

## Files

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block: `furdrv`, `furdrv_core`, `furdrv_ota`, `furdrv_cmfb`, `furdrv_trim`, `furdrv_bias`, `furdrv_fbnet`, `furdrv_filter` |
| `benches/` | ngspice decks, one per row group, and the bench CDAC |
| `layout/` | one Magic script a drawn cell (`furdrv`, `furdrv_core`, `furdrv_ota`, `furdrv_cmfb`, `furdrv_trim`, `furdrv_bias`, `furdrv_fbnet`, `furdrv_filter`), the drawing primitives they share (`primitives.tcl`), and the picture script |
| `verilog/` | `furdrv.v`, the blackbox stub for a netlist that places the macro |
| `furdrv/` | sizer, trim search, the model and its bench, measurements, the generators of `doc/crossings.md`, `doc/margins.md`, `doc/trim-sweep.md`, the datasheet's tables and its plots |
| `signoff/` | configurations (see below), the copies of the locked limits, the pending list |
| `doc/` | the datasheet and its template, design review, design notes, the crossings, margins and trim sweep tables, the plots and the core's picture |
| `tests/` | pytest, synthetic cases, planted faults |

## Sign-off and tests

Each configuration in `signoff/` signs off one thing:

| configuration | signs off |
|---|---|
| `furdrv.toml` | every row of the specification (its locked limits) and the project's own rows, at the four corners, with each of the four cells simulated from its own extraction |
| `furdrv_core.toml` | the drawn core alone: DRC, LVS, the common-mode margin on its extraction, and the planted layout fault |
| `furdrv_bias.toml`, `furdrv_fbnet.toml`, `furdrv_filter.toml` | each drawn cell alone: DRC, LVS and one row on that cell (the bias units' currents, the feedback ratio's mismatch, the filter's time constant) |
| `furdrv_macro.toml` | the whole macro drawn and extracted as one cell: DRC, LVS, the LEF against the layout, its area, and the settling and noise rows at the four corners |

`sweeps/crossings.toml` runs outside CI (`make crossings`): the crossings of the specification's ranges that the four corners do not reach, the shortest bench of each loop and bias path at each, the off current and the trim DAC's range and step, and the planted power-down fault. Its table is `doc/crossings.md`.

The project needs `signoff`, its sign-off tool, on the PATH, together with ngspice, Magic and the sky130A kit under `$PDK_ROOT`. A run ends in one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which also lists each part that is not built yet.

Two commands do all the set-up. Each builds a Python environment in `build/venv` (numpy and klayout from the machine, scipy, pytest and matplotlib from PyPI), runs the sizer and draws the core first.

```
make signoff    # sign-off of the design: signoff run on each configuration in signoff/
make test       # the tests: sign-off, then pytest, then the pending list
```

`.ci/run` installs what it needs and calls `make test`. It misses its aim of 30 minutes (1800 s): on a clean clone with an empty HOME it took 3445 s on this machine's 8 cores on 2026-12-25, of which the furdrv configuration's rows took 2133 s and its planted faults 714 s, and the layout, the cells, the macro and pytest the rest. A second run, at a commit that changed only comments and documents, took 4199 s (rows 2689 s, faults 808 s) with every figure the same, so the time varies by about a fifth from run to run. The model bench's runs are the longest, about 17 minutes at each corner: its block decks run one after another for about 15 minutes (the tone and settle transients take 5 to 6 minutes each), and the thd_nyquist deck, 31 periods on the extracted cells, runs beside them for about 16. The 34 start-up runs (30 mismatch samples at slow_cold and the four corners) take 54 to 172 s each, 4028 s in all, as much as the model bench's four, and the THD bench 7 to 9 minutes a corner. The note on CI time gives the causes and the fixes that brought the run down from over 7200 s.

| target | does |
|---|---|
| `make layout` | draws every cell into `build/gds/`, and with `furdrv` the LEF into `build/lef/furdrv.lef`; `CELL=furdrv_fbnet` (or any other cell) draws one cell alone, with its own port labels |
| `make picture` | writes `doc/furdrv.png` and `doc/furdrv_core.png` from the GDS |
| `make crossings` | runs `sweeps/crossings.toml` and writes `doc/crossings.md` (about 19 minutes, 2026-12-25) |
| `make margins` | runs the margins bench on the schematic at every corner and crossing and writes `doc/margins.md` |
| `make trim-sweep` | sweeps all 64 trim codes on the extracted cells at every corner and crossing (11 minutes, nine runs side by side on 8 cores, 2026-12-25) and writes `doc/trim-sweep.md`; the sign-off's trim bench measures each kind of step between adjacent codes once |
| `make datasheet` | fills `doc/datasheet.in.md` into `doc/datasheet.md` and rewrites the results table above, both from the runs of `make signoff` |
| `make plots` | writes the datasheet plots (`doc/settling.png`, `doc/thd_spectrum.png`, `doc/bode.png`, `doc/offset_histogram.png`, `doc/model_spectrum.png`) from the recorded run in `build/signoff/furdrv` |
| `make sim BENCH=thd CORNER=tt` | one bench at one corner, while working |

The device margins come from probes of the schematic's instances, which the extracted core renumbers, so the margins bench is listed in the configurations without a row and runs only through `signoff sim ... --schematic`.
