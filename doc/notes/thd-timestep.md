# Time step of the THD decks

Both THD decks share one sampled record (`benches/thd_record.spice`): 8 warm-up samples and 64 kept ones, 72.3 us of transient on the extracted core. With a largest step of 2 ns ngspice took 38,000 points and about 8.5 minutes a corner on an idle machine, and the record near Nyquist ran in the project's sign-off at every corner, in the model bench at every corner and again under the planted filter fault. A largest step of 10 ns took 12,700 points, about a third of the time.

The figures moved by less than 0.04 dB, far inside any margin we judge (scratch `signoff sim signoff/furdrv.toml thd thd_nyquist` runs on the extracted core):

| filter | bench | corner | 2 ns step (dBc) | 10 ns step (dBc) |
|---|---|---|---|---|
| R_FLT 1.8 kOhm, 10 pF a side | thd | tt | -84.850 | -84.839 |
| R_FLT 1.8 kOhm, 10 pF a side | thd_nyquist | tt | -71.646 | -71.632 |
| R_FLT 750 Ohm, 16 pF across the pair | thd_nyquist | tt | -80.746 | -80.709 |
| R_FLT 750 Ohm, 16 pF across the pair | thd_nyquist | fast_cold | -80.750 | -80.787 |

A 5 ns step on the first filter read -71.679 dBc near Nyquist at tt, so the scatter between step limits is a few hundredths of a dB either way and not a trend. The decks sample each window 0.5 ns before the clock falls, which ngspice reaches by interpolation whatever the step.
