Shift levels of the DAC array with the MIM card's unit mismatch

.include spice/cap_array.spice
.include spice/dac_driver.spice
.include spice/bias.spice
.include spice/preamp.spice

* The combined models draw 0.15 % a unit where the MIM card gives 0.93 %. Each group
* of units gets a parallel capacitor that draws the rest, sqrt(0.93^2 - 0.15^2) = 0.918 %
* of a 19.85 fF unit times sqrt(units), in mismatch samples only.
.param unit_sigma = {MC_MM_SWITCH*0.00918*19.85f}

* P side
csup_cs_p p bs {unit_sigma*4*agauss(0, 1, 1)}
csup_msb2_p p dp2 {unit_sigma*2*agauss(0, 1, 1)}
csup_msb1_p p dp1 {unit_sigma*1.414*agauss(0, 1, 1)}
csup_msb0_p p dp0 {unit_sigma*agauss(0, 1, 1)}
csup_term_p p vrefp {unit_sigma*agauss(0, 1, 1)}
csup_bridge_p p xarray.xp {unit_sigma*agauss(0, 1, 1)}
csup_shift0_p xarray.xp tp0 {unit_sigma*agauss(0, 1, 1)}
csup_shift1_p xarray.xp tp1 {unit_sigma*agauss(0, 1, 1)}
csup_shift2_p xarray.xp tp2 {unit_sigma*agauss(0, 1, 1)}
csup_shift3_p xarray.xp tp3 {unit_sigma*agauss(0, 1, 1)}
csup_shift4_p xarray.xp tp4 {unit_sigma*agauss(0, 1, 1)}
csup_shift5_p xarray.xp tp5 {unit_sigma*agauss(0, 1, 1)}
csup_shift6_p xarray.xp tp6 {unit_sigma*agauss(0, 1, 1)}
csup_shift7_p xarray.xp tp7 {unit_sigma*agauss(0, 1, 1)}

* N side
csup_cs_n n br {unit_sigma*4*agauss(0, 1, 1)}
csup_msb2_n n dn2 {unit_sigma*2*agauss(0, 1, 1)}
csup_msb1_n n dn1 {unit_sigma*1.414*agauss(0, 1, 1)}
csup_msb0_n n dn0 {unit_sigma*agauss(0, 1, 1)}
csup_term_n n vrefn {unit_sigma*agauss(0, 1, 1)}
csup_bridge_n n xarray.xn {unit_sigma*agauss(0, 1, 1)}
csup_shift0_n xarray.xn tn0 {unit_sigma*agauss(0, 1, 1)}
csup_shift1_n xarray.xn tn1 {unit_sigma*agauss(0, 1, 1)}
csup_shift2_n xarray.xn tn2 {unit_sigma*agauss(0, 1, 1)}
csup_shift3_n xarray.xn tn3 {unit_sigma*agauss(0, 1, 1)}
csup_shift4_n xarray.xn tn4 {unit_sigma*agauss(0, 1, 1)}
csup_shift5_n xarray.xn tn5 {unit_sigma*agauss(0, 1, 1)}
csup_shift6_n xarray.xn tn6 {unit_sigma*agauss(0, 1, 1)}
csup_shift7_n xarray.xn tn7 {unit_sigma*agauss(0, 1, 1)}

.include benches/dac_core.inc
.end
