# Untrimmed offset beyond the trim's reach

After the CMFB and margin changes, the trim bench's 30 samples at tt (`signoff sim signoff/furdrv.toml trim --corner tt --samples 30`) left sample 20 at 349.5 uV against 200 uV. Its code was 63: the untrimmed offset at mid-scale was -7.9 mV, beyond the DAC's 7.57 mV reach. The spread over the 30 samples was 3.17 mV sigma against the 2.5 mV budget; the first cut's circuit read 2.92 mV on the same seeds, with sample 20 at -7.29 mV, just inside the reach. The step limit of 250 uV caps the reach of 63 codes near 7.9 mV, so the offset itself had to come down.

The budget counted only the input pair. A 30-sample screen of the output offset with the input shorted, enlarging one device pair at a time to four times its area at the same W/L, put the contributions near 1.7 mV for the pair, 2.0 mV for the CMFB share of the sinks (28.8/0.5 um), 1.6 mV for the fixed sinks (25/1 um) and 1.5 mV for the PMOS loads (70/1 um), referred to INP and INN.

The fixed sinks and the PMOS loads sit on bias nets, so they could grow without touching a loop: they are now 50/2 and 140/2 um. That brought sigma to 2.63 mV with the worst sample at 6.4 mV. Doing the same to the CMFB sinks gave 2.38 mV, but their gates form CMC, and the larger gate capacitance cost 1.5 deg more of the common-mode margin, so they were left alone. The trim bench then read 116.3 uV worst on the schematic and 121.3 uV on the extracted core (`signoff run signoff/furdrv.toml --release` of 2026-12-22).

When the CMFB's lag capacitor grew by three rows (see the note on the mirror pole), most samples' untrimmed offsets on the extracted core moved by millivolts, far more than a common-mode change can move a differential offset, and two of the old values (-3.87 and 4.13 mV) came back under other sample numbers. The spread went from 3.07 to 2.53 mV sigma and the largest sample from 7.31 to 5.33 mV (`signoff run signoff/furdrv.toml --release` of 2026-12-23). The extracted netlist changed with the drawing, so we read this as another draw of the 30 fixed-seed samples, not as a change of the circuit's spread. The worst trimmed offset is now 116.3 uV.

Either draw left the trim's reach at only 2.4 to 3.1 sigma of the untrimmed offset. The pair, both sink pairs and the CMC diode have since been resized for trim yield, and the trim bench on the extracted core now reads a sigma of 1.14 mV (see the note on trim yield and the untrimmed offset).
