# Static output common-mode error of the CMFB

The first cut followed the plan's CMFB: a degenerated lvt pair into PMOS diodes, one side mirrored into the CMC diode. It sat 41 mV above VOCM at tt. Such a loop cannot divide an imbalance between the CMFB's balanced current and what the folding nodes need by its gain, because the imbalance enters after the error amplifier: the CM error is the imbalance current over the loop transconductance (about 0.9 mS once the degeneration was cut to 4 kOhm). Re-ratioing the mirrors centred the error over the corners (-6.1 to +5.2 mV), but the trim bench's 30 mismatch samples then spread from -21 to +12 mV, and 15 of 30 failed the 10 mV check. The mismatch of the bias chain (PMOS against NMOS units) and of the two mirrors alone gives several microamperes.

The error amplifier is now mirror-loaded, so its output is a high-impedance node, and a series 8 kOhm and 18 pF from that node to VSS turns the loop into a PI controller with its zero near 1.1 MHz. At DC the loop gain is about 85 dB, so only the error amplifier's own offset is left (about 1 mV sigma from 80 um2 pair devices and 22 um2 loads). A 5 kOhm source resistor on the CMC mirror lowers the gain at the crossover, so the zero sits about eight times below it. Scratch operating points at the five corners give -1.1 to -1.4 mV, the CM loop's Middlebrook margin is 52 to 56 degrees at an 8.7 MHz crossover, and the trim bench's 30 samples all pass the check (`signoff sim signoff/furdrv.toml trim --corner tt --samples 30`).

This changes the plan's CMFB: the error amplifier's output pole now sits below the crossover, with a zero that restores the phase. The design review carries it as a finding.
