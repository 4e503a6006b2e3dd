# PMOS load headroom

With VCP from a diode of 1/7 of the unit's W/L, the first-stage PMOS loads (xm_pldp, xm_pldn) kept only 16 to 29 mV between Vds and Vdsat over the corners, so a few millivolts more would have put them in triode and cut the folded cascode's gain. The VCP diode is now 1/10 of the unit, which leaves 59 to 94 mV.
