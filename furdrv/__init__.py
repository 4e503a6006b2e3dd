"""furdrv: sizing, measurements and trim for the SAR ADC driver."""
