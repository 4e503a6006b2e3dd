# furdrv

furdrv is a hard macro for SKY130 (sky130A): a fully differential, offset-trimmed driver for the 2 pF-per-side sampling CDAC of a 12-bit, 1 MS/s SAR ADC. It takes a differential input at 0.5 V common mode, inverts it with a gain of one, moves the common mode to VOCM (0.9 V) and settles the CDAC's full-scale kick-back to one LSB (390 uV differential) within the 250 ns sampling window, from 1.7 to 1.9 V and -40 to 85 C.

A folded-cascode OTA with an lvt PMOS input pair and Miller-compensated class-A outputs closes the loop through equal res_high_po resistors. A differential RC filter between the OTA and the CDAC absorbs the charge that the CDAC returns when it reconnects, so the OTA only refills the filter capacitor through R_FLT. The filter is sized by `furdrv/sizer.py`. A 6-bit current trim steers unit currents between the folding nodes, and its search runs as a command bench.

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

 IBIAS -> furdrv_bias -> bias nets      VOCM -> CMFB      TRIM5..TRIM0 -> trim DAC
```

## Results

Every figure below is from the schematic with estimated wire loads, made by `signoff run signoff/furdrv.toml` (run of 2026-12-22, verdict SIGNOFF OPEN). The worst figure is over tt, slow_cold, slow_hot and fast_cold. Offset rows are the worst of 30 fixed-seed mismatch samples at tt. No layout is drawn yet, so no figure is from an extracted netlist, and the model rows have no bench yet.

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| settling | at most 390 uV | 17.1 uV | 189.3 uV (slow_hot) | met |
| settling_stretch | at most 195 uV | 17.1 uV | 189.3 uV (slow_hot) | met (stretch) |
| offset_trimmed | at most 200 uV | 120.3 uV | | met |
| offset_trimmed_cold | at most 1500 uV | 269.1 uV | | met |
| offset_trimmed_hot | at most 1500 uV | 183.6 uV | | met |
| trim_range | at least 7 mV | 7.56 mV | | met |
| trim_step | at most 250 uV | 240.1 uV | | met |
| thd | at most -76 dBc | -81.2 dBc | -81.0 dBc (slow_hot) | met |
| thd_stretch | at most -84 dBc | -81.2 dBc | | missed (stretch) |
| noise | at most 150 uV rms | 118.5 uV | 118.5 uV (tt) | met |
| pm_differential | at least 60 deg | 71.6 deg | 71.6 deg (tt) | met |
| pm_common_mode | at least 45 deg | 48.6 deg | 46.9 deg (fast_cold) | met |
| startup | at most 10 mV | 1.29 mV | 1.88 mV (slow_cold) | met |
| startup_mismatch_slow_cold | at most 10 mV | | 5.41 mV (slow_cold, 30 samples) | met |
| function_typical | at most 0.5 % | 0.157 % | | met |
| function | at most 1 % | 0.157 % | 0.262 % (slow_hot) | met |
| supply_current | at most 1.5 mA | 1.168 mA | | met |
| sndr_model | at least 68 dB | | | no model yet |
| model_agreement | at most 100 uV | | | no model yet |

The noise figure is an estimate from .noise with the sampling switches held closed, because ngspice has no periodic noise analysis and its devices are silent in transient. startup_mismatch_slow_cold is the project's own row. It starts the circuit from both outputs held at VDD on 30 mismatch samples at slow_cold, where a starved input pair leaves only the fixed folding sinks against the PMOS loads.

The sizer (`make sizer`) gives N_TC = 7.40 and a largest R_FLT of 3378 Ohm for C_FLT = 8 pF and the 2 pF CDAC. The chosen R_FLT of 2500 Ohm leaves 35.1 % margin against that limit. The mismatch-free trim search at tt settles on code 31, where 119.9 uV of offset is left, with 240.1 uV steps.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| INP, INN | input | differential input, 0.5 V common mode |
| OUTP, OUTN | output | to the CDAC, through the kick-back filter |
| VOCM | input | output common mode (0.9 V), a gate input |
| IBIAS | input | 10 uA sunk into an NMOS diode |
| TRIM5..TRIM0 | input | static CMOS trim code, 0 to 63 |

## Files

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block: `furdrv`, `furdrv_core`, `furdrv_ota`, `furdrv_cmfb`, `furdrv_trim`, `furdrv_bias`, `furdrv_fbnet`, `furdrv_filter` |
| `benches/` | ngspice decks, one per row group, and the bench CDAC |
| `furdrv/` | sizer, trim search, measurements |
| `signoff/` | configuration, the copy of the locked limits, the pending list |
| `doc/` | design review, design notes |
| `tests/` | pytest, synthetic cases, planted faults |

## Sign-off and tests

The project needs `signoff`, its sign-off tool, on the PATH, together with ngspice and the sky130A kit under `$PDK_ROOT`. A run ends in one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which also lists each part that is not built yet.

Two commands do all the set-up. Each builds a Python environment in `build/venv` (numpy from the machine, scipy, pytest and matplotlib from PyPI) and runs the sizer first.

```
make signoff    # sign-off of the design: signoff run on each configuration in signoff/
make test       # the tests: sign-off, then pytest, then the pending list
```

`.ci/run` installs what it needs and calls `make test`. While working, one bench at one corner is run with `make sim BENCH=thd CORNER=tt`.
