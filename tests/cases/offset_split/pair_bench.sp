Trip point of a plain differential pair
.subckt top VDD VSS P N OUTP OUTN
XPAIR VDD VSS P N OUTP OUTN pair
.ends top

vvdd vdd 0 1.8
vin in 0 0
ep p cm in 0 0.5
en cm n in 0 0.5
vcm cm 0 1.0
xdut vdd 0 p n outp outn top

.dc vin -20m 20m 0.1m
.control
run
meas dc u_trip when v(outp)=v(outn)
let signed = 1000*u_trip
let alpha = 1
echo "alpha = $&alpha"
echo "offset_signed_mv = $&signed"
.endc
.end
