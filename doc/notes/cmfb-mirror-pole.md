# Common-mode margin and the error amplifier's mirror

The first cut's common-mode loop kept 48.6 deg at tt and 46.9 deg at fast_cold against 45. Most of the excess phase came from the mirror load of the CMFB error amplifier (7.5/3 um lvt PMOS at 5 uA), whose pole sat near 30 MHz. In scratch stb_cm runs a mirror of 1.25/0.5 um, too small to keep for its offset, brought tt to 56.9 deg and fast_cold to 56.2 deg, so the mirror cost 9 to 10 deg. A 0.2 pF load on the pair's tail, which the extraction was expected to add, cost only 0.2 deg.

A smaller mirror alone buys the phase with offset. We doubled the amplifier's current instead. The tail is now two NMOS units (20 uA) and the loads are 5/2 um: the higher current raises the loads' gm and moves their pole near 80 MHz, and the larger overdrive brings drns down to the level that xm_mir's gate needs, so the systematic CM error fell from -1.2 to -1.9 mV to -0.1 to -0.8 mV. The pair's gm doubled with its current, so R_Z went from 8 to 4 kOhm and the lag capacitor from 18 to 36 pF to keep the PI zero near 1.1 MHz. In scratch runs this gave 56.4 to 62.6 deg at the four corners, and the worst CM error over 30 samples at slow_cold fell from 5.59 to 4.76 mV.

The offset work that followed (see the note on the untrimmed offset) added drain capacitance on the folding and load nodes and took fast_cold back to 54.9 deg. The lag capacitor then went to 48 pF (1600/4 um), which gave 57.0 to 63.1 deg. The larger kick-back filter of the THD work (see the note on the THD stretch) and the 1 pF C_F left 55.1 to 61.6 deg on the schematic (`signoff sim ... stb_cm --schematic` at each corner).

On the extracted core the margin was then 52.1 deg at fast_cold, 53.2 at tt, 54.2 at slow_hot and 58.9 at slow_cold (`signoff run signoff/furdrv.toml --release` of 2026-12-22), and 46.2 deg at the crossing ss_hot_rc_low, under the design review's 55 deg target at three corners. Scratch runs that added the extracted capacitances to the schematic one node at a time at fast_cold lost 0.8 deg on outp1 and outn1 (0.26 pF), 0.5 deg on the folding nodes (0.17 pF), 0.3 deg on the tail (0.36 pF) and 0.15 deg each on VOP/VON and the C_C bottom plates. No single net carries the loss.

So we went back to the error amplifier and changed one thing at a time in scratch stb_cm runs on the schematic at fast_cold, where the loop had 55.1 deg:

| change | margin (deg) |
|---|---|
| xr_mirs at 7 kOhm instead of 5 | 55.8 |
| R_Z at 3 kOhm with a 64 pF lag | 55.8 |
| CMC diode twice as wide | 56.4 |
| mirror loads of 5/1.5 um | 56.4 |
| lag of 72 pF | 57.3 |

The loop's phase peaks right at the crossover, so a lower crossover gains little, while a lower PI zero lifts the whole peak. The lag is now 75 pF (2500/4 um, three more rows of 30 fingers above the sense capacitors, inside the core's bounding box, so the area is unchanged), which puts the zero near 0.5 MHz, and the mirror loads are 5/1.5 um, whose smaller gates move the mirror pole up. On the schematic this gives 58.7 to 64.7 deg at the four corners (`signoff sim ... stb_cm --schematic`), and on the extracted core 55.7 deg at fast_cold, 56.9 at tt, 57.9 at slow_hot and 62.0 at slow_cold (`signoff run signoff/furdrv.toml --release` of 2026-12-23). The crossing ss_hot_rc_low rose from 46.2 to 50.7 deg (`signoff run signoff/crossings.toml --release` of 2026-12-23) and stays under the target there.

The shorter loads cost a little matching. The worst start-from-VDD CM error on 30 samples at slow_cold went from 3.61 to 4.58 mV on the schematic (scratch `signoff sim ... startup --schematic --samples 30` runs) and reads 2.63 mV on the extracted core (the release run above). The extracted netlist is another circuit for the mismatch draw, so its 30 samples need not match the schematic's one for one. The systematic CM error on the extracted core fell with them, from 0.6 to 1.2 mV to 0.1 to 0.6 mV over the four corners. The 0.1 mV at slow_cold reads to signoff as a missing unit prefix, so the startup bench lists cm_error_mv in its as_printed.
