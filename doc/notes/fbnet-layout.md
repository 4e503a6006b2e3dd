# Feedback network layout

The eight 2.5 kOhm units sit in one row of ten res_high_po_2p85 units (2.85 x 20.66 um, 3.33 um pitch) with a dummy at each end, in the order D B C A A C B D between the dummies, where A and B are R_IN and R_F of the INP side and C and D those of the INN side. Each unit has its outer net (INP, INN, VIN, VIP, VOP or VON) at its top head and its mid node at its bottom head, so the summing nodes stay in the wiring above the array and the mid nodes run on nested tracks below it. C_F of the INN side sits left of the array and C_F of the INP side right of it, mirrored, with the bottom plates (VON, VOP) on the outer edges and the summing nodes reaching the top plates in metal3 and metal4 from the pins next to the axis.

A p-tap ring on VSS surrounds the array. Its side strips are contacted up to metal1 and take both heads of each dummy, and its top and bottom strips stop at li, so the metal1 stubs from the heads can cross them.

## Centroids

The array is centred at x = 59.36 um, y = 17.9 um, so every unit sits at y = 17.9 um. The positions are read from `layout/furdrv_fbnet.tcl`.

| group | units | x of the units (um) | centroid x (um) |
|---|---|---|---|
| R_IN, INP side | xr_inp1, xr_inp2 | 57.695, 61.025 | 59.36 |
| R_F, INP side | xr_fp2, xr_fp1 | 51.035, 67.685 | 59.36 |
| R_IN, INN side | xr_inn2, xr_inn1 | 54.365, 64.355 | 59.36 |
| R_F, INN side | xr_fn1, xr_fn2 | 47.705, 71.015 | 59.36 |
| INP side | A and B | 51.035, 57.695, 61.025, 67.685 | 59.36 |
| INN side | C and D | 47.705, 54.365, 64.355, 71.015 | 59.36 |
| dummies | | 44.375, 74.345 | 59.36 |

## Size and pins

The cell is 118.72 x 37.4 um (4440.1 um2). Every pin is on metal3 and mirrored about x = 59.36 um.

| pin | edge | rectangle x1 y1 x2 y2 (um) | use, class |
|---|---|---|---|
| VON | top | 0.25 35.9 1.45 37.4 | analog, inout |
| VIP | top | 57.76 35.9 58.96 37.4 | analog, inout |
| VIN | top | 59.76 35.9 60.96 37.4 | analog, inout |
| VOP | top | 117.27 35.9 118.47 37.4 | analog, inout |
| INN | bottom | 40.36 0 41.56 1.5 | analog, input |
| VSS | bottom | 58.16 0 60.56 1.5 | ground, inout |
| INP | bottom | 77.16 0 78.36 1.5 | analog, input |

## Ratio

The function row allows 0.5 % of gain error at typical and the loop takes 0.2 % of it, which leaves 0.3 % to the network. Without mismatch the extracted ratio is exact at every corner, because parasitics are capacitance only and the eight units are identical. The network's row (gain_ratio_sigma) therefore judges mismatch. To first order the differential gain follows the mean of the two sides' R_F/R_IN, so the row takes the sigma of that mean's error over 30 fixed-seed samples at tt.

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| gain_ratio_sigma, 30 samples | 0.2653 % | 0.2657 % | 0.2643 % | 0.2666 % |

The tt figure is from `signoff run signoff/furdrv_fbnet.toml` (SIGNOFF PASS, 2026-12-23), the other three from `signoff sim signoff/furdrv_fbnet.toml fbnet_ratio --corner tt,slow_cold,slow_hot,fast_cold` on the same day. On the same extraction, `signoff sim signoff/furdrv_fbnet.toml fbnet_ratio --corner tt --samples 300` gives a sigma of 0.213 % for the gain term and 0.317 % and 0.307 % for the two sides' own ratios. In that run 50 of the 300 samples put the gain term beyond 0.3 %, and the worse side's ratio error reaches 1.04 %. So the row holds as a sigma, but about one die in six uses more than the network's share of the gain budget. Holding every die within 0.3 % at three sigma would take units about 4.5 times larger in area.

Note that signoff simulates the kit's combined model set, where res_high_po mismatch is 2.06 %um over the square root of the area. The classic library (`sky130.lib.spice`) has 3.55 %um in its res_high_po and 3.88 %um in its res_high_po_2p85, so a deck that loads the classic library sees about 1.4 times this spread.

The side ratios also set part of the untrimmed offset, since every unit carries 0.1 V at the idle point. That part is judged by the offset rows of the whole circuit.

## Extraction

LVS merges each side's two units in series and compares the length. On a copy of the project with xr_fp1 shorted by a metal4 strap from VIN down to its mid node, `signoff run signoff/furdrv_fbnet.toml --only drc,lvs` failed LVS with L = 41.32 um in the schematic against 20.66 um in the layout. Magic reports about 120 fF from each summing node to its output, parallel to C_F. This is Magic's metal4-to-metal3 overlap (84 aF/um2 over the 1340 um2 of top-plate metal4), but in silicon the top plate lies between the two, so the figure overstates C_F by about 4 % on both sides alike.

The kit's MIM generator refuses sides above 30 um. C_F is one 37 x 37 um capacitor, so the script raises the generator's `wmax` and `lmax` to 40 um. Both DRC decks pass with it, and LVS matches the schematic's w = l = 37.
