# written for tests/test_model.py: a unit left on one of the switch's capacitances
gain = 0.99
bandwidth = 27e6
r_output = 0.407
l_output = 3.87e-6
r_output_open = 774
c_output = 2.04e-12
slew_current = 159e-6
offset = -119e-6
noise_amplifier = 106e-6
r_filter = 1827
c_filter = 10.10e-12
c_dac = 2.10e-12
switch_voltage = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3]
switch_capacitance = [0.122e-12, 0.206e-12, 0.358e-12, 0.487e-12, "0.547 pF", 0.569e-12, 0.576e-12, 0.575e-12, 0.572e-12]
switch_resistance = [13.5, 15.3, 17.6, 21.0, 27.0, 38.0, 47.3, 44.0, 38.4]
driver_hd3_real = 1.1e-4
driver_hd3_imag = -5.6e-4
temperature = 27
