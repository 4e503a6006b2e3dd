# Feedback network layout

The eight 2.5 kOhm units sit in one row of ten res_high_po_5p73 units (5.73 x 42.79 um, 6.21 um pitch) with a dummy at each end, in the order D B C A A C B D between the dummies, where A and B are R_IN and R_F of the INP side and C and D those of the INN side. Each unit has its outer net (INP, INN, VIN, VIP, VOP or VON) at its top head and its mid node at its bottom head, so the summing nodes stay in the wiring above the array and the mid nodes run on nested tracks below it. C_F of the INN side sits left of the array and C_F of the INP side right of it, mirrored, with the bottom plates (VON, VOP) on the outer edges and the summing nodes reaching the top plates in metal3 and metal4 from the pins next to the axis.

A p-tap ring on VSS surrounds the array. Its side strips are contacted up to metal1 and take both heads of each dummy, and its top and bottom strips stop at li, so the metal1 stubs from the heads can cross them.

## Centroids

The array is centred at x = 73.76 um, y = 28.965 um, so every unit sits at y = 28.965 um. The positions are read from `layout/furdrv_fbnet.tcl`.

| group | units | x of the units (um) | centroid x (um) |
|---|---|---|---|
| R_IN, INP side | xr_inp1, xr_inp2 | 70.655, 76.865 | 73.76 |
| R_F, INP side | xr_fp2, xr_fp1 | 58.235, 89.285 | 73.76 |
| R_IN, INN side | xr_inn2, xr_inn1 | 64.445, 83.075 | 73.76 |
| R_F, INN side | xr_fn1, xr_fn2 | 52.025, 95.495 | 73.76 |
| INP side | A and B | 58.235, 70.655, 76.865, 89.285 | 73.76 |
| INN side | C and D | 52.025, 64.445, 83.075, 95.495 | 73.76 |
| dummies | | 45.815, 101.705 | 73.76 |

## Size and pins

The cell is 147.52 x 59.53 um. Every pin is on metal3 and mirrored about x = 73.76 um.

| pin | edge | rectangle x1 y1 x2 y2 (um) | use, class |
|---|---|---|---|
| VON | top | 0.25 58.03 1.45 59.53 | analog, inout |
| VIP | top | 72.16 58.03 73.36 59.53 | analog, inout |
| VIN | top | 74.16 58.03 75.36 59.53 | analog, inout |
| VOP | top | 146.07 58.03 147.27 59.53 | analog, inout |
| INN | bottom | 40.36 0 41.56 1.5 | analog, input |
| VSS | bottom | 72.56 0 74.96 1.5 | ground, inout |
| INP | bottom | 105.96 0 107.16 1.5 | analog, input |

## Ratio

The function row allows 0.5 % of gain error at typical and the loop takes 0.2 % of it, which leaves 0.3 % to the network. Without mismatch the extracted ratio is exact at every corner, because parasitics are capacitance only and the eight units are identical. The network's row (gain_ratio_sigma) therefore judges mismatch. To first order the differential gain follows the mean of the two sides' R_F/R_IN, so the row takes the sigma of that mean's error over 30 fixed-seed samples at tt.

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| gain_ratio_sigma, 30 samples, 2.85 x 20.66 um units | 0.2653 % | 0.2657 % | 0.2643 % | 0.2666 % |
| gain_ratio_sigma, 30 samples, 5.73 x 42.79 um units | 0.0866 % | from 0.0861 to 0.0874 % at the four corners | | |

The first line is from `signoff run signoff/furdrv_fbnet.toml` and `signoff sim ... fbnet_ratio` of 2026-12-23 on the first cut, which used the 2.85 um units. The second is from `signoff sim signoff/furdrv_fbnet.toml fbnet_ratio --corner tt,slow_cold,slow_hot,fast_cold` of the same day on the 5.73 um units, and `signoff run signoff/furdrv_fbnet.toml` in the CI run of that day read 0.0866 % at tt. On that extraction `--samples 300` gave a sigma of 0.213 % for the gain term, and 50 of the 300 samples put it beyond 0.3 %. The ratios' mismatch was also the largest share of the untrimmed offset after the input pair (0.93 mV at INP and INN in the draw of the design note on trim yield), and with every cell extracted the untrimmed sigma read 2031 uV against its row's 1890 uV. The units therefore went to the 5.73 um generator at four times the area, with the length (42.79 um) set for the same 2496 Ohm at tt in an operating point of one unit. The gain term's sigma fell to a third (0.103 % over 300 samples at tt, with one sample of the 300 at 0.34 %, `signoff sim signoff/furdrv_fbnet.toml fbnet_ratio --corner tt --samples 300`), the untrimmed sigma read 1688 uV (`signoff sim signoff/furdrv.toml trim --corner tt --samples 30`, 2026-12-23), and the differential margin at the crossing ss_hot_rc_low read 68.5 deg (`signoff sim signoff/crossings.toml stb_dm`).

Note that signoff simulates the kit's combined model set, where res_high_po mismatch is 2.06 %um over the square root of the area. The classic library (`sky130.lib.spice`) has 3.55 %um in its res_high_po and 3.88 %um in its res_high_po_2p85, so a deck that loads the classic library sees about 1.4 times this spread.

The side ratios also set part of the untrimmed offset, since every unit carries 0.1 V at the idle point. That part is judged by the offset rows of the whole circuit.

## Extraction

LVS merges each side's two units in series and compares the length. On a copy of the first cut with xr_fp1 shorted by a metal4 strap from VIN down to its mid node, `signoff run signoff/furdrv_fbnet.toml --only drc,lvs` failed LVS with L = 41.32 um in the schematic against 20.66 um in the layout. With the first cut's units, Magic reported about 120 fF from each summing node to its output, parallel to C_F. This is Magic's metal4-to-metal3 overlap (84 aF/um2 over the 1340 um2 of top-plate metal4), but in silicon the top plate lies between the two, so the figure overstates C_F by about 4 % on both sides alike.

The kit's MIM generator refuses sides above 30 um. C_F is one 37 x 37 um capacitor, so the script raises the generator's `wmax` and `lmax` to 40 um. Both DRC decks pass with it, and LVS matches the schematic's w = l = 37.
