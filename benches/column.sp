Column readout at 1 MS/s: pixel, column, controller and bench photodiode
.include spice/column.spice
.include spice/pixel.spice
.include spice/row_driver.spice

* 32 MHz clock, 32 cycles a conversion
.param tclk=31.25n
.param tper='32*tclk'

* inputs A and B in LSBm, each at a fine-cell centre
.param xa=16.5 xb=40.5

* first guess of x against the photodiode target at this clock
.param slope0=1.17 offset0=-0.121
.include benches/column_core.inc

.tran 1n {tend}
.end
