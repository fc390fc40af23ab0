Input-referred noise estimate from .noise of the column's stages
.include spice/column.spice
.include spice/pixel.spice
.options sparse

* shared supply and bias
vvdd vdd 0 {vdd}
ibias vdd ibias dc 0.25u
xbias vdd 0 ibias vbp bias
vvrefp vrefp 0 1.1
vvrefn vrefn 0 0.7
vlogic vdd_logic 0 {vddd}

* Follower and sampler, Vs window
* The photodiode holds a mid-range level through a noiseless source, since
* its own reset noise belongs to the pixel.
vpd pd_f 0 1.5 ac 1
xpixel_f vdd pd_f vdd 0 col_f 0 pixel
xload_f col_f ibias 0 column_load
ccol_f col_f 0 0.6p
xsampler_f vdd 0 col_f vdd_logic 0 0 bs_f br_f sampler
vtop_f top_f 0 0.85
xcs_f top_f bs_f sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
xcr_f top_f br_f sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
cwire_bs_f bs_f 0 15f

* Preamp in offset storage, the array on P and N
* Everything but the top plates sits at a quiet level, as at the AZ release.
vbottom_b bottom_b 0 0.9 ac 1
xarray_b p_b n_b bottom_b bottom_b vrefp vrefp vrefp vrefn vrefn vrefn
+ vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp
+ vrefp vrefn vdd_logic vdd 0 cap_array
cwire_p_b p_b 0 20f
cwire_n_b n_b 0 20f
xpreamp_b vdd 0 p_b n_b outp_b outn_b vdd 0 ibias vbp preamp
xlatch_b vdd 0 outp_b outn_b 0 latch_out_b latch

* Preamp amplifying, P and N held at their stored levels
* Noiseless 1 Gohm ties stand for the charge that holds P and N. With 1 Tohm the
* junction leakage of the open offset ties pulled P and N 0.3 V off their stored
* level in the operating point at ff_hot, and the preamp sat at the rail.
vbs_c bs_c 0 0.9 ac 1
vbr_c br_c 0 0.9
xarray_c p_c n_c bs_c br_c vrefp vrefp vrefp vrefn vrefn vrefn
+ vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp
+ vrefp vrefn 0 vdd 0 cap_array
cwire_p_c p_c 0 20f
cwire_n_c n_c 0 20f
ehold_p hold_p 0 p_b 0 1
ehold_n hold_n 0 n_b 0 1
rhold_p p_c hold_p 1e9 noisy=0
rhold_n n_c hold_n 1e9 noisy=0
xpreamp_c vdd 0 p_c n_c outp_c outn_c 0 0 ibias vbp preamp
xlatch_c vdd 0 outp_c outn_c 0 latch_out_c latch

* Latch input pair while it integrates
* Strobe high, both integration nodes loaded by noiseless 10 kohm to half VDD.
ecm_l cm_l 0 outp_b 0 1
xlatch_l vdd 0 in_l cm_l vdd_high latch_out_l latch
vclk_l vdd_high 0 {vdd}
vin_l in_l cm_l 0 ac 1
vhalf_l half_l 0 {vdd/2}
rdip_l xlatch_l.dip half_l 10k noisy=0
rdin_l xlatch_l.din half_l 10k noisy=0

* kT/C check of the noise setup: 10 kohm and 1 pF give 64.3 uV at 27 C
vrc rc_in 0 0 ac 1
rrc rc_in rc_out 10k
crc rc_out 0 1p

.control
set wr_singlescale
set wr_vecnames

noise v(rc_out) vrc dec 20 1 100g
let ktc_rc_v = onoise_total
echo "ktc_rc_uv = $&ktc_rc_v"

noise v(bs_f) vpd dec 20 1k 10g
setplot previous
wrdata noise_sampler.txt onoise_spectrum

noise v(p_b, n_b) vbottom_b dec 20 1k 10g
let az_release_v = onoise_total
echo "az_release_pn_v = $&az_release_v"

noise v(outp_c, outn_c) vbs_c dec 20 1k 10g
let preamp_out_v = onoise_total
echo "preamp_out_v = $&preamp_out_v"

noise v(xlatch_l.dip, xlatch_l.din) vin_l dec 20 1k 10g
setplot previous
wrdata noise_latch.txt inoise_spectrum

* Only vbs_c drives circuit C, so this gives alpha of P and the preamp gain. At
* 100 kHz the 1 Gohm ties no longer shunt the array.
ac lin 1 100k 100k
let alpha = mag(v(p_c) - v(n_c))
let gain = mag(v(outp_c) - v(outn_c)) / alpha
echo "alpha = $&alpha"
echo "preamp_gain = $&gain"
.endc
.end
