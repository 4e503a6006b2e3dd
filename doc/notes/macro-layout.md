# Layout of the whole macro

`layout/furdrv.tcl` draws the top cell `furdrv` from the four leaf cells, each drawn by its own script. The core sits across the top. Under it the feedback network and, below that, the filter are centred on the input pair's axis (x = 218.34 um in the macro), and the bias hangs left of them. A channel of metal2 tracks between the core and the leaves joins them, one track a net, with 1.2 um metal3 risers from the pins and a via2 array where each riser meets its track. Nets whose spans don't meet share a track (TRIM5 with CMCY, for example), so eleven tracks serve eighteen nets. The script stops with an error where two nets on one track, or two nets' risers, would meet. The macro's lower-left corner is at 0,0.

We put the network and the filter on the pair's axis so that both halves of the circuit are mirror images from the OTA to the pins. VIP and VIN run straight up from the network to the pair's gates, 1.2 um of metal3 each, 0.8 um apart, with no track. VOP and VON leave the core on mirrored tracks, drop to the network's corner pins, and run down beside the network to the filter through a gap of 8 um that also carries the inputs and the network's ground. The only asymmetry is one track pitch (2 um) between the VON and VOP tracks, because their spans overlap.

## Pins

Every pin lies on the boundary. Signals are 1.2 um of metal3, supplies 4 um of metal4. INP, INN, OUTP, OUTN, VDD and VSS are on the bottom edge. TRIM5 to TRIM0, VOCM and IBIAS end their tracks on the left edge, next to the trim DAC. The datasheet's pin table is written from the LEF.

## Supplies

The core's two metal4 straps (described in the note on the supply wiring of the drawn core) come down out of its bottom edge and jog in metal4 across the channel, VDD to the left of the column and VSS to its right, and then run down to the bottom edge. Metal4 is free there, because the channel uses metal2 and metal3 and the filter and network keep their MIM capacitors inside their own boxes. The bias takes VDD and VSS from channel tracks that land on the straps. The network's ground crosses the gap on metal2 to the VSS strap, and the filter's ground pin joins the strap along the bottom edge in metal4. That is the macro's one VSS, and every cell taps the substrate to it.

The worst currents are those of the core (note on the supply wiring of the drawn core, margins deck with the settle kick-back at every corner and crossing) plus the bias, whose three PMOS branches carry one unit each, at most 11.3 uA apiece (bias_units deck at fast_cold), whose trim reference draws 45 uA for its replica pair and 1.7 uA for its reference cells (scratch operating point at fast_cold), and whose NMOS side also sinks the 10 uA of IBIAS.

| entry | worst current | width or vias | kit limit | margin |
|---|---|---|---|---|
| VDD strap and jog, metal4 | 1.25 mA (core at fast_cold, bias) | 4.0 um | 27.2 mA | 22x |
| VSS strap and jog, metal4 | 1.21 mA (core at ff_cold_rc_high, bias, IBIAS) | 4.0 um | 27.2 mA | 22x |
| bias VDD and VSS landings | 91 uA | 5 via2 and 5 via3 each | 2.4 mA | 26x |
| network's ground | no DC current | 5 via2 and 5 via3 | | |

## Symmetry

Total capacitance of each net in the whole macro's extraction (`signoff run signoff/furdrv_macro.toml` on 2026-12-25, on the layout as it stands, sum of every capacitor on the net), with the difference against the mean of the pair:

| pair | fF | difference |
|---|---|---|
| VIP, VIN | 303.81, 304.54 | -0.24 % |
| VOP, VON | 374.71, 378.99 | -1.14 % |
| FOLDP, FOLDN | 277.98, 276.54 | +0.52 % |
| outp1, outn1 | 274.63, 275.45 | -0.30 % |
| OUTP, OUTN | 905.61, 904.60 | +0.11 % |
| INP, INN | 31.21, 31.23 | -0.07 % |

Every pair holds within the design review's 1 % except VOP and VON, at -1.14 % (-0.95 % before the trim reference went into the bias cell and the channel gained the VBT track). Their tracks lie one pitch apart, and VON's runs beside the VSS track over part of its length while VOP's has no supply beside it, which is the likely cause; we did not separate it in the extraction, and the miss stands in `signoff/pending`.

## Area

| cell | area (um2) |
|---|---|
| furdrv_core | 49,153 |
| furdrv_filter | 15,372 |
| furdrv_fbnet | 8,782 |
| furdrv_bias | 10,619 |
| furdrv (305.1 x 414.545 um) | 126,478 |

The cells cover 66.4 % of the macro's box, and the macro misses its aim of 80,000 um2 by 58 %. Most of the rest is the corner below the bias and left of the filter, which is empty because we chose mirrored output routes over area: with the filter in that corner VON's route to it would be about 90 um longer than VOP's. The filter's MIM units cannot sit over the core either, because the core's risers and channel use metal3, which is the MIM's bottom plate. The feedback network grew from 4,440 to 8,782 um2 when its units went to four times the area for the untrimmed offset (note on the feedback network's layout), which widened the column, and the bias grew from 533 to 10,619 um2 with the trim reference (note on the trim reference's layout). The area is printed as the stretch row area_macro and listed in `signoff/pending`.

## Sign-off

`signoff run signoff/furdrv_macro.toml` in the CI run of 2026-12-25, on the layout as it stands, ended SIGNOFF PASS: zero DRC errors in KLayout's and Magic's decks, an LVS match of the flattened macro (285 devices after netgen's merging, 15 ports) against `ip/furdrv.spice` and its blocks, and a LEF check that found the size (305.1 by 414.545 um), 15 pins each on its own net, and no metal outside a PIN or OBS. The settling and noise rows on the whole macro's extraction, beside those of `signoff run signoff/furdrv.toml` in the same CI run, which simulates each cell from its own extraction without the wiring between them:

| corner | settling, macro (uV) | settling, cells apart (uV) | noise, macro (uV rms) | noise, cells apart (uV rms) |
|---|---|---|---|---|
| tt | 0.9492 | 0.9641 | 75.03 | 75.01 |
| slow_cold | 7.334 | 7.261 | 60.96 | 60.95 |
| slow_hot | 13.94 | 14.12 | 76.77 | 76.75 |
| fast_cold | 0.07992 | 0.08039 | 69.69 | 69.67 |

With only the core extracted and the other three cells as schematic (a scratch copy of `signoff/furdrv.toml` with those three under `[library]`, `signoff sim ... settle` and `noise` at the four corners, 2026-12-23), the settling reads 0.3277, 2.824, 13.18 and 0.07265 uV and the noise 76.52, 61.96, 78.09 and 71.23 uV rms at tt, slow_cold, slow_hot and fast_cold. The slower settling at slow_cold on the extractions most likely comes from the filter, which extracts 33.7 pF a side against the schematic's 32 pF (note on the filter's layout); the lower noise is probably the same larger C_FLT, which we did not check apart.
