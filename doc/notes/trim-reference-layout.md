# Trim reference: the replica pair's fingers and LU.3

The replica pair of the trim reference (xmr_a, xmr_b) was first sized as 16 fingers of 33.2/2 um a device. Drawn that way in one row, with an n-tap strip above and below the diffusion, a trial cell failed Magic's full DRC with three LU.3 errors. Magic counts p-diffusion as tapped only within 15 um of an n-tap, and the middle 4 um of a 33.2 um finger is farther than that from both strips.

Each device is now 32 fingers of 16.6 um, in two rows of 34 fingers. Each row reads A B B A with a dummy finger at both ends, so both rows are common-centroid on their own. The rows face each other with their gate bars, and the n-tap strip between them is contacted to li only, so that the gate jumpers can cross it in metal1. The schematic gives the same 32 fingers (w=531.2, nf=32), and `signoff run signoff/furdrv_bias.toml` passes with zero DRC errors and an LVS match.
