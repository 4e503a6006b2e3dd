# CMFB power-down layout

The power-down devices sit in free space at the bottom of the CMFB cell, all at logic sizes. The local inverter (xmi_p, xmi_n) and the drnr pull-up xmo_drnr form a small island right of the zero resistor xr_z, between the VDD drop and the substrate tap. The CMC pull-down xmo_cmc sits beside the CMC drop, under xm_mir's well. ENA enters at its own pad (x = 70.8 to 72.0 um) and runs in metal2 along the bottom edge to the island. enb runs back in metal3 just above the pads, over the substrate tap, to xmo_cmc.

| device | centre x, y (um) | gate | drain |
|---|---|---|---|
| xmo_drnr | 93.1, 5.625 | ENA | drnr, metal1 to the bottom head of xr_z |
| xmi_p | 95.1, 5.625 | ENA | enb |
| xmi_n | 95.1, 3.6 | ENA | enb |
| xmo_cmc | 37.6, 3.6 | enb | CMC, metal2 to the CMC drop |

The PMOS well reaches up into the well of the flipped lag row. Both wells are on VDD, and a gap between them would be narrower than the well spacing.

## DRC failure

The first DRC run of the cell alone (a configuration of kind analog listing only furdrv_cmfb, `signoff run ... --only drc`) failed met1.2 with 10 Magic errors and one KLayout error at (95.97, 6.805). The metal1 run from the n-tap to the VDD drop started at the strip's end, but the strip's own metal1 is inset 0.06 um from its diffusion, which left a 0.06 um gap. The run now starts 0.1 um inside the strip, and the same run passes DRC and LVS.

## Balance of the error amplifier

The drnr pull-up connects to drnr through a 1.5 um metal1 stub at the zero resistor, more than 7 um from any drns wiring. The wiring capacitance per net, summed over every capacitor in the extraction of the cell alone (`signoff extract` on the same configuration), is given below. The figure before the change is from the unchanged cell against the schematic without the power-down group.

| net | before (fF) | after (fF) |
|---|---|---|
| drns | 11.554 | 11.564 |
| drnr | 19.032 | 19.386 |

Of the 0.35 fF added to drnr, 0.17 fF is to ENA and 0.11 fF to enb. The rest is a shift between VDD (0.25 fF more) and VSS (0.19 fF less) near the stub.
