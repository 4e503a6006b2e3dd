# THD stretch and the kick-back filter

THD at tt was -81.2 dBc against the -84 dBc stretch. The design review traced the HD3 to R_FLT: the sampling switches' channel charge follows the signal, and its tracking current drops across R_FLT. Three attempts, each run with the thd bench at tt, slow_hot and fast_cold, noise at tt and slow_hot, settle at slow_hot and the margins bench (scratch `signoff sim` runs on the schematic):

| attempt | filter | THD tt / worst (dBc) | noise tt (uV) | least driver overdrive | result |
|---|---|---|---|---|---|
| 1 | R_FLT 2.0 kOhm, C_FLT 8 pF | -83.64 / -83.34 | 112.6 | 149.9 mV (fast_cold) | stretch missed |
| 2 | R_FLT 1.77 kOhm, C_FLT 8 pF | -84.85 / -84.45 | 115.8 | 144.2 mV (fast_cold) | stretch met, driver below 0.15 V, PMOS cascode 92.7 mV at slow_hot |
| 3 | R_FLT 1.77 kOhm, C_FLT 10 pF | -84.85 / -84.46 | 110.1 | 156.0 mV (fast_cold) | stretch met, every margin kept |

A lower R_FLT lets the CDAC's returned step through as a larger current (V_step / R_FLT), which takes the VON driver towards weak inversion during the kick-back. With 8 pF no R_FLT satisfies both the THD bound and the 150 uA that the driver can give up. A larger C_FLT lowers the returned step from 0.32 to 0.267 V, which opens a window. The sizer now computes both bounds with the settling bound and takes the smallest C_FLT that leaves a window (`make sizer`): 10 pF and 1.8 kOhm (l = 14.78 um). THD moves as 25.6 dB a decade of R_FLT in the runs above, which is the slope the sizer uses.

`signoff run signoff/furdrv.toml --release` of 2026-12-23 on the extracted core reads -84.85 dBc at tt and -84.38 dBc at fast_cold, noise of 109.1 uV at tt, and settling of 28.7 uV at slow_hot.

Near Nyquist this filter gave -71.6 dBc at tt, and it has since been replaced by a lower R_FLT with its capacitors across the pair (see the note on THD near Nyquist).
