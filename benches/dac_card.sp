Shift levels of the DAC array with the MIM card's unit mismatch

.include spice/cap_array.spice
.include spice/dac_driver.spice
.include spice/bias.spice
.include spice/preamp.spice

.include benches/card_mismatch.inc
xcard p n bs br dp2 dp1 dp0 dn2 dn1 dn0 vrefp vrefn xarray.xp xarray.xn
+ tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0 tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0 card_mismatch

.include benches/dac_core.inc
.end
