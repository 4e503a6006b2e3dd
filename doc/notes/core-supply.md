# Supply wiring of the drawn core

The core takes its supplies on two metal4 straps, 4.0 um wide, that run from the core's bottom edge up over the OTA. VDD is placed 10.5 um left of the OTA's axis and ends on the rail of the PMOS loads' row, and VSS is its mirror image on the right and ends on the drivers' rail. Both straps are the core's VDD and VSS ports, so the top cell continues them in metal4 down to the macro's boundary. Placing them as mirror images keeps the capacitance of each differential net to the supplies balanced (see the note on the layout of the drawn core, section Symmetry).

Inside the OTA every rail that feeds a device row carries a metal2 strap, with via1 every 0.64 um along the whole rail, and a via2 and via3 stack where the metal4 strap crosses it. The row currents therefore leave the rail's metal1 within a few microns of the devices. The drivers' rail also carries the CMFB sinks, so its metal2 strap is 1.035 um wide and its stack has a second row of via3. The CMFB and the trim DAC are fed from two metal2 tracks in the routing channel (VDD and VSS, 1.0 um each), which are stacked onto the metal4 straps. The CMFB's own pads come down over the trim DAC in metal4 and turn to metal3 in the channel.

## Currents against the kit's limits

The currents are the largest of each entry over the settle deck's full-scale kick-back. They are printed by `benches/supply_current.spice`, which the margins deck includes, from `signoff sim signoff/furdrv.toml margins --schematic` at tt, slow_cold, slow_hot and fast_cold and `signoff sim signoff/crossings.toml margins --schematic` at the five crossings. The corner named is the one that drew most on that entry. fast_cold draws most from VDD (1162.6 uA in all) and ff_cold_rc_high most into VSS (1116.0 uA).

The limits are the kit's DC current densities at Tj = 90 C from the technology LEF: metal1 and metal2 2.8 mA/um, metal3 and metal4 6.8 mA/um, 0.29 mA a via1 and 0.48 mA a via2 or via3. The margin is the least of the entry's limits over its worst current.

| entry | worst current (uA), corner | metal | vias | limit (mA) | margin |
|---|---|---|---|---|---|
| VDD port, metal4 strap | 1162.6, fast_cold | 4.0 um metal4 | | 27.2 | 23 |
| tail rail | 203.2, fast_cold | 0.46 um metal2 | 5 via2, 4 via3, 37 via1 | 1.29, 2.40, 1.92, 10.7 | 6.3 |
| output loads, first row | 250.4, fast_cold | 0.46 um metal2 | 5 via2, 4 via3, 119 via1 | 1.29, 2.40, 1.92, 34.5 | 5.1 |
| output loads, second row | 250.4, fast_cold | 0.46 um metal2 | 5 via2, 4 via3, 119 via1 | 1.29, 2.40, 1.92, 34.5 | 5.1 |
| output loads, third row, and PMOS loads | 370.4, sf | 0.46 um metal2 | 5 via2, 4 via3, 119 via1 | 1.29, 2.40, 1.92, 34.5 | 3.5 |
| channel VDD track and its stack (CMFB and trim DAC) | 95.0 | 1.0 um metal2 | 5 via2, 4 via3 | 2.80, 2.40, 1.92 | 20 |
| CMFB VDD | 88.0, sf | 2.4 um metal4, 1.4 um metal2 in the CMFB | 3 via3 at each end, 3 via2 onto the track, 2 via2 and 2 via1 in the CMFB | 16.3, 3.92, 1.44, 1.44, 0.96, 0.58 | 6.6 |
| trim DAC VDD | 7.0, slow_cold | 1.4 um metal2 in the DAC | 3 via2 onto the track, 2 via2 and 2 via1 in the DAC | 3.92, 1.44, 0.96, 0.58 | 83 |
| VSS port, metal4 strap | 1116.0, ff_cold_rc_high | 4.0 um metal4 | | 27.2 | 24 |
| fixed sinks' rail | 150.8, slow_cold | 0.46 um metal2 | 5 via2, 4 via3, 93 via1 | 1.29, 2.40, 1.92, 27.0 | 8.5 |
| CMFB sinks and drivers' rail | 887.0, ff_cold_rc_high | 1.035 um metal2 | 5 via2, 8 via3, 93 via1 | 2.90, 2.40, 3.84, 27.0 | 2.7 |
| channel VSS track and its stack (CMFB) | 88.6 | 1.0 um metal2 | 5 via2, 4 via3 | 2.80, 2.40, 1.92 | 22 |
| CMFB VSS | 88.6, sf | 2.4 um metal4, 1.4 um metal2 in the CMFB | 3 via3 at each end, 3 via2 onto the track, 2 via2 and 2 via1 in the CMFB | 16.3, 3.92, 1.44, 1.44, 0.96, 0.58 | 6.5 |

Of the drivers' rail current, the drivers carry 704.7 uA (ff_cold_rc_high) and the CMFB sinks 195.9 uA (ff_hot). The channel tracks carry the sum of the CMFB's and the trim DAC's worst currents, which is an upper bound because the two peaks come at different corners. The trim DAC's VSS feeds only its code inverters, which draw current only while a code changes, so it has no DC current to check. It enters through 3 via2 onto the channel's VSS track and one via1 in the DAC.

The via1 counts along the rails are the whole strap's. A device row draws its current through the vias within its own span, which for the narrowest case (one side of the output loads, 15 um wide) still gives about 23 via1 against 125 uA.
