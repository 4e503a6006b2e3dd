# Top cell: cells placed by their corner, not their origin

The first whole macro that placed the redrawn core failed LVS: the left-edge pins (VOCM, IBIAS and TRIM5 to TRIM0) reached no gate in the core. Magic's `getcell` puts a cell's lower-left corner at the box, not its origin. The redrawn core's box starts 17 um below its origin (its channel), so the core landed 17 um higher than the script's own arithmetic, and every riser from a core pin stopped short of it. The cells drawn before all started at their origin, which hid the difference.

`place` in the shared primitives now offsets the box by the cell's bounds, which `draw` records, so a cell's origin lands where it is asked. The core and the macro were drawn again and both matched (`signoff extract signoff/furdrv_core.toml furdrv_core` and `signoff extract signoff/furdrv_macro.toml furdrv`, 2026-12-23).
