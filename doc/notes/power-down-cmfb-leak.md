# Power-down: the CMFB mirror left on

The first cut of the power-down pulled CMC to VSS and left the CMFB's error amplifier to its tail, which VBN turns off. With the tail off nothing sets drnr, the amplifier's output that drives xm_mir's gate. At fast_cold the operating point put drnr low, so xm_mir stayed on and fed 10.1 uA into the CMC pull-down. The off-current deck read 10114 nA at fast_cold against 0.24 nA at tt (`signoff sim signoff/furdrv.toml off_current --corner fast_cold --schematic`, and a scratch copy of the deck that printed each device's current).

The fix is a PMOS pull-up on drnr (xmo_drnr, gate ENA), which holds xm_mir off against the CMC pull-down. It also gives the lag node a defined start at VDD for the wake-up. The same deck then read 0.098 nA at fast_cold and 0.99 nA at slow_hot, and the crossing ff_hot 36.8 nA (`signoff sim signoff/crossings.toml off_current --corner ff_hot --schematic`).

The deck's IBIAS source first had the other benches' 10 MOhm to its rail, which a source that is off does not have. It held IBIAS near VDD through that resistor and turned the bias on, and with the IBIAS pull left out (the planted fault) it drove the pin to 101 V. The deck now gives the source a compliance: its current fades as the pin nears the source's rail, and an off source is open.
