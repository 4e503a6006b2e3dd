# Kick-back filter layout

The 16 C_FLT units sit in a 4 x 4 checkerboard with a row of dummies below it, and the two R_FLT resistors stand beside the array, R_FLT of OUTN on the left and of OUTP on the right. The cell is its own mirror image about the vertical axis once OUTP and OUTN are swapped, so both outputs see the same wiring. Every unit's plates go to metal4 tracks in the channels between the rows, each half of a channel carrying one net to a metal3 spine beside the array, and two metal5 cross-overs over the array join the left and right spines of each net.

## Array

Seen from above with the ports' top edge up, the units' top plates are on these nets (the bottom plate is always the other one):

| row | column 0 | column 1 | column 2 | column 3 |
|---|---|---|---|---|
| 3 | OUTN | OUTP | OUTN | OUTP |
| 2 | OUTP | OUTN | OUTP | OUTN |
| 1 | OUTN | OUTP | OUTN | OUTP |
| 0 | OUTP | OUTN | OUTP | OUTN |
| dummy | VSS | VSS | VSS | VSS |

Both orientations have eight units with their centroid on the array's centre, and a unit's neighbours in its row and column always have the other orientation. The dummies have both plates on the VSS band below them, so LVS drops them. The two left columns are flipped, which puts every unit's bottom-plate strip on the side away from the axis.

## Ports and size

The bounding box is 0, 0 to 123.08, 124.895 um, which is 15,372 um2.

| pin | layer | rectangle (um) | use | class |
|---|---|---|---|---|
| VON | metal3 | 1.84 123.395 3.04 124.895 | analog | input |
| VOP | metal3 | 120.04 123.395 121.24 124.895 | analog | input |
| OUTN | metal3 | 5.94 0 7.14 1.5 | analog | output |
| OUTP | metal3 | 115.94 0 117.14 1.5 | analog | output |
| VSS | metal4 | 60.04 0 63.04 2.0 | ground | inout |

## Extracted capacitance

These are the wiring capacitors in `build/extracted/furdrv_filter.spice` after `signoff extract signoff/furdrv_filter.toml furdrv_filter` (Magic, capacitance only, 2026-12-23):

| between | fF |
|---|---|
| OUTP and VSS | 94.49 |
| OUTN and VSS | 94.52 |
| OUTP and OUTN | 807.0 |
| VOP and VSS, VON and VSS | 9.75 each |
| VOP and OUTP, VON and OUTN | 2.62 each |

OUTP and OUTN differ by 0.03 % to VSS. Of the 807 fF across the pair, 703 fF is the 43.9 fF that Magic puts between the plates of every unit on top of the device, and the rest is the routing and the neighbouring units.

## Time constant

The row `filter_time_constant` takes R_FLT x C_FLT of each side and divides it by the corner's shift of the kit's own resistor (the same cut, 750.316 Ohm at tt and 27 C) and of the kit's MIM area capacitance (against 2.00 fF/um2). The sizer's window for R_FLT (737.4 to 792.9 Ohm with 32 pF) then gives 23.597 to 25.374 ns at every corner. R_FLT in the extraction comes from the resistor's model alone, and C_FLT from the MIM model plus the wiring above. Both sides read the same to five digits. These figures are from `signoff run signoff/furdrv_filter.toml` of 2026-12-23, which ended SIGNOFF PASS:

| corner | R_FLT (Ohm) | C_FLT (pF) | R x C (ns) | resistor shift | MIM shift | referred (ns) |
|---|---|---|---|---|---|---|
| tt | 750.316 | 33.710 | 25.29 | 1.0000 | 1.0000 | 25.293 |
| slow_cold | 828.86 | 37.694 | 31.24 | 1.1047 | 1.1155 | 25.354 |
| slow_hot | 873.57 | 37.694 | 32.93 | 1.1643 | 1.1155 | 25.354 |
| fast_cold | 629.08 | 29.949 | 18.84 | 0.8384 | 0.8890 | 25.277 |

The schematic reads 24.01 ns at tt with 32.00 pF. The drawn filter has 5.3 % more capacitance a side, so it sits 0.08 % under the window's top at the slow corners.
