furdrv THD near Nyquist: 31 periods in 64 samples at 1 MS/s, 1.6 Vpp differential

.param vdd=1.8
.param periods=31
.include ../ip/furdrv_core.spice
.include ../ip/furdrv.spice
.include cdac.spice
.include thd_record.spice

.end
