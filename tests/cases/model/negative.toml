# written for tests/test_model.py: a sign slip on the filter resistor
gain = 0.99
bandwidth = 22e6
slew_current = 159e-6
offset = -119e-6
noise_amplifier = 106e-6
r_filter = -1827
c_filter = 10.10e-12
c_dac = 2.10e-12
temperature = 27
