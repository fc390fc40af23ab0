* Rest of the MIM card's unit mismatch, beside each group of array units
* The combined models draw 0.12 % a unit where the MIM card gives 0.70 %. Each group
* of units gets a parallel capacitor that draws the rest, sqrt(0.70^2 - 0.12^2) = 0.690 %
* of a 34.46 fF unit (4 x 4 um at tt) times sqrt(units), in mismatch samples only.
.subckt card_mismatch P N BS BR DP2 DP1 DP0 DN2 DN1 DN0 VREFP VREFN XP XN
+ TP7 TP6 TP5 TP4 TP3 TP2 TP1 TP0 TN7 TN6 TN5 TN4 TN3 TN2 TN1 TN0
.param unit_sigma = {MC_MM_SWITCH*0.0069*34.46f}

* P side
csup_cs_p p bs {unit_sigma*4*agauss(0, 1, 1)}
csup_msb2_p p dp2 {unit_sigma*2*agauss(0, 1, 1)}
csup_msb1_p p dp1 {unit_sigma*1.414*agauss(0, 1, 1)}
csup_msb0_p p dp0 {unit_sigma*agauss(0, 1, 1)}
csup_term_p p vrefp {unit_sigma*agauss(0, 1, 1)}
csup_bridge_p p xp {unit_sigma*agauss(0, 1, 1)}
csup_shift0_p xp tp0 {unit_sigma*agauss(0, 1, 1)}
csup_shift1_p xp tp1 {unit_sigma*agauss(0, 1, 1)}
csup_shift2_p xp tp2 {unit_sigma*agauss(0, 1, 1)}
csup_shift3_p xp tp3 {unit_sigma*agauss(0, 1, 1)}
csup_shift4_p xp tp4 {unit_sigma*agauss(0, 1, 1)}
csup_shift5_p xp tp5 {unit_sigma*agauss(0, 1, 1)}
csup_shift6_p xp tp6 {unit_sigma*agauss(0, 1, 1)}
csup_shift7_p xp tp7 {unit_sigma*agauss(0, 1, 1)}

* N side
csup_cs_n n br {unit_sigma*4*agauss(0, 1, 1)}
csup_msb2_n n dn2 {unit_sigma*2*agauss(0, 1, 1)}
csup_msb1_n n dn1 {unit_sigma*1.414*agauss(0, 1, 1)}
csup_msb0_n n dn0 {unit_sigma*agauss(0, 1, 1)}
csup_term_n n vrefn {unit_sigma*agauss(0, 1, 1)}
csup_bridge_n n xn {unit_sigma*agauss(0, 1, 1)}
csup_shift0_n xn tn0 {unit_sigma*agauss(0, 1, 1)}
csup_shift1_n xn tn1 {unit_sigma*agauss(0, 1, 1)}
csup_shift2_n xn tn2 {unit_sigma*agauss(0, 1, 1)}
csup_shift3_n xn tn3 {unit_sigma*agauss(0, 1, 1)}
csup_shift4_n xn tn4 {unit_sigma*agauss(0, 1, 1)}
csup_shift5_n xn tn5 {unit_sigma*agauss(0, 1, 1)}
csup_shift6_n xn tn6 {unit_sigma*agauss(0, 1, 1)}
csup_shift7_n xn tn7 {unit_sigma*agauss(0, 1, 1)}
.ends card_mismatch
