Column readout at 2 MS/s: pixel, column, controller and bench photodiode
.include spice/column.spice
.include spice/pixel.spice
.include spice/row_driver.spice

* 64 MHz clock, otherwise the 1 MS/s bench
.param tclk=15.625n
.param tper='32*tclk'

* inputs A and B in LSBm, each at a fine-cell centre
.param xa=16.5 xb=40.5

* first guess of x against the photodiode target at this clock
.param slope0=1.13 offset0=-0.041
.include benches/column_core.inc

.tran 0.5n {tend} 0 2n
.end
