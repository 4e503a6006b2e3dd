# Failures met while redrawing the core

The first DRC run of the redrawn core (`signoff run signoff/furdrv_core.toml --only drc`) failed on three counts.

The CMFB mirror, now six slots of 2.4 um pitch, came within 0.48 um of the zero resistor xr_z (17 poly.9 errors). We moved the row 0.1 um left and closed its pitch to 2.35 um, the diffusion spacing limit, which leaves the nwell 0.4 um from the error amplifier's end dummy.

The via1 rows along the rails are 0.32 um tall on a 0.29 um metal1 rail, which left 15 nm notches next to the source stripes and the NMOS tap columns (34 met1.2 errors). Every strapped rail now has its own 0.32 um metal1 bar under the vias, carried out to the tap columns on the NMOS side.

Widening the drivers' rail strap put its second via3 row above the VSS strap's end (met4.4a and met4.2). The metal4 strap now ends 0.5 um above the top of its last stack.

The widened strap also pulled the folding nodes apart. Its top edge sits 0.55 um from the CMFB sinks' lower folding track, which was FOLDP in both NMOS rows, and FOLDP then carried 0.84 % more capacitance than FOLDN (`signoff extract signoff/furdrv_core.toml furdrv_core`). Swapping the two folding tracks in the CMFB sink row, so that each folding net runs once beside a strapped rail, brought the difference to 0.37 %.
