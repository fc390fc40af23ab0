* Column on its own sequence, shared by the sampling and coarse decks

* Cycle c of a conversion that starts at s begins at s + c*tclk. The deck sets the
* control patterns, which repeat from t0, and places its conversions.
.param tclk=31.25n
.param tedge=0.5n
.param t0='11*tclk'

* alpha comes from a P - N step of about 5 mV, so the charge error of the solver on
* the floating plates must stay well under a microvolt.
.options reltol=1e-5

* supplies and references
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
cvdd vdd 0 100p
vvrefp vrefp_source 0 1.1
rvrefp vrefp_source vrefp 20
cvrefp vrefp 0 100p
vvrefn vrefn_source 0 0.7
rvrefn vrefn_source vrefn 20
cvrefn vrefn 0 100p
ibias vdd ibias dc 0.25u
vrow vdd_row 0 {vdd}

* device under test
xcol vdd 0 vrefp vrefn ibias col shs shr cds az peq compclk
+ msb2 msb1 msb0 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 comp column
xpixel vdd pd rst_b sel_b col 0 pixel
xrow vdd_row 0 sel_in rst_in sel_b rst_b row_driver
rcomp comp comp_load 500
ccomp comp_load 0 5f

* estimated wire loads, as on the column bench
ccol col 0 0.6p
cwire_p xcol.p 0 20f
cwire_n xcol.n 0 20f
cwire_bs xcol.bs 0 15f
cwire_br xcol.br 0 15f
cwire_dp2 xcol.dp2 0 3f
cwire_dp1 xcol.dp1 0 3f
cwire_dp0 xcol.dp0 0 3f
cwire_dn2 xcol.dn2 0 3f
cwire_dn1 xcol.dn1 0 3f
cwire_dn0 xcol.dn0 0 3f
cwire_tp7 xcol.tp7 0 3f
cwire_tp6 xcol.tp6 0 3f
cwire_tp5 xcol.tp5 0 3f
cwire_tp4 xcol.tp4 0 3f
cwire_tp3 xcol.tp3 0 3f
cwire_tp2 xcol.tp2 0 3f
cwire_tp1 xcol.tp1 0 3f
cwire_tp0 xcol.tp0 0 3f
cwire_tn7 xcol.tn7 0 3f
cwire_tn6 xcol.tn6 0 3f
cwire_tn5 xcol.tn5 0 3f
cwire_tn4 xcol.tn4 0 3f
cwire_tn3 xcol.tn3 0 3f
cwire_tn2 xcol.tn2 0 3f
cwire_tn1 xcol.tn1 0 3f
cwire_tn0 xcol.tn0 0 3f

* Pixel levels
* The pixel's follower drives the line, so the line sees its real output resistance.
* Its PD follows a replica pixel that a servo holds at the reset level of a second
* replica less v(level), the deck's x, so Vr is the corner's own reset level and
* Vs lies x below it. The real pixel is never reset, because its PD is driven.
vreplica vdd_replica 0 {vdd}
ireplica vdd_replica ibias_replica dc 0.25u
xbias_replica vdd_replica 0 ibias_replica vbp_replica bias
xload_replica col_replica ibias_replica 0 column_load
xpixel_replica vdd_replica pd_replica vdd_replica 0 col_replica 0 pixel
xload_reset col_reset ibias_replica 0 column_load
xpixel_reset vdd_replica vdd_replica vdd_replica 0 col_reset 0 pixel
bservo pd_replica 0 i='1e-4*(v(col_replica) - v(col_reset) + v(level))'
cservo pd_replica 0 1p
epd pd 0 pd_replica 0 1

* Controls from the logic supply
* Every edge starts at its cycle's boundary and takes tedge, like the controller's
* output bridges, and reaches the column through the same 500 ohm.

* Start phase
* The operating point is taken with AZ on and the pixel at its reset level on BS
* and BR, and the plate switches open after one cycle. These sources add in series
* with the deck's patterns for SEL, SHS, SHR and CDS. The first conversion only
* settles the plates from there.
vsel_start sel_source sel_pattern pwl(0 {-vddd} {tclk} {-vddd} {tclk+tedge} 0)
vshs_start shs_source shs_pattern pwl(0 {vddd} {tclk} {vddd} {tclk+tedge} 0)
vshr_start shr_source shr_pattern pwl(0 {vddd} {tclk} {vddd} {tclk+tedge} 0)
vcds_start cds_source cds_pattern pwl(0 {vddd} {tclk} {vddd} {tclk+tedge} 0)

* held levels and line resistances
vrst rst_source 0 {vddd}
vtherm therm_source 0 0
rsel sel_source sel_in 500
rrst rst_source rst_in 500
rshs shs_source shs 500
rshr shr_source shr 500
raz az_source az 500
rcds cds_source cds 500
rpeq peq_source peq 500
rcompclk compclk_source compclk 500
rmsb2 msb2_source msb2 500
rmsb1 msb1_source msb1 500
rmsb0 msb0_source msb0 500
rtherm7 therm_source therm7 500
rtherm6 therm_source therm6 500
rtherm5 therm_source therm5 500
rtherm4 therm_source therm4 500
rtherm3 therm_source therm3 500
rtherm2 therm_source therm2 500
rtherm1 therm_source therm1 500
rtherm0 therm_source therm0 500
