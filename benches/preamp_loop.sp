Preamplifier offset-cancellation loop, Tian probe with the array as load
.include spice/bias.spice
.include spice/preamp.spice
.include spice/latch.spice

* one side of the array, Cs plus the rest, with top-plate wiring
.subckt half_array TOP BS REST
XS0 TOP BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XS1 TOP BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XS2 TOP BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XS3 TOP BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XS4 TOP BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XS5 TOP BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XS6 TOP BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XS7 TOP BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XS8 TOP BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XS9 TOP BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XS10 TOP BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XS11 TOP BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XS12 TOP BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XS13 TOP BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XS14 TOP BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XS15 TOP BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XA0 TOP REST sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XA1 TOP REST sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XA2 TOP REST sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XA3 TOP REST sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XA4 TOP REST sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XA5 TOP REST sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XA6 TOP REST sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XA7 TOP REST sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XA8 TOP REST sky130_fd_pr__cap_mim_m3_1 w=4 l=4
CWIRE TOP 0 20f
.ends half_array

* supplies and bias
VVDD vdd 0 {vdd}
IBIAS vdd ibias dc 0.25u
XBIAS vdd 0 ibias vbp bias

* bottom plates held by the sampler and the references
VBS bs_src 0 0.8
RBS bs_src bs 2k
CBS bs 0 15f
VREST rest_src 0 0.9
RREST rest_src rest 200
VBSN bsn_src 0 0.8
RBSN bsn_src bsn 2k
CBSN bsn 0 15f

* control levels
VON on 0 {vdd}
VOFF off 0 0

* loop under test
* The ties that close the loop sit inside the cell, where no probe can reach. Here the cell's
* own ties are held open and copies of them close the loop outside, through the probes.
* The cell below with its own ties closed gives the operating point, and loop_copy_cm_v
* must match its output_cm_v.
XDUT vdd 0 p n outp outn off off ibias vbp preamp
XLDUT vdd 0 outp outn off cmpdut latch
XHP p bs rest half_array
XHN n bsn rest half_array
XTPN tp on outn 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTPP tp off outn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTNN tn on outp 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTNP tn off outp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* probes, driven in opposite phase for the differential loop
VPRP tp p dc 0 ac 1
IPRP 0 tp dc 0 ac 0
VPRN tn n dc 0 ac 1 180
IPRN 0 tn dc 0 ac 0 180

* cell with its own ties closed
XAZ vdd 0 pa na outpa outna on off ibias vbp preamp
XLAZ vdd 0 outpa outna off cmpaz latch
XHPA pa bs_src rest_src half_array
XHNA na bsn_src rest_src half_array

* open-loop gain, ties open
* A large inductor closes the loop for the operating point alone.
XOL vdd 0 pg ng outpg outng off off ibias vbp preamp
XLOL vdd 0 outpg outng off cmpol latch
LFBP outng pg 1e6
LFBN outpg ng 1e6
CINP pg sigp 1
CINN ng sign 1
VSIGP sigp 0 dc 0 ac 0.5
VSIGN sign 0 dc 0 ac 0.5 180

.control
* operating point with the ties closed
op
let cm = (v(outpa) + v(outna))/2
let cmdut = (v(outp) + v(outn))/2
let vtail = 500*(v(xaz.tail1) + v(xaz.tail2) - abs(v(xaz.tail1) - v(xaz.tail2)))
echo "output_cm_v = $&cm"
echo "tail_vds_mv = $&vtail"
echo "loop_copy_cm_v = $&cmdut"

* open-loop gain and output time constant
ac dec 20 1k 10g
let gain_ac = mag(v(outpg) - v(outng))
meas ac gain_lf find gain_ac at=1e3
let gain_3db = gain_lf/sqrt(2)
meas ac f3db when gain_ac=gain_3db fall=1
let tau_ns = 1e9/(2*pi*f3db)
echo "output_tau_ns = $&tau_ns"

* differential loop, voltage then current injection
let vx1 = (v(tp) - v(tn))/2
let ix1 = (i(vprp) - i(vprn))/2
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
ac dec 20 1k 10g
let vx2 = (v(tp) - v(tn))/2
let ix2 = (i(vprp) - i(vprn))/2
let tdm = -1/(1 - 1/(2*(ac1.ix1*vx2 - ac1.vx1*ix2) + ac1.vx1 + ix2))
let tdm_db = db(tdm)
let tdm_deg = 180/pi*cph(tdm)
meas ac dm_loop_db find tdm_db at=1e3
meas ac dm_cross_hz when tdm_db=0 fall=1
meas ac dm_phase find tdm_deg at=dm_cross_hz
let pm_dm = 180 + dm_phase

* common-mode loop, current then voltage injection
alter @vprn[acphase] = 0
alter @iprn[acphase] = 0
ac dec 20 1k 10g
let vx4 = (v(tp) + v(tn))/2
let ix4 = (i(vprp) + i(vprn))/2
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
ac dec 20 1k 10g
let vx3 = (v(tp) + v(tn))/2
let ix3 = (i(vprp) + i(vprn))/2
let tcm = -1/(1 - 1/(2*(ix3*ac3.vx4 - vx3*ac3.ix4) + vx3 + ac3.ix4))
let tcm_db = db(tcm)
let tcm_deg = 180/pi*cph(tcm)
meas ac cm_loop_db find tcm_db at=1e3
let cm_peak = vecmax(tcm_db)
echo "cm_loop_peak_db = $&cm_peak"

* worst of the two loops
* The second stage's loads hold the common mode of the plates by themselves, so the
* ties close no common-mode loop and its gain stays far below unity. A phase margin is
* printed only where the common-mode gain reaches unity.
let pm_dm = ac2.pm_dm
let pm = pm_dm
if cm_peak > 0
  meas ac cm_cross_hz when tcm_db=0 fall=1
  meas ac cm_phase find tcm_deg at=cm_cross_hz
  let pm_cm = 180 + cm_phase
  echo "cm_phase_margin_deg = $&pm_cm"
  if pm_cm < pm_dm
    let pm = pm_cm
  end
end
echo "phase_margin_deg = $&pm"
echo "dm_phase_margin_deg = $&pm_dm"
echo "gain = $&ac1.gain_lf"
.endc
.end
