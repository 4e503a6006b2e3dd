# Output driver near weak inversion

The first cut's NMOS drivers (xm_drvp, xm_drvn) were 24/0.5 um, sized by the square law for 0.15 V of overdrive at 80 uA. The benches showed a least current of 140 to 200 uA, but at W/L 48 the driver still sat in moderate inversion, where the square law overstates Vgs - Vth. The least overdrive was 104 mV in the function bench at fast_cold and 99 mV during the kick-back of the settle bench at slow_cold. THD still met its row, but the margin against weak inversion that the architecture asks for was gone.

The drivers are now 10/0.5 um. In scratch runs of thd and function at fast_cold and slow_hot (9, 11, 14 and 24 um), and of settle, stb_dm and thd at slow_cold and slow_hot (9, 11 and 24 um), the least overdrive rose roughly as 1/sqrt(W). At 11 um it was 172 mV in function at fast_cold and 165 mV in settle at slow_cold. THD improved by about 1 dB at slow_hot and the settling error there fell from 224 to 191 uV, because the smaller gate loads the first stage less. The cost is a higher outp1, which takes headroom from the first-stage PMOS cascode (xm_pcp, xm_pcn). That margin fell from 315 to 139 mV at slow_hot in the settle bench at 11 um, and to 74 mV at 9 um, which is why we stopped at 10 um. The differential phase margin at slow_hot fell from 82 to 72 degrees. The headroom include now prints the cascode's margin.

At 10 um the full-scale kick-back of the settle bench at fast_cold still pulled the driver down to 101 uA, where its overdrive was 138 mV. A smaller driver would have cost the cascode more headroom, so the output loads went from 30 to 33 PMOS units (about 370 uA at tt) instead. In scratch runs at fast_cold, slow_hot and tt the driver then kept 133 uA and 164 mV through the kick-back, the cascode margin at slow_hot fell to 87 mV, and the supply current at tt rose from 1.112 to 1.179 mA, as the supply bench then read it with the 10 uA IBIAS source on VDD. The common-mode phase margin at fast_cold stayed near 47 degrees.
