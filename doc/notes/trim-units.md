# Trim DAC weights

The first trim DAC used one cascode per bit, sized to the bit's current. The small bits' cascodes were at minimum width, where the PMOS threshold differs by about 120 mV from the wide ones, so each bit's unit sources saw another Vds, and bit 5's units were left with 0.14 V, near triode. The bits came out 26.7, 13.6, 7.1, 3.7 and 1.9 times bit 0 instead of 32 down to 2, and the 31 to 32 step was 233 uV against a 415 uV average.

Each unit now has its own identical cascode, so all 63 units share one Vds (0.38 V at tt) and one weight. The long-L units also carried 1.76 times the current that W/L predicts from the L = 1 reference (167 nA at W/L 0.0875), so the unit was resized by simulation to W/L 0.04 (0.5 x 12.6 um), which gives 95.7 nA, a 239 uV step and 7.5 mV of reach at tt.
