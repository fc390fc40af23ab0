Shift levels and driver settling of the DAC array

.include spice/cap_array.spice
.include spice/dac_driver.spice
.include spice/bias.spice
.include spice/preamp.spice

.include benches/dac_core.inc
.end
