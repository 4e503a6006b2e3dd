# Start of the model's record

The first model started its record from a driver that had tracked the sine through one hold with the CDAC at mid-scale. With the nominal filter every conversion forgets the one before it, so this did not show. With R_FLT ten times too long (the planted filter fault), the model bench at tt (`signoff sim signoff/furdrv.toml model --corner tt` on a copy with the fault's patch applied) gave 57.1 dB of SNDR, although incomplete linear settling only filters a sine and should cost little. The codes spanned 522 to 3572 and no spur stood above -86 dBc. Most of the error power sat in the first few conversions, where the driver was still leaving its starting state, and a record of 4096 samples spread it over every bin.

The model now runs 64 conversions of the same sine before the record starts and throws their codes away. Run again on the parameters that bench printed, it gives 69.3 dB with the fault and 70.1 dB with the nominal circuit at tt, as before. The fault is still caught, by model_agreement: the model's settling error at 250 ns is 82.1 mV and the transistors' 98.7 mV.

That no longer holds. Since the model takes the loop's output impedance and the switch from their own decks, it follows the faulty filter as closely as the good one, and the two part by only 58 uV at 250 ns at tt (design note "The model follows the transistors", section "The planted filter fault").
