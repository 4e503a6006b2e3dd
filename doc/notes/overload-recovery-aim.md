# Overload recovery against its 250 ns aim

The overload row drives the input to 1.2 V differential for 2 us and releases it to zero. Every corner recovers within the 1 us limit, and the aim of 250 ns is met except at slow_cold, which reads 261.7 ns on the cells' extractions (`signoff sim signoff/furdrv.toml overload --corner slow_cold`).

The record at slow_cold shows where the time goes. For the first 20 ns after the release the output hardly moves while the first stage leaves saturation. The outputs then slew for about 80 ns, from -1.19 V to -0.19 V differential, and from there the error falls by a factor of 44 in 100 ns (96 mV at 120 ns, 2.2 mV at 220 ns), a time constant of 26 ns, which is the loop's closed-loop time constant with R_FLT and C_FLT. That same tail sets the kick-back settling, and the slow corner's slower loop and higher R_FLT make it the longest there.

We made no attempt on it. The linear tail would need a faster loop or a smaller filter time constant, and both are set by the settling, THD and phase-margin rows, which a 12 ns gain on an aim does not justify. The aim stays in `signoff/pending` with its figure.
