# Layout of the drawn core

The core is drawn by `layout/furdrv_core.tcl` from three subcells. The trim DAC sits at the origin, the CMFB is stacked over it flush with its right edge, and the OTA stands beside both, with its Miller capacitors on top. A routing channel of metal2 tracks runs under all three, and every port comes down to the core's bottom edge. The OTA's axis is at x = 212.34 um, and VIP, VIN, VOP, VON and the two supply straps are placed as mirror pairs about it.

The bounding box is 262.68 x 185.62 um (48,759 um2), from (0, -17) to (262.68, 168.62). Stacking the CMFB over the trim DAC recovered the empty corner of the side-by-side floorplan, which took 404.08 x 187.62 um (75,813 um2).

## Ports

All coordinates are in um in the core's own frame. Signal ports are 1.2 um of metal3 on the bottom edge. The supply ports are the metal4 straps described in the note on the supply wiring of the drawn core, and they reach from the bottom edge up to the rails they feed.

| port | layer | x1 | y1 | x2 | y2 |
|---|---|---|---|---|---|
| TRIM5 | metal3 | 1.48 | -17.00 | 2.68 | -16.00 |
| TRIM4 | metal3 | 17.08 | -17.00 | 18.28 | -16.00 |
| TRIM3 | metal3 | 32.68 | -17.00 | 33.88 | -16.00 |
| TRIM2 | metal3 | 48.28 | -17.00 | 49.48 | -16.00 |
| CMCY | metal3 | 56.30 | -17.00 | 57.50 | -16.00 |
| TRIM1 | metal3 | 63.88 | -17.00 | 65.08 | -16.00 |
| TRIM0 | metal3 | 79.48 | -17.00 | 80.68 | -16.00 |
| VOCM | metal3 | 82.08 | -17.00 | 83.28 | -16.00 |
| VBP | metal3 | 172.74 | -17.00 | 173.94 | -16.00 |
| VOP | metal3 | 181.00 | -17.00 | 182.20 | -16.00 |
| VCP | metal3 | 189.14 | -17.00 | 190.34 | -16.00 |
| VDD | metal4 | 199.84 | -17.00 | 203.84 | 99.94 |
| VIP | metal3 | 210.14 | -17.00 | 211.34 | -16.00 |
| VIN | metal3 | 213.34 | -17.00 | 214.54 | -16.00 |
| VSS | metal4 | 220.84 | -17.00 | 224.84 | 65.47 |
| VCN | metal3 | 235.84 | -17.00 | 237.04 | -16.00 |
| VON | metal3 | 242.48 | -17.00 | 243.68 | -16.00 |
| CMCX | metal3 | 246.74 | -17.00 | 247.94 | -16.00 |
| VBN | metal3 | 249.74 | -17.00 | 250.94 | -16.00 |

## Channel

Each net that joins two subcells has its own metal2 track, 1.0 um wide on a 1.5 um pitch. From the top, the tracks are VDD, VOP, VON, VSS, FOLDP, FOLDN, VDD, VBP, VCP and VBN. The halves of each pair run on adjacent tracks with the same span, and a supply track lies on either side of the pair, so both halves have the same neighbours. Every drop from a pad is 1.2 um of metal3, and a drop that crosses one half of a pair crosses the other too. To keep it that way, a track that passes under either of the OTA's output drops is carried on under the other, and the VOP and VON tracks both run out to the CMFB's sense inputs. The CMFB's pads come down over the trim DAC in metal4 and turn to metal3 just below it.

Inside the OTA, the FOLDP and FOLDN pads now sit under their own risers, VOP's pad sits under its output riser as VON's does, and VCN leaves from the right end of the cascodes' gate bar. The old channel, where VOP's track ran beside FOLDN alone, is gone.

## Matching

Every matched row is drawn in ABBA order. The fixed and CMFB folding sinks read P N N P P N N P P N N P, and the PMOS cascode rows of 21 units are mirrored about their centre unit, the upper row being the complement of the lower one. The PMOS loads have 7 units a side in one row of 14, so their centroids must differ by one unit in the sum of positions, which is one seventh of a pitch. The CMFB mirror loads are two fingers a side (2.5/1.5 um each) in the order lds ldr ldr lds, with a dummy at each end, and the schematic gives both devices nf=2. Each NMOS cascode has a dummy finger at both ends with its gate, source and drain tied to VSS in li, so LVS drops it.

The table below was read from the drawn GDS with `python3 layout/centroids.py`. The script flattens the core in Magic, extracts it, and takes each device's position from the extraction, so the positions are those of the drawn gates. It then groups the devices by their nets (for example the fixed sinks are the devices with VBN on the gate, split by the folding node on their drain). A position is one corner of each gate, so equal units give the true offset between the two centroids.

