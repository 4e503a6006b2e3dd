# First-stage saturation margins

The design review asks for 100 mV between Vds and Vdsat for every first-stage device at every corner through the kick-back. The first cut printed neither the NMOS cascodes nor the PMOS loads. Once printed, the PMOS loads (xm_pldp, xm_pldn) kept only 58 mV at fast_cold, the folding sinks 70 mV during the kick-back at fast_cold and the PMOS cascodes 87 mV during the kick-back at slow_hot, while the NMOS cascodes had more than 480 mV.

The sinks were fixed in the bias. VCN now comes from a diode of 1/10 of the NMOS unit's W/L instead of 1/7, which lifts the folding nodes and leaves the sinks 117 mV or more; the NMOS cascodes still keep 400 mV.

The PMOS side has less room at slow_hot, where the driver's gate (outp1) climbs during the kick-back. Three attempts, each on the settle bench at the four corners (scratch `signoff sim` runs):

1. PMOS cascodes twice as wide (140/1 um): the loads rose to 100.6 mV at fast_cold, but the cascodes kept 84 mV at slow_hot.
2. Drivers of 12/0.5 um and output loads of 35 units, to lower outp1: every margin above 100 mV, but settling at slow_hot rose from 188 to 201 uV and lost the 195 uV stretch. Drivers of 11 um with 34 units read 195.06 uV.
3. PMOS cascodes three times as wide (210/1 um) and the VCP diode at W/L 0.115 of the PMOS unit instead of 0.1: loads 101 mV at fast_cold, cascodes 107 mV at slow_hot, settling unchanged. This was kept.

The later changes moved these figures again. The larger PMOS loads (see the note on the untrimmed offset) gained them about 30 mV, and the 1 pF C_F changed the kick-back enough to leave the PMOS cascodes 99.7 mV at slow_hot, so the VCP diode went to 0.12 of the unit. `make margins` then records every target met at the four corners (`doc/margins.md`): least 107 mV for the PMOS cascodes at slow_hot, 108 mV for the fixed sinks and 127 mV for the PMOS loads at fast_cold. At the crossing ss_hot_rc_low (ss, 1.7 V, 85 C, res and cap low) the PMOS cascodes keep only 88 mV, because the low feedback resistors raise the driver's current and outp1. That crossing misses the target after the three attempts above; its rows (settling, both margins, start-up, THD) all hold there.
