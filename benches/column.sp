Column readout at 1 MS/s: pixel, column, controller and bench photodiode
.include spice/column.spice
.include spice/pixel.spice
.include spice/row_driver.spice

* 32 MHz clock, 32 cycles a conversion
.param tclk=31.25n
.param tper='32*tclk'

* inputs A and B in LSBm, each at a fine-cell centre
.param xa=16.5 xb=40.5

* rest of the MIM card's unit mismatch, in mismatch samples only
.include benches/card_mismatch.inc
xcard xcol.p xcol.n xcol.bs xcol.br xcol.dp2 xcol.dp1 xcol.dp0 xcol.dn2 xcol.dn1 xcol.dn0 vrefp vrefn
+ xcol.xarray.xp xcol.xarray.xn xcol.tp7 xcol.tp6 xcol.tp5 xcol.tp4 xcol.tp3 xcol.tp2 xcol.tp1 xcol.tp0
+ xcol.tn7 xcol.tn6 xcol.tn5 xcol.tn4 xcol.tn3 xcol.tn2 xcol.tn1 xcol.tn0 card_mismatch

* first guess of x against the photodiode target at this clock
.param slope0=1.17 offset0=-0.121
.include benches/column_core.inc

.tran 1n {tend} 0 4n
.end
