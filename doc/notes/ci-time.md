# CI time

CI must finish within 7200 s. The run at the commit that swept all 64 trim codes took 8341 s on this machine's 8 cores, and the next two submissions did not finish in time. Nearly all of it is the furdrv configuration, whose benches simulate the extracted cells. We timed each bench's runs from their folders in the CI run of 2026-12-25 (at the commit that still ran the crossings): the trim search on 30 mismatch samples and the four corners took the largest share, then the start-up on 30 samples at slow_cold (9195 s of runs), the model bench, which runs the thd_nyquist deck beside its block decks at each corner, and the THD, gain and settling transients.

## Causes

- From ngspice's own first guess, Newton's method fails on these cells, so every operating point falls back to gmin stepping: about 2000 iterations, 15 to 30 s. The trim search solves 6 to 16 of them a run. Started from the node voltages of a nearby point the same solve takes 7 to 30 iterations. The DC sweep does not help, since each of its points fell back to gmin stepping too.
- Magic extracts every finger of a drawn device as a device of its own. The CMFB's lag capacitor was 250 fingers of 10/4 um, a fifth of the 1189 device instances in that run's `cells.spice`, and merging them into one instance in a scratch copy of a start-up run cut its time from 101 to 63 s.
- The thd_nyquist deck ran twice at each corner, once as its own bench and once inside the model bench, which compares the model's THD with it.
- The start-up deck let its steps grow to 10 ns and the gain deck to 2 ns, where the truncation error allows more.

## Fixes

- The trim bench solves its first point with gmin stepping, loads its deck again with that point's node voltages as nodesets (the trim nets left out, because a new code moves them by the whole supply) and solves every later point from there. It also sets reltol to 1e-6, because at the sign-off's 1e-4 a point solved this way stopped 3 uV short of the gmin-stepping answer at its output (scratch operating points of the trim deck at ff_hot), while at 1e-6 the two agree within 1 nV. The search reads codes 0 and 32, guesses the zero from the line through them and steps to the two codes on either side of it, which is four points on most dies instead of about ten. On the 30 fixed-seed samples at tt (`signoff sim signoff/furdrv.toml trim --corner tt`) a sample takes 26 to 62 s, against 101 to 589 s in that CI run, whose bench still tried ngspice's transient op first. Every figure is within 0.15 uV of the CI run of 2026-12-25, and every sample keeps its code.
- At fast_cold Newton's method does not reach a new code from these nodesets while the DAC's logic nets are left free, and it does once they are set to the new code's levels (scratch operating points of the trim deck). So once a point needs gmin stepping, the bench loads each new code with the last point's voltages and the bit nets at that code's levels. The nominal run at fast_cold then takes two gmin solves instead of 17 and reads the same step (234.474 uV) and reach (7.381 mV) as the full sweep (`signoff sim signoff/furdrv.toml trim --corner fast_cold --samples 0`).
- The lag capacitor is drawn as 100 fingers of 10/10 um, the same gate area in the same rows. Its channel resistance grows with L/W, 6.25 times (0.0016 to 0.01 squares), which is still small beside the 4 kOhm zero resistor, and the common-mode margin reads 60.05 deg at tt and 57.77 deg at fast_cold against 59.97 and 57.66 deg (`signoff sim signoff/furdrv.toml stb_cm`). The core's extraction has 758 devices instead of 908, and the simulated cells 1039 instances in the `cells.spice` of the CI run below. Removing devices shifts the fixed-seed mismatch draws of those after them, so the samples are a new draw: the worst start-up sample at slow_cold reads 5.149 mV against 3.197 mV, the worst trimmed offset 115.3 uV and the untrimmed sigma 1421 uV (`signoff sim signoff/furdrv.toml startup --corner slow_cold` and `trim --corner tt`). On the schematic, whose draw order did not change, 30 start-up samples gave at most 2.80 mV in a scratch run.
- The rows thd_nyquist and thd_nyquist_limit read the model bench's run of the deck. Both runs gave the same figure to the last printed digit at all four corners in that CI run (-80.4623, -74.6767, -78.1518 and -80.4254 dBc).
- The start-up deck allows 50 ns steps. Over the 31 runs at slow_cold its figures moved by at most 1.2 uV (worst sample 3.11713 mV against 3.11655 mV), and a run took 176 s instead of 270 s on a loaded machine (`signoff sim signoff/furdrv.toml startup --corner slow_cold`).
- The gain deck allows 10 ns steps, as the THD record does (design note on the time step of the THD decks). At tt the gain error read 0.21743 % against 0.21741 %, in 469 s instead of 696 s (`signoff sim signoff/furdrv.toml function --corner tt --samples 0`).

## Result

`.ci/run` on a clean clone with an empty HOME took 3445 s on 2026-12-25: the furdrv configuration's rows 2133 s and its planted faults 714 s, the layout, the other five configurations and pytest the rest. Its 34 trim runs took 15 to 64 s each (875 s in all) and its 34 start-up runs 54 to 172 s (4028 s in all), timed from their folders. The model bench is now the longest, about 17 minutes at each corner: its block decks run one after another for about 15 minutes and the thd_nyquist deck beside them for about 16. The THD bench takes 7 to 9 minutes a corner. A second run later that day, at a commit that changed only comments and documents, took 4199 s (rows 2689 s, faults 808 s) and printed the same `values.csv`. The run is under the 7200 s in which CI must finish and still about twice the aim of 30 minutes.
