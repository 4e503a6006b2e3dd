# Trim DAC NAND gates: li spacing at the VDD straps

Each trim bit drives its steering pair through two NAND gates with ENA. Every gate is drawn as four single-finger devices, with the ENA pair on the left and the input pair 1 um to the right. The inner stripes of the two PMOS are joined in li and carried up to the n-tap by a 0.17 um li strap.

The first DRC run of furdrv_trim alone (`signoff run --only drc` on a configuration that lists only this cell) failed on li.3, with 72 errors from Magic and 24 from KLayout. KLayout's are two at the foot of each of the twelve VDD straps (the first at x = 2.875 um, y = 6.245 um). The strap started at the top edge of the PMOS diffusion (6.14 um). The generator's li stripes reach 0.02 um beyond the diffusion, so over those 20 nm the strap stood only 0.11 um from each stripe.

We now draw the bridge between the inner stripes over the stripes' whole li height (5.28 to 6.16 um) and start the strap on top of it. The NMOS stack-node bridge is drawn the same way. The next run of the same check passed with no errors, and LVS of the cell matched the schematic.