| group | units | A centroid x, y | B centroid x, y | offset x, y |
|---|---|---|---|---|
| input pair (VIP, VIN) | 72 + 72 | 211.91, 29.00 | 211.92, 29.00 | 0.00, 0.00 |
| fixed sinks (FOLDP, FOLDN) | 6 + 6 | 210.89, 53.21 | 210.89, 53.21 | 0.00, 0.00 |
| CMFB sinks (FOLDP, FOLDN) | 6 + 6 | 211.54, 64.77 | 211.54, 64.77 | 0.00, 0.00 |
| NMOS cascodes (outp1, outn1) | 4 + 4 | 189.54, 64.77 | 234.14, 64.77 | -44.60, 0.00 |
| PMOS cascodes, lower row (outp1, outn1) | 10 + 11 | 211.84, 76.70 | 211.84, 76.70 | 0.00, 0.00 |
| PMOS cascodes, upper row (outp1, outn1) | 11 + 10 | 211.84, 88.26 | 211.84, 88.26 | 0.00, 0.00 |
| PMOS cascodes, both rows (outp1, outn1) | 21 + 21 | 211.84, 82.76 | 211.84, 82.20 | 0.00, +0.55 |
| PMOS loads (ploadp, ploadn) | 7 + 7 | 211.13, 99.82 | 211.55, 99.82 | -0.41, 0.00 |
| CMFB mirror (drns, drnr) | 2 + 2 | 102.83, 59.38 | 102.83, 59.38 | 0.00, 0.00 |
| CMFB pair (cms, VOCM) | 4 + 4 | 82.82, 49.98 | 82.82, 49.98 | 0.00, 0.00 |
| sense resistors (VOP, VON) | 6 + 6 | 42.49, 52.12 | 49.50, 52.12 | -7.00, 0.00 |

In the side-by-side floorplan the same script gave offsets of 3.80 um for the fixed sinks, 2.50 um for the CMFB sinks and 2.90 um for the PMOS loads, and one pitch (3.0 um) for the single-finger mirror.

Two groups are still not common-centroid. The NMOS cascodes stay mirrored on either side of the CMFB sinks, 44.6 um apart. A threshold difference between them moves a folding node by that much but changes the current only through the output conductances on that node, so its share of the input offset is smaller by about the cascode's intrinsic gain. The sense resistors stay mirrored about the CMFB's axis, 7.0 um apart. Their mismatch turns part of the differential output into a common-mode error at cms and adds no differential offset. Interleaving either group would need crossings of the outp1 and outn1 risers or of the resistors' series links, which we did not draw in this cut.

## Symmetry

The table gives each net's total capacitance in `build/extracted/furdrv_core.spice` after `signoff extract signoff/furdrv_core.toml furdrv_core`, read as the sum of every capacitor that has the net on either terminal. A coupling capacitor between the two halves of a pair therefore counts on both. The difference is taken against the mean of the two.

| pair | before (fF) | difference | now (fF) | difference |
|---|---|---|---|---|
| VIP, VIN | 163.52, 164.07 | -0.33 % | 164.32, 165.07 | -0.45 % |
| VOP, VON | 155.87, 149.75 | +4.00 % | 186.92, 186.28 | +0.34 % |
| FOLDP, FOLDN | 261.43, 267.06 | -2.13 % | 276.13, 275.12 | +0.37 % |
| outp1, outn1 | 275.11, 275.21 | -0.03 % | 274.08, 274.89 | -0.30 % |

The outputs gained 31 to 37 fF from the longer channel tracks that run out to the CMFB. The tt figures below include it.

## Guard rings

The input pair's n-well, which sits on the tail node, now has an n-tap ring closed on all four sides. A p-tap guard ring on VSS surrounds the well. Its top side is shared with the bottom tap row of the NMOS block, and its bottom side runs in the 1.5 um gap between the pair's well and the tail's.

## Results on the extracted core

The design rules and LVS pass (`signoff run signoff/furdrv_core.toml --only drc`, `signoff extract signoff/furdrv_core.toml furdrv_core`). With the extracted core at tt, `signoff sim signoff/furdrv.toml` gave the figures below, next to the side-by-side core's figures in the Results section of the project's overview.

| bench | row | now | side-by-side core |
|---|---|---|---|
| settle | settling | 0.3373 uV | 0.3301 uV |
| stb_dm | pm_differential | 80.74 deg | 80.74 deg |
| stb_cm | pm_common_mode | 60.17 deg | 60.40 deg |

The whole configuration (`signoff run signoff/furdrv_core.toml`) ends SIGNOFF PASS with zero DRC errors, an LVS match of 203 devices and 19 ports, the planted trim fault caught by LVS, and a common-mode margin on the extracted core of 60.16, 65.41, 62.09 and 57.85 deg at tt, slow_cold, slow_hot and fast_cold (60.4, 65.7, 62.3 and 58.1 deg before).

At the crossing ss_hot_rc_low, `signoff sim signoff/crossings.toml stb_cm --corner ss_hot_rc_low` gave 55.21 deg against 55.42 deg before, which keeps the project's 55 deg there with 0.21 deg to spare.
