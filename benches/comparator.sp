Comparator offset after cancellation, on the column sequence
.include spice/bias.spice
.include spice/preamp.spice
.include spice/latch.spice
.include spice/comparator.spice

* one side of the array, Cs and the rest, with top-plate wiring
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

* comparator and its array
* Cycle n starts at (n + 2) x 31.25 ns. The first two cycles settle the plates.
XDUT vdd 0 p n az peq compclk ibias vbp comp comparator
XHP p bs rest_p half_array
XHN n br rest_n half_array
CBS bs 0 15f
CBR br 0 15f
CCOMP comp 0 3f
VREST rest_src 0 0.9
RRESTP rest_src rest_p 200
RRESTN rest_src rest_n 200

* controls from the logic supply
* AZ falls at cycle 21. Each decision takes PEQ for one cycle, a cycle to settle and a strobe.
VAZ az_src 0 PWL(0 {vddd} 718.75n {vddd} 719.75n 0)
RAZ az_src az 100
VPEQ peq_src 0 PWL(0 0 750n 0 751n {vddd} 781.25n {vddd} 782.25n 0 843.75n 0 844.75n {vddd} 875n
+ {vddd} 876n 0 937.5n 0 938.5n {vddd} 968.75n {vddd} 969.75n 0 1031.25n 0 1032.25n {vddd} 1062.5n
+ {vddd} 1063.5n 0 1125n 0 1126n {vddd} 1156.25n {vddd} 1157.25n 0 1218.75n 0 1219.75n {vddd} 1250n
+ {vddd} 1251n 0 1312.5n 0 1313.5n {vddd} 1343.75n {vddd} 1344.75n 0 1406.25n 0 1407.25n {vddd}
+ 1437.5n {vddd} 1438.5n 0 1500n 0 1501n {vddd} 1531.25n {vddd} 1532.25n 0)
RPEQ peq_src peq 100
VCLK clk_src 0 PWL(0 0 812.5n 0 813.5n {vddd} 843.75n {vddd} 844.75n 0 906.25n 0 907.25n {vddd}
+ 937.5n {vddd} 938.5n 0 1000n 0 1001n {vddd} 1031.25n {vddd} 1032.25n 0 1093.75n 0 1094.75n {vddd}
+ 1125n {vddd} 1126n 0 1187.5n 0 1188.5n {vddd} 1218.75n {vddd} 1219.75n 0 1281.25n 0 1282.25n
+ {vddd} 1312.5n {vddd} 1313.5n 0 1375n 0 1376n {vddd} 1406.25n {vddd} 1407.25n 0 1468.75n 0
+ 1469.75n {vddd} 1500n {vddd} 1501n 0 1562.5n 0 1563.5n {vddd} 1593.75n {vddd} 1594.75n 0)
RCLK clk_src compclk 100

* pixel levels on the bottom plates
* The previous pixel left both plates at 0.95 V. Vs = 0.65 V reaches BS in cycle 0 and
* Vr = 0.95 V reaches BR in cycle 12, so x = 0.3 V and only P takes a step while it is held.
* BS is released at cycle 8 and BR at cycle 20. The plate switches are conductances with
* 1 ns edges and carry no charge of their own, so the figure holds the comparator alone.
* From cycle 22 each plate is driven back to its own sample level plus half the search
* input, instead of being shorted to the other. x then never reaches P - N and the search
* alone moves the input, while the charge frozen at each release still counts, as in the column.
VGS gs 0 PWL(0 0.001 312.5n 0.001 313.5n 0 750n 0 751n 0.001)
VGR gr 0 PWL(0 0.001 62.5n 0.001 63.5n 0 437.5n 0 438.5n 0.001 687.5n 0.001 688.5n 0 750n 0 751n
+ 0.001)
VPIX pix 0 PWL(0 0.95 62.5n 0.95 63.5n 0.65)
BSRC bs_src 0 V = v(pix) + (v(search) + v(cal))/2
BRSRC br_src 0 V = 0.95 - (v(search) + v(cal))/2
BSWS bs_src bs I = (v(bs_src) - v(bs))*v(gs)
BSWR br_src br I = (v(br_src) - v(br))*v(gr)

* successive-approximation search
* After each strobe, while COMP is valid, the input at x moves by the step of that
* decision, down when COMP is high. The steps halve from 4 mV to 16 uV.
VSTEP step 0 PWL(0 0 829.5n 0 830.5n 0.004 839.5n 0.004 840.5n 0 923.25n 0 924.25n 0.002 933.25n
+ 0.002 934.25n 0 1017n 0 1018n 0.001 1027n 0.001 1028n 0 1110.75n 0 1111.75n 0.0005 1120.75n 0.0005
+ 1121.75n 0 1204.5n 0 1205.5n 0.00025 1214.5n 0.00025 1215.5n 0 1298.25n 0 1299.25n 0.000125
+ 1308.25n 0.000125 1309.25n 0 1392n 0 1393n 6.25e-05 1402n 6.25e-05 1403n 0 1485.75n 0 1486.75n
+ 3.125e-05 1495.75n 3.125e-05 1496.75n 0 1579.5n 0 1580.5n 1.5625e-05 1589.5n 1.5625e-05 1590.5n 0)
CSEARCH search 0 1p
RSEARCH search 0 1e12
BSEARCH 0 search I = -1e-4*v(step)*tanh((v(comp) - {vdd}/2)/0.05)

* calibration step
* A 10 mV step at x after the search gives alpha, the gain from x to P - N.
VCAL cal 0 PWL(0 0 1625n 0 1626n 10m)

* The latch regenerates in well under a nanosecond, so the step is capped to keep
* its decision right.
.tran 0.1n 1656.25n 0 0.1n
.control
run
let dpn = v(p) - v(n)

* P and N as each plate is released, and at the end of cancellation
meas tran p_hold find v(p) at=312.5n
meas tran n_hold find v(n) at=687.5n
meas tran d_az find dpn at=718.75n

* search result and calibration
meas tran u_trip find v(search) at=1623n
meas tran d_before find dpn at=1623n
meas tran d_after find dpn at=1654.25n
let alpha = (d_after - d_before)/10m
let signed = 1000*alpha*u_trip
let offset = abs(signed)

* the same offset at x, through this sample's own alpha
let offset_x = offset/alpha

* error at x from P and N moving between the releases and the end of cancellation
let release = 1000*abs(p_hold - n_hold - d_az)

echo "alpha = $&alpha"
echo "release_error_mv = $&release"
echo "offset_signed_mv = $&signed"
echo "offset_mv = $&offset"
echo "offset_x_mv = $&offset_x"
.endc
.end
