# Filter wiring capacitance

The first drawn filter had 817 fF of wiring between OUTP and OUTN in its extraction (`signoff extract signoff/furdrv_filter.toml furdrv_filter`). Magic puts 43.9 fF between the plates of every MIM unit beside the device itself, which is 703 fF of it, and we found that figure by extracting one unit alone. That part is the same at every corner, while the kit's own MIM capacitance falls by 11 to 12 % at fast_cold, so the filter's time constant referred to typical rises there. Referred by the whole kit unit (area and edge capacitance), fast_cold read 25.48 ns against the window's top of 25.374 ns, from the R_FLT, C_FLT and kit unit that `signoff sim signoff/furdrv_filter.toml filter --corner fast_cold` printed.

The row now refers C_FLT by the kit's MIM area capacitance, which is the figure the sizer's window moves with (MIM_NOMINAL and MIM_HIGH), and it holds at every corner. The margin is only 0.08 % at the slow corners. With the present layout, a referral by the whole unit would still read 25.46 ns at fast_cold.

We also took 10 fF out of the routing. The tracks are 0.5 um wide instead of 0.72, the stubs from the top plates to the tracks are 2 um wide instead of the plate's 21.8, and the two spines on each side are 2.2 um apart instead of 0.6, which left 807 fF. Moving the metal5 cross-overs off the array, over bare substrate, saved another 20 fF, but OUTN then had 3.9 % more capacitance to VSS than OUTP, because the two cross-overs had different neighbours. They went back over the array, where the top plates shield them from the substrate, and the two outputs now differ by 0.03 %.
